# Device sizes of the mirror full adder (ovis_fa)

Made by the library build (ovis/sizing.py; alone: `python -m ovis.sizing OUT`); the widths in ovis/cells/fa.toml and
cdl/ovis_fa_{1,2,4}.cdl are the chosen row.

## Method

- Objective: the lowest power-delay product on the CIN -> COUT path (the path a ripple chain repeats).
- Corner tt_025C_1v80 (the kit's transistor-only model subset, loaded as ovis/signoff/ngspice.py does); input slew 50 ps 20-80 %, a linear ramp over slew / 0.6 rail to rail.
- Load: 4 x the largest input pin capacitance of sky130_fd_sc_hd__fa_1 in the kit's tt_025C_1v80 Liberty (A = 0.006729 pF) = 0.026916 pF, on COUT and on SUM.
- Netlist: the hand schematic (cdl/ovis_fa_1.cdl) with, since the layout is not final, a fixed estimate of wiring: 1 fF on COUT_N and SUM_N (each crosses the cell to the gates of another stage), 0.5 fF on each series node (diffusion and at most a short li1 link); and of diffusion: every source and drain 0.25 um deep (area W x 0.25, perimeter W + 0.5), between a contacted end (0.29 um) and half a shared strip (0.185 um). The schematic models have no junction area otherwise, and wider would always be faster.
- Delay: 50 %-50 %, CIN rising and falling, side states A=1 B=0 and A=0 B=1; the worst of the four.
- Energy per CIN edge: charge VPWR (and VPB) delivers over each edge's 2 ns window x VDD, rise plus fall in each side state (a full cycle), averaged over the four edges. It includes both loads' C VDD^2 / 2 (SUM toggles with CIN): 87.2 fJ, the same for every candidate.
- PDP = worst delay x energy per edge (fJ x ns).
- For information: CIN pin capacitance (CIN source charge over an edge / VDD, mean of both edges, A=0 B=1) and the worst A -> SUM delay over the four (B, CIN) states.
- Grid: carry mirror A, B devices n in 0.65, 0.84, 1.00, p in 1.00, 1.40; CIN devices the same or 1.00/1.40; sum mirror (branch n/p, three-stack n/p) small 0.65/0.65, 0.65/1.00; nominal 0.65/1.00, 0.95/1.40; output inverters (x1) 0.65/1.00, 1.00/1.40: 44 candidates. L = 0.15 um throughout; widths in um.

## Candidates, by PDP

| # | carry n/p | CIN n/p | sum mirror | inverter n/p | CIN->COUT ps | COUT rise / fall ps | energy fJ/edge | PDP fJ ns | CIN pin fF | A->SUM ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 0.65/1.40 | 1.00/1.40 | small | 1.00/1.40 | 212.3 | 211.9 / 212.3 | 125.38 | 26.623 (chosen) | 5.42 | 369.3 |
| 2 | 0.84/1.40 | 0.84/1.40 | small | 1.00/1.40 | 215.5 | 205.0 / 215.5 | 125.50 | 27.044 | 5.18 | 359.7 |
| 3 | 0.84/1.40 | 1.00/1.40 | small | 1.00/1.40 | 217.6 | 199.4 / 217.6 | 125.76 | 27.369 | 5.41 | 355.5 |
| 4 | 0.65/1.40 | 1.00/1.40 | nominal | 1.00/1.40 | 217.3 | 214.4 / 217.3 | 128.77 | 27.987 | 6.21 | 364.9 |
| 5 | 1.00/1.40 | 1.00/1.40 | small | 1.00/1.40 | 222.2 | 193.8 / 222.2 | 126.13 | 28.028 | 5.40 | 360.0 |
| 6 | 0.84/1.40 | 0.84/1.40 | nominal | 1.00/1.40 | 220.5 | 207.4 / 220.5 | 128.89 | 28.424 | 5.90 | 370.0 |
| 7 | 0.65/1.40 | 0.65/1.40 | small | 1.00/1.40 | 228.1 | 228.1 / 207.4 | 124.71 | 28.441 | 4.90 | 381.9 |
| 8 | 0.84/1.40 | 1.00/1.40 | nominal | 1.00/1.40 | 222.6 | 201.5 / 222.6 | 129.13 | 28.751 | 6.12 | 371.3 |
| 9 | 0.84/1.40 | 0.84/1.40 | small | 0.65/1.00 | 242.7 | 242.7 / 242.7 | 120.44 | 29.230 | 5.18 | 376.6 |
| 10 | 1.00/1.40 | 1.00/1.40 | nominal | 1.00/1.40 | 227.2 | 195.7 / 227.2 | 129.57 | 29.444 | 6.30 | 376.6 |
| 11 | 0.84/1.40 | 1.00/1.40 | small | 0.65/1.00 | 244.8 | 237.6 / 244.8 | 120.67 | 29.543 | 5.41 | 377.9 |
| 12 | 0.65/1.40 | 0.65/1.40 | nominal | 1.00/1.40 | 231.2 | 231.2 / 212.4 | 128.19 | 29.642 | 5.61 | 361.9 |
| 13 | 0.65/1.00 | 1.00/1.40 | small | 1.00/1.40 | 238.1 | 207.4 / 238.1 | 124.93 | 29.741 | 5.43 | 398.1 |
| 14 | 0.65/1.40 | 1.00/1.40 | small | 0.65/1.00 | 249.0 | 249.0 / 240.5 | 120.32 | 29.962 | 5.42 | 382.9 |
| 15 | 1.00/1.40 | 1.00/1.40 | small | 0.65/1.00 | 249.6 | 232.4 / 249.6 | 120.94 | 30.184 | 5.40 | 383.2 |
| 16 | 0.84/1.00 | 1.00/1.40 | small | 1.00/1.40 | 244.7 | 195.8 / 244.7 | 125.40 | 30.680 | 5.41 | 404.2 |
| 17 | 0.84/1.40 | 0.84/1.40 | nominal | 0.65/1.00 | 247.9 | 245.4 / 247.9 | 123.76 | 30.686 | 5.90 | 393.1 |
| 18 | 0.65/1.00 | 0.65/1.00 | small | 1.00/1.40 | 250.1 | 219.3 / 250.1 | 123.95 | 30.995 | 4.47 | 387.9 |
| 19 | 0.84/1.40 | 1.00/1.40 | nominal | 0.65/1.00 | 250.1 | 240.0 / 250.1 | 124.00 | 31.015 | 6.12 | 394.5 |
| 20 | 0.65/1.40 | 1.00/1.40 | nominal | 0.65/1.00 | 252.0 | 252.0 / 245.8 | 123.64 | 31.151 | 6.22 | 388.0 |
| 21 | 0.65/1.00 | 1.00/1.40 | nominal | 1.00/1.40 | 244.2 | 210.0 / 244.2 | 128.54 | 31.389 | 6.13 | 416.1 |
| 22 | 1.00/1.00 | 1.00/1.40 | small | 1.00/1.40 | 250.2 | 190.5 / 250.2 | 125.69 | 31.450 | 5.40 | 409.2 |
| 23 | 0.65/1.40 | 0.65/1.40 | small | 0.65/1.00 | 263.7 | 263.7 / 235.9 | 119.72 | 31.574 | 4.90 | 391.2 |
| 24 | 0.65/1.00 | 1.00/1.40 | small | 0.65/1.00 | 264.5 | 244.5 / 264.5 | 119.83 | 31.697 | 5.43 | 416.6 |
| 25 | 1.00/1.40 | 1.00/1.40 | nominal | 0.65/1.00 | 254.8 | 234.6 / 254.8 | 124.46 | 31.718 | 6.31 | 399.8 |
| 26 | 0.84/1.00 | 1.00/1.40 | nominal | 1.00/1.40 | 250.7 | 197.9 / 250.7 | 128.87 | 32.314 | 6.13 | 422.2 |
| 27 | 0.84/1.00 | 0.84/1.00 | small | 1.00/1.40 | 261.5 | 198.7 / 261.5 | 124.73 | 32.614 | 4.83 | 399.1 |
| 28 | 0.84/1.00 | 1.00/1.40 | small | 0.65/1.00 | 271.3 | 233.9 / 271.3 | 120.24 | 32.617 | 5.50 | 422.5 |
| 29 | 0.65/1.00 | 0.65/1.00 | small | 0.65/1.00 | 275.1 | 255.0 / 275.1 | 118.89 | 32.701 | 4.47 | 406.5 |
| 30 | 0.65/1.00 | 0.65/1.00 | nominal | 1.00/1.40 | 257.0 | 222.5 / 257.0 | 127.55 | 32.783 | 5.18 | 407.2 |
| 31 | 0.65/1.40 | 0.65/1.40 | nominal | 0.65/1.00 | 267.4 | 267.4 / 241.1 | 123.08 | 32.908 | 5.61 | 385.1 |
| 32 | 1.00/1.00 | 1.00/1.40 | nominal | 1.00/1.40 | 256.3 | 192.4 / 256.3 | 129.20 | 33.114 | 6.11 | 427.2 |
| 33 | 0.65/1.00 | 1.00/1.40 | nominal | 0.65/1.00 | 270.9 | 247.4 / 270.9 | 123.31 | 33.407 | 6.14 | 434.6 |
| 34 | 1.00/1.00 | 1.00/1.40 | small | 0.65/1.00 | 277.1 | 229.1 / 277.1 | 120.61 | 33.416 | 5.40 | 427.5 |
| 35 | 1.00/1.00 | 1.00/1.00 | small | 1.00/1.40 | 271.0 | 188.6 / 271.0 | 125.39 | 33.975 | 4.97 | 408.4 |
| 36 | 0.84/1.00 | 0.84/1.00 | small | 0.65/1.00 | 286.8 | 236.4 / 286.8 | 119.65 | 34.315 | 4.82 | 417.7 |
| 37 | 0.84/1.00 | 1.00/1.40 | nominal | 0.65/1.00 | 277.7 | 236.3 / 277.7 | 123.74 | 34.363 | 6.14 | 440.6 |
| 38 | 0.84/1.00 | 0.84/1.00 | nominal | 1.00/1.40 | 268.4 | 201.0 / 268.4 | 128.32 | 34.445 | 5.54 | 418.5 |
| 39 | 0.65/1.00 | 0.65/1.00 | nominal | 0.65/1.00 | 282.4 | 258.6 / 282.4 | 122.44 | 34.573 (placeholder) | 5.18 | 425.6 |
| 40 | 1.00/1.00 | 1.00/1.40 | nominal | 0.65/1.00 | 283.4 | 231.3 / 283.4 | 124.06 | 35.160 | 6.12 | 445.6 |
| 41 | 1.00/1.00 | 1.00/1.00 | small | 0.65/1.00 | 296.5 | 227.2 / 296.5 | 120.29 | 35.672 | 4.97 | 426.9 |
| 42 | 1.00/1.00 | 1.00/1.00 | nominal | 1.00/1.40 | 277.9 | 190.5 / 277.9 | 128.93 | 35.833 | 5.67 | 427.9 |
| 43 | 0.84/1.00 | 0.84/1.00 | nominal | 0.65/1.00 | 294.1 | 239.0 / 294.1 | 123.19 | 36.229 | 5.53 | 436.9 |
| 44 | 1.00/1.00 | 1.00/1.00 | nominal | 0.65/1.00 | 303.8 | 229.4 / 303.8 | 123.82 | 37.620 | 5.68 | 446.2 |

## Chosen

Carry mirror A, B devices n 0.65 / p 1.40, CIN devices n 1.00 / p 1.40; sum mirror branch n 0.65 / p 0.65, three-stack n 0.65 / p 1.00; output inverters n 1.00 / p 1.40 at x1. CIN -> COUT 212.3 ps worst, 125.38 fJ per edge, PDP 26.623 fJ ns; CIN pin 5.42 fF (the kit fa_1's Liberty: 4.52 fF); A -> SUM 369.3 ps. Against the placeholder sizing (all 0.65/1.00, sum three-stack 0.95/1.40): delay -24.8 %, energy +2.4 %, PDP -23.0 %. Across the grid: delay 212.3 to 303.8 ps, energy 118.89 to 129.57 fJ per edge.

Why: each load takes C VDD^2 / 2 per edge, about 70 % of the energy, so across the grid the energy moves far less than the delay (the spans above): the PDP is won on delay, and each width grows while it buys delay. The output inverters go to the window (1.00/1.40, the widest without fingers): they alone drive the FO4 load. The CIN devices go to the window too: CIN is the late signal, its devices are the only carry devices that switch on this path and they sit next to COUT_N; they add CIN pin capacitance, which the previous COUT of a chain drives, but a fifth of its FO4 load. The carry mirror's A and B pfets go to the window but their nfets stay at 0.65: COUT_N's rise through two pfets in series is the slow edge, and a narrower nfet takes drain off COUT_N until the two edges balance. The sum mirror is on this path only as load on COUT_N and as energy while SUM toggles, so it takes the small option, at the price of a slower A -> SUM (not the path a chain repeats). The lead over the runner-up is small; the sensitivity table shows whether it holds when the wiring and diffusion guesses move.

The chosen row with one choice changed (PDP against the chosen):

| changed | carry n/p | CIN n/p | sum mirror | inverter n/p | CIN->COUT ps | COUT rise / fall ps | energy fJ/edge | PDP fJ ns | CIN pin fF | A->SUM ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| carry n (+2.8 %) | 0.84/1.40 | 1.00/1.40 | small | 1.00/1.40 | 217.6 | 199.4 / 217.6 | 125.76 | 27.369 | 5.41 | 355.5 |
| sum mirror (+5.1 %) | 0.65/1.40 | 1.00/1.40 | nominal | 1.00/1.40 | 217.3 | 214.4 / 217.3 | 128.77 | 27.987 | 6.21 | 364.9 |
| carry n (+5.3 %) | 1.00/1.40 | 1.00/1.40 | small | 1.00/1.40 | 222.2 | 193.8 / 222.2 | 126.13 | 28.028 | 5.40 | 360.0 |
| CIN devices (+6.8 %) | 0.65/1.40 | 0.65/1.40 | small | 1.00/1.40 | 228.1 | 228.1 / 207.4 | 124.71 | 28.441 | 4.90 | 381.9 |
| carry p (+11.7 %) | 0.65/1.00 | 1.00/1.40 | small | 1.00/1.40 | 238.1 | 207.4 / 238.1 | 124.93 | 29.741 | 5.43 | 398.1 |
| inverters (+12.5 %) | 0.65/1.40 | 1.00/1.40 | small | 0.65/1.00 | 249.0 | 249.0 / 240.5 | 120.32 | 29.962 | 5.42 | 382.9 |

## Sensitivity to the estimates

The sweep's best 5 (columns, in the sweep's order) rerun with other wiring and diffusion estimates: PDP fJ ns, rank under that estimate in brackets.

| estimate | #1 | #2 | #3 | #4 | #5 |
| --- | --- | --- | --- | --- | --- |
| wire 1 fF, series 0.5 fF, diffusion 0.25 um | 26.623 (1) | 27.044 (2) | 27.369 (3) | 27.987 (4) | 28.028 (5) |
| wire 0.5 fF, series 0.25 fF, diffusion 0.25 um | 25.527 (1) | 25.559 (2) | 25.874 (3) | 26.549 (5) | 26.515 (4) |
| wire 2 fF, series 1 fF, diffusion 0.25 um | 29.660 (1) | 30.087 (2) | 30.448 (3) | 31.130 (4) | 31.133 (5) |
| wire 1 fF, series 0.5 fF, diffusion 0.18 um | 25.891 (1) | 26.164 (2) | 26.466 (3) | 27.099 (5) | 27.061 (4) |
| wire 1 fF, series 0.5 fF, diffusion 0.35 um | 27.841 (1) | 28.324 (2) | 28.698 (3) | 29.303 (4) | 29.438 (5) |

The chosen row stays first under 4 of 4 other estimates.

## Drives

x2 and x4 scale the two output inverters only; both mirrors keep the x1 widths, so A, B and CIN load a chain the same at every drive. The chosen sizing at each drive (inverter fingers simulated as one device of the total width), loaded with the FO4 load of the kit fa of that drive:

| drive | kit cell, FO4 load pF | CIN->COUT ps | COUT rise / fall ps | energy fJ/edge | PDP fJ ns | A->SUM ps |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | sky130_fd_sc_hd__fa_1, 0.026916 | 212.3 | 211.9 / 212.3 | 125.40 | 26.620 | 369.4 |
| 2 | sky130_fd_sc_hd__fa_2, 0.030816 | 211.1 | 185.7 / 211.1 | 153.89 | 32.495 | 417.1 |
| 4 | sky130_fd_sc_hd__fa_4, 0.030800 | 240.4 | 188.3 / 240.4 | 187.27 | 45.014 | 539.0 |

The x1 carry mirror drives the larger inverters' gates, so COUT_N slows as the drive grows; the kit fa's FO4 load barely grows with its drive (its inputs stay alike). Against x1: x2 CIN -> COUT -0.5 % at a load +14.5 % larger; x4 CIN -> COUT +13.2 % at a load +14.4 % larger.
