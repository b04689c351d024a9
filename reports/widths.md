# Cell widths

Width in sites (0.46 um) beside the lower bound the generator computes from the rule table
and the cell's placement (every rule at minimum; devices, contacts and diffusion ends only).
Share at relaxed: the share of rule instances drawn at the rule's relaxed value or above,
measured on the drawn GDS by ovis/signoff/relaxed.py.

| cell | sites | bound | over | links | li1 lanes n+p | met1 pieces | instances lowered | share at relaxed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_1 | 5 | 4 | 1 | 1 | 0+1 | 0 | 6 | 0.962 |
| ovis_csc0_2 | 8 | 7 | 1 | 1 | 2+1 | 1 | 19 | 0.893 |
| ovis_csc0_4 | 11 | 10 | 1 | 1 | 2+1 | 2 | 22 | 0.905 |
| ovis_fa_1 | 19 | 16 | 3 | 4 | 1+0 | 8 | 42 | 0.918 |
| ovis_fa_2 | 20 | 17 | 3 | 4 | 1+0 | 8 | 56 | 0.908 |
| ovis_fa_4 | 24 | 20 | 4 | 4 | 1+0 | 10 | 70 | 0.905 |
| ovis_xgate_1 | 5 | 4 | 1 | 1 | 0+1 | 1 | 7 | 0.967 |
| ovis_xgate_2 | 8 | 7 | 1 | 1 | 2+1 | 3 | 18 | 0.935 |
| ovis_xgate_4 | 12 | 11 | 1 | 1 | 1+1 | 6 | 25 | 0.919 |
| ovis_xgatec_1 | 5 | 4 | 1 | 1 | 0+1 | 1 | 6 | 0.966 |
| ovis_xgatec_2 | 8 | 7 | 1 | 1 | 1+2 | 3 | 16 | 0.939 |
| ovis_xgatec_4 | 12 | 11 | 1 | 1 | 1+2 | 5 | 21 | 0.929 |
