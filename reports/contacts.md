# Contact report

Nodes that could get only one contact (generator) or that have one (audit of the GDS).
Rules each cell meets only at the kit minimum are listed too.

## ovis_csc0_1
- nodes audited: 13
- single contacts: none
- uncontacted nodes: none
- rules at minimum: diff_enc_licon_end (licon.5c) = 0.06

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
