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
