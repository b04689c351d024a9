* Filler: rails, nwell and implant only; no device.
.subckt ovis_fill_1 VGND VPWR
.ends ovis_fill_1
