# Contact report

Nodes that could get only one contact (generator) or that have one (audit of the GDS).
Rules each cell meets only at the kit minimum are listed too.

## ovis_csc0_1
- nodes audited: 13
- single contacts: none
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 2, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=0.275, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=0.880, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=2.005

## ovis_csc0_2
- nodes audited: 24
- single contacts: none
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 3, poly_space (poly.2) = 0.21 at the heads beside slot 4, poly_space (poly.2) = 0.21 at the heads beside slot 5, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 6, licon_space_gate (licon.11) = 0.055 at slot 0, licon_space_gate (licon.11) = 0.055 at slot 6, poly_enc_licon (licon.8) = 0.05 at the head of gate 0, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=0.280, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=0.745, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=1.350, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=2.445, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=3.400

## ovis_csc0_4
- nodes audited: 37
- single contacts: mcon junction at (1.455, 2.655): 1 mcon, mcon junction at (2.895, 2.655): 1 mcon, mcon junction at (4.565, 2.655): 1 mcon
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 8, poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_enc_licon (licon.8) = 0.05 at the head of gate 5, poly_enc_licon (licon.8) = 0.05 at the head of gate 6, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 2, poly_space (poly.2) = 0.21 at the heads beside slot 3, poly_space (poly.2) = 0.21 at the heads beside slot 4, poly_space (poly.2) = 0.21 at the heads beside slot 5, poly_space (poly.2) = 0.21 at the heads beside slot 6, poly_space (poly.2) = 0.21 at the heads beside slot 7, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 9, licon_space_gate (licon.11) = 0.055 at slot 0, licon_space_gate (licon.11) = 0.055 at slot 9, poly_enc_licon (licon.8) = 0.05 at the head of gate 0, poly_enc_licon (licon.8) = 0.05 at the head of gate 7, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes

## ovis_fa_1
- nodes audited: 69
- single contacts: mcon junction at (0.495, 2.235): 1 mcon, mcon junction at (0.995, 2.235): 1 mcon, mcon junction at (1.495, 2.605): 1 mcon, mcon junction at (2.745, 2.605): 1 mcon, mcon junction at (3.275, 2.235): 1 mcon, mcon junction at (4.285, 2.235): 1 mcon, mcon junction at (4.765, 2.605): 1 mcon, mcon junction at (5.975, 2.975): 1 mcon, mcon junction at (6.475, 2.605): 1 mcon, mcon junction at (7.015, 2.975): 1 mcon, mcon junction at (8.245, 2.235): 1 mcon, mcon junction at (5.620, 2.235): 1 mcon, mcon junction at (1.850, 2.975): 1 mcon
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 10, li1_space (li.3) = 0.17 at the link at slot 13, li1_space (li.3) = 0.17 at the link at slot 3, diff_enc_licon (licon.5a) = 0.04 at slot 13, poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 11, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_enc_licon (licon.8) = 0.05 at the head of gate 6, poly_enc_licon (licon.8) = 0.05 at the head of gate 8, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 11, poly_space (poly.2) = 0.21 at the heads beside slot 2, poly_space (poly.2) = 0.21 at the heads beside slot 6, poly_space (poly.2) = 0.21 at the heads beside slot 8, poly_space (poly.2) = 0.21 at the heads beside slot 9, diff_space (difftap.3) = 0.27 at slot 13, poly_enc_licon (licon.8) = 0.05 at the head of gate 5, poly_enc_licon (licon.8) = 0.05 at the head of gate 7, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 14, licon_space_gate (licon.11) = 0.055 at slot 0, licon_space_gate (licon.11) = 0.055 at slot 14, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes, met1_space (m1.2) = 0.14 at the met1 over the pads, met1_enc_mcon (m1.4) = 0.03 at the met1 over the pads, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=3.010, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:internal x=3.515, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=4.020, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:SUM_N x=5.620, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:internal x=6.225, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=6.745, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=0.280, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=0.745, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:COUT_N x=1.850, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=2.475, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=3.010, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=3.515, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=4.020, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:SUM_N x=5.620, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=6.225, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=6.745

## ovis_fa_2
- nodes audited: 75
- single contacts: mcon junction at (0.480, 2.605): 1 mcon, mcon junction at (0.960, 2.605): 1 mcon, mcon junction at (1.440, 2.975): 1 mcon, mcon junction at (2.690, 2.975): 1 mcon, mcon junction at (3.170, 2.605): 1 mcon, mcon junction at (4.130, 2.605): 1 mcon, mcon junction at (4.610, 2.975): 1 mcon, mcon junction at (5.800, 2.235): 1 mcon, mcon junction at (6.280, 2.975): 1 mcon, mcon junction at (6.820, 2.235): 1 mcon, mcon junction at (7.530, 2.235): 1 mcon, mcon junction at (8.010, 2.605): 1 mcon, mcon junction at (8.720, 2.605): 1 mcon, mcon junction at (5.445, 2.605): 1 mcon, mcon junction at (1.795, 2.235): 1 mcon
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 10, li1_space (li.3) = 0.17 at the link at slot 13, li1_space (li.3) = 0.17 at the link at slot 15, li1_space (li.3) = 0.17 at the link at slot 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 11, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_enc_licon (licon.8) = 0.05 at the head of gate 6, poly_enc_licon (licon.8) = 0.05 at the head of gate 8, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 11, poly_space (poly.2) = 0.21 at the heads beside slot 14, poly_space (poly.2) = 0.21 at the heads beside slot 2, poly_space (poly.2) = 0.21 at the heads beside slot 6, poly_space (poly.2) = 0.21 at the heads beside slot 8, poly_space (poly.2) = 0.21 at the heads beside slot 9, poly_enc_licon (licon.8) = 0.05 at the head of gate 5, poly_enc_licon (licon.8) = 0.05 at the head of gate 7, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 16, licon_space_gate (licon.11) = 0.055 at slot 0, licon_space_gate (licon.11) = 0.055 at slot 16, poly_enc_licon (licon.8) = 0.05 at the head of gate 0, poly_enc_licon (licon.8) = 0.05 at the head of gate 10, poly_enc_licon (licon.8) = 0.05 at the head of gate 13, poly_enc_licon (licon.8) = 0.05 at the head of gate 14, poly_enc_licon (licon.8) = 0.05 at the head of gate 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 9, diff_space (difftap.3) = 0.27 at slot 0, diff_space (difftap.3) = 0.27 at slot 16, diff_ext_gate (poly.7) = 0.25 at the diffusion step at slot 5, poly_space (poly.2) = 0.21 at the heads beside slot 5, poly_space_diff (poly.4) = 0.075 at the diffusion step at slot 5, diff_ext_gate (poly.7) = 0.25 at the diffusion step at slot 7, poly_space (poly.2) = 0.21 at the heads beside slot 7, poly_space_diff (poly.4) = 0.075 at the diffusion step at slot 7, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes, met1_space (m1.2) = 0.14 at the met1 over the pads, met1_enc_mcon (m1.4) = 0.03 at the met1 over the pads, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=2.930, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:internal x=3.410, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=3.890, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:SUM_N x=5.445, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:internal x=6.040, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=6.550, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=0.265, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=0.720, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:COUT_N x=1.795, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=2.420, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=2.930, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=3.410, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=3.890, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:SUM_N x=5.445, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=6.040, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=6.550

## ovis_fa_4
- nodes audited: 95
- single contacts: mcon junction at (0.475, 2.605): 1 mcon, mcon junction at (0.955, 2.605): 1 mcon, mcon junction at (1.435, 2.975): 1 mcon, mcon junction at (2.675, 2.975): 1 mcon, mcon junction at (3.155, 2.605): 1 mcon, mcon junction at (4.115, 2.605): 1 mcon, mcon junction at (4.595, 2.975): 1 mcon, mcon junction at (5.785, 2.235): 1 mcon, mcon junction at (6.265, 2.975): 1 mcon, mcon junction at (6.745, 2.235): 1 mcon, mcon junction at (7.455, 2.235): 1 mcon, mcon junction at (7.935, 2.235): 1 mcon, mcon junction at (8.415, 2.235): 1 mcon, mcon junction at (8.895, 2.605): 1 mcon, mcon junction at (9.605, 2.605): 1 mcon, mcon junction at (10.085, 2.605): 1 mcon, mcon junction at (10.565, 2.605): 1 mcon, mcon junction at (5.430, 2.605): 1 mcon, mcon junction at (1.790, 2.235): 1 mcon
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 10, li1_space (li.3) = 0.17 at the link at slot 13, li1_space (li.3) = 0.17 at the link at slot 17, li1_space (li.3) = 0.17 at the link at slot 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 11, poly_enc_licon (licon.8) = 0.05 at the head of gate 14, poly_enc_licon (licon.8) = 0.05 at the head of gate 15, poly_enc_licon (licon.8) = 0.05 at the head of gate 18, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_enc_licon (licon.8) = 0.05 at the head of gate 6, poly_enc_licon (licon.8) = 0.05 at the head of gate 8, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 11, poly_space (poly.2) = 0.21 at the heads beside slot 14, poly_space (poly.2) = 0.21 at the heads beside slot 15, poly_space (poly.2) = 0.21 at the heads beside slot 16, poly_space (poly.2) = 0.21 at the heads beside slot 18, poly_space (poly.2) = 0.21 at the heads beside slot 19, poly_space (poly.2) = 0.21 at the heads beside slot 2, poly_space (poly.2) = 0.21 at the heads beside slot 6, poly_space (poly.2) = 0.21 at the heads beside slot 8, poly_space (poly.2) = 0.21 at the heads beside slot 9, poly_enc_licon (licon.8) = 0.05 at the head of gate 5, poly_enc_licon (licon.8) = 0.05 at the head of gate 7, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 20, licon_space_gate (licon.11) = 0.055 at slot 0, licon_space_gate (licon.11) = 0.055 at slot 20, poly_enc_licon (licon.8) = 0.05 at the head of gate 0, poly_enc_licon (licon.8) = 0.05 at the head of gate 10, poly_enc_licon (licon.8) = 0.05 at the head of gate 13, poly_enc_licon (licon.8) = 0.05 at the head of gate 16, poly_enc_licon (licon.8) = 0.05 at the head of gate 17, poly_enc_licon (licon.8) = 0.05 at the head of gate 19, poly_enc_licon (licon.8) = 0.05 at the head of gate 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 9, diff_space (difftap.3) = 0.27 at slot 0, diff_space (difftap.3) = 0.27 at slot 20, diff_ext_gate (poly.7) = 0.25 at the diffusion step at slot 5, poly_space (poly.2) = 0.21 at the heads beside slot 5, poly_space_diff (poly.4) = 0.075 at the diffusion step at slot 5, diff_ext_gate (poly.7) = 0.25 at the diffusion step at slot 7, poly_space (poly.2) = 0.21 at the heads beside slot 7, poly_space_diff (poly.4) = 0.075 at the diffusion step at slot 7, poly_enc_licon (licon.8) = 0.05 at the head of gate 12, diff_ext_gate (poly.7) = 0.25 at the diffusion step at slot 12, poly_space (poly.2) = 0.21 at the heads beside slot 12, poly_space_diff (poly.4) = 0.075 at the diffusion step at slot 12, poly_enc_licon (licon.8) = 0.05 at the head of gate 3, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes, met1_space (m1.2) = 0.14 at the met1 over the pads, met1_enc_mcon (m1.4) = 0.03 at the met1 over the pads, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=2.915, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:internal x=3.395, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=3.875, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:SUM_N x=5.430, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:internal x=6.025, diff_enc_licon_end (licon.5c) = 0.06 at diffusion p:VPWR x=6.505, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=0.260, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=0.715, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:COUT_N x=1.790, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=2.410, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=2.915, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=3.395, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=3.875, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:SUM_N x=5.430, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=6.025, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=6.505

## ovis_fill_1
- nodes audited: 0
- single contacts: none
- uncontacted nodes: none
- rules at minimum: none

## ovis_tap_1
- nodes audited: 4
- single contacts: none
- uncontacted nodes: none
- rules at minimum: none

## ovis_xgate_1
- nodes audited: 15
- single contacts: none
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 2, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=0.275, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=0.880, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=1.510, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=2.005

## ovis_xgate_2
- nodes audited: 29
- single contacts: none
- uncontacted nodes: none
- rules at minimum: poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 2, poly_space (poly.2) = 0.21 at the heads beside slot 3, poly_space (poly.2) = 0.21 at the heads beside slot 4, poly_space (poly.2) = 0.21 at the heads beside slot 5, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=0.310, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=0.945, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=1.435, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=1.915, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=2.395, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=2.885, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:internal x=3.370

## ovis_xgate_4
- nodes audited: 47
- single contacts: mcon junction at (0.490, 2.300): 1 mcon, mcon junction at (0.970, 2.740): 1 mcon, mcon junction at (2.640, 2.740): 1 mcon, mcon junction at (3.120, 2.300): 1 mcon, mcon junction at (4.550, 2.740): 1 mcon, mcon junction at (5.030, 2.300): 1 mcon
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 2, diff_enc_licon (licon.5a) = 0.04 at slot 6, licon_space_gate (licon.11) = 0.055 at slot 6, poly_enc_licon (licon.8) = 0.05 at the head of gate 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_enc_licon (licon.8) = 0.05 at the head of gate 7, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 3, poly_space (poly.2) = 0.21 at the heads beside slot 4, poly_space (poly.2) = 0.21 at the heads beside slot 5, poly_space (poly.2) = 0.21 at the heads beside slot 7, poly_space (poly.2) = 0.21 at the heads beside slot 8, diff_space (difftap.3) = 0.27 at slot 6, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 9, licon_space_gate (licon.11) = 0.055 at slot 0, licon_space_gate (licon.11) = 0.055 at slot 9, poly_enc_licon (licon.8) = 0.05 at the head of gate 0, poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 5, poly_enc_licon (licon.8) = 0.05 at the head of gate 6, poly_enc_licon (licon.8) = 0.05 at the head of gate 8, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes

## ovis_xgatec_1
- nodes audited: 15
- single contacts: none
- uncontacted nodes: none
- rules at minimum: li1_space (li.3) = 0.17 at the link at slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 2, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=0.275, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=0.880, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=2.005

## ovis_xgatec_2
- nodes audited: 29
- single contacts: none
- uncontacted nodes: none
- rules at minimum: poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 2, poly_space (poly.2) = 0.21 at the heads beside slot 3, poly_space (poly.2) = 0.21 at the heads beside slot 4, poly_space (poly.2) = 0.21 at the heads beside slot 5, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=0.310, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=1.435, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=1.915, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:VGND x=2.395, diff_enc_licon_end (licon.5c) = 0.06 at diffusion n:Y x=3.370

## ovis_xgatec_4
- nodes audited: 45
- single contacts: mcon junction at (1.135, 2.385): 1 mcon, mcon junction at (2.575, 2.385): 1 mcon, mcon junction at (4.525, 2.385): 1 mcon
- uncontacted nodes: none
- rules at minimum: diff_enc_licon (licon.5a) = 0.04 at slot 6, licon_space_gate (licon.11) = 0.055 at slot 6, poly_enc_licon (licon.8) = 0.05 at the head of gate 1, poly_enc_licon (licon.8) = 0.05 at the head of gate 2, poly_enc_licon (licon.8) = 0.05 at the head of gate 3, poly_enc_licon (licon.8) = 0.05 at the head of gate 4, poly_enc_licon (licon.8) = 0.05 at the head of gate 7, poly_space (poly.2) = 0.21 at the heads beside slot 1, poly_space (poly.2) = 0.21 at the heads beside slot 2, poly_space (poly.2) = 0.21 at the heads beside slot 3, poly_space (poly.2) = 0.21 at the heads beside slot 4, poly_space (poly.2) = 0.21 at the heads beside slot 5, poly_space (poly.2) = 0.21 at the heads beside slot 7, poly_space (poly.2) = 0.21 at the heads beside slot 8, diff_space (difftap.3) = 0.27 at slot 6, li1_space (li.3) = 0.17 at the link at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 0, diff_enc_licon (licon.5a) = 0.04 at slot 9, licon_space_gate (licon.11) = 0.055 at slot 9, li1_width (li.1) = 0.17 at the channel's li1 lanes, li1_space (li.3) = 0.17 at the channel's li1 lanes
