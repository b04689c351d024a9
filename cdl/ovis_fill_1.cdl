* Filler: rails, nwell and implant only; no device.
.subckt ovis_fill_1 VPWR VGND
.ends ovis_fill_1
