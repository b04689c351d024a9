# Figures not yet met

The one list of targets the library does not meet yet. CI prints it on
every run; no release is cut while it holds a row.

| figure | target | measured | where |
| --- | --- | --- | --- |
| width of ovis_csc0_1 | 4 sites (bound) | 5 sites | reports/widths.md |
| width of ovis_csc0_2 | 7 sites (bound) | 8 sites | reports/widths.md |
| width of ovis_csc0_4 | 10 sites (bound) | 11 sites | reports/widths.md |
| width of ovis_fa_1 | 16 sites (bound) | 19 sites | reports/widths.md |
| width of ovis_fa_2 | 17 sites (bound) | 20 sites | reports/widths.md |
| width of ovis_fa_4 | 20 sites (bound) | 24 sites | reports/widths.md |
| width of ovis_xgate_1 | 4 sites (bound) | 5 sites | reports/widths.md |
| width of ovis_xgate_2 | 7 sites (bound) | 8 sites | reports/widths.md |
| width of ovis_xgate_4 | 11 sites (bound) | 12 sites | reports/widths.md |
| width of ovis_xgatec_1 | 4 sites (bound) | 5 sites | reports/widths.md |
| width of ovis_xgatec_2 | 7 sites (bound) | 8 sites | reports/widths.md |
| width of ovis_xgatec_4 | 11 sites (bound) | 12 sites | reports/widths.md |

