# Ripple chain of four full adders

Issue 7, item 3: a 4-bit ripple chain of the x1 adder beside four kit `sky130_fd_sc_hd__fa_1` in the same chain and loads, and beside the kit Liberty's figure. Reported, not passed or failed; written by `python -m ovis.ripple OUT_DIR` (method in full: the module doc of `ovis/ripple.py`).

**Ours:** Magic R+C extraction of `ovis_fa_1` from the library GDS

## Method

- Chain: four adders, CIN0 a linear ramp of 50 ps (20-80 %) from an ideal source, COUT of bit k to CIN of bit k+1, COUT3 to the CIN of a fifth adder (propagating, own supply, not counted). Every SUM is loaded with the larger data-input capacitance of the kit's `sky130_fd_sc_hd__mux2_1` from the kit Liberty at the corner (the sum-select mux of the carry-select slice, until ours exists) and nothing else (no wire). A and B are ideal DC sources.
- Delay: A=1, B=0 in every bit (each bit propagates; SUM = !CIN); CIN rises, then falls; 50 %-50 % from CIN0 to COUT3 and to SUM3; rise/fall name the CIN edge (COUT3 follows CIN, SUM3 is opposite). Every COUT must switch in bit order and SUM3 after COUT2, else the measurement stops with an error; every output must end each window at its logic value.
- Energy: drawn from the one source feeding VPWR and VPB of the four chain adders, over each CIN edge's window (rise, fall, mean); and per add over 16 random adds (17 random (A[3:0], B[3:0], CIN) vectors, numpy default_rng(2026), one window each, 50 ps ramps): total / 16. Apart: the energy drivers of the input pins would take (VDD x charge each rising ideal source pushes into its pin).
- Kit fa_1: cut from the kit GDS and extracted with our Magic R+C recipe; same chain, loads and bench (ovis.bench.spice). For comparison only.
- Our Liberty: the same STA sum and Liberty energy on our Liberty of the build (it is characterized on our extraction, so its delays are in the bench FO4); its SUM<-CIN and internal_power groups are taken for the side state A=1, B=0 (the edge's internal energy is booked on COUT there).
- Kit Liberty: STA sum over the four CIN->COUT stages at each stage's real load (the next fa_1's CIN capacitance; COUT3 the fifth adder's) with the propagated slew (bilinear); CIN->SUM3 is three carry stages then CIN->SUM (negative unate for A=1, B=0) at the mux load. Energy: internal rise + fall energy of every switching CIN arc plus C V^2 of every load, halved per CIN edge; the kit's rise/fall split of internal power is not physical (fall_power goes negative at large loads), so only the mean. Random-add energy from the Liberty: not given (it needs every arc's toggles over every vector, not a table lookup).
- FO4: kit `sky130_fd_sc_hd__inv_1` (extracted the same way), three in a row each driving four inv_1 (the next and three dummies), first from a 50 ps ramp; the middle stage's mean of rise and fall delay at tt_025C_1v80. Liberty: load 4 x the A pin's rise_capacitance on a rising output and 4 x its fall_capacitance on a falling one (as STA takes them), input slew the fixed point of the FO4 output transition, mean of cell_rise and cell_fall there. FO4 units below: each source in its own FO4 at tt (bench figures in the bench FO4 on the extraction, Liberty figures in the Liberty FO4), the same yardstick at every corner.

## FO4

| source | rise | fall | mean | input slew 20-80 % at output rise / fall |
| --- | --- | --- | --- | --- |
| bench, inv_1 extraction | 135.3 ps | 98.8 ps | 117.1 ps | 51.4 ps / 145.7 ps |
| bench, inv_1 kit SPICE netlist (no layout parasitics) | 93.2 ps | 67.3 ps | 80.3 ps | 36.8 ps / 98.7 ps |
| kit Liberty | 90.0 ps | 71.8 ps | 80.9 ps | 51.9 ps / 88.2 ps |

The issue quotes 80.9 ps from the kit Liberty; the recipe above gives 80.9 ps (loads 9.560 fF rising, 8.856 fF falling).

## tt_025C_1v80

SUM load: `sky130_fd_sc_hd__mux2_1` A1, 1.884 fF. Delays in ps and in FO4 (bench columns and our Liberty's: the bench FO4 on the extraction, 117.1 ps; the kit's Liberty column: the Liberty FO4, 80.9 ps).

| figure | ours (bench) | ours (Liberty) | sky130_fd_sc_hd__fa_1 (bench) | sky130_fd_sc_hd__fa_1 (Liberty) |
| --- | --- | --- | --- | --- |
| CIN->COUT3 rise | 832.1 ps (7.11 FO4) | 814.1 ps (6.95 FO4) | 879.7 ps (7.51 FO4) | 682.6 ps (8.44 FO4) |
| CIN->COUT3 fall | 842.7 ps (7.20 FO4) | 886.0 ps (7.57 FO4) | 1601.4 ps (13.68 FO4) | 1506.1 ps (18.62 FO4) |
| CIN->COUT3 worst | 842.7 ps (7.20 FO4) | 886.0 ps (7.57 FO4) | 1601.4 ps (13.68 FO4) | 1506.1 ps (18.62 FO4) |
| CIN->SUM3 rise | 969.8 ps (8.28 FO4) | 955.9 ps (8.17 FO4) | 1062.7 ps (9.08 FO4) | 906.0 ps (11.20 FO4) |
| CIN->SUM3 fall | 906.5 ps (7.74 FO4) | 953.0 ps (8.14 FO4) | 1708.3 ps (14.59 FO4) | 1604.0 ps (19.83 FO4) |
| CIN->SUM3 worst | 969.8 ps (8.28 FO4) | 955.9 ps (8.17 FO4) | 1708.3 ps (14.59 FO4) | 1604.0 ps (19.83 FO4) |
| energy, CIN rise | 258.6 fJ | — | 154.1 fJ | — |
| energy, CIN fall | 260.8 fJ | — | 156.2 fJ | — |
| energy, CIN edge mean | 259.7 fJ | 265.6 fJ | 155.2 fJ | 91.2 fJ |
| energy per random add | 174.9 fJ | — | 103.0 fJ | — |
| input pins per random add | 95.0 fJ | — | 58.0 fJ | — |
| worst CIN->COUT3 x energy per add | 147.40 fJ.ns | — | 164.92 fJ.ns | — |

Carry stages on a rising CIN (CIN0->COUT0 / ... / COUT2->COUT3, ps): ours 186.7 / 215.0 / 215.2 / 215.2; kit 197.8 / 227.3 / 227.3 / 227.3.

## ss_100C_1v60

SUM load: `sky130_fd_sc_hd__mux2_1` A1, 1.828 fF. Delays in ps and in FO4 (bench columns and our Liberty's: the bench FO4 on the extraction, 117.1 ps; the kit's Liberty column: the Liberty FO4, 80.9 ps).

| figure | ours (bench) | ours (Liberty) | sky130_fd_sc_hd__fa_1 (bench) | sky130_fd_sc_hd__fa_1 (Liberty) |
| --- | --- | --- | --- | --- |
| CIN->COUT3 rise | 1223.4 ps (10.45 FO4) | 1191.8 ps (10.18 FO4) | 1409.0 ps (12.04 FO4) | 1294.3 ps (16.00 FO4) |
| CIN->COUT3 fall | 1220.0 ps (10.42 FO4) | 1246.3 ps (10.65 FO4) | 2689.0 ps (22.97 FO4) | 3392.3 ps (41.93 FO4) |
| CIN->COUT3 worst | 1223.4 ps (10.45 FO4) | 1246.3 ps (10.65 FO4) | 2689.0 ps (22.97 FO4) | 3392.3 ps (41.93 FO4) |
| CIN->SUM3 rise | 1439.4 ps (12.30 FO4) | 1412.8 ps (12.07 FO4) | 1751.6 ps (14.96 FO4) | 1838.8 ps (22.73 FO4) |
| CIN->SUM3 fall | 1314.5 ps (11.23 FO4) | 1347.7 ps (11.51 FO4) | 2888.5 ps (24.68 FO4) | 3564.0 ps (44.05 FO4) |
| CIN->SUM3 worst | 1439.4 ps (12.30 FO4) | 1412.8 ps (12.07 FO4) | 2888.5 ps (24.68 FO4) | 3564.0 ps (44.05 FO4) |
| energy, CIN rise | 208.0 fJ | — | 122.1 fJ | — |
| energy, CIN fall | 209.8 fJ | — | 122.6 fJ | — |
| energy, CIN edge mean | 208.9 fJ | 213.9 fJ | 122.4 fJ | 62.1 fJ |
| energy per random add | 140.1 fJ | — | 80.9 fJ | — |
| input pins per random add | 74.3 fJ | — | 44.9 fJ | — |
| worst CIN->COUT3 x energy per add | 171.41 fJ.ns | — | 217.64 fJ.ns | — |

Carry stages on a rising CIN (CIN0->COUT0 / ... / COUT2->COUT3, ps): ours 270.4 / 317.5 / 317.7 / 317.7; kit 310.8 / 366.0 / 366.1 / 366.1.

## Notes

- FO4: the bench on the kit's own SPICE netlist of inv_1 gives 80.3 ps against the Liberty's 80.9 ps; on the Magic R+C extraction of the kit's layout 117.1 ps (+46 %): the kit's Liberty does not carry the layout parasitics our recipe extracts. Bench and Liberty delays are therefore each given in their own FO4.
- The kit's Liberty figures sit beside its own layout's extraction on the same bench; TOOLCHAIN.md already measured kit cells simulating slower on rising outputs than their Liberty says. The Liberty energy (internal power plus C V^2) is well below the bench's energy of the same chain: the kit's internal power tables do not add up to the supply energy of a multi-output cell whose both outputs switch.
- Energies include the leakage of the four adders over each window; in the propagate state with CIN = 0 it is, per window: tt_025C_1v80 (4 ns) ours 15.4 aJ, kit 0.115 aJ; ss_100C_1v60 (6 ns) ours 143 aJ, kit 0.385 aJ.
- The kit's fa_1 has a positive- and a negative-unate SUM<-CIN timing group with no `when`; A=1, B=0 makes SUM = !CIN, so the negative-unate one is used (picked by its sense, an error if it is not there once).

## The paper's claim (Neve et al., TVLSI 2004, Section V-A, Table V)

Claimed: in the 4-bit blocks of the carry-select adder, 28-transistor CMOS full adders in a ripple configuration, with a carry-lookahead circuit for the block carry (FA+X-BBL, FA+X-gates), have the best energy efficiency; FA+CMOS, FA+CS-C2 and the carry-select 4-bit block of half-adders and multiplexers (CSA+CS-C2) have a power-delay product about 25-30 % higher (1.5 V, 25 C, 1 GHz, fan-out 4 inverters). Table V's numbers are not in the text we hold.

Measured here:

- tt_025C_1v80: our 4-bit ripple takes 174.9 fJ per add against 103.0 fJ for four kit fa_1 (+70 %), worst CIN->COUT3 842.7 ps against 1601.4 ps (-47 %), product -11 %; input pins 95.0 against 58.0 fJ per add.
- ss_100C_1v60: our 4-bit ripple takes 140.1 fJ per add against 80.9 fJ for four kit fa_1 (+73 %), worst CIN->COUT3 1223.4 ps against 2689.0 ps (-55 %), product -21 %; input pins 74.3 against 44.9 fJ per add.

What this does and does not show: both chains are of 28-transistor adders (ours the mirror adder; the kit's fa_1 extraction has 28 devices too), so the comparison is of sizing and layout, not of the paper's alternatives. The paper's claim compares a ripple block with lookahead against a block of half-adders and multiplexers; neither the lookahead nor that carry-select block has been built or simulated here, so the claim is neither confirmed nor refuted by these figures.

