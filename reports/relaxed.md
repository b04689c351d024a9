# Rules drawn at their relaxed value

Measured on `ovis.gds`; an instance is at relaxed when its measured value is at least the rule's relaxed value (definitions: `ovis/signoff/relaxed.py`).

## ovis_csc0_1: 93.0% at relaxed (264 of 284; 20 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 24 | 0 | 0 |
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
| li1_width | li.1 | 0.17 | 0.2 | 3 | 13 | 0 |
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
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 0 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 12 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 12 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 11 | 1 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 3 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.107, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.150, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.192, 0.000 | li1_width | li.1 | 0.17 | between |
| 0.300, 0.762 | li1_width | li.1 | 0.17 | between |
| 2.000, 0.762 | li1_width | li.1 | 0.17 | between |
| 0.300, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.000, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.300, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.000, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.535, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.705, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.075, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.245, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.505, 2.520 | poly_space | poly.2 | 0.21 | between |
| 1.765, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.300, 4.565 | li1_width | li.1 | 0.17 | between |
| 2.000, 4.565 | li1_width | li.1 | 0.17 | between |
| 0.107, 5.440 | li1_width | li.1 | 0.17 | between |
| 1.150, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.192, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_csc0_2: 89.7% at relaxed (486 of 542; 56 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 36 | 4 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 36 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 24 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 7 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 64 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 10 | 5 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 0 | 27 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 40 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 28 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 14 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 3 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 36 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 36 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 1 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 48 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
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
| 0.095, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.103, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.658, 0.000 | li1_width | li.1 | 0.17 | between |
| 3.575, 0.000 | li1_width | li.1 | 0.17 | between |
| 0.275, 0.762 | li1_width | li.1 | 0.17 | between |
| 1.930, 0.762 | li1_width | li.1 | 0.17 | between |
| 3.385, 0.762 | li1_width | li.1 | 0.17 | between |
| 0.275, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.385, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.170, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.850, 1.160 | li1_width | li.1 | 0.17 | between |
| 2.900, 1.160 | li1_width | li.1 | 0.17 | between |
| 0.170, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.385, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 1.930, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.875, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.920, 1.865 | li1_space | li.3 | 0.17 | between |
| 1.920, 2.035 | li1_width | li.1 | 0.17 | between |
| 1.930, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.580, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.800, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.280, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.760, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.020, 2.485 | li1_space | li.3 | 0.17 | between |
| 0.850, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.190, 2.570 | li1_width | li.1 | 0.17 | between |
| 2.650, 2.570 | li1_width | li.1 | 0.17 | between |
| 0.510, 2.655 | li1_width | li.1 | 0.17 | between |
| 0.680, 2.655 | li1_space | li.3 | 0.17 | between |
| 1.450, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.930, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.410, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.890, 2.655 | poly_space | poly.2 | 0.21 | between |
| 3.150, 2.655 | li1_width | li.1 | 0.17 | between |
| 1.580, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.800, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.280, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.760, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.145, 3.345 | li1_width | li.1 | 0.17 | between |
| 1.925, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.170, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.440, 3.967 | li1_width | li.1 | 0.17 | between |
| 2.410, 3.967 | li1_width | li.1 | 0.17 | between |
| 0.170, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 4.565 | li1_width | li.1 | 0.17 | between |
| 1.930, 4.565 | li1_width | li.1 | 0.17 | between |
| 3.385, 4.565 | li1_width | li.1 | 0.17 | between |
| 0.095, 5.440 | li1_width | li.1 | 0.17 | between |
| 1.103, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.658, 5.440 | li1_width | li.1 | 0.17 | between |
| 3.575, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_csc0_4: 88.8% at relaxed (805 of 907; 102 between min and relaxed, 0 below min)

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
| li1_space | li.3 | 0.17 | 0.2 | 23 | 7 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 0 | 40 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 80 | 0 | 0 |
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
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 24 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 36 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 36 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 47 | 7 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 9 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.095, 0.000 | li1_width | li.1 | 0.17 | between |
| 0.993, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.430, 0.000 | li1_width | li.1 | 0.17 | between |
| 3.967, 0.000 | li1_width | li.1 | 0.17 | between |
| 4.965, 0.000 | li1_width | li.1 | 0.17 | between |
| 0.275, 0.708 | li1_width | li.1 | 0.17 | between |
| 1.710, 0.708 | li1_width | li.1 | 0.17 | between |
| 3.150, 0.708 | li1_width | li.1 | 0.17 | between |
| 4.785, 0.708 | li1_width | li.1 | 0.17 | between |
| 0.170, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 4.673, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 4.890, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.282, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 4.777, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.740, 1.105 | li1_width | li.1 | 0.17 | between |
| 2.190, 1.105 | li1_width | li.1 | 0.17 | between |
| 3.640, 1.105 | li1_width | li.1 | 0.17 | between |
| 0.170, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 4.673, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 4.890, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.465, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.915, 1.695 | li1_width | li.1 | 0.17 | between |
| 3.935, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.065, 1.865 | li1_space | li.3 | 0.17 | between |
| 1.220, 2.035 | li1_width | li.1 | 0.17 | between |
| 2.670, 2.035 | li1_width | li.1 | 0.17 | between |
| 0.990, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.470, 2.205 | li1_space | li.3 | 0.17 | between |
| 2.430, 2.205 | li1_space | li.3 | 0.17 | between |
| 2.910, 2.205 | li1_space | li.3 | 0.17 | between |
| 0.880, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.100, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.360, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.580, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.840, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.320, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.800, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.020, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.280, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.500, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.490, 2.570 | li1_width | li.1 | 0.17 | between |
| 1.950, 2.570 | li1_width | li.1 | 0.17 | between |
| 3.390, 2.570 | li1_width | li.1 | 0.17 | between |
| 0.750, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.230, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.470, 2.655 | li1_width | li.1 | 0.17 | between |
| 1.710, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.190, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.670, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.910, 2.655 | li1_width | li.1 | 0.17 | between |
| 3.150, 2.655 | poly_space | poly.2 | 0.21 | between |
| 3.630, 2.655 | poly_space | poly.2 | 0.21 | between |
| 4.400, 2.655 | li1_space | li.3 | 0.17 | between |
| 4.570, 2.655 | li1_width | li.1 | 0.17 | between |
| 0.990, 2.775 | li1_width | li.1 | 0.17 | between |
| 2.430, 2.775 | li1_width | li.1 | 0.17 | between |
| 3.890, 2.775 | li1_width | li.1 | 0.17 | between |
| 0.880, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.100, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.360, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.580, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.840, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.320, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.800, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.020, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.280, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.500, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.060, 2.860 | li1_space | li.3 | 0.17 | between |
| 4.230, 3.315 | li1_width | li.1 | 0.17 | between |
| 1.710, 3.345 | li1_width | li.1 | 0.17 | between |
| 3.160, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.170, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 4.673, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 4.890, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.170, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 1.230, 4.305 | li1_width | li.1 | 0.17 | between |
| 2.670, 4.305 | li1_width | li.1 | 0.17 | between |
| 4.673, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 4.890, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.282, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 4.777, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.275, 4.558 | li1_width | li.1 | 0.17 | between |
| 1.710, 4.558 | li1_width | li.1 | 0.17 | between |
| 3.150, 4.558 | li1_width | li.1 | 0.17 | between |
| 4.785, 4.558 | li1_width | li.1 | 0.17 | between |
| 0.170, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.388, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 4.673, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 4.890, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.095, 5.440 | li1_width | li.1 | 0.17 | between |
| 0.993, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.430, 5.440 | li1_width | li.1 | 0.17 | between |
| 3.967, 5.440 | li1_width | li.1 | 0.17 | between |
| 4.965, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_xgate_1: 94.0% at relaxed (312 of 332; 20 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 28 | 0 | 0 |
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
| li1_width | li.1 | 0.17 | 0.2 | 3 | 13 | 0 |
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
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 0 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 12 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 12 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 11 | 1 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 3 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.958, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.192, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.000, 0.762 | li1_width | li.1 | 0.17 | between |
| 0.300, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.000, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.300, 1.075 | li1_width | li.1 | 0.17 | between |
| 1.505, 1.075 | li1_width | li.1 | 0.17 | between |
| 0.300, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.000, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.535, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.705, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.075, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.245, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.505, 2.520 | poly_space | poly.2 | 0.21 | between |
| 1.765, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.300, 4.565 | li1_width | li.1 | 0.17 | between |
| 2.000, 4.565 | li1_width | li.1 | 0.17 | between |
| 0.107, 5.440 | li1_width | li.1 | 0.17 | between |
| 1.150, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.192, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_xgate_2: 91.0% at relaxed (587 of 645; 58 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 44 | 4 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 44 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 24 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 11 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 72 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 13 | 7 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 0 | 27 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 54 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 36 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 18 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 5 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 52 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 52 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 11 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 48 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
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
| 0.922, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.848, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.930, 0.762 | li1_width | li.1 | 0.17 | between |
| 0.275, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.385, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.170, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 1.075 | li1_width | li.1 | 0.17 | between |
| 1.440, 1.075 | li1_width | li.1 | 0.17 | between |
| 2.410, 1.075 | li1_width | li.1 | 0.17 | between |
| 3.385, 1.075 | li1_width | li.1 | 0.17 | between |
| 0.850, 1.160 | li1_width | li.1 | 0.17 | between |
| 2.900, 1.160 | li1_width | li.1 | 0.17 | between |
| 0.170, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.385, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 1.440, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.930, 1.525 | li1_space | li.3 | 0.17 | between |
| 2.410, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.875, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.920, 1.865 | li1_space | li.3 | 0.17 | between |
| 1.920, 2.035 | li1_width | li.1 | 0.17 | between |
| 1.930, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.580, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.800, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.280, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.760, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.020, 2.485 | li1_space | li.3 | 0.17 | between |
| 0.850, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.190, 2.570 | li1_width | li.1 | 0.17 | between |
| 2.650, 2.570 | li1_width | li.1 | 0.17 | between |
| 0.510, 2.655 | li1_width | li.1 | 0.17 | between |
| 0.680, 2.655 | li1_space | li.3 | 0.17 | between |
| 1.450, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.930, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.410, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.890, 2.655 | poly_space | poly.2 | 0.21 | between |
| 3.150, 2.655 | li1_width | li.1 | 0.17 | between |
| 1.580, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.800, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.280, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.760, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.145, 3.345 | li1_width | li.1 | 0.17 | between |
| 1.925, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.170, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.440, 3.967 | li1_width | li.1 | 0.17 | between |
| 2.410, 3.967 | li1_width | li.1 | 0.17 | between |
| 0.170, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 4.565 | li1_width | li.1 | 0.17 | between |
| 1.930, 4.565 | li1_width | li.1 | 0.17 | between |
| 3.385, 4.565 | li1_width | li.1 | 0.17 | between |
| 0.095, 5.440 | li1_width | li.1 | 0.17 | between |
| 1.103, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.658, 5.440 | li1_width | li.1 | 0.17 | between |
| 3.575, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_xgate_4: 89.4% at relaxed (968 of 1083; 115 between min and relaxed, 0 below min)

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
| li1_space | li.3 | 0.17 | 0.2 | 36 | 2 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 0 | 40 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 93 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 42 | 14 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 33 | 0 | 0 |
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
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 4 | 32 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 36 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 36 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 41 | 6 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 9 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.905, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.862, 0.000 | li1_width | li.1 | 0.17 | between |
| 4.718, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.895, 0.708 | li1_width | li.1 | 0.17 | between |
| 3.830, 0.708 | li1_width | li.1 | 0.17 | between |
| 0.175, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 3.197, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 3.415, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.725, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.942, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 5.128, 0.785 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.280, 0.965 | li1_width | li.1 | 0.17 | between |
| 1.315, 0.965 | li1_width | li.1 | 0.17 | between |
| 2.375, 0.965 | li1_width | li.1 | 0.17 | between |
| 3.310, 0.965 | li1_width | li.1 | 0.17 | between |
| 4.285, 0.965 | li1_width | li.1 | 0.17 | between |
| 5.240, 0.965 | li1_width | li.1 | 0.17 | between |
| 0.287, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.303, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.570, 0.968 | diff_space | difftap.3 | 0.27 | between |
| 3.837, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 5.232, 0.968 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.735, 1.105 | li1_width | li.1 | 0.17 | between |
| 2.855, 1.105 | li1_width | li.1 | 0.17 | between |
| 4.775, 1.105 | li1_width | li.1 | 0.17 | between |
| 0.175, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 3.197, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 3.415, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.725, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.942, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 5.128, 1.145 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.025, 1.695 | li1_width | li.1 | 0.17 | between |
| 2.085, 1.695 | li1_width | li.1 | 0.17 | between |
| 3.815, 1.695 | li1_width | li.1 | 0.17 | between |
| 0.385, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.605, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.865, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.085, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.545, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.765, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.025, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.245, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.505, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.725, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.985, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.205, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.935, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.155, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.415, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.635, 2.340 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.495, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.735, 2.520 | poly_space | poly.2 | 0.21 | between |
| 0.975, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.145, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.895, 2.520 | poly_space | poly.2 | 0.21 | between |
| 2.375, 2.520 | poly_space | poly.2 | 0.21 | between |
| 2.615, 2.520 | li1_width | li.1 | 0.17 | between |
| 2.855, 2.520 | poly_space | poly.2 | 0.21 | between |
| 3.095, 2.520 | li1_width | li.1 | 0.17 | between |
| 4.285, 2.520 | poly_space | poly.2 | 0.21 | between |
| 4.525, 2.520 | li1_width | li.1 | 0.17 | between |
| 4.765, 2.520 | poly_space | poly.2 | 0.21 | between |
| 5.025, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.655, 2.627 | li1_width | li.1 | 0.17 | between |
| 2.135, 2.627 | li1_width | li.1 | 0.17 | between |
| 4.045, 2.627 | li1_width | li.1 | 0.17 | between |
| 0.385, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.605, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.865, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.085, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.545, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.765, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.025, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.245, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.505, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.725, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.985, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.205, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 3.935, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.155, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.415, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.635, 2.700 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.485, 2.712 | li1_space | li.3 | 0.17 | between |
| 1.315, 3.315 | li1_width | li.1 | 0.17 | between |
| 1.895, 3.345 | li1_width | li.1 | 0.17 | between |
| 3.090, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.175, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 5.128, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.175, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 2.375, 4.305 | li1_width | li.1 | 0.17 | between |
| 4.285, 4.305 | li1_width | li.1 | 0.17 | between |
| 5.128, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.287, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 5.232, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 0.280, 4.558 | li1_width | li.1 | 0.17 | between |
| 1.895, 4.558 | li1_width | li.1 | 0.17 | between |
| 3.570, 4.558 | li1_width | li.1 | 0.17 | between |
| 5.240, 4.558 | li1_width | li.1 | 0.17 | between |
| 0.175, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.393, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 5.128, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.098, 5.440 | li1_width | li.1 | 0.17 | between |
| 1.087, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.732, 5.440 | li1_width | li.1 | 0.17 | between |
| 4.405, 5.440 | li1_width | li.1 | 0.17 | between |
| 5.423, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_xgatec_1: 93.8% at relaxed (304 of 324; 20 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 28 | 0 | 0 |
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
| li1_width | li.1 | 0.17 | 0.2 | 3 | 13 | 0 |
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
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
| npc_width | npc.1 | 0.27 | 0.3 | 0 | 0 | 0 |
| poly_enc_licon | licon.8 | 0.05 | 0.07 | 12 | 0 | 0 |
| poly_enc_licon_end | licon.8a | 0.08 | 0.1 | 12 | 0 | 0 |
| poly_endcap | poly.8 | 0.13 | 0.15 | 12 | 0 | 0 |
| poly_space | poly.2 | 0.21 | 0.25 | 11 | 1 | 0 |
| poly_space_diff | poly.4 | 0.075 | 0.1 | 0 | 0 | 0 |
| poly_width | poly.1a | 0.15 | 0.17 | 3 | 0 | 0 |
| polylicon_space_diff | licon.14 | 0.19 | 0.25 | 0 | 0 | 0 |
| tap_enc_licon_end | licon.7 | 0.12 | 0.13 | 0 | 0 | 0 |
| tap_width | difftap.1 | 0.15 | 0.17 | 0 | 0 | 0 |
| via_space | via.2 | 0.17 | 0.2 | 0 | 0 | 0 |

| x, y (um) | rule | kit | measured | class |
| --- | --- | --- | --- | --- |
| 0.107, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.150, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.192, 0.000 | li1_width | li.1 | 0.17 | between |
| 0.300, 0.762 | li1_width | li.1 | 0.17 | between |
| 2.000, 0.762 | li1_width | li.1 | 0.17 | between |
| 0.300, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.000, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.300, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 2.000, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.535, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.705, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.075, 2.520 | li1_space | li.3 | 0.17 | between |
| 1.245, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.505, 2.520 | poly_space | poly.2 | 0.21 | between |
| 1.765, 2.520 | li1_width | li.1 | 0.17 | between |
| 0.890, 4.140 | li1_width | li.1 | 0.17 | between |
| 2.000, 4.140 | li1_width | li.1 | 0.17 | between |
| 0.300, 4.565 | li1_width | li.1 | 0.17 | between |
| 0.107, 5.440 | li1_width | li.1 | 0.17 | between |
| 1.343, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_xgatec_2: 91.3% at relaxed (590 of 646; 56 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 44 | 4 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 44 | 4 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 24 | 0 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 0 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 8 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 11 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 72 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 16 | 5 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 0 | 27 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 54 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 36 | 0 | 0 |
| mcon_space | ct.2 | 0.19 | 0.21 | 18 | 0 | 0 |
| met1_area | m1.6 | 0.083 | 0.1 | 5 | 0 | 0 |
| met1_enc_mcon | m1.4 | 0.03 | 0.05 | 52 | 0 | 0 |
| met1_enc_mcon_end | m1.5 | 0.06 | 0.08 | 52 | 0 | 0 |
| met1_enc_via | via.4a | 0.055 | 0.075 | 0 | 0 | 0 |
| met1_enc_via_end | via.5a | 0.085 | 0.105 | 0 | 0 | 0 |
| met1_space | m1.2 | 0.14 | 0.17 | 0 | 0 | 0 |
| met1_width | m1.1 | 0.14 | 0.17 | 11 | 0 | 0 |
| met2_enc_via | m2.4 | 0.055 | 0.075 | 0 | 0 | 0 |
| met2_enc_via_end | m2.5 | 0.085 | 0.105 | 0 | 0 | 0 |
| met2_width | m2.1 | 0.14 | 0.17 | 0 | 0 | 0 |
| npc_enc_polylicon | licon.15 | 0.1 | 0.13 | 48 | 0 | 0 |
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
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
| 0.095, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.103, 0.000 | li1_width | li.1 | 0.17 | between |
| 2.658, 0.000 | li1_width | li.1 | 0.17 | between |
| 3.575, 0.000 | li1_width | li.1 | 0.17 | between |
| 0.275, 0.762 | li1_width | li.1 | 0.17 | between |
| 1.930, 0.762 | li1_width | li.1 | 0.17 | between |
| 3.385, 0.762 | li1_width | li.1 | 0.17 | between |
| 0.275, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.385, 0.780 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 0.170, 0.895 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.440, 1.160 | li1_width | li.1 | 0.17 | between |
| 2.410, 1.160 | li1_width | li.1 | 0.17 | between |
| 0.170, 1.255 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 3.385, 1.370 | diff_enc_licon_end | licon.5c | 0.06 | between |
| 1.930, 1.525 | li1_space | li.3 | 0.17 | between |
| 1.145, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.925, 1.695 | li1_width | li.1 | 0.17 | between |
| 1.800, 1.865 | li1_space | li.3 | 0.17 | between |
| 1.920, 2.035 | li1_width | li.1 | 0.17 | between |
| 1.930, 2.205 | li1_space | li.3 | 0.17 | between |
| 1.580, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.800, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.280, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.760, 2.475 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.020, 2.485 | li1_space | li.3 | 0.17 | between |
| 0.850, 2.520 | li1_width | li.1 | 0.17 | between |
| 1.190, 2.570 | li1_width | li.1 | 0.17 | between |
| 2.650, 2.570 | li1_width | li.1 | 0.17 | between |
| 0.510, 2.655 | li1_width | li.1 | 0.17 | between |
| 0.680, 2.655 | li1_space | li.3 | 0.17 | between |
| 1.450, 2.655 | poly_space | poly.2 | 0.21 | between |
| 1.930, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.410, 2.655 | poly_space | poly.2 | 0.21 | between |
| 2.890, 2.655 | poly_space | poly.2 | 0.21 | between |
| 3.150, 2.655 | li1_width | li.1 | 0.17 | between |
| 1.580, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.800, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.060, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.280, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.540, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.760, 2.835 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.875, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.170, 3.960 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.850, 3.967 | li1_width | li.1 | 0.17 | between |
| 2.900, 3.967 | li1_width | li.1 | 0.17 | between |
| 0.275, 4.140 | li1_width | li.1 | 0.17 | between |
| 1.440, 4.140 | li1_width | li.1 | 0.17 | between |
| 2.410, 4.140 | li1_width | li.1 | 0.17 | between |
| 3.385, 4.140 | li1_width | li.1 | 0.17 | between |
| 0.170, 4.320 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.930, 4.565 | li1_width | li.1 | 0.17 | between |
| 0.922, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.848, 5.440 | li1_width | li.1 | 0.17 | between |

## ovis_xgatec_4: 91.6% at relaxed (1051 of 1148; 97 between min and relaxed, 0 below min)

| rule | kit | min | relaxed | at relaxed | between | below min |
| --- | --- | --- | --- | --- | --- | --- |
| diff_enc_licon | licon.5a | 0.04 | 0.06 | 78 | 16 | 0 |
| diff_enc_licon_end | licon.5c | 0.06 | 0.08 | 94 | 0 | 0 |
| diff_ext_gate | poly.7 | 0.25 | 0.28 | 34 | 2 | 0 |
| diff_space | difftap.3 | 0.27 | 0.3 | 0 | 1 | 0 |
| diff_width | difftap.1 | 0.15 | 0.18 | 0 | 0 | 0 |
| implant_enc_diff | nsd.5a | 0.125 | 0.15 | 12 | 0 | 0 |
| implant_enc_tap | nsd.5b | 0.125 | 0.15 | 0 | 0 | 0 |
| implant_width | nsd.1 | 0.38 | 0.42 | 0 | 0 | 0 |
| li1_area | li.6 | 0.0561 | 0.07 | 17 | 0 | 0 |
| li1_enc_licon_end | li.5 | 0.08 | 0.1 | 130 | 0 | 0 |
| li1_space | li.3 | 0.17 | 0.2 | 37 | 4 | 0 |
| li1_width | li.1 | 0.17 | 0.2 | 0 | 41 | 0 |
| licon_space | licon.2 | 0.17 | 0.19 | 121 | 0 | 0 |
| licon_space_gate | licon.11 | 0.055 | 0.075 | 63 | 6 | 0 |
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
| npc_space_gate | npc.4 | 0.09 | 0.15 | 0 | 0 | 0 |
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
| 0.635, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.835, 0.000 | li1_width | li.1 | 0.17 | between |
| 3.285, 0.000 | li1_width | li.1 | 0.17 | between |
| 4.930, 0.000 | li1_width | li.1 | 0.17 | between |
| 1.355, 0.708 | li1_width | li.1 | 0.17 | between |
| 2.315, 0.708 | li1_width | li.1 | 0.17 | between |
| 4.255, 0.708 | li1_width | li.1 | 0.17 | between |
| 0.170, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 5.345, 0.785 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.835, 0.965 | li1_width | li.1 | 0.17 | between |
| 3.530, 0.965 | li1_width | li.1 | 0.17 | between |
| 5.240, 0.965 | li1_width | li.1 | 0.17 | between |
| 0.170, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 5.345, 1.145 | diff_enc_licon | licon.5a | 0.04 | between |
| 1.835, 1.695 | li1_width | li.1 | 0.17 | between |
| 4.030, 1.695 | li1_width | li.1 | 0.17 | between |
| 0.275, 1.930 | li1_width | li.1 | 0.17 | between |
| 0.445, 2.180 | li1_space | li.3 | 0.17 | between |
| 1.005, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.225, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.485, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.705, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.965, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.185, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.445, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.665, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.395, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.615, 2.205 | poly_enc_licon | licon.8 | 0.05 | between |
| 0.615, 2.265 | li1_width | li.1 | 0.17 | between |
| 3.055, 2.265 | li1_width | li.1 | 0.17 | between |
| 5.005, 2.265 | li1_width | li.1 | 0.17 | between |
| 0.875, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.115, 2.385 | li1_width | li.1 | 0.17 | between |
| 1.355, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.835, 2.385 | poly_space | poly.2 | 0.21 | between |
| 2.315, 2.385 | poly_space | poly.2 | 0.21 | between |
| 2.555, 2.385 | li1_width | li.1 | 0.17 | between |
| 2.795, 2.385 | poly_space | poly.2 | 0.21 | between |
| 4.265, 2.385 | poly_space | poly.2 | 0.21 | between |
| 4.505, 2.385 | li1_width | li.1 | 0.17 | between |
| 4.745, 2.385 | poly_space | poly.2 | 0.21 | between |
| 1.595, 2.470 | li1_width | li.1 | 0.17 | between |
| 2.075, 2.470 | li1_width | li.1 | 0.17 | between |
| 4.005, 2.470 | li1_width | li.1 | 0.17 | between |
| 1.005, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.225, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.485, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.705, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 1.965, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.185, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.445, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.665, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.395, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 4.615, 2.565 | poly_enc_licon | licon.8 | 0.05 | between |
| 2.555, 2.835 | li1_space | li.3 | 0.17 | between |
| 3.055, 2.835 | li1_space | li.3 | 0.17 | between |
| 1.835, 3.005 | li1_width | li.1 | 0.17 | between |
| 3.040, 3.005 | li1_width | li.1 | 0.17 | between |
| 2.800, 3.175 | li1_space | li.3 | 0.17 | between |
| 0.570, 3.345 | li1_width | li.1 | 0.17 | between |
| 1.835, 3.345 | li1_width | li.1 | 0.17 | between |
| 3.780, 3.345 | li1_width | li.1 | 0.17 | between |
| 0.170, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.158, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 3.375, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.685, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.902, 3.945 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 3.945 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.865, 4.140 | li1_width | li.1 | 0.17 | between |
| 2.805, 4.140 | li1_width | li.1 | 0.17 | between |
| 4.755, 4.140 | li1_width | li.1 | 0.17 | between |
| 0.170, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.275, 4.305 | li1_width | li.1 | 0.17 | between |
| 1.355, 4.305 | li1_width | li.1 | 0.17 | between |
| 2.315, 4.305 | li1_width | li.1 | 0.17 | between |
| 3.158, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 3.270, 4.305 | li1_width | li.1 | 0.17 | between |
| 3.375, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.685, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.902, 4.305 | licon_space_gate | licon.11 | 0.055 | between |
| 4.255, 4.305 | li1_width | li.1 | 0.17 | between |
| 5.240, 4.305 | li1_width | li.1 | 0.17 | between |
| 5.345, 4.305 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.263, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 3.530, 4.308 | diff_space | difftap.3 | 0.27 | between |
| 3.797, 4.308 | diff_ext_gate | poly.7 | 0.265 | between |
| 1.835, 4.558 | li1_width | li.1 | 0.17 | between |
| 3.790, 4.558 | li1_width | li.1 | 0.17 | between |
| 0.170, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.158, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 3.375, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.685, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 3.902, 4.665 | licon_space_gate | licon.11 | 0.055 | between |
| 5.345, 4.665 | diff_enc_licon | licon.5a | 0.04 | between |
| 0.875, 5.440 | li1_width | li.1 | 0.17 | between |
| 2.812, 5.440 | li1_width | li.1 | 0.17 | between |
| 4.697, 5.440 | li1_width | li.1 | 0.17 | between |
