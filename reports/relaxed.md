# Rules drawn at their relaxed value

Measured on `ovis.gds`; an instance is at relaxed when its measured value is at least the rule's relaxed value (definitions: `ovis/signoff/relaxed.py`).

## ovis_csc0_1: 96.2% at relaxed (275 of 286; 11 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 20 | 4 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 20 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 12 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 6 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 36 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 4 | 2 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 16 | 0 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 15 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 12 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 8 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 2 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 20 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 20 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 24 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 6 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 0 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 12 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 12 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 7 | 1 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 3 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.275, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.005, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.170, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.005, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.695, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.065, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.510, 2.520 | poly_space | poly.2 | 0.21 | between |
| 0.170, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_csc0_2: 89.3% at relaxed (549 of 615; 66 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 36 | 8 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 40 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 20 | 4 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 8 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 68 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 20 | 13 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 19 | 13 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 47 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 24 | 8 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 16 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 3 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 40 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 40 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 5 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 48 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 12 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 12 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 24 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 24 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 29 | 4 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 6 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.280, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.400, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.175, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 0.895 | licon_space_gate | licon.11 | 0.055 | between |
| 3.288, 0.895 | licon_space_gate | licon.11 | 0.055 | between |
| 3.505, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.287, 1.075 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.393, 1.075 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.175, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 1.255 | licon_space_gate | licon.11 | 0.055 | between |
| 3.288, 1.255 | licon_space_gate | licon.11 | 0.055 | between |
| 3.505, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.280, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.400, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.280, 1.525 | li1_width | li.1 | 0.17 | between |
| 0.372, 1.525 | li1_space | li.3 | 0.17 | between |
| 0.745, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.258, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.350, 1.525 | li1_width | li.1 | 0.17 | between |
| 1.442, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.445, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.308, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.400, 1.525 | li1_width | li.1 | 0.17 | between |
| 0.815, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.375, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.445, 1.865 | li1_space | li.3 | 0.17 | between |
| 2.445, 2.035 | li1_width | li.1 | 0.17 | between |
| 1.528, 2.120 | li1_space | li.3 | 0.185 | between |
| 1.705, 2.205 | li1_width | li.1 | 0.17 | between |
| 1.798, 2.205 | li1_space | li.3 | 0.17 | between |
| 2.445, 2.205 | li1_space | li.3 | 0.17 | between |
| 3.092, 2.205 | li1_space | li.3 | 0.17 | between |
| 3.185, 2.205 | li1_width | li.1 | 0.17 | between |
| 0.385, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.605, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.095, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.315, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.575, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.795, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.350, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.735, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.180, 2.655 | li1_space | li.3 | 0.17 | between |
| 1.520, 2.655 | li1_space | li.3 | 0.17 | between |
| 1.965, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.445, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.925, 2.655 | poly_space | poly.2 | 0.21 | between |
| 0.385, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.605, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.095, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.315, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.575, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.795, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.653, 3.345 | li1_width | li.1 | 0.17 | between |
| 2.445, 3.345 | li1_width | li.1 | 0.17 | between |
| 1.955, 3.603 | li1_width | li.1 | 0.17 | between |
| 2.935, 3.603 | li1_width | li.1 | 0.17 | between |
| 0.175, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 3.960 | licon_space_gate | licon.11 | 0.055 | between |
| 3.288, 3.960 | licon_space_gate | licon.11 | 0.055 | between |
| 3.505, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.287, 4.140 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.393, 4.140 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.175, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 4.320 | licon_space_gate | licon.11 | 0.055 | between |
| 3.288, 4.320 | licon_space_gate | licon.11 | 0.055 | between |
| 3.505, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_csc0_4: 90.5% at relaxed (874 of 966; 92 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 60 | 10 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 70 | 0 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 32 | 4 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 10 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 106 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 47 | 12 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 33 | 17 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 84 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 44 | 10 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 23 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 4 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 62 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 62 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 9 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 72 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 18 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 4 | 32 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 36 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 36 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 45 | 7 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 9 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.175, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 4.668, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 4.885, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.287, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 4.772, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.175, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 4.668, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 4.885, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.735, 1.470 | li1_width | li.1 | 0.17 | between |
| 2.175, 1.470 | li1_width | li.1 | 0.17 | between |
| 3.615, 1.470 | li1_width | li.1 | 0.17 | between |
| 1.455, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.895, 1.695 | li1_width | li.1 | 0.17 | between |
| 3.913, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.055, 1.865 | li1_space | li.3 | 0.17 | between |
| 1.215, 2.035 | li1_width | li.1 | 0.17 | between |
| 2.655, 2.035 | li1_width | li.1 | 0.17 | between |
| 0.495, 2.205 | li1_width | li.1 | 0.17 | between |
| 0.588, 2.205 | li1_space | li.3 | 0.17 | between |
| 0.975, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.455, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.843, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.935, 2.205 | li1_width | li.1 | 0.17 | between |
| 2.027, 2.205 | li1_space | li.3 | 0.17 | between |
| 2.415, 2.205 | li1_space | li.3 | 0.17 | between |
| 2.895, 2.205 | li1_space | li.3 | 0.17 | between |
| 3.283, 2.205 | li1_space | li.3 | 0.17 | between |
| 3.375, 2.205 | li1_width | li.1 | 0.17 | between |
| 0.385, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.605, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.865, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.085, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.345, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.565, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.825, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.045, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.305, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.525, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.785, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.005, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.265, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.485, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.745, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.965, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.735, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.215, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.695, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.175, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.655, 2.655 | poly_space | poly.2 | 0.21 | between |
| 3.135, 2.655 | poly_space | poly.2 | 0.21 | between |
| 3.615, 2.655 | poly_space | poly.2 | 0.21 | between |
| 4.040, 2.655 | li1_space | li.3 | 0.17 | between |
| 4.380, 2.655 | li1_space | li.3 | 0.17 | between |
| 4.210, 2.770 | li1_width | li.1 | 0.17 | between |
| 0.385, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.605, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.865, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.085, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.345, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.565, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.825, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.045, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.305, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.525, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.785, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.005, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.265, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.485, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.745, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.965, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.975, 3.140 | li1_width | li.1 | 0.17 | between |
| 2.415, 3.140 | li1_width | li.1 | 0.17 | between |
| 3.855, 3.140 | li1_width | li.1 | 0.17 | between |
| 4.032, 3.225 | li1_space | li.3 | 0.185 | between |
| 1.695, 3.345 | li1_width | li.1 | 0.17 | between |
| 3.135, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.175, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 4.668, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 4.885, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.175, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 4.668, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 4.885, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.287, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 4.772, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.175, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 4.668, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 4.885, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_fa_1: 91.8% at relaxed (1460 of 1590; 130 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 98 | 20 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 116 | 2 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 52 | 4 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 2 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 30 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 26 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 174 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 49 | 20 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 52 | 9 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 104 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 60 | 10 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 50 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 10 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 108 | 26 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 134 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 3 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 24 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 112 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 28 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 28 | 28 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 56 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 56 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 74 | 6 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 5 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 14 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 7.475, 0.720 | diff_enc_licon | licon.5a | 0.04 | between |
| 7.785, 0.720 | diff_enc_licon | licon.5a | 0.04 | between |
| 8.348, 0.720 | licon_space_gate | licon.11 | 0.055 | between |
| 8.565, 0.720 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.280, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.175, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 0.895 | licon_space_gate | licon.11 | 0.055 | between |
| 7.630, 0.900 | diff_space | difftap.3 | 0.27 | between |
| 8.453, 0.900 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.287, 1.075 | diff_ext_gate | poly.7 | 0.265 | between |
| 7.475, 1.080 | diff_enc_licon | licon.5a | 0.04 | between |
| 7.785, 1.080 | diff_enc_licon | licon.5a | 0.04 | between |
| 8.348, 1.080 | licon_space_gate | licon.11 | 0.055 | between |
| 8.565, 1.080 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.175, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 1.255 | licon_space_gate | licon.11 | 0.055 | between |
| 0.280, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.475, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.010, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.515, 1.525 | li1_space | li.3 | 0.17 | between |
| 4.020, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.980, 1.695 | li1_width | li.1 | 0.17 | between |
| 4.510, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.027, 1.780 | li1_space | li.3 | 0.185 | between |
| 5.442, 1.780 | li1_space | li.3 | 0.185 | between |
| 2.205, 1.865 | li1_width | li.1 | 0.17 | between |
| 2.297, 1.865 | li1_space | li.3 | 0.17 | between |
| 2.745, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.275, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.663, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.755, 1.865 | li1_width | li.1 | 0.17 | between |
| 3.848, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.285, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.765, 1.865 | li1_space | li.3 | 0.17 | between |
| 5.173, 1.865 | li1_space | li.3 | 0.17 | between |
| 5.265, 1.865 | li1_width | li.1 | 0.17 | between |
| 0.495, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.995, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 3.275, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.285, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.620, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.245, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.495, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.995, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 3.275, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.285, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.620, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.245, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.890, 2.420 | met1_space | m1.2 | 0.14 | between |
| 6.048, 2.420 | met1_space | m1.2 | 0.14 | between |
| 0.885, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.105, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.635, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.855, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.165, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.385, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.645, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.865, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.175, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.395, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.655, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.875, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.365, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.585, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.495, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.745, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.765, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.475, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.620, 2.520 | li1_width | li.1 | 0.17 | between |
| 7.370, 2.530 | li1_width | li.1 | 0.17 | between |
| 7.890, 2.530 | li1_width | li.1 | 0.17 | between |
| 0.755, 2.605 | poly_space | poly.2 | 0.21 | between |
| 1.235, 2.605 | poly_space | poly.2 | 0.21 | between |
| 1.680, 2.605 | li1_space | li.3 | 0.17 | between |
| 2.020, 2.605 | li1_space | li.3 | 0.17 | between |
| 3.515, 2.605 | poly_space | poly.2 | 0.21 | between |
| 4.525, 2.605 | poly_space | poly.2 | 0.21 | between |
| 5.005, 2.605 | poly_space | poly.2 | 0.21 | between |
| 5.450, 2.605 | li1_space | li.3 | 0.17 | between |
| 5.790, 2.605 | li1_space | li.3 | 0.17 | between |
| 6.235, 2.605 | poly_space | poly.2 | 0.21 | between |
| 7.200, 2.605 | li1_space | li.3 | 0.17 | between |
| 8.060, 2.605 | li1_space | li.3 | 0.17 | between |
| 1.850, 2.618 | li1_width | li.1 | 0.17 | between |
| 1.495, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.745, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.765, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.475, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.885, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.105, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.635, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.855, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.165, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.385, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.645, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.865, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.175, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.395, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.655, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.875, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.365, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.585, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.162, 2.790 | met1_space | m1.2 | 0.14 | between |
| 1.850, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.975, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.015, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 1.850, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.975, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.015, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.175, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 3.980 | licon_space_gate | licon.11 | 0.055 | between |
| 7.475, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 7.785, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 8.348, 3.980 | licon_space_gate | licon.11 | 0.055 | between |
| 8.565, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.175, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.287, 4.340 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.393, 4.340 | licon_space_gate | licon.11 | 0.055 | between |
| 7.475, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 7.630, 4.340 | diff_space | difftap.3 | 0.27 | between |
| 7.785, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 8.348, 4.340 | licon_space_gate | licon.11 | 0.055 | between |
| 8.453, 4.340 | diff_ext_gate | poly.7 | 0.265 | between |
| 8.565, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.175, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 4.700 | licon_space_gate | licon.11 | 0.055 | between |
| 7.475, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |
| 7.785, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |
| 8.348, 4.700 | licon_space_gate | licon.11 | 0.055 | between |
| 8.565, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_fa_2: 90.8% at relaxed (1582 of 1742; 160 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 118 | 10 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 126 | 2 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 58 | 6 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 18 | 4 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 28 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 192 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 49 | 22 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 58 | 9 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 128 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 70 | 10 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 52 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 10 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 112 | 30 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 142 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 4 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 24 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 128 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 32 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 52 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 64 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 64 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 78 | 9 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 3 | 2 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 16 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 8.822, 0.720 | licon_space_gate | licon.11 | 0.055 | between |
| 9.040, 0.720 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.265, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.160, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.378, 0.895 | licon_space_gate | licon.11 | 0.055 | between |
| 8.928, 0.900 | diff_ext_gate | poly.7 | 0.265 | between |
| 9.130, 0.900 | implant_enc_diff | nsd.5a | 0.14 | between |
| 0.070, 1.075 | implant_enc_diff | nsd.5a | 0.14 | between |
| 0.273, 1.075 | diff_ext_gate | poly.7 | 0.265 | between |
| 8.822, 1.080 | licon_space_gate | licon.11 | 0.055 | between |
| 9.040, 1.080 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.160, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.378, 1.255 | licon_space_gate | licon.11 | 0.055 | between |
| 0.265, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.420, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.930, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.410, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.890, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.900, 1.695 | li1_width | li.1 | 0.17 | between |
| 4.370, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.972, 1.780 | li1_space | li.3 | 0.185 | between |
| 5.268, 1.780 | li1_space | li.3 | 0.185 | between |
| 2.150, 1.865 | li1_width | li.1 | 0.17 | between |
| 2.243, 1.865 | li1_space | li.3 | 0.17 | between |
| 2.690, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.170, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.558, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.650, 1.865 | li1_width | li.1 | 0.17 | between |
| 3.743, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.130, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.610, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.997, 1.865 | li1_space | li.3 | 0.17 | between |
| 5.090, 1.865 | li1_width | li.1 | 0.17 | between |
| 1.795, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.800, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.820, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.530, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 1.795, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.800, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.820, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.530, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.962, 2.420 | met1_space | m1.2 | 0.14 | between |
| 6.487, 2.420 | met1_space | m1.2 | 0.14 | between |
| 0.370, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.590, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.850, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.070, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.330, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.550, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.580, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.800, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.060, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.280, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.540, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.760, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.020, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.240, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.500, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.720, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.980, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.200, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.690, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.910, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.170, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.390, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.420, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.640, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.900, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.120, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.480, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.960, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 3.170, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.130, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.445, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.010, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.720, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.445, 2.520 | li1_width | li.1 | 0.17 | between |
| 7.175, 2.530 | li1_width | li.1 | 0.17 | between |
| 8.365, 2.530 | li1_width | li.1 | 0.17 | between |
| 0.720, 2.605 | poly_space | poly.2 | 0.21 | between |
| 1.200, 2.605 | poly_space | poly.2 | 0.21 | between |
| 1.625, 2.605 | li1_space | li.3 | 0.17 | between |
| 1.965, 2.605 | li1_space | li.3 | 0.17 | between |
| 2.930, 2.605 | poly_space | poly.2 | 0.21 | between |
| 3.410, 2.605 | poly_space | poly.2 | 0.21 | between |
| 3.890, 2.605 | poly_space | poly.2 | 0.21 | between |
| 4.370, 2.605 | poly_space | poly.2 | 0.21 | between |
| 4.850, 2.605 | poly_space | poly.2 | 0.21 | between |
| 5.275, 2.605 | li1_space | li.3 | 0.17 | between |
| 5.615, 2.605 | li1_space | li.3 | 0.17 | between |
| 6.040, 2.605 | poly_space | poly.2 | 0.21 | between |
| 7.005, 2.605 | li1_space | li.3 | 0.17 | between |
| 7.345, 2.605 | li1_space | li.3 | 0.17 | between |
| 7.770, 2.605 | poly_space | poly.2 | 0.21 | between |
| 8.195, 2.605 | li1_space | li.3 | 0.17 | between |
| 8.535, 2.605 | li1_space | li.3 | 0.17 | between |
| 1.795, 2.618 | li1_width | li.1 | 0.17 | between |
| 0.480, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.960, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 3.170, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.130, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.445, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.010, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.720, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.370, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.590, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.850, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.070, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.330, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.550, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.580, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.800, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.060, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.280, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.540, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.760, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.020, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.240, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.500, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.720, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.980, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.200, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.690, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.910, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.170, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.390, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.420, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.640, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.900, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.120, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.785, 2.790 | met1_space | m1.2 | 0.14 | between |
| 5.862, 2.790 | met1_space | m1.2 | 0.14 | between |
| 1.440, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.690, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.610, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.280, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 1.440, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.690, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.610, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.280, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.160, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.378, 3.980 | licon_space_gate | licon.11 | 0.055 | between |
| 8.822, 3.980 | licon_space_gate | licon.11 | 0.055 | between |
| 9.040, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.070, 4.340 | implant_enc_diff | nsd.5a | 0.14 | between |
| 0.160, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.273, 4.340 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.378, 4.340 | licon_space_gate | licon.11 | 0.055 | between |
| 8.822, 4.340 | licon_space_gate | licon.11 | 0.055 | between |
| 8.928, 4.340 | diff_ext_gate | poly.7 | 0.265 | between |
| 9.040, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 9.130, 4.340 | implant_enc_diff | nsd.5a | 0.14 | between |
| 3.055, 4.365 | poly_space_diff | poly.4 | 0.08 | between |
| 3.765, 4.365 | poly_space_diff | poly.4 | 0.08 | between |
| 3.930, 4.465 | diff_ext_gate | poly.7 | 0.25 | between |
| 2.890, 4.665 | diff_ext_gate | poly.7 | 0.25 | between |
| 0.160, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.378, 4.700 | licon_space_gate | licon.11 | 0.055 | between |
| 8.822, 4.700 | licon_space_gate | licon.11 | 0.055 | between |
| 9.040, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_fa_4: 90.5% at relaxed (2077 of 2294; 217 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 158 | 10 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 166 | 2 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 72 | 8 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 18 | 4 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 34 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 248 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 71 | 28 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 74 | 15 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 210 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 110 | 10 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 68 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 12 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 144 | 38 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 182 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 4 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 34 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 160 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 40 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 0 | 80 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 80 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 80 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 95 | 14 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 1 | 4 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 20 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 6.545, 0.575 | diff_ext_gate | poly.7 | 0.25 | between |
| 6.380, 0.675 | poly_space_diff | poly.4 | 0.08 | between |
| 10.668, 0.720 | licon_space_gate | licon.11 | 0.055 | between |
| 10.885, 0.720 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.260, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.155, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.372, 0.895 | licon_space_gate | licon.11 | 0.055 | between |
| 10.773, 0.900 | diff_ext_gate | poly.7 | 0.265 | between |
| 10.973, 0.900 | implant_enc_diff | nsd.5a | 0.135 | between |
| 0.068, 1.075 | implant_enc_diff | nsd.5a | 0.135 | between |
| 0.268, 1.075 | diff_ext_gate | poly.7 | 0.265 | between |
| 10.668, 1.080 | licon_space_gate | licon.11 | 0.055 | between |
| 10.885, 1.080 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.155, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.372, 1.255 | licon_space_gate | licon.11 | 0.055 | between |
| 0.260, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 7.100, 1.438 | li1_width | li.1 | 0.17 | between |
| 8.175, 1.438 | li1_width | li.1 | 0.17 | between |
| 9.250, 1.438 | li1_width | li.1 | 0.17 | between |
| 10.325, 1.438 | li1_width | li.1 | 0.17 | between |
| 2.410, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.915, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.395, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.875, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.890, 1.695 | li1_width | li.1 | 0.17 | between |
| 4.355, 1.695 | li1_width | li.1 | 0.17 | between |
| 7.638, 1.695 | li1_width | li.1 | 0.17 | between |
| 9.787, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.968, 1.780 | li1_space | li.3 | 0.185 | between |
| 5.253, 1.780 | li1_space | li.3 | 0.185 | between |
| 2.145, 1.865 | li1_width | li.1 | 0.17 | between |
| 2.237, 1.865 | li1_space | li.3 | 0.17 | between |
| 2.675, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.155, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.542, 1.865 | li1_space | li.3 | 0.17 | between |
| 3.635, 1.865 | li1_width | li.1 | 0.17 | between |
| 3.728, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.115, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.595, 1.865 | li1_space | li.3 | 0.17 | between |
| 4.982, 1.865 | li1_space | li.3 | 0.17 | between |
| 5.075, 1.865 | li1_width | li.1 | 0.17 | between |
| 7.455, 1.865 | li1_space | li.3 | 0.17 | between |
| 7.935, 1.865 | li1_space | li.3 | 0.17 | between |
| 8.287, 1.865 | li1_space | li.3 | 0.178676 | between |
| 9.605, 1.865 | li1_space | li.3 | 0.17 | between |
| 10.085, 1.865 | li1_space | li.3 | 0.17 | between |
| 10.438, 1.865 | li1_space | li.3 | 0.178676 | between |
| 1.790, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.785, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.745, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.455, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.935, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.415, 2.135 | met1_enc_mcon | m1.4 | 0.03 | between |
| 1.790, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.785, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.745, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.455, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 7.935, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.415, 2.335 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.953, 2.420 | met1_space | m1.2 | 0.14 | between |
| 6.923, 2.420 | met1_space | m1.2 | 0.14 | between |
| 0.365, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.585, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.845, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.065, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.325, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.545, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.035, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.255, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.565, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.785, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.045, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.265, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.525, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.745, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.005, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.225, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.485, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.705, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.965, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.185, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.675, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.895, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.155, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.375, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.635, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.855, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.345, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.565, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.825, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.045, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.305, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.525, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.785, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.005, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.495, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.715, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.975, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 10.195, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 10.455, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 10.675, 2.425 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.475, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.955, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 3.155, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.115, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.430, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.895, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 9.605, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 10.085, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 10.565, 2.505 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.430, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.715, 2.605 | poly_space | poly.2 | 0.21 | between |
| 1.195, 2.605 | poly_space | poly.2 | 0.21 | between |
| 1.620, 2.605 | li1_space | li.3 | 0.17 | between |
| 1.960, 2.605 | li1_space | li.3 | 0.17 | between |
| 2.915, 2.605 | poly_space | poly.2 | 0.21 | between |
| 3.395, 2.605 | poly_space | poly.2 | 0.21 | between |
| 3.875, 2.605 | poly_space | poly.2 | 0.21 | between |
| 4.355, 2.605 | poly_space | poly.2 | 0.21 | between |
| 4.835, 2.605 | poly_space | poly.2 | 0.21 | between |
| 5.260, 2.605 | li1_space | li.3 | 0.17 | between |
| 5.600, 2.605 | li1_space | li.3 | 0.17 | between |
| 6.025, 2.605 | poly_space | poly.2 | 0.21 | between |
| 6.505, 2.605 | poly_space | poly.2 | 0.21 | between |
| 6.930, 2.605 | li1_space | li.3 | 0.17 | between |
| 7.270, 2.605 | li1_space | li.3 | 0.17 | between |
| 7.695, 2.605 | poly_space | poly.2 | 0.21 | between |
| 8.175, 2.605 | poly_space | poly.2 | 0.21 | between |
| 8.655, 2.605 | poly_space | poly.2 | 0.21 | between |
| 9.080, 2.605 | li1_space | li.3 | 0.17 | between |
| 9.420, 2.605 | li1_space | li.3 | 0.17 | between |
| 9.845, 2.605 | poly_space | poly.2 | 0.21 | between |
| 10.325, 2.605 | poly_space | poly.2 | 0.21 | between |
| 1.790, 2.618 | li1_width | li.1 | 0.17 | between |
| 0.475, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.955, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 3.155, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.115, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 5.430, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 8.895, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 9.605, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 10.085, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 10.565, 2.705 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.365, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.585, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.845, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.065, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.325, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.545, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.035, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.255, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.565, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.785, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.045, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.265, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.525, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.745, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.005, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.225, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.485, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.705, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.965, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.185, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.675, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.895, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.155, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.375, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.635, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 6.855, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.345, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.565, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.825, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.045, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.305, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.525, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 8.785, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.005, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.495, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.715, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 9.975, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 10.195, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 10.455, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 10.675, 2.785 | poly_enc_licon | licon.8 | 0.05 | between |
| 7.100, 2.788 | li1_width | li.1 | 0.17 | between |
| 9.250, 2.788 | li1_width | li.1 | 0.17 | between |
| 2.775, 2.790 | met1_space | m1.2 | 0.14 | between |
| 5.848, 2.790 | met1_space | m1.2 | 0.14 | between |
| 1.435, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.675, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.595, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.265, 2.875 | met1_enc_mcon | m1.4 | 0.03 | between |
| 1.435, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 2.675, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 4.595, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 6.265, 3.075 | met1_enc_mcon | m1.4 | 0.03 | between |
| 0.155, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.372, 3.980 | licon_space_gate | licon.11 | 0.055 | between |
| 10.668, 3.980 | licon_space_gate | licon.11 | 0.055 | between |
| 10.885, 3.980 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.068, 4.340 | implant_enc_diff | nsd.5a | 0.135 | between |
| 0.155, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.268, 4.340 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.372, 4.340 | licon_space_gate | licon.11 | 0.055 | between |
| 10.668, 4.340 | licon_space_gate | licon.11 | 0.055 | between |
| 10.773, 4.340 | diff_ext_gate | poly.7 | 0.265 | between |
| 10.885, 4.340 | diff_enc_licon | licon.5a | 0.04 | between |
| 10.973, 4.340 | implant_enc_diff | nsd.5a | 0.135 | between |
| 3.040, 4.365 | poly_space_diff | poly.4 | 0.08 | between |
| 3.750, 4.365 | poly_space_diff | poly.4 | 0.08 | between |
| 6.380, 4.365 | poly_space_diff | poly.4 | 0.08 | between |
| 3.915, 4.465 | diff_ext_gate | poly.7 | 0.25 | between |
| 2.875, 4.665 | diff_ext_gate | poly.7 | 0.25 | between |
| 6.545, 4.665 | diff_ext_gate | poly.7 | 0.25 | between |
| 0.155, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.372, 4.700 | licon_space_gate | licon.11 | 0.055 | between |
| 10.668, 4.700 | licon_space_gate | licon.11 | 0.055 | between |
| 10.885, 4.700 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_xgate_1: 96.7% at relaxed (323 of 334; 11 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 24 | 4 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 24 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 12 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 8 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 40 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 5 | 2 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 16 | 0 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 20 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 16 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 10 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 3 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 28 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 28 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 5 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 24 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 6 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 0 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 12 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 12 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 7 | 1 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 3 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.275, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.005, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.170, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.005, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.695, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.065, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.510, 2.520 | poly_space | poly.2 | 0.21 | between |
| 0.170, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_xgate_2: 93.5% at relaxed (675 of 722; 47 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 48 | 0 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 44 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 24 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 12 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 72 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 32 | 11 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 21 | 11 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 62 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 36 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 21 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 5 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 60 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 60 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 18 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 48 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 12 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 8 | 16 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 24 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 24 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 30 | 5 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 6 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.310, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.370, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.310, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.370, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.318, 1.525 | li1_space | li.3 | 0.17 | between |
| 0.853, 1.525 | li1_space | li.3 | 0.17 | between |
| 0.945, 1.525 | li1_width | li.1 | 0.17 | between |
| 1.038, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.435, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.915, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.395, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.792, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.885, 1.525 | li1_width | li.1 | 0.17 | between |
| 0.627, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.915, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.915, 1.865 | li1_space | li.3 | 0.17 | between |
| 1.915, 2.035 | li1_width | li.1 | 0.17 | between |
| 1.195, 2.205 | li1_width | li.1 | 0.17 | between |
| 1.288, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.915, 2.205 | li1_space | li.3 | 0.17 | between |
| 2.542, 2.205 | li1_space | li.3 | 0.17 | between |
| 2.635, 2.205 | li1_width | li.1 | 0.17 | between |
| 1.085, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.305, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.565, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.785, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.045, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.265, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.525, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.745, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.955, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.435, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.915, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.395, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.875, 2.655 | poly_space | poly.2 | 0.21 | between |
| 0.310, 2.777 | li1_width | li.1 | 0.17 | between |
| 1.085, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.305, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.565, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.785, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.045, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.265, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.525, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.745, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.695, 3.140 | li1_width | li.1 | 0.17 | between |
| 3.135, 3.140 | li1_width | li.1 | 0.17 | between |
| 1.915, 3.345 | li1_width | li.1 | 0.17 | between |

## ovis_xgate_4: 91.9% at relaxed (1038 of 1130; 92 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 72 | 14 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 86 | 0 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 30 | 6 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 1 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 12 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 18 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 122 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 58 | 3 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 35 | 12 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 95 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 42 | 14 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 34 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 8 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 96 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 96 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 1 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 25 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 72 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 18 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 0 | 36 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 36 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 36 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 37 | 6 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 9 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.170, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 3.223, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 3.440, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.750, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.967, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 5.133, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 5.350, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.282, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.328, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.595, 0.968 | diff_space | difftap.3 | 0.27 | between |
| 3.862, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 5.237, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.170, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 3.223, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 3.440, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.750, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.967, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 5.133, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 5.350, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.730, 1.470 | li1_width | li.1 | 0.17 | between |
| 2.880, 1.470 | li1_width | li.1 | 0.17 | between |
| 4.790, 1.470 | li1_width | li.1 | 0.17 | between |
| 1.028, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.103, 1.695 | li1_width | li.1 | 0.17 | between |
| 3.835, 1.695 | li1_width | li.1 | 0.17 | between |
| 0.380, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.600, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.860, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.080, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.570, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.790, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.050, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.270, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.530, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.750, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.010, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.230, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.960, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.180, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.440, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.660, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.920, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.140, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.730, 2.520 | poly_space | poly.2 | 0.21 | between |
| 1.155, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.495, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.920, 2.520 | poly_space | poly.2 | 0.21 | between |
| 2.400, 2.520 | poly_space | poly.2 | 0.21 | between |
| 2.880, 2.520 | poly_space | poly.2 | 0.21 | between |
| 4.310, 2.520 | poly_space | poly.2 | 0.21 | between |
| 4.790, 2.520 | poly_space | poly.2 | 0.21 | between |
| 0.380, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.600, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.860, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.080, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.570, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.790, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.050, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.270, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.530, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.750, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.010, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.230, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.960, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.180, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.440, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.660, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.920, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 5.140, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.325, 2.770 | li1_width | li.1 | 0.17 | between |
| 1.680, 3.152 | li1_width | li.1 | 0.17 | between |
| 2.160, 3.152 | li1_width | li.1 | 0.17 | between |
| 4.070, 3.152 | li1_width | li.1 | 0.17 | between |
| 1.502, 3.237 | li1_space | li.3 | 0.185 | between |
| 1.920, 3.345 | li1_width | li.1 | 0.17 | between |
| 3.115, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.170, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 5.133, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 5.350, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 5.133, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 5.350, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.282, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 5.237, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.170, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 5.133, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 5.350, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_xgatec_1: 96.6% at relaxed (315 of 326; 11 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 24 | 4 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 24 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 12 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 8 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 40 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 5 | 2 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 16 | 0 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 16 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 12 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 10 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 3 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 28 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 28 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 5 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 24 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 6 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 0 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 12 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 12 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 7 | 1 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 3 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.275, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.005, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.170, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.005, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.695, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.065, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.510, 2.520 | poly_space | poly.2 | 0.21 | between |
| 0.170, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |

## ovis_xgatec_2: 93.9% at relaxed (678 of 722; 44 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 48 | 0 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 44 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 24 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 12 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 72 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 35 | 8 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 21 | 11 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 62 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 36 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 21 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 5 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 60 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 60 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 18 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 48 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 12 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 8 | 16 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 24 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 24 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 30 | 5 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 6 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.310, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.370, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.310, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.370, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 1.435, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.915, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.395, 1.525 | li1_space | li.3 | 0.17 | between |
| 3.245, 1.525 | li1_space | li.3 | 0.1772 | between |
| 1.915, 1.695 | li1_width | li.1 | 0.17 | between |
| 0.695, 1.900 | li1_width | li.1 | 0.17 | between |
| 3.135, 1.900 | li1_width | li.1 | 0.17 | between |
| 1.085, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.305, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.565, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.785, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.045, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.265, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.525, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.745, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.310, 2.350 | li1_width | li.1 | 0.17 | between |
| 0.955, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.435, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.915, 2.385 | poly_space | poly.2 | 0.21 | between |
| 2.395, 2.385 | poly_space | poly.2 | 0.21 | between |
| 2.875, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.085, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.305, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.565, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.785, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.045, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.265, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.525, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.745, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.195, 2.835 | li1_width | li.1 | 0.17 | between |
| 1.288, 2.835 | li1_space | li.3 | 0.17 | between |
| 1.915, 2.835 | li1_space | li.3 | 0.17 | between |
| 2.542, 2.835 | li1_space | li.3 | 0.17 | between |
| 2.635, 2.835 | li1_width | li.1 | 0.17 | between |
| 1.915, 3.005 | li1_width | li.1 | 0.17 | between |
| 1.915, 3.175 | li1_space | li.3 | 0.17 | between |
| 0.627, 3.345 | li1_width | li.1 | 0.17 | between |
| 1.915, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.945, 3.603 | li1_width | li.1 | 0.17 | between |
| 2.885, 3.603 | li1_width | li.1 | 0.17 | between |

## ovis_xgatec_4: 92.9% at relaxed (1120 of 1205; 85 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 78 | 16 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 94 | 0 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 32 | 4 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 1 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 12 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 17 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 130 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 61 | 9 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 34 | 17 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 121 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 58 | 11 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 32 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 7 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 94 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 94 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 27 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 72 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 18 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 16 | 20 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 36 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 36 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 42 | 7 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 9 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.175, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 5.128, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 5.232, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.175, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 5.128, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.855, 1.695 | li1_width | li.1 | 0.17 | between |
| 4.050, 1.695 | li1_width | li.1 | 0.17 | between |
| 0.458, 1.815 | li1_space | li.3 | 0.185 | between |
| 0.635, 1.900 | li1_width | li.1 | 0.17 | between |
| 3.075, 1.900 | li1_width | li.1 | 0.17 | between |
| 5.025, 1.900 | li1_width | li.1 | 0.17 | between |
| 1.025, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.245, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.505, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.725, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.985, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.205, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.465, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.685, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.415, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.635, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.280, 2.295 | li1_width | li.1 | 0.17 | between |
| 0.450, 2.385 | li1_space | li.3 | 0.17 | between |
| 0.895, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.375, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.855, 2.385 | poly_space | poly.2 | 0.21 | between |
| 2.335, 2.385 | poly_space | poly.2 | 0.21 | between |
| 2.815, 2.385 | poly_space | poly.2 | 0.21 | between |
| 4.285, 2.385 | poly_space | poly.2 | 0.21 | between |
| 4.765, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.025, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.245, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.505, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.725, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.985, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.205, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.465, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.685, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.415, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.635, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.615, 2.835 | li1_width | li.1 | 0.17 | between |
| 1.708, 2.835 | li1_space | li.3 | 0.17 | between |
| 2.002, 2.835 | li1_space | li.3 | 0.17 | between |
| 2.095, 2.835 | li1_width | li.1 | 0.17 | between |
| 2.188, 2.835 | li1_space | li.3 | 0.17 | between |
| 2.575, 2.835 | li1_space | li.3 | 0.17 | between |
| 3.075, 2.835 | li1_space | li.3 | 0.17 | between |
| 3.933, 2.835 | li1_space | li.3 | 0.17 | between |
| 4.025, 2.835 | li1_width | li.1 | 0.17 | between |
| 1.855, 3.005 | li1_width | li.1 | 0.17 | between |
| 3.060, 3.005 | li1_width | li.1 | 0.17 | between |
| 2.820, 3.175 | li1_space | li.3 | 0.17 | between |
| 0.583, 3.345 | li1_width | li.1 | 0.17 | between |
| 1.855, 3.345 | li1_width | li.1 | 0.17 | between |
| 3.800, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.885, 3.595 | li1_width | li.1 | 0.17 | between |
| 2.825, 3.595 | li1_width | li.1 | 0.17 | between |
| 4.775, 3.595 | li1_width | li.1 | 0.17 | between |
| 0.175, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.178, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 3.395, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.705, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.922, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 5.128, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.175, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.178, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 3.395, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.705, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.922, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 5.128, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.283, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.550, 4.308 | diff_space | difftap.3 | 0.27 | between |
| 3.817, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 5.232, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.175, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.178, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 3.395, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.705, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.922, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 5.128, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
