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
