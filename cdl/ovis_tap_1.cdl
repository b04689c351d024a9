* Tap cell: n-tap ties the nwell to VPWR, p-tap ties the substrate to VGND.
* It holds no device; its only job is the well ties.
.subckt ovis_tap_1 VPWR VGND
.ends ovis_tap_1
