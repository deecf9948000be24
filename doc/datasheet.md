# Datasheet

The cells below are the central cells of the first-order modulator. The switch cells, the capacitor cells, the OTA, the CMFB, the integrator, the preamplifier, the latch and the comparator are drawn from the kit's device generators and signed off for DRC, LVS and extraction. The loop-gain, settling and noise rows are met on the extracted integrator at every corner, the settling row with the extracted comparator on the integrator's outputs, and the offset and delay rows on the extracted comparator. The other specification rows are judged once their benches exist.

Unless a table says otherwise, figures come from the extracted netlists. Each table of sign-off figures names the `signoff run signoff/modulator.toml` that made it, and the switch figures come from `make characterise` (which runs `signoff sim signoff/modulator.toml switch` at each of the 21 locked corners) at commit be1f61a. Every layout picture was drawn by `make pictures` at commit 56f58d2, except those of the preamp and the comparator, which the same script (`tools/render_layout.py`) drew at commit 1e8a320.

## tgate

The transmission gate is the switch of every charging path. Three cells share one schematic and one layout generator and differ only in size, so that each group of the integrator's switches takes its size from its own table of `design/tgate.toml`.

| Cell | Table | Used for |
|---|---|---|
| `tgate` | [input] | the four crossed input switches SIP1, SIP2, SIN1 and SIN2 |
| `tgate_ref` | [reference] | the reference switches and the switches of C_ref's summing-side plates |
| `tgate_cm` | [common] | the summing-side plate switches of C_in, the CMFB's eight switches and the parking switches |

The [common] table is sized by the input rule (two switches in series with C_in), so `tgate_cm` has the input switch's size. It is a cell of its own so that [input] sets only the four input switches, which the minimum-width fault narrows. The ports below are those of every switch cell.

| Port | Direction | Function |
|---|---|---|
| A, B | analog | switch terminals (NMOS and PMOS drains on A, sources on B) |
| CLK | input | NMOS gate, switch on when high |
| CLKB | input | PMOS gate, switch on when low |
| VDD | supply | PMOS n-well ring |
| VSS | supply | NMOS substrate ring |

| Cell | sg13_hv_nmos W / L (um) | sg13_hv_pmos W / L (um) | Peak R_on predicted at ss_2v7_125c (ohm) |
|---|---|---|---|
| `tgate` | 1.7 / 0.45 | 3.4 / 0.4 | 4834 at 1.75 V |
| `tgate_ref` | 3.3 / 0.45 | 6.6 / 0.4 | 2490 at 1.75 V |
| `tgate_cm` | 1.7 / 0.45 | 3.4 / 0.4 | 4834 at 1.75 V |

Each cell is drawn with its NMOS in a substrate-tap ring tied to VSS and its PMOS in an n-well ring tied to VDD, which are the cell's only supply ties. `tekal layout <cell> --no-tap` writes the variant `<cell>_notap` without the NMOS's tap ring, for use inside the integrator, whose guard ring is then the only substrate tie. The PMOS keeps its n-well tie in both variants. The variants without a tap are not signed off on their own, because their NMOS body has no tie there. The generator refuses a width under 0.30 um, the kit's minimum.

`tekal size switch` chose these sizes so that two switches in series with C_in = 100 fF give a time constant within a quarter of 45 ns / ln(2^16) = 4.06 ns, at ss, 2.7 V and 125 C. The long-channel model predicts a peak of 4834 ohm at 1.75 V there, 10 % above the bench's 4390 ohm at 1.71 V. With the bench's figure, the time constant is 2 x 4390 ohm x 100 fF = 0.88 ns against the 1.01 ns allowed.

### Switch bench across corners

The on-resistance is measured with 10 mV across the switch while the input sweeps from 0 V to 2.5 V in 5 mV steps. The injected charge is the change of a 100 fF hold capacitor at 1.25 V when the switch opens with 0.5 ns clock edges, so a negative figure means that charge was taken from the hold node.

| Corner | Peak R_on (ohm) | At (V) | R_on at 0 V (ohm) | R_on at 1.25 V (ohm) | R_on at 2.5 V (ohm) | Injected charge (fC) | Seconds |
|---|---|---|---|---|---|---|---|
| typical | 2564 | 2.04 | 902 | 1680 | 1853 | -1.29 | 1.4 |
| tt_2v7_m40c | 2943 | 1.76 | 740 | 1636 | 1523 | -0.86 | 1.6 |
| tt_2v7_125c | 3485 | 1.76 | 1349 | 2978 | 2041 | -0.75 | 1.9 |
| tt_3v3_m40c | 1988 | 2.31 | 674 | 1026 | 1763 | -1.55 | 1.6 |
| tt_3v3_125c | 2515 | 2.33 | 1174 | 1971 | 2336 | -1.68 | 1.4 |
| ss_2v7_m40c | 3921 | 1.70 | 784 | 1995 | 1902 | -0.85 | 1.4 |
| ss_2v7_125c | 4390 | 1.71 | 1443 | 3665 | 2502 | -0.74 | 1.4 |
| ss_3v3_m40c | 2503 | 2.25 | 714 | 1118 | 2152 | -1.48 | 1.2 |
| ss_3v3_125c | 3097 | 2.28 | 1251 | 2222 | 2810 | -1.61 | 1.4 |
| ff_2v7_m40c | 2266 | 1.83 | 695 | 1364 | 1259 | -0.87 | 1.5 |
| ff_2v7_125c | 2804 | 1.81 | 1253 | 2462 | 1722 | -0.74 | 1.6 |
| ff_3v3_m40c | 1586 | 2.37 | 630 | 930 | 1472 | -1.61 | 1.2 |
| ff_3v3_125c | 2059 | 2.37 | 1090 | 1730 | 1978 | -1.72 | 1.3 |
| sf_2v7_m40c | 2857 | 1.73 | 762 | 1707 | 1376 | -0.73 | 1.4 |
| sf_2v7_125c | 3398 | 1.71 | 1395 | 3046 | 1863 | -0.60 | 1.6 |
| sf_3v3_m40c | 1880 | 2.27 | 693 | 1064 | 1603 | -1.48 | 1.6 |
| sf_3v3_125c | 2393 | 2.27 | 1212 | 2022 | 2144 | -1.56 | 1.5 |
| fs_2v7_m40c | 3027 | 1.80 | 717 | 1562 | 1689 | -0.99 | 1.9 |
| fs_2v7_125c | 3578 | 1.81 | 1300 | 2895 | 2242 | -0.89 | 1.8 |
| fs_3v3_m40c | 2106 | 2.35 | 651 | 985 | 1938 | -1.62 | 1.8 |
| fs_3v3_125c | 2652 | 2.38 | 1131 | 1907 | 2544 | -1.79 | 2.0 |

The highest peak, 4390 ohm, lies at ss_2v7_125c, the corner the sizing uses. At 2.7 V the peak sits between 1.70 V and 1.83 V, and at 3.3 V it moves to between 2.25 V and 2.38 V. The settle bench's weak-switch case will use the peak voltage of each corner.

`tests/test_charge_injection.py` checks the injected charge against a hand calculation. Its case deck holds the input switch's NMOS alone with the switch bench's 1.25 V input, 100 fF hold capacitor and 0.5 ns clock edge at typical. Half the channel charge, W L C_ox (V_GS - V_th) / 2 with C_ox = 4.650 fF/um2 from the model card's oxide thickness and V_th = 0.858 V from an operating point of the closed switch, is 1.587 fC. The gate-drain overlap of 0.297 fF/um, from the card's overlap length, feeds 3 V of gate swing through 0.505 fF, which adds 1.515 fC. The hand value is -3.10 fC and the simulation reads -2.85 fC, 0.92 of it, at commit e69f6ae. The test allows 35 %, so a factor of 2 or a wrong sign fails. The switch bench on the tgate schematic reads -1.05 fC in the same test, less than its NMOS alone, because the PMOS injects charge of the opposite sign. The extracted tgate reads -1.29 fC at typical (the table above), since its wiring adds feedthrough.

The switch bench took 1.2 s to 2.0 s per corner, 32 s for all 21 corners. No specification row uses it, so it does not count against the sign-off run-time budget.

| Sign-off figure | `tgate` | `tgate_ref` | `tgate_cm` |
|---|---|---|---|
| area_um2 | 44.7 um2 | 66.6 um2 | 44.7 um2 |
| wiring_fF | 5.2 fF | 8.1 fF | 5.2 fF |

The figures come from `signoff run signoff/modulator.toml --only drawn` at commit 15dbb5d. The pictures below show `tgate` and `tgate_ref` (`tgate_cm` is drawn exactly as `tgate`).

![tgate layout](images/tgate.png) ![tgate_ref layout](images/tgate_ref.png)

## capunit

One square cap_cmim of 5.72 um, which gives 49.99 fF from the kit's 1.5 fF/um2 area and 0.04 fF/um fringe capacitance. Every capacitor of the integrator is built from this unit.

| Port | Function |
|---|---|
| TOP | top plate (MIM, reached on TopMetal1) |
| BOT | bottom plate (Metal5) |

| Sign-off figure | Value |
|---|---|
| capunit.area_um2 | 47.9 um2 |
| capunit.wiring_fF | 2.2 fF |

## caparray

The integrator's capacitors for both sides, 32 active units of 50 fF in a 4 x 8 array inside a ring of 28 dummy units. Each side holds C_in = 2 units (100 fF), C_ref = 4 units (200 fF) and C_int = 10 units (500 fF), so C_in/C_ref = 1/2 and C_int = 5 C_in.

| Port | Function |
|---|---|
| CINP_T, CINP_B | C_in of the P side, top and bottom plate |
| CREFP_T, CREFP_B | C_ref of the P side |
| CINTP_T, CINTP_B | C_int of the P side |
| CINN_T ... CINTN_B | the same for the N side |
| VSS | both plates of every dummy unit |

Each side's 4 x 4 block is common-centroid, so C_in, C_ref and C_int share the block's centre. The N block is the mirror image of the P block. Rows are listed from the bottom (R is C_ref, I is C_in, T is C_int).

| Row | P block | N block |
|---|---|---|
| 4 | T T T R | R T T T |
| 3 | T R I T | T I R T |
| 2 | T I R T | T R I T |
| 1 | R T T T | T T T R |

Every unit brings its top plate out on TopMetal1 and its bottom plate on Metal5 into a routing channel beside it, on its left in the P block and on its right in the N block. There the plates drop to Metal4 tracks, which run down to one Metal3 bus for each port below the array. Each N bus lies level with its P counterpart, so the N half's wiring is the mirror image of the P half's.

The tracks of a channel are ordered from its far side to the unit as CINT_T, CINT_B, CREF_B, CREF_T, CIN_T, CIN_B (a column holds only the tracks of its own units), and the buses from the array down as CIN_B, CREF_B, CINT_B, CIN_T, CREF_T, CINT_T. In both orders a bottom plate of C_in or C_ref lies only beside its own top plate or another bottom plate, so it is never beside the top plate of another capacitor. A bottom plate of C_in beside the top plate of C_ref (or the reverse) couples the driven plate of one capacitor to the summing-side plate of the other, which changes the charge that the summing node receives over a period and moves C_in/C_ref away from 1/2. The layout generator refuses a track or bus order that puts a bottom plate of C_in beside the top plate of C_ref or the reverse. Before the reorder the tracks and buses followed the port order (CIN_T, CIN_B, CREF_T, CREF_B, CINT_T, CINT_B), and the ratio bench read C_in/C_ref over a period of 0.5352 at typical, mainly because of the wiring from CINP_B to CREFP_T (9.6 fF) in that layout's extraction, which carries C_in's input swing onto C_ref's summing-side plate. The larger wiring from CREFP_B to CINTP_T (22.7 fF) couples a driven plate to the summing node itself, so its charge returns when the plate goes back to VCM in the next P1 and moves only the ratio of a held phase. In the extraction of commit 56f58d2 these couplings are 0.26 fF and 1.13 fF, and CREFP_B to CINP_T is 0.32 fF.

In the column of C_in's upper unit, where they pass only C_int and the dummies, C_in's two tracks run up to the higher of their two stubs plus a trim length, `RATIO_TRIM_UM` in the caparray's layout generator, and never stop below their own stub. The trim sets the coupling that brings C_in/C_ref over a period to 1/2, and it is -0.5 um. With a trim of 0 the ratio read 0.50048 and with -1.0 um 0.49958, and -0.5 um read 0.49998 on the P side and 0.50005 on the N side. The 0.5352 above and these trim figures are from earlier runs of the ratio bench at typical, made while the order and the trim were chosen, the trim figures on the integrator extracted with capacitance only. None of them was rerun at commit 56f58d2. There, `signoff sim signoff/modulator.toml ratio --corner typical` on the integrator extracted with wire resistance read 0.50000 on the P side and 0.50008 on the N side.

| Sign-off figure | Value |
|---|---|
| caparray.area_um2 | 5575 um2 |
| caparray.wiring_fF | 375.5 fF |

The table gives the wiring capacitance of each port, summed over the port pairs by `python -m tekal.pexcaps build/extracted/caparray.spice CINP_T:CINN_T CINP_B:CINN_B CREFP_T:CREFN_T CREFP_B:CREFN_B CINTP_T:CINTN_T CINTP_B:CINTN_B`. Both figures and the table come from `signoff run signoff/modulator.toml --only drawn` and `signoff extract signoff/modulator.toml caparray integrator` at commit 56f58d2. Against the pair table of commit 25eb375, the reorder and the trim raised CIN_T from 18.60 fF to 26.88 fF and CINT_B from 65.05 fF to 79.58 fF, and lowered CIN_B from 27.82 fF to 20.73 fF and CINT_T from 75.44 fF to 58.60 fF.

| Pair | First (fF) | Second (fF) | Larger in % of the smaller |
|---|---|---|---|
| CINP_T, CINN_T | 26.88 | 26.88 | 100.00 % |
| CINP_B, CINN_B | 20.73 | 20.73 | 100.00 % |
| CREFP_T, CREFN_T | 47.98 | 47.98 | 100.00 % |
| CREFP_B, CREFN_B | 57.14 | 57.14 | 100.00 % |
| CINTP_T, CINTN_T | 58.60 | 58.60 | 100.00 % |
| CINTP_B, CINTN_B | 79.58 | 79.58 | 100.00 % |

The figures of this paragraph are older than the reorder. Until commit 25eb375 every channel lay on the unit's left and the N buses 4.8 um below the P buses, so the N ports carried 7 % to 13 % more wiring than the P ports (CREFN_B 68.33 fF against CREFP_B 60.90 fF). The common mode of the integrator settles slowly through the CMFB, and a mismatch of the halves carries that slow part into the differential output. On a working copy with the earlier array, the drawn integrator's settle bench read 51.06 ns at ss_2v7_125c, the weak-switch case, against 41.45 ns with the mirrored array, both with the wire resistance extracted (integrator section). The dropped C_ref unit fault (`tests/faults/cref_unit_dropped.patch`) leaves one C_ref unit out of the layout script, and signoff's LVS of caparray catches it.

## ota

The integrator's amplifier is a folded cascode after thesis section 3.2. An NMOS input pair folds into PMOS current sources, wide-swing PMOS and NMOS cascodes lead to the outputs, and the NMOS current sinks under the outputs take the common-mode control voltage CMC. Every gate voltage is made from IBIAS by a bias branch of its own, so the cell needs no other reference.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, OUTP - OUTN = A (INP - INN) |
| OUTP, OUTN | output | differential output |
| CMC | input | gate of the current sinks, driven by the CMFB |
| VCMB | output | the sinks' bias voltage, the level the CMFB refreshes against |
| IBIAS | input | 10 uA bias current into a diode-connected NMOS |
| PD | input | power-down, active high |
| VDD, VSS | supply | |

`tekal size ota` sizes the cell from the gm/ID tables at tt and 27 C and predicts its figures there and at ss and 125 C. C_O is the load of eq. 2.124 in the integrating phase, with the CMFB sense capacitor, an estimate of 30 fF for the preamplifier's input and 40 fF of wiring. The slew current of eq. 3.3 sets the tail at twice SR x C_O, rounded up to whole IBIAS units, which gives 80 uA. The gm needed by the OTA's share of the settling time constant (0.75 x 3.757 ns) would need only 60 uA.

| Role | Device | W / L (um) | Fingers | Current (uA) |
|---|---|---|---|---|
| input pair | sg13_hv_nmos | 26.4 / 1 | 3 | 40 |
| tail | sg13_hv_nmos | 46.95 / 2 | 5 | 80 |
| folding sources | sg13_hv_pmos | 36.52 / 1 | 4 | 80 |
| PMOS cascodes | sg13_hv_pmos | 27.12 / 1 | 3 | 40 |
| NMOS cascodes | sg13_hv_nmos | 14.86 / 1 | 2 | 40 |
| current sinks | sg13_hv_nmos | 23.46 / 2 | 3 | 40 |
| bias diode on IBIAS | sg13_hv_nmos | 5.87 / 2 | 1 | 10 |
| bias branches | sg13_hv_nmos, sg13_hv_pmos | 2.29 to 2.94 / 1 or 2 | 1 | 5 each |
| cascode bias diodes | sg13_hv_nmos, sg13_hv_pmos | 0.39 / 2, 0.9 / 2 | 1 | 5 each |
| power-down switches and inverter | both | 1 or 2 / minimum | 1 | 0 |

The predictions below are those that `tekal size ota --spec spec/modulator.toml` wrote into `design/ota.toml` at commit c11dfb4.

| Predicted figure | tt, 27 C | ss, 125 C |
|---|---|---|
| gm of the input pair | 400 uA/V | 322 uA/V |
| DC gain | 76.7 dB | 72.6 dB |
| Loop gain with beta = 0.55 | 71.5 dB | 67.4 dB |
| C_O | 375 fF | 374 fF |
| Gain-bandwidth product | 170 MHz | 137 MHz |
| Settling time constant | 1.70 ns | 2.10 ns, against 2.82 ns allowed |
| Slew rate | 107 V/us | 107 V/us, against 106.5 V/us |
| Input-referred white noise | 12.2 nV/rtHz | 15.7 nV/rtHz |

The predicted DC gain is below the thesis's A0 target of 6554 (76.3 dB, eq. 2.69) at the slow corner. The loop-gain row asks for 60 dB, and the loopgain bench below measures 63.9 dB at the worst corner.

### Layout

The layout places the N-side devices (XM1, XM3, XM5, XM7, XM9) left of a centre line and the P-side devices as their mirror image. The input pair is four units a side in the common-centroid order A B B A B A A B with a dummy at each end. The sinks, the NMOS cascodes, the PMOS cascodes and the folding sources each sit in a row of their own with a dummy at each end. The NMOS rows sit inside a substrate-tap ring on VSS and the PMOS rows in an n-well with an n-tap ring on VDD, and no device has a guard ring of its own. Because both input devices have units on both sides of the line, FN and FP cross once on Metal4 at the centre of the input row's channel, and every other part of their wiring is mirrored. `tekal layout ota --no-tap` draws `ota_notap`, which keeps the VSS rails on Metal1 but has no substrate taps, for use inside the integrator.

| Sign-off figure | Value |
|---|---|
| ota.area_um2 | 2469 um2 (27.1 um x 91.2 um) |
| ota.wiring_fF | 265 fF |

The table below gives the extracted wiring capacitance of each mirrored pair, the sum of every capacitor on the net in the extracted netlist (`python -m tekal.pexcaps build/extracted/ota.spice OUTP:OUTN FN:FP NN:NP`). The devices' own terminal capacitances are not included. The goal is that the larger lies within 105 % of the smaller, and every pair meets it.

| Pair | First (fF) | Second (fF) | Larger in % of the smaller |
|---|---|---|---|
| OUTP, OUTN | 12.53 | 12.54 | 100.08 % |
| FN, FP | 26.88 | 26.66 | 100.79 % |
| NN, NP | 9.43 | 9.52 | 100.96 % |

The figures come from `signoff run signoff/modulator.toml --only drawn` and `signoff extract` at commit 15dbb5d.

![ota layout](images/ota.png)

In power-down every NMOS bias gate is pulled to VSS and every PMOS bias gate to VDD, so no branch carries current, and the current from IBIAS flows to VSS. With the integrator parked, the VDD current in power-down is 3.7 pA at typical, 1.5 nA at ss_2v7_125c and 35 pA at ff_3v3_m40c (`tests/test_integrator_powerdown.py`, commit 1879b06).

## cmfb

The switched-capacitor common-mode feedback follows thesis Fig. 3.7. The sense capacitors C_C sit from each output to CMC. In P2 the switched capacitors C_S are charged to VCM - VCMB, and in P1 they are placed across the sense capacitors, so the output common mode settles where C_C holds VCM - VCMB. Every switch is a `tgate_cm`.

| Port | Function |
|---|---|
| OUTP, OUTN | OTA outputs |
| CMC | control node, the top plates of C_C |
| VCM, VCMB | the common-mode reference and the sinks' bias |
| P1, P1B, P2, P2B | phases and their complements |
| VDD, VSS | supply |

The sizes are those of `design/cmfb.toml`, written by `tekal size ota` at commit c11dfb4.

| Capacitor | Side (um) | Value |
|---|---|---|
| C_C, each side | 7.25 square | 80.0 fF |
| C_S, each side | 5.11 square | 40.0 fF |

With C_S = C_C/2, a common-mode error decays by (C_S + C_C)/C_C = 1.5 per clock, above the 1.25 that the refresh rule C_S >= C_C/4 guarantees. `tekal size ota` refuses a spec with C_S below C_C/4, and rounds the drawn C_S up where the grid would take the pair below that rule.

### Layout

The eight switches stand in one row with the phase buses and VDD above them and VSS below. The capacitors sit under a channel of Metal3 tracks, the sense pair on either side of the axis and the switched pair outside them. The P half is the mirror image of the N half, so OUTP and OUTN carry the same wiring. The top plates of C_C are joined on TopMetal1 across the axis, where CMC drops to its track. `tekal layout cmfb --no-tap` draws `cmfb_notap`, whose switches have no substrate tap and which has no VSS port, for use inside a cell whose guard ring ties the substrate.

| Sign-off figure | Value |
|---|---|
| cmfb.area_um2 | 1586 um2 (62.0 um x 25.6 um) |
| cmfb.wiring_fF | 111.6 fF |

| Pair | First (fF) | Second (fF) | Larger in % of the smaller |
|---|---|---|---|
| OUTP, OUTN | 6.50 | 6.50 | 100.00 % |
| SPO, SNO | 10.14 | 10.14 | 100.00 % |
| SPC, SNC | 11.64 | 11.64 | 100.00 % |

The pairs are summed from the extracted wiring capacitors, without the MIM capacitors and the devices' own capacitances, by `python -m tekal.pexcaps build/extracted/cmfb.spice OUTP:OUTN SPO:SNO SPC:SNC`. The figures come from `signoff run signoff/modulator.toml --only drawn` and `signoff extract` at commit 15dbb5d.

![cmfb layout](images/cmfb.png)

## integrator

The integrator follows thesis sections 2.3 and 2.4 and the charge equations 2.11 to 2.25. In P1 each input capacitor samples its input pin against VCM and each reference capacitor is reset with both plates at VCM. In P2 the input plates cross to the other pin, the summing-side plates join the summing nodes, and the reference plates take the reference that S1 or S2 selects. The switches on the summing-side plates of C_in and C_ref take the early phases P1E and P2E, which fall before P1 and P2 (by 0.5 ns in the benches) and rise with them. Each summing-side plate then floats before the input and reference switches open, so the charge that these switches inject cannot change the charge on the capacitor, and the plate switches open at VCM or at the summing node, where the charge they inject does not depend on the input. The capacitors come from one `caparray`, with the top plates on the summing side. The four input switches are `tgate` cells, the reference switches and C_ref's plate switches are `tgate_ref` cells, and C_in's plate switches and the parking switches are `tgate_cm` cells, as the tgate section above lists. The cell is drawn with its guard ring, and signoff simulates its extracted netlist with the wiring's resistance and capacitance. The tables below give the drawn integrator's figures, and for comparison those of the schematic with the parts' schematics and with their extracted netlists inside it.

The CMFB keeps P1 and P2. Its switches join the switched capacitors to the OTA outputs and CMC in P1 and to VCM and VCMB in P2 (`cells/cmfb.spice`), and its sense capacitors hang between the outputs, which the OTA drives, and CMC, so none of its switches reaches SUMP or SUMN, where the integrator keeps its state as the charge on C_int. Charge that a CMFB switch injects lands on an output, which the OTA restores without moving that charge, or on CMC, one node for both halves, where it shifts the output common mode but not the differential state.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | U_in = INP - INN |
| REFPP, REFPN, REFNP | input | 2.5 V, 1.5 V and 1.0 V references (REFNN is VSS) |
| VCM | input | 1.25 V common mode |
| OUTP, OUTN | output | OTA outputs |
| INTP, INTN | analog | output-side plates of C_int, joined to OUTP and OUTN in the modulator |
| SUMP, SUMN | analog | summing nodes; SUMP is the top plate of the C_int that INTP closes |
| CMC | analog | CMFB control node |
| VCMB | output | CMFB bias |
| IBIAS | input | 10 uA bias |
| PD | input | power-down of the OTA's bias, active high |
| PARK, PARKB | input | parking switches: OUTP, OUTN, SUMP and SUMN to VCM, CMC to VCMB |
| P1, P1B, P2, P2B | input | sampling and integrating phases with their complements |
| P1E, P1EB, P2E, P2EB | input | early sampling and integrating phases with their complements, for the summing-side plate switches of C_in and C_ref |
| S1, S1B | input | P2 with decision 1: REFPP on the P side, VSS on the N side |
| S2, S2B | input | P2 with decision 0: REFPN on the P side, REFNP on the N side |
| VDD, VSS | supply | |

INP and INN must be driven from a low-impedance source such as a buffer, and the figures below hold for ideal sources. Driven through the thesis's input divider, 1.8 kohm with 30 pF (thesis section 2.2, eq. 2.6), the integrator fails to settle within P2.

Release from power-down takes two steps. PD falls first while PARK stays high, so the bias starts, the CMFB refreshes, and CMC is held at VCMB, which charges each C_C to VCM - VCMB. With PD low and PARK high, CMC equals VCMB within 1 mV and the outputs stay within 6 mV of VCM at typical, ss_2v7_125c and ff_3v3_m40c (`tests/test_integrator_powerdown.py`, commit 1879b06). PARK then falls, at least one clock later, and the integrator starts from the operating point of normal operation. The modulator will generate PARK from PD.

### Layout

The capacitor array sits on top with its buses facing down. Under it `cmfb_notap` sits on the axis with its switches facing down onto its phase buses, and the input and reference switches stand beside it in five columns a side, up to two switches high. From the CMFB outwards the P half holds SIP1 under SRP3, SIP2 alone, SRP1 under SRP2, SBP1 under SBP2, and SSP1 under SSP2, so that the switches on the early phases fill the two outer columns. The parking switches SKSP, SKOP, SKC, SKON and SKSN stand in a row under the phase buses with SKC on the axis, and `ota_notap` hangs below them turned upside down, so that its outputs and its CMC and VCMB tracks face the CMFB. Every switch is the variant of its cell without a substrate tap, and the N half is the mirror image of the P half.

The switch terminals rise on Metal4 to a channel of Metal3 tracks (REFPP and VSS, REFPN and REFNP, VCM, INP, INN) and to the caparray's buses. The CMFB's P1, P1B, P2 and P2B buses run on under the lower switches as far as the outermost gate that each one drives, and a stack above the upper switches carries S1, S1B, S2 and S2B. SUMP and SUMN run on Metal4 from the caparray's C_int top-plate buses down beside the OTA to its inputs, OUTP and OUTN rise from the OTA to the CMFB's OUT tracks, and CMC drops on the axis from the CMFB through SKC to the OTA.

No early phase line crosses SUMP, SUMN, a C_int plate bus or the caparray. P1E and P1EB run under the lower switches of the outer columns, on the rows of P1 and P1B beyond the ends of those buses, and SBP2 and SSP2 face down onto P2E and P2EB between the rows. Because SUMP and SUMN run from the caparray down to the OTA on either side of the CMFB, a line can only pass from one half of the switch band to the other above the caparray or below the OTA. Each early bus therefore leaves the band on Metal4 past the outer column and crosses to the other half on Metal4 above the caparray. The layout generator records the shapes of the early phases, the summing nodes and the C_int plates as it draws them, and refuses a layout in which a Metal2, Metal3 or Metal4 shape of an early phase overlaps a shape of SUMP, SUMN, INTP or INTN or the caparray's outline.

A ring of p+ substrate taps with contacts under Metal1 runs round the whole cell and is tied to VSS. It is the cell's only substrate tie, and the kit's latch-up rule LU.b (every NMOS within 20 um of a tie) sets its shape: the ring is wide round the caparray and the switch band and narrows to a waist 37 um wide round the OTA. The OTA's VSS ring and the caparray's dummy plates are strapped to it, and every n-well keeps its own n-tap ring on VDD. The `guard_ring_removed` fault (`tests/faults/guard_ring_removed.patch`) leaves the ring's step out of the layout script, and signoff's LVS of integrator then finds the NMOS bodies on a net of their own.

| Sign-off figure | Value |
|---|---|
| integrator.area_um2 | 24222 um2 (129.0 um x 187.7 um) |
| integrator.wiring_fF | 1177 fF |

With the early phases the cell grew by 702 um2 from the 23520 um2 (126.2 um x 186.3 um) of commit 25eb375. It is 2.8 um wider for two more links a side, and 1.4 um taller, because the four rows above the caparray take 2.8 um and the stack above the upper switches carries two buses fewer. The pairs are summed from the extracted wiring capacitors by `python -m tekal.pexcaps build/extracted/integrator.spice SUMP:SUMN OUTP:OUTN INTP:INTN AP:AN BP:BN RP:RN RSP:RSN`, which counts the pieces (NET__*) that the extraction with wire resistance splits a net into as the net. An extraction of the same layout with capacitance only, made from a copy of the configuration with `parasitics = "c"`, gives every pair within 0.001 fF of the table. The figures come from `signoff run signoff/modulator.toml --only drawn` and `signoff extract signoff/modulator.toml caparray integrator` at commit 56f58d2. Against commit 6bc3dc8, whose caparray still ran its tracks and buses in the port order, the nets on the caparray's plates (BP, AP, RSP, RP, SUMP and INTP, and their N counterparts) changed by about as much as the caparray's own ports (caparray section), SUMP for example from 109.13 fF and INTP from 66.30 fF.

| Pair | First (fF) | Second (fF) | Larger in % of the smaller |
|---|---|---|---|
| SUMP, SUMN | 94.08 | 93.67 | 100.44 % |
| OUTP, OUTN | 27.18 | 27.18 | 100.02 % |
| INTP, INTN | 80.68 | 80.68 | 100.00 % |
| AP, AN | 32.40 | 32.40 | 100.00 % |
| BP, BN | 40.10 | 40.10 | 100.01 % |
| RP, RN | 77.13 | 77.12 | 100.00 % |
| RSP, RSN | 62.97 | 62.98 | 100.02 % |

The early phase lines carry 53.56 fF (P1E), 78.25 fF (P1EB), 73.66 fF (P2E) and 50.46 fF (P2EB) of wiring in the same run, summed by `python -m tekal.pexcaps` in the same way. P1EB and P2E are the two middle lines of the four along the links and above the caparray.

The cell is listed with `parasitics = "rc"`, so its extracted netlist keeps the wiring's resistance as well as its capacitance, 1655 resistors and 2234 capacitors at commit dacfbfb. Until commit 465993e the cell was listed with "c", because at commit 25eb375 each settle run with "rc" took 330 s to 450 s in a `make signoff` that was stopped. With "rc" the VDD and VSS nets become meshes of hundreds of nodes, and ngspice's default solver spent most of a settle run factorising the matrix, 310 s to 450 s a run. The settle deck therefore uses KLU, a step of at most 200 ps and a two-stage sweep of the input switch (50 mV steps, then 5 mV steps within 50 mV of the coarse peak). Its long form, which `tekal run settle` renders, keeps the default solver, the 50 ps step and the full 5 mV sweep as the strict reference. Both ran at all 21 corners with the integrator and the comparator extracted at commit 288e3bc. The strict figures come from `python -m tekal.characterise signoff/modulator.toml settle --extracted integrator,comparator --long --jobs 3`, which runs `tekal run settle` with the netlists of `signoff extract`, three runs at a time on an eight-core machine, and the fast ones from the `bash .ci/run` of the drawn integrator's table below.

| Corner | Weakest input, strict (V) | Weakest input, fast (V) | t_settle_ns, strict | t_settle_ns, fast | Difference (ns) | Strict run (s) |
|---|---|---|---|---|---|---|
| typical | 2.040 | 2.040 | 29.240 | 29.229 | -0.011 | 249 |
| tt_2v7_m40c | 1.765 | 1.765 | 28.010 | 28.001 | -0.009 | 552 |
| tt_2v7_125c | 1.765 | 1.765 | 37.301 | 37.298 | -0.003 | 247 |
| tt_3v3_m40c | 2.310 | 2.310 | 25.855 | 25.846 | -0.009 | 559 |
| tt_3v3_125c | 2.325 | 2.325 | 33.493 | 33.485 | -0.008 | 259 |
| ss_2v7_m40c | 1.700 | 1.700 | 31.089 | 31.085 | -0.004 | 333 |
| ss_2v7_125c | 1.705 | 1.705 | 41.088 | 41.082 | -0.006 | 248 |
| ss_3v3_m40c | 2.245 | 2.245 | 28.283 | 28.264 | -0.019 | 329 |
| ss_3v3_125c | 2.280 | 2.280 | 36.874 | 36.867 | -0.007 | 256 |
| ff_2v7_m40c | 1.830 | 1.830 | 25.298 | 25.290 | -0.008 | 299 |
| ff_2v7_125c | 1.815 | 1.815 | 34.319 | 34.313 | -0.006 | 246 |
| ff_3v3_m40c | 2.370 | 2.370 | 23.307 | 23.291 | -0.016 | 295 |
| ff_3v3_125c | 2.370 | 2.370 | 30.168 | 30.155 | -0.013 | 255 |
| sf_2v7_m40c | 1.725 | 1.725 | 28.353 | 28.344 | -0.009 | 311 |
| sf_2v7_125c | 1.710 | 1.710 | 37.282 | 37.276 | -0.006 | 229 |
| sf_3v3_m40c | 2.265 | 2.265 | 26.193 | 26.182 | -0.011 | 304 |
| sf_3v3_125c | 2.270 | 2.270 | 33.745 | 33.736 | -0.009 | 223 |
| fs_2v7_m40c | 1.805 | 1.805 | 27.661 | 27.652 | -0.009 | 378 |
| fs_2v7_125c | 1.815 | 1.815 | 37.666 | 37.660 | -0.006 | 224 |
| fs_3v3_m40c | 2.350 | 2.350 | 25.477 | 25.465 | -0.012 | 368 |
| fs_3v3_125c | 2.375 | 2.375 | 33.288 | 33.278 | -0.010 | 223 |

The fast deck reads 0.003 ns to 0.019 ns less than the strict one at every corner, inside the 0.1 ns that the choice allows, and both find the same weakest input. The strict runs took 223 s to 559 s each. KLU is kept out of the loopgain and noise decks. On copies of their typical runs with "rc", KLU made the loopgain run slower (36 s against 28 s) and moved its operating point by 0.16 mV, and the noise run's operating point failed, with KLU finding the matrix singular and gmin and source stepping failing, since the benches' 1000 TH DC paths sit in the same matrix as milliohm wires. The ratio deck takes KLU, which read the same figures to six digits in 49 s against 232 s at typical. The linearity deck does not, because with KLU its run on the schematic copy with the early phases on P1 and P2 found a singular matrix at a PMOS node, which `tekal run` counts as a failed run.

The table gives the drawn integrator's figures at every corner from `make signoff` in `bash .ci/run` on a clean clone of commit 288e3bc, pinned to two cores of an eight-core machine with an empty HOME while other runs used the other cores. The settle bench has the extracted comparator on the outputs. The integrator is extracted with wire resistance, and the seconds of each run come from its run folder. C_in/C_ref is the noise bench's held-phase figure, and the ratio section below gives the ratio over a period.

| Corner | t_settle_ns | Largest step, per side (V) | Weakest input (V) | Settle (s) | dc_loop_gain_db | Unity-gain frequency (MHz) | Phase margin (deg) | Output CM - VCM (mV) | Loopgain (s) | vn_inband_uvrms | C_int (fF) | C_in (fF) | C_ref (fF) | C_in/C_ref | Noise (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 29.23 | 0.4158 | 2.040 | 23 | 71.81 | 73.9 | 83.0 | -2.9 | 8.5 | 42.85 | 538.7 | 112.35 | 222.54 | 0.5049 | 16.5 |
| tt_2v7_m40c | 28.00 | 0.4159 | 1.765 | 27 | 68.18 | 81.1 | 83.3 | 0.3 | 13.1 | 36.98 | 538.6 | 112.33 | 222.49 | 0.5049 | 31.2 |
| tt_2v7_125c | 37.30 | 0.4155 | 1.765 | 24 | 67.71 | 61.9 | 84.9 | -8.5 | 7.7 | 51.33 | 538.9 | 112.39 | 222.61 | 0.5049 | 23.5 |
| tt_3v3_m40c | 25.85 | 0.4160 | 2.310 | 28 | 68.42 | 82.5 | 82.0 | 1.8 | 9.1 | 37.16 | 538.6 | 112.33 | 222.41 | 0.5050 | 18.4 |
| tt_3v3_125c | 33.48 | 0.4156 | 2.325 | 28 | 69.03 | 62.1 | 83.3 | -7.0 | 8.3 | 51.56 | 538.9 | 112.39 | 222.61 | 0.5049 | 17.7 |
| ss_2v7_m40c | 31.08 | 0.4145 | 1.700 | 23 | 67.77 | 76.6 | 85.5 | 2.1 | 13.0 | 38.18 | 587.7 | 122.14 | 242.12 | 0.5045 | 22.6 |
| ss_2v7_125c | 41.08 | 0.4141 | 1.705 | 20 | 68.13 | 58.8 | 87.4 | -6.6 | 8.4 | 53.04 | 588.0 | 122.21 | 242.25 | 0.5045 | 14.1 |
| ss_3v3_m40c | 28.26 | 0.4146 | 2.245 | 23 | 68.01 | 77.2 | 83.5 | 3.6 | 11.5 | 38.37 | 587.7 | 122.14 | 242.11 | 0.5045 | 26.2 |
| ss_3v3_125c | 36.87 | 0.4142 | 2.280 | 24 | 69.58 | 58.7 | 85.0 | -5.2 | 13.2 | 53.26 | 588.0 | 122.21 | 242.25 | 0.5045 | 27.2 |
| ff_2v7_m40c | 25.29 | 0.4176 | 1.830 | 34 | 68.61 | 86.9 | 81.3 | -1.4 | 14.6 | 35.80 | 489.5 | 102.52 | 202.86 | 0.5053 | 33.8 |
| ff_2v7_125c | 34.31 | 0.4172 | 1.815 | 23 | 66.88 | 66.1 | 82.6 | -10.1 | 7.4 | 49.66 | 489.8 | 102.57 | 202.97 | 0.5053 | 23.8 |
| ff_3v3_m40c | 23.29 | 0.4176 | 2.370 | 27 | 68.80 | 87.9 | 80.5 | 0.1 | 12.0 | 35.99 | 489.5 | 102.52 | 202.84 | 0.5054 | 16.6 |
| ff_3v3_125c | 30.16 | 0.4173 | 2.370 | 24 | 67.41 | 66.5 | 81.5 | -8.6 | 9.2 | 49.90 | 489.8 | 102.57 | 202.97 | 0.5053 | 16.9 |
| sf_2v7_m40c | 28.34 | 0.4159 | 1.725 | 25 | 68.16 | 80.1 | 83.5 | 0.2 | 11.7 | 37.39 | 538.6 | 112.33 | 222.49 | 0.5049 | 29.4 |
| sf_2v7_125c | 37.28 | 0.4155 | 1.710 | 22 | 67.47 | 61.3 | 85.1 | -8.5 | 7.2 | 51.91 | 538.9 | 112.39 | 222.61 | 0.5049 | 23.1 |
| sf_3v3_m40c | 26.18 | 0.4160 | 2.265 | 23 | 68.38 | 81.0 | 82.2 | 1.7 | 11.8 | 37.57 | 538.6 | 112.33 | 222.41 | 0.5050 | 26.1 |
| sf_3v3_125c | 33.74 | 0.4156 | 2.270 | 21 | 68.54 | 61.4 | 83.4 | -7.1 | 7.4 | 52.14 | 538.9 | 112.39 | 222.61 | 0.5049 | 14.6 |
| fs_2v7_m40c | 27.65 | 0.4159 | 1.805 | 27 | 68.20 | 82.2 | 83.1 | 0.3 | 14.2 | 36.56 | 538.6 | 112.33 | 222.49 | 0.5049 | 34.0 |
| fs_2v7_125c | 37.66 | 0.4155 | 1.815 | 26 | 67.91 | 62.6 | 84.7 | -8.4 | 7.5 | 50.73 | 538.9 | 112.39 | 222.61 | 0.5049 | 23.9 |
| fs_3v3_m40c | 25.46 | 0.4160 | 2.350 | 26 | 68.45 | 83.7 | 81.9 | 1.9 | 13.8 | 36.75 | 538.6 | 112.33 | 222.45 | 0.5050 | 17.8 |
| fs_3v3_125c | 33.28 | 0.4156 | 2.375 | 22 | 69.36 | 62.9 | 83.1 | -6.9 | 9.0 | 50.96 | 538.9 | 112.39 | 222.61 | 0.5049 | 14.5 |

Every row is met at every corner on the extracted integrator. The worst settling time is 41.08 ns at ss_2v7_125c, 3.9 ns inside the 45 ns limit, and the largest step settles last at every corner. The worst loop gain is 66.88 dB at ff_2v7_125c, and the output common mode stays within 10.2 mV of VCM. The worst in-band noise is 53.26 uV at ss_3v3_125c. Before the early phases, the reorder of the caparray's tracks and the wire resistance, `make signoff` at commit 8fe92a5 read 41.10 ns, 66.84 dB and 50.85 uV at the same corners. The largest step is now 0.414 V to 0.418 V per side, against 0.443 V to 0.454 V then, because the reordered tracks couple less between the plates. With wire resistance the state noise integrated from 2 kHz to 100 GHz reads 370.7 uV at typical, against 160.8 uV with the parts extracted inside the schematic (the noise tables below), which raises the thermal part to 15.9 uV to 21.4 uV. The OTA's in-band noise at the input (32.0 uV to 48.9 uV) still dominates. Where the extra state noise comes from was not studied. Settle took 13.0 s to 22.8 s a run, loopgain 6.5 s to 13.4 s and noise 12.2 s to 31.4 s. The datasheet's Run time section sets these against the budget.

![integrator layout](images/integrator.png)

### Faults

Five planted faults run in every `make signoff`, each on a copy of the project. In `bash .ci/run` at commit 288e3bc, with the integrator extracted with wire resistance and the extracted comparator on its outputs, signoff caught every one.

| Fault | Patch | Caught by | Figure in the faulted copy |
|---|---|---|---|
| input_switch_min_width | the four input switches at 0.30/0.30 um in `design/tgate.toml` | spec:settling | 88.98 ns at ss_2v7_125c, 20 of 21 corners above 45 ns |
| ota_tail_halved_settling | the OTA's tail at 23.475 um in `design/ota.toml` | spec:settling | 73.16 ns at ss_2v7_125c, 14 of 21 corners above 45 ns |
| guard_ring_removed | the guard ring's step left out of the integrator's layout script | lvs:integrator | 48 NMOS bodies on an untied substrate net |
| guard_ring_removed_ring_check | the same patch | `make ring-check` | no substrate tap under Metal1 |
| cref_unit_dropped | one C_ref unit left out of the caparray script | lvs:caparray | C_ref 98.2 um2 against 130.9 um2 |

The ring check (`tools/ring_check.py`, run by `$PYTHON_EXE` at the end of `make signoff`) reads the integrator's GDS with KLayout's Python module. It passes only when the p+ taps with contacts under Metal1 form one closed ring whose hole holds every MOS gate and MIM capacitor of the cell, and when no other substrate tap exists. On the drawn integrator it found a ring of 128.50 um x 187.17 um with 1846 contacts round 126 MOS gates and 64 MIM capacitors, at commit 6bc3dc8 and again in `bash .ci/run` at commit 288e3bc.

The halved tail is planted for the settling row only. With the tail halved the sinks must carry 60 uA instead of 40 uA, and the switched-capacitor CMFB passes the move of their gate voltage to the output common mode one to one, so the common mode sits 55 mV to 72 mV from VCM. On the schematic (`python -m tekal.characterise signoff/modulator.toml loopgain --schematic` on a copy of commit 8e79f75) the loopgain bench then stopped on its 50 mV operating-point check at every corner, while its log read dc_loop_gain_db of 52.5 dB to 57.4 dB. The shift belongs to the faulted design, so the check is not eased, and `ota_tail_halved_gain` stays on `signoff/pending` with these figures.

### Loopgain bench across corners

The bench holds P2 and S1, breaks the loop with a differential Tian probe between OUTP and OUTN and the C_int plates INTP and INTN, and reads the loop gain at 10 Hz. DC paths of 1000 TH run from each summing node to its C_int plate and from CMC to VCMB plus the distance of the output common mode from VCM, which is where the switched capacitors hold it. The architecture names 1 TH, but at 10 Hz that path's own loop still has a gain of about 6 with this OTA, which moved the 10 Hz reading from 69.5 dB to 75.3 dB in a trial run with voltage injection at typical. The bench fails unless the output common mode is within 50 mV of VCM and each summing node within 10 mV of the output common mode, and it fails when the loop's phase at 10 Hz is more than 90 degrees from 0, which a loop of the wrong sign would show.

The figures come from `python -m tekal.characterise signoff/modulator.toml loopgain --schematic --jobs 2`, the loopgain line of `make characterise`, which runs `signoff sim` on the schematic at each locked corner, at commit 15dbb5d, with the schematics of every part.

| Corner | Loop gain at 10 Hz (dB) | Phase at 10 Hz (deg) | Unity-gain frequency (MHz) | Phase margin (deg) | Output CM - VCM (mV) | Supply (uA) | Seconds |
|---|---|---|---|---|---|---|---|
| typical | 69.49 | 0.0 | 99.0 | 81.4 | -2.9 | 188.1 | 1.6 |
| tt_2v7_m40c | 66.73 | -0.0 | 108.5 | 81.7 | 0.3 | 186.9 | 2.3 |
| tt_2v7_125c | 66.39 | 44.8 | 83.7 | 83.9 | -8.5 | 186.5 | 1.7 |
| tt_3v3_m40c | 66.98 | -0.0 | 111.1 | 80.0 | 1.8 | 190.3 | 2.1 |
| tt_3v3_125c | 67.25 | 45.2 | 84.1 | 81.8 | -7.0 | 189.0 | 1.7 |
| ss_2v7_m40c | 66.55 | -0.0 | 101.1 | 84.7 | 2.1 | 186.7 | 1.7 |
| ss_2v7_125c | 66.88 | 40.7 | 78.3 | 87.3 | -6.6 | 186.2 | 1.6 |
| ss_3v3_m40c | 66.80 | -0.0 | 102.8 | 82.0 | 3.6 | 190.1 | 2.0 |
| ss_3v3_125c | 68.11 | 38.7 | 78.2 | 84.2 | -5.2 | 188.7 | 1.5 |
| ff_2v7_m40c | 66.87 | 0.0 | 117.5 | 79.0 | -1.4 | 187.2 | 1.8 |
| ff_2v7_125c | 65.11 | 52.1 | 90.4 | 80.9 | -9.9 | 186.8 | 1.7 |
| ff_3v3_m40c | 67.06 | 1.1 | 119.3 | 77.9 | 0.2 | 190.7 | 1.8 |
| ff_3v3_125c | 64.05 | 60.7 | 91.0 | 79.4 | -8.6 | 189.3 | 1.6 |
| sf_2v7_m40c | 66.72 | -0.0 | 107.2 | 82.0 | 0.2 | 186.5 | 2.1 |
| sf_2v7_125c | 66.10 | 46.6 | 82.8 | 84.1 | -8.5 | 186.2 | 1.7 |
| sf_3v3_m40c | 66.94 | 0.1 | 108.9 | 80.1 | 1.7 | 189.9 | 1.7 |
| sf_3v3_125c | 66.35 | 50.4 | 82.9 | 82.0 | -7.1 | 188.6 | 1.6 |
| fs_2v7_m40c | 66.75 | -0.0 | 109.8 | 81.5 | 0.4 | 187.3 | 1.8 |
| fs_2v7_125c | 66.57 | 43.5 | 84.7 | 83.7 | -8.4 | 186.8 | 1.3 |
| fs_3v3_m40c | 67.02 | -0.0 | 112.8 | 79.8 | 2.0 | 190.8 | 2.0 |
| fs_3v3_125c | 67.75 | 42.0 | 85.4 | 81.6 | -6.9 | 189.4 | 1.1 |

The worst loop gain is 64.05 dB at ff_3v3_125c, 4.0 dB above the 60 dB limit. The lowest phase margin is 77.9 degrees at ff_3v3_m40c and the lowest unity-gain frequency 78.2 MHz at ss_3v3_125c. The supply column includes the 10 uA from IBIAS.

With the extracted netlists of the OTA, the CMFB, the three switch cells and the capacitor array inside the integrator's schematic, the table below comes from `make parts` at commit 15dbb5d (`python -m tekal.characterise signoff/modulator.toml loopgain --extracted ota,cmfb,tgate,tgate_ref,tgate_cm,caparray --jobs 2`, which runs `tekal run loopgain --short` with those netlists at each corner).

| Corner | Loop gain at 10 Hz (dB) | Phase at 10 Hz (deg) | Unity-gain frequency (MHz) | Phase margin (deg) | Output CM - VCM (mV) | Supply (uA) | Seconds |
|---|---|---|---|---|---|---|---|
| typical | 74.16 | -0.0 | 74.8 | 83.0 | -2.9 | 188.1 | 1.0 |
| tt_2v7_m40c | 69.66 | 0.0 | 82.4 | 83.2 | 0.3 | 186.9 | 0.8 |
| tt_2v7_125c | 68.64 | 57.2 | 62.9 | 85.1 | -8.5 | 186.5 | 0.9 |
| tt_3v3_m40c | 69.95 | 0.0 | 83.6 | 81.7 | 1.8 | 190.3 | 0.7 |
| tt_3v3_125c | 70.07 | 57.9 | 63.0 | 83.3 | -7.0 | 189.0 | 0.7 |
| ss_2v7_m40c | 69.09 | 0.0 | 77.5 | 85.6 | 2.1 | 186.7 | 1.1 |
| ss_2v7_125c | 69.11 | 51.8 | 59.5 | 87.8 | -6.6 | 186.2 | 0.7 |
| ss_3v3_m40c | 69.36 | 0.0 | 78.1 | 83.3 | 3.6 | 190.1 | 1.5 |
| ss_3v3_125c | 70.72 | 51.6 | 59.3 | 85.0 | -5.2 | 188.7 | 0.6 |
| ff_2v7_m40c | 70.35 | 0.0 | 88.0 | 81.2 | -1.4 | 187.2 | 1.3 |
| ff_2v7_125c | 67.66 | 63.5 | 67.2 | 82.8 | -10.0 | 186.8 | 0.9 |
| ff_3v3_m40c | 70.57 | 0.5 | 88.9 | 80.3 | 0.1 | 190.7 | 0.8 |
| ff_3v3_125c | 68.18 | 67.1 | 67.5 | 81.5 | -8.6 | 189.3 | 0.7 |
| sf_2v7_m40c | 69.66 | 0.0 | 81.4 | 83.5 | 0.2 | 186.5 | 1.0 |
| sf_2v7_125c | 68.35 | 58.3 | 62.2 | 85.3 | -8.5 | 186.2 | 0.8 |
| sf_3v3_m40c | 69.91 | 0.0 | 82.2 | 81.9 | 1.7 | 189.9 | 2.3 |
| sf_3v3_125c | 69.48 | 60.0 | 62.2 | 83.4 | -7.1 | 188.6 | 0.7 |
| fs_2v7_m40c | 69.71 | -0.0 | 83.4 | 83.0 | 0.3 | 187.3 | 0.9 |
| fs_2v7_125c | 68.88 | 56.2 | 63.6 | 84.9 | -8.4 | 186.8 | 0.8 |
| fs_3v3_m40c | 70.00 | 0.0 | 84.8 | 81.6 | 1.9 | 190.8 | 0.9 |
| fs_3v3_125c | 70.47 | 56.5 | 63.9 | 83.1 | -6.9 | 189.4 | 0.7 |

The worst loop gain with the extracted parts is 67.66 dB at ff_2v7_125c, and every corner reads higher than with the schematics. The extracted OTA alone raised ss_2v7_125c from 66.80 dB to 69.11 dB in a `tekal run loopgain --short --extracted ota` at commit 15dbb5d, so the gain comes from the OTA's drawn devices, whose input pair has four units where the schematic has three fingers. The cause was not examined further. The unity-gain frequency falls to 59.3 MHz at ss_3v3_125c, because the extracted capacitor array adds about 8 % to C_int and 25 % to C_in and C_ref (the noise tables below), and the lowest phase margin is 80.3 degrees at ff_3v3_m40c.

At 125 C the loop at 10 Hz leads by 39 to 61 degrees and reads below its mid-band value. At ff_3v3_125c it reads 70.25 dB at 1 kHz with a phase of -1.0 degrees against 63.92 dB at 10 Hz (`tekal run loopgain --corner ff_3v3_125c` on a bench copy read at 1 kHz). The 10 Hz figure did not move when the DC paths were made 100 times larger or smaller, so the low-frequency roll-off belongs to the circuit, probably the leakage of the off switches on the summing nodes. This was not examined further. The row reads 10 Hz, so the datasheet gives that figure.

The loopgain bench took 1.0 s to 2.4 s per corner in `signoff sim`, 30.5 s for all 21 corners, against the 3 s per run of the run-time budget.

### Settle bench across corners

The bench joins OUTP and OUTN to the C_int plates and to the comparator's inputs as in the modulator. The comparator is extracted wherever the integrator is, its latch is held in reset as between firings, its IBIAS comes from an ideal 10 uA source, and D and DB carry 10 fF each. A capacitor in the comparator's place would not show how the preamplifier's first pair loads the outputs after a full-scale step (the preamp section). It starts parked, samples for 15 ns and then holds P2 with S2 (REFPN and REFNP) for 150 ns. Before the transients a DC sweep of a closed `tgate` finds the input where the input switch has its peak on-resistance. The largest step has INP = 2.5 V and INN = 0 V, which moves each output by 0.4 V (thesis eq. 2.54 and 2.62). The weak-switch case puts INP at the peak, so the switch that carries INP in P2 is at its weakest. Each settling time runs from P2's rising edge to the last time the differential output leaves a band of 2^-16 of its step around its value 150 ns after the edge. The deck alone sets reltol=1e-6. Until commit 7136e45 it also took a 50 ps step and the full 5 mV sweep, which its long form keeps, and since then the form that signoff runs takes KLU, a 200 ps step and the two-stage sweep (the integrator section compares the two at every corner).

The hold was 400 ns until commit f3a12f7. At ss_2v7_125c, where settling is slowest, `signoff sim signoff/modulator.toml settle --corner ss_2v7_125c` on copies of commit 961ad53 read t_settle_ns as follows, with the seconds of each run while five others shared the machine:

| Hold (ns) | Largest step (ps) | reltol | t_settle_ns | Seconds |
|---|---|---|---|---|
| 400 | 50 | 1e-6 | 31.756 | 20.5 |
| 200 | 50 | 1e-6 | 31.760 | 12.4 |
| 150 | 50 | 1e-6 | 31.760 | 10.2 |
| 120 | 50 | 1e-6 | 31.761 | 9.5 |
| 100 | 50 | 1e-6 | 31.761 | 8.3 |
| 400 | 100 | 1e-6 | 31.755 | 12.2 |
| 400 | 50 | 1e-5 | 31.758 | 19.7 |
| 150 | 100 | 1e-6 | 31.758 | 6.8 |
| 150 | 50 | 1e-5 | 31.761 | 9.6 |

Every shorter hold and coarser setting moved the figure by at most 0.005 ns, far inside 0.2 ns. The deck kept the 50 ps step and reltol=1e-6 and holds for 150 ns, so that a case of up to 110 ns still gives a figure before the 40 ns tail check stops the run, as the minimum-width fault's 67 ns needs.

The figures come from `python -m tekal.characterise signoff/modulator.toml settle --schematic --jobs 2`, the settle line of `make characterise`, at commit 0a71148, with the schematics of every part and of the comparator.

| Corner | Weakest input (V) | Peak R_on (ohm) | Largest step, per side (V) | Settling (ns) | Weak-switch step, per side (V) | Settling (ns) | t_settle_ns | Seconds |
|---|---|---|---|---|---|---|---|---|
| typical | 2.040 | 2564 | 0.3998 | 20.84 | 0.3078 | 19.66 | 20.84 | 10.7 |
| tt_2v7_m40c | 1.765 | 2941 | 0.3998 | 19.87 | 0.2528 | 18.14 | 19.87 | 12.2 |
| tt_2v7_125c | 1.765 | 3485 | 0.3998 | 27.06 | 0.2529 | 25.80 | 27.06 | 7.1 |
| tt_3v3_m40c | 2.310 | 1988 | 0.3997 | 18.48 | 0.3616 | 17.92 | 18.48 | 9.8 |
| tt_3v3_125c | 2.325 | 2515 | 0.3998 | 23.96 | 0.3648 | 23.52 | 23.96 | 12.9 |
| ss_2v7_m40c | 1.700 | 3919 | 0.3998 | 23.13 | 0.2398 | 21.27 | 23.13 | 7.7 |
| ss_2v7_125c | 1.705 | 4389 | 0.3998 | 31.52 | 0.2409 | 29.69 | 31.52 | 8.5 |
| ss_3v3_m40c | 2.245 | 2502 | 0.3996 | 20.69 | 0.3486 | 19.94 | 20.69 | 11.4 |
| ss_3v3_125c | 2.280 | 3097 | 0.3998 | 27.11 | 0.3558 | 26.57 | 27.11 | 6.7 |
| ff_2v7_m40c | 1.830 | 2265 | 0.3998 | 17.14 | 0.2658 | 15.54 | 17.14 | 8.3 |
| ff_2v7_125c | 1.815 | 2803 | 0.3998 | 23.73 | 0.2629 | 22.85 | 23.73 | 9.6 |
| ff_3v3_m40c | 2.370 | 1586 | 0.3997 | 16.20 | 0.3737 | 15.80 | 16.20 | 9.1 |
| ff_3v3_125c | 2.370 | 2059 | 0.3998 | 20.97 | 0.3738 | 20.66 | 20.97 | 8.9 |
| sf_2v7_m40c | 1.725 | 2856 | 0.3998 | 20.19 | 0.2449 | 18.40 | 20.19 | 8.5 |
| sf_2v7_125c | 1.710 | 3398 | 0.3998 | 27.04 | 0.2419 | 25.71 | 27.04 | 6.4 |
| sf_3v3_m40c | 2.265 | 1880 | 0.3997 | 18.74 | 0.3527 | 18.06 | 18.74 | 9.8 |
| sf_3v3_125c | 2.270 | 2393 | 0.3998 | 24.15 | 0.3538 | 23.58 | 24.15 | 8.6 |
| fs_2v7_m40c | 1.805 | 3026 | 0.3998 | 19.55 | 0.2608 | 17.89 | 19.55 | 9.5 |
| fs_2v7_125c | 1.815 | 3578 | 0.3998 | 27.45 | 0.2629 | 26.05 | 27.45 | 8.5 |
| fs_3v3_m40c | 2.350 | 2106 | 0.3996 | 18.20 | 0.3696 | 17.74 | 18.20 | 8.9 |
| fs_3v3_125c | 2.375 | 2652 | 0.3997 | 23.84 | 0.3747 | 23.53 | 23.84 | 9.0 |

The worst settling time is 31.52 ns at ss_2v7_125c, 13.5 ns inside the 45 ns limit. The largest step is 0.3996 V to 0.3999 V per side at every corner. The weak-switch case steps by less, since INP is below 2.5 V, and settled faster than the largest step at every corner. The bench took 6.4 s to 12.9 s per corner, 192 s for all 21 corners with two corners at a time, against the 25 s per run of the run-time budget.

With the drawn parts and the comparator extracted inside the schematic, from the settle line of `make parts` at commit 288e3bc, the settling times are as follows.

| Corner | Weakest input (V) | Peak R_on (ohm) | Largest step, per side (V) | Settling (ns) | Weak-switch step, per side (V) | Settling (ns) | t_settle_ns | Seconds |
|---|---|---|---|---|---|---|---|---|
| typical | 2.040 | 2564 | 0.4116 | 28.20 | 0.3169 | 27.11 | 28.20 | 9.4 |
| tt_2v7_m40c | 1.765 | 2941 | 0.4117 | 26.73 | 0.2603 | 25.09 | 26.73 | 9.5 |
| tt_2v7_125c | 1.765 | 3485 | 0.4113 | 36.08 | 0.2601 | 35.34 | 36.08 | 8.7 |
| tt_3v3_m40c | 2.310 | 1988 | 0.4117 | 25.02 | 0.3725 | 24.38 | 25.02 | 9.7 |
| tt_3v3_125c | 2.325 | 2515 | 0.4114 | 32.56 | 0.3754 | 32.20 | 32.56 | 9.2 |
| ss_2v7_m40c | 1.700 | 3919 | 0.4106 | 29.77 | 0.2464 | 27.92 | 29.77 | 10.5 |
| ss_2v7_125c | 1.705 | 4389 | 0.4103 | 39.91 | 0.2472 | 38.77 | 39.91 | 10.0 |
| ss_3v3_m40c | 2.245 | 2502 | 0.4106 | 27.27 | 0.3583 | 26.47 | 27.27 | 10.7 |
| ss_3v3_125c | 2.280 | 3097 | 0.4103 | 35.71 | 0.3652 | 35.25 | 35.71 | 8.8 |
| ff_2v7_m40c | 1.830 | 2265 | 0.4129 | 24.22 | 0.2745 | 22.62 | 24.22 | 9.6 |
| ff_2v7_125c | 1.815 | 2803 | 0.4126 | 33.26 | 0.2712 | 32.74 | 33.26 | 8.2 |
| ff_3v3_m40c | 2.370 | 1586 | 0.4129 | 22.66 | 0.3861 | 22.17 | 22.66 | 10.6 |
| ff_3v3_125c | 2.370 | 2059 | 0.4126 | 29.52 | 0.3858 | 29.27 | 29.52 | 9.1 |
| sf_2v7_m40c | 1.725 | 2856 | 0.4117 | 27.04 | 0.2521 | 25.34 | 27.04 | 14.0 |
| sf_2v7_125c | 1.710 | 3398 | 0.4113 | 36.00 | 0.2487 | 35.20 | 36.00 | 13.3 |
| sf_3v3_m40c | 2.265 | 1880 | 0.4117 | 25.28 | 0.3633 | 24.52 | 25.28 | 12.6 |
| sf_3v3_125c | 2.270 | 2393 | 0.4114 | 32.73 | 0.3640 | 32.24 | 32.73 | 10.3 |
| fs_2v7_m40c | 1.805 | 3026 | 0.4117 | 26.43 | 0.2686 | 24.84 | 26.43 | 13.3 |
| fs_2v7_125c | 1.815 | 3578 | 0.4113 | 36.54 | 0.2704 | 35.62 | 36.54 | 9.6 |
| fs_3v3_m40c | 2.350 | 2106 | 0.4116 | 24.74 | 0.3808 | 24.21 | 24.74 | 10.9 |
| fs_3v3_125c | 2.375 | 2652 | 0.4114 | 32.47 | 0.3857 | 32.23 | 32.47 | 12.0 |

The worst settling time with the extracted parts is 39.91 ns at ss_2v7_125c, 5.1 ns inside the 45 ns limit and 8.4 ns above the schematic's, and the largest step settles last at every corner. The largest step is 0.410 V to 0.413 V per side, against 0.3996 V to 0.3999 V on the schematic, as the extracted capacitor array adds wiring capacitance to each capacitor (the caparray section). The runs took 8.2 s to 14.0 s each, two at a time on an eight-core machine that other runs shared, against the 25 s per run of the budget. The peak on-resistance and its input agree with the switch bench above (4389 ohm at 1.705 V against 4390 ohm at 1.71 V at ss_2v7_125c).

The `input_switch_min_width` fault shrinks the four input switches to the kit's minimum width, 0.30/0.30 um, and the Faults section of the integrator gives its figures on the drawn integrator.

At ss and -40 C the operating point from zero needed ngspice's transient fallback, which signoff notes as a node that may float. Every node has a DC path in the parked sampling phase, and a `.nodeset` of OUTP, OUTN, SUMP and SUMN at VCM removed the fallback at ss_2v7_m40c and ss_3v3_m40c without moving t_settle_ns by more than 0.002 ns.

### Noise bench across corners

The bench holds P2 with S1, as the loopgain bench does, with the same DC paths and operating-point check, and runs three noise analyses. The noise of the state, the differential voltage across C_int, integrated from 2 kHz to 100 GHz, is what each integrating phase leaves on C_int when it ends. The noise of the outputs over the same range stands for the noise at the comparator's input, which the loop shapes. The noise between the summing nodes from 1 Hz to 2 kHz is the OTA's own in-band noise, mostly flicker, which the loop carries to the summing nodes within its gain. `tests/test_noise_ota_band.py` checks this last figure against the OTA alone with its input-referred noise (26.06 uV against 26.05 uV at typical, in `bash .ci/run` at commit 7339960).

Three AC runs at 10 kHz in the same held phase then measure the capacitors on the netlist that the bench is given. Opposite currents of 1 nA into SUMP and SUMN give C_int from the state they leave. The input pins driven 1 V each way give the mean C_in over C_int, and REFPP, which S1 joins to the P side's reference capacitor, gives that C_ref over C_int. The summing nodes stay at virtual ground, so a parasitic on them or on a driven plate takes no part of the charge that is counted.

The post script `python -m tekal.noise` adds two per-sample terms at the input. The sampling phase leaves a charge of variance kT (C_in + C_ref) on each side, which is kT (C_in + C_ref) / (2 C_in^2) at the differential input. The integrating phase's state noise is divided by the loop's gain per clock, g = 2 C_in / C_int. Eq. 2.119 of the thesis divides the sum by the OSR of 2560, and eq. 2.120 adds the output noise over g as a shaped term, which is negligible at this OSR. The OTA's in-band noise times (C_in + C_ref) / (2 C_in) = 1.5 is added without dividing by the OSR, as finding S3 of the design review asks. `tests/test_noise_measure.py` checks the sampled term against a hand calculation (3.2209e-11 V^2 in the band for 100 fF, 200 fF and 398.15 K at OSR 2560), and a factor of 2 in either capacitor moves it by more than 25 %.

The figures come from `python -m tekal.characterise signoff/modulator.toml noise --schematic --jobs 2`, the noise line of `make characterise`, at commit 15dbb5d, with the schematics of every part.

| Corner | Output CM - VCM (mV) | C_int (fF) | C_in (fF) | C_ref (fF) | P2 state noise (uV) | OTA in band (uV) | Sampled, per sample (uV) | Integrating, per sample (uV) | Thermal in band (uV) | OTA in band at the input (uV) | vn_inband_uvrms | Seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | -2.9 | 500.0 | 99.99 | 199.97 | 165.6 | 26.05 | 249.3 | 414.0 | 9.55 | 39.08 | 40.23 | 3.4 |
| tt_2v7_m40c | 0.3 | 499.9 | 99.96 | 199.93 | 146.8 | 22.45 | 219.8 | 367.1 | 8.46 | 33.67 | 34.72 | 3.0 |
| tt_2v7_125c | -8.5 | 500.2 | 100.02 | 200.04 | 199.9 | 31.34 | 287.1 | 499.8 | 11.39 | 47.02 | 48.38 | 1.9 |
| tt_3v3_m40c | 1.8 | 499.9 | 99.96 | 199.86 | 146.3 | 22.58 | 219.8 | 365.8 | 8.43 | 33.87 | 34.90 | 2.3 |
| tt_3v3_125c | -7.0 | 500.2 | 100.02 | 200.04 | 203.6 | 31.49 | 287.1 | 509.2 | 11.55 | 47.23 | 48.62 | 2.0 |
| ss_2v7_m40c | 2.1 | 549.0 | 109.78 | 219.50 | 136.3 | 23.35 | 209.7 | 340.9 | 7.91 | 35.02 | 35.91 | 2.4 |
| ss_2v7_125c | -6.6 | 549.3 | 109.84 | 219.68 | 185.0 | 32.62 | 274.0 | 462.7 | 10.63 | 48.93 | 50.07 | 2.2 |
| ss_3v3_m40c | 3.6 | 549.0 | 109.78 | 219.55 | 136.4 | 23.48 | 209.7 | 341.2 | 7.91 | 35.23 | 36.11 | 1.9 |
| ss_3v3_125c | -5.2 | 549.3 | 109.84 | 219.68 | 188.4 | 32.76 | 274.0 | 471.1 | 10.77 | 49.14 | 50.31 | 1.6 |
| ff_2v7_m40c | -1.4 | 450.8 | 90.15 | 180.30 | 158.8 | 21.54 | 231.4 | 397.2 | 9.09 | 32.32 | 33.57 | 1.8 |
| ff_2v7_125c | -9.9 | 451.1 | 90.20 | 180.41 | 217.6 | 30.08 | 302.3 | 544.1 | 12.30 | 45.12 | 46.76 | 1.8 |
| ff_3v3_m40c | 0.2 | 450.8 | 90.15 | 180.30 | 159.1 | 21.68 | 231.4 | 397.9 | 9.10 | 32.52 | 33.77 | 1.6 |
| ff_3v3_125c | -8.6 | 451.1 | 90.20 | 180.41 | 221.9 | 30.22 | 302.3 | 554.9 | 12.49 | 45.33 | 47.02 | 1.6 |
| sf_2v7_m40c | 0.2 | 499.9 | 99.96 | 199.93 | 147.3 | 22.74 | 219.8 | 368.3 | 8.48 | 34.12 | 35.15 | 1.7 |
| sf_2v7_125c | -8.5 | 500.2 | 100.02 | 200.05 | 200.9 | 31.76 | 287.1 | 502.2 | 11.43 | 47.63 | 48.99 | 1.8 |
| sf_3v3_m40c | 1.7 | 499.9 | 99.96 | 199.93 | 147.5 | 22.87 | 219.8 | 368.9 | 8.49 | 34.31 | 35.34 | 1.5 |
| sf_3v3_125c | -7.1 | 500.2 | 100.02 | 200.05 | 205.0 | 31.89 | 287.1 | 512.6 | 11.61 | 47.84 | 49.23 | 1.5 |
| fs_2v7_m40c | 0.4 | 499.9 | 99.96 | 199.93 | 146.2 | 22.15 | 219.8 | 365.7 | 8.43 | 33.22 | 34.27 | 2.3 |
| fs_2v7_125c | -8.4 | 500.2 | 100.02 | 200.04 | 198.9 | 30.92 | 287.1 | 497.4 | 11.35 | 46.38 | 47.75 | 1.4 |
| fs_3v3_m40c | 2.0 | 499.9 | 99.96 | 199.88 | 145.4 | 22.29 | 219.8 | 363.6 | 8.40 | 33.42 | 34.46 | 2.3 |
| fs_3v3_125c | -6.9 | 500.2 | 100.02 | 200.05 | 202.2 | 31.07 | 287.1 | 505.7 | 11.49 | 46.60 | 48.00 | 1.5 |

The worst in-band noise is 50.31 uV rms at ss_3v3_125c, against the 135 uV limit. The OTA's in-band noise dominates at every corner (32.3 to 49.1 uV at the input), and the thermal part is 7.9 to 12.5 uV. The capacitors read their drawn values within 0.05 % at the typical capacitor corner and 10 % above or below them at the ss and ff corners, which take the kit's worst- and best-case MIM sections. The output common mode stood within 10 mV of VCM at every corner. The bench took 1.4 s to 3.4 s per corner, 41.5 s for all 21, against the 25 s per run of the run-time budget.

With the drawn parts extracted inside the schematic, from `make parts` at commit 15dbb5d, the noise figures are as follows.

| Corner | Output CM - VCM (mV) | C_int (fF) | C_in (fF) | C_ref (fF) | P2 state noise (uV) | OTA in band (uV) | Sampled, per sample (uV) | Integrating, per sample (uV) | Thermal in band (uV) | OTA in band at the input (uV) | vn_inband_uvrms | Seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | -2.9 | 540.7 | 123.19 | 249.58 | 160.8 | 26.02 | 225.6 | 352.9 | 8.28 | 39.36 | 40.22 | 2.0 |
| tt_2v7_m40c | 0.3 | 540.6 | 123.17 | 249.53 | 142.0 | 22.38 | 198.8 | 311.7 | 7.31 | 33.85 | 34.63 | 2.9 |
| tt_2v7_125c | -8.5 | 540.9 | 123.23 | 249.64 | 193.8 | 31.36 | 259.8 | 425.2 | 9.85 | 47.44 | 48.45 | 1.1 |
| tt_3v3_m40c | 1.8 | 540.6 | 123.17 | 249.55 | 142.2 | 22.51 | 198.9 | 312.1 | 7.31 | 34.05 | 34.83 | 1.3 |
| tt_3v3_125c | -7.0 | 540.9 | 123.23 | 249.65 | 197.4 | 31.50 | 259.8 | 433.2 | 9.98 | 47.65 | 48.69 | 1.1 |
| ss_2v7_m40c | 2.1 | 589.7 | 132.98 | 269.10 | 133.1 | 23.28 | 191.3 | 295.1 | 6.95 | 35.19 | 35.87 | 1.6 |
| ss_2v7_125c | -6.6 | 590.0 | 133.05 | 269.28 | 180.9 | 32.63 | 249.9 | 401.0 | 9.34 | 49.34 | 50.22 | 1.1 |
| ss_3v3_m40c | 3.6 | 589.7 | 132.98 | 269.17 | 133.7 | 23.41 | 191.3 | 296.5 | 6.97 | 35.39 | 36.07 | 2.7 |
| ss_3v3_125c | -5.2 | 590.0 | 133.05 | 269.29 | 184.3 | 32.77 | 249.9 | 408.6 | 9.47 | 49.55 | 50.45 | 0.9 |
| ff_2v7_m40c | -1.4 | 491.6 | 113.36 | 229.90 | 152.2 | 21.48 | 207.4 | 330.1 | 7.70 | 32.52 | 33.42 | 2.0 |
| ff_2v7_125c | -10.0 | 491.8 | 113.41 | 230.00 | 208.9 | 30.09 | 270.9 | 453.0 | 10.43 | 45.56 | 46.74 | 1.1 |
| ff_3v3_m40c | 0.1 | 491.6 | 113.36 | 229.88 | 152.8 | 21.61 | 207.3 | 331.4 | 7.73 | 32.71 | 33.61 | 1.8 |
| ff_3v3_125c | -8.6 | 491.8 | 113.41 | 230.01 | 213.0 | 30.23 | 270.9 | 461.7 | 10.58 | 45.77 | 46.97 | 1.3 |
| sf_2v7_m40c | 0.2 | 540.6 | 123.17 | 249.53 | 142.5 | 22.67 | 198.8 | 312.8 | 7.33 | 34.30 | 35.07 | 1.8 |
| sf_2v7_125c | -8.5 | 540.9 | 123.23 | 249.64 | 194.7 | 31.77 | 259.8 | 427.4 | 9.88 | 48.07 | 49.07 | 1.3 |
| sf_3v3_m40c | 1.7 | 540.6 | 123.17 | 249.54 | 143.2 | 22.80 | 198.8 | 314.2 | 7.35 | 34.49 | 35.27 | 1.7 |
| sf_3v3_125c | -7.1 | 540.9 | 123.23 | 249.65 | 198.6 | 31.91 | 259.8 | 435.9 | 10.03 | 48.27 | 49.30 | 1.3 |
| fs_2v7_m40c | 0.3 | 540.6 | 123.17 | 249.53 | 141.5 | 22.07 | 198.8 | 310.5 | 7.29 | 33.40 | 34.18 | 1.2 |
| fs_2v7_125c | -8.4 | 540.9 | 123.23 | 249.65 | 192.8 | 30.93 | 259.8 | 423.2 | 9.81 | 46.80 | 47.82 | 1.0 |
| fs_3v3_m40c | 1.9 | 540.6 | 123.17 | 249.55 | 141.5 | 22.21 | 198.9 | 310.4 | 7.29 | 33.60 | 34.38 | 1.4 |
| fs_3v3_125c | -6.9 | 540.9 | 123.23 | 249.66 | 196.2 | 31.08 | 259.8 | 430.5 | 9.94 | 47.02 | 48.06 | 0.9 |

The worst in-band noise with the extracted parts is 50.45 uV rms at ss_3v3_125c, against 50.31 uV with the schematics. The larger C_in and C_ref lower the sampled and integrating terms, and the OTA's in-band noise at the input (32.5 to 49.6 uV) still dominates. The runs took 0.9 s to 2.9 s each.

#### Second simulation

The long form, which `tekal run noise` renders, adds the former transient after the small-signal runs. It opens the DC paths, starts parked, and runs 256 clocks at 10.24 MHz with a step of at most 0.5 ns while a bench comparator closes the loop. U_in is 1.37 V (INP = 1.37 V, INN = 0 V), because at mid-scale the loop can fall into a fixed two-state cycle, and the fit below can't then separate its terms. A source at each input pin takes a new Gaussian value in every gap between the phases. In P1 its rms is sqrt(kT (C_in + C_ref)) / C_in, and in P2 it is sqrt(2) times the state noise over g, each from the measured capacitors. Both are scaled by 16 so that the noise stands well clear of the loop's own small irregularities. The sources are trrandom sources, because trnoise does not repeat under a fixed seed. The post script samples the state at each fall of P1, skips 8 clocks, and fits each step as a constant, a step for the decision and a leak in proportion to the state. The residual variance, divided by the scale squared and by the gain that the reference step shows, is the per-sample input-referred variance that the transient shows.

`tests/test_noise_second.py` runs the long form at typical on the schematics and compares the two per-sample figures. The transient's 248 samples give 244 degrees of freedom after the fit, so its variance has a standard error of sqrt(2/244) = 9.05 %, and the test allows exactly that. In `bash .ci/run` at commit 7339960 the test read 483.75 uV from the small-signal runs against 475.23 uV from the transient, a variance ratio of 0.965. `tekal run noise --corner ss_2v7_125c`, run on the bench of commit 367ef9f before one print line was added, read 538.66 uV against 529.26 uV (ratio 0.965) in 89 s. A source of twice the variance would give a ratio near 1.93 and falls outside. On an ideal integrator, `tests/test_noise_measure.py` checks the transient's chain against the hand value of the sources (306.9 uV against 305.6 uV per sample over 4096 clocks).

### Ratio bench across corners

The loop converts U_in between 0.25/r and 1.25/r V, where r is the C_in/C_ref that the summing node sees over a whole clock period, so the specified range of 0.5 V to 2.5 V needs r = 1/2. The user guide describes how the ratio bench reads r on each side from the state that whole periods leave on C_int. The figures come from `python -m tekal.characterise signoff/modulator.toml ratio --jobs 2`, the ratio line of `make characterise`, which runs `signoff sim` on the integrator extracted with wire resistance at each locked corner, at commit 56f58d2, while other runs shared the eight-core machine. The last two columns give the same ratio read in the held integrating phase, and the C_in/C_ref of the noise bench's capacitance runs (`signoff sim signoff/modulator.toml noise` in the same way, the noise line of the same characterisation).

| Corner | ratio_p | ratio_n | ratio | ratio_error_pct | Converted U_in (V) | ratio_held | C_in/C_ref, noise bench | Seconds |
|---|---|---|---|---|---|---|---|---|
| typical | 0.50000 | 0.50008 | 0.50004 | 0.015 | 0.5000 to 2.4998 | 0.50339 | 0.50486 | 54 |
| tt_2v7_m40c | 0.50004 | 0.50005 | 0.50004 | 0.010 | 0.5000 to 2.4998 | 0.50340 | 0.50487 | 53 |
| tt_2v7_125c | 0.50002 | 0.50008 | 0.50005 | 0.016 | 0.4999 to 2.4997 | 0.50340 | 0.50486 | 46 |
| tt_3v3_m40c | 0.50004 | 0.50004 | 0.50004 | 0.008 | 0.5000 to 2.4998 | 0.50336 | 0.50504 | 49 |
| tt_3v3_125c | 0.50000 | 0.50010 | 0.50005 | 0.021 | 0.5000 to 2.4998 | 0.50339 | 0.50486 | 42 |
| ss_2v7_m40c | 0.50005 | 0.50004 | 0.50004 | 0.009 | 0.5000 to 2.4998 | 0.50313 | 0.50447 | 44 |
| ss_2v7_125c | 0.50003 | 0.50007 | 0.50005 | 0.014 | 0.4999 to 2.4997 | 0.50313 | 0.50447 | 36 |
| ss_3v3_m40c | 0.50003 | 0.50003 | 0.50003 | 0.006 | 0.5000 to 2.4999 | 0.50309 | 0.50449 | 36 |
| ss_3v3_125c | 0.50001 | 0.50009 | 0.50005 | 0.017 | 0.5000 to 2.4998 | 0.50311 | 0.50447 | 36 |
| ff_2v7_m40c | 0.50003 | 0.50006 | 0.50005 | 0.012 | 0.5000 to 2.4998 | 0.50373 | 0.50534 | 38 |
| ff_2v7_125c | 0.50001 | 0.50009 | 0.50005 | 0.018 | 0.5000 to 2.4998 | 0.50373 | 0.50533 | 36 |
| ff_3v3_m40c | 0.50004 | 0.50006 | 0.50005 | 0.012 | 0.5000 to 2.4998 | 0.50368 | 0.50541 | 40 |
| ff_3v3_125c | 0.49998 | 0.50012 | 0.50005 | 0.025 | 0.4999 to 2.4997 | 0.50372 | 0.50534 | 41 |
| sf_2v7_m40c | 0.50005 | 0.50005 | 0.50005 | 0.010 | 0.5000 to 2.4998 | 0.50340 | 0.50487 | 38 |
| sf_2v7_125c | 0.50002 | 0.50008 | 0.50005 | 0.017 | 0.4999 to 2.4997 | 0.50340 | 0.50486 | 39 |
| sf_3v3_m40c | 0.50002 | 0.50005 | 0.50004 | 0.010 | 0.5000 to 2.4998 | 0.50337 | 0.50505 | 43 |
| sf_3v3_125c | 0.50000 | 0.50010 | 0.50005 | 0.021 | 0.4999 to 2.4997 | 0.50339 | 0.50486 | 38 |
| fs_2v7_m40c | 0.50003 | 0.50005 | 0.50004 | 0.010 | 0.5000 to 2.4998 | 0.50340 | 0.50487 | 42 |
| fs_2v7_125c | 0.50002 | 0.50008 | 0.50005 | 0.016 | 0.4999 to 2.4997 | 0.50340 | 0.50486 | 39 |
| fs_3v3_m40c | 0.50006 | 0.50003 | 0.50004 | 0.012 | 0.5000 to 2.4998 | 0.50335 | 0.50496 | 39 |
| fs_3v3_125c | 0.50000 | 0.50010 | 0.50005 | 0.020 | 0.5000 to 2.4998 | 0.50338 | 0.50486 | 41 |

r lies within 0.025 % of 1/2 on either side at every corner, the largest distance being ratio_n = 0.50012 at ff_3v3_125c, against the 0.1 % that the integrator must hold. The loop therefore converts U_in from 0.4999 V to 0.5000 V up to 2.4997 V to 2.4999 V, so the specified range loses at most 0.3 mV at its top. The capacitor corners move C_in, C_ref and C_int by about 10 % together (the noise tables), and the ratio moves by less than 0.0001 with them, because the units match and the wiring that sets the ratio is common to the corners.

The held ratio reads 0.5031 to 0.5037, 0.6 % to 0.7 % above the ratio over a period, and the noise bench reads 0.5045 to 0.5054. Both count wiring from a driven plate to the summing node, such as CREFP_B to CINTP_T, whose charge returns when the plate goes back to VCM in the next P1, so neither is the ratio that the loop sees. For this reason the integrator's ratio is judged on the bench's period figures. Before the caparray's tracks were reordered, the noise bench read 0.4876 at typical (`make signoff` at commit 8fe92a5) while the ratio over a period was 0.5352, and the loop would then have converted only from 0.467 V to 2.336 V. The steps that brought r to 1/2 were the track and bus order of the caparray, the trim of C_in's tracks (both in the caparray section) and the early phases, which removed a 0.17 % difference between the P and N sides on the extraction with capacitance only.

A behavioural case that converts U_in = 0.5 V and 2.5 V with the extracted ratio and requires a bounded state belongs to the behavioural model, which is not built yet.

### Linearity bench across corners

The bench runs the integrator once for each input from INP = 1.10 V to 1.50 V in 25 mV steps, with INN = 0 V, each run from the parked operating point through one sampling phase and one integrating phase with S2 at the spec's phase timing (35 ns, 1 ns gap, 46.3 ns). Without the early phases, the input switch and the summing-side switch of each C_in open on one edge, and over much of this range the input switch opens first and leaves a signal-dependent part of its channel charge on C_in. The step of the differential output over the integrating phase then bends away from a straight line. linearity_error is the largest distance of a step from the least-squares line through all 17, in parts of the largest step, and its goal is below 1e-4 (about 80 dB). The user guide describes the bench and its post script.

The deck sets reltol=1e-5 and limits each transient's step to 0.5 ns. To measure the scatter that these settings leave, copies of the deck that `tekal bench linearity` rendered at commit bf46a9d were run with `.options reltol=1e-6` and a 0.05 ns step limit, by ngspice with the kit's models as `tekal run` composes them, on the schematics. The copies with the early phases on P1 and P2 were edited as `tests/test_linearity.py` edits its own. The bench has not changed since that commit.

| Corner | Summing-side switches on | linearity_error | The same, tightened by ten | Largest move of a step's distance from the line |
|---|---|---|---|---|
| typical | P1E, P2E | 1.479e-05 | 1.456e-05 | 1.2e-06 |
| typical | P1, P2 | 8.382e-04 | 8.393e-04 | 2.6e-06 |
| ss_2v7_125c | P1E, P2E | 3.32e-06 | 3.29e-06 | 2.8e-07 |
| ss_2v7_125c | P1, P2 | 1.548e-04 | 1.531e-04 | 2.6e-06 |

Tightening moved no step's distance from the line by more than 2.6e-6 of the largest step, under a tenth of the goal, and the tightened copies took 30 s to 36 s a run against about 10 s. Trial decks that were not committed compared two ways of running the 17 inputs at typical with the same settings. Seventeen runs of one cycle took 9.8 s, and one transient of 17 park-release cycles with INP stepping while parked took 10.8 s with a 15 ns park and 11.2 s with a 35 ns park. Both read 1.45e-5 to 1.48e-5, and their steps' distances from the line agreed within 0.4 uV. The bench uses the separate runs, which also give every input the same start.

The figures below come from `python -m tekal.characterise signoff/modulator.toml linearity --schematic`, which runs `signoff sim` on the schematic at each locked corner, at commit 412b725, with the schematics of every part. The differential output before P2 (linearity_initial_mv) read below 1e-7 mV at every corner, because the schematic is symmetric, so the table leaves it out.

| Corner | linearity_error | Largest step (V) | Gain | Seconds |
|---|---|---|---|---|
| typical | 1.48e-05 | 0.39969 | 0.39974 | 9.6 |
| tt_2v7_m40c | 8.15e-06 | 0.39974 | 0.39976 | 11.4 |
| tt_2v7_125c | 2.50e-06 | 0.39987 | 0.39987 | 8.2 |
| tt_3v3_m40c | 3.19e-05 | 0.39963 | 0.39953 | 11.1 |
| tt_3v3_125c | 3.05e-05 | 0.39963 | 0.39981 | 8.8 |
| ss_2v7_m40c | 9.27e-06 | 0.39971 | 0.39969 | 10.7 |
| ss_2v7_125c | 3.32e-06 | 0.39984 | 0.39986 | 8.4 |
| ss_3v3_m40c | 2.93e-05 | 0.39964 | 0.39942 | 10.8 |
| ss_3v3_125c | 4.48e-05 | 0.39963 | 0.39972 | 9.3 |
| ff_2v7_m40c | 6.46e-06 | 0.39977 | 0.39981 | 10.3 |
| ff_2v7_125c | 1.30e-06 | 0.39990 | 0.39988 | 9.2 |
| ff_3v3_m40c | 3.27e-05 | 0.39963 | 0.39965 | 10.6 |
| ff_3v3_125c | 9.09e-06 | 0.39964 | 0.39986 | 9.2 |
| sf_2v7_m40c | 5.66e-06 | 0.39980 | 0.39982 | 8.8 |
| sf_2v7_125c | 7.78e-07 | 0.39990 | 0.39987 | 8.3 |
| sf_3v3_m40c | 3.29e-05 | 0.39964 | 0.39960 | 10.5 |
| sf_3v3_125c | 1.49e-05 | 0.39967 | 0.39986 | 9.4 |
| fs_2v7_m40c | 1.20e-05 | 0.39969 | 0.39967 | 11.9 |
| fs_2v7_125c | 4.17e-06 | 0.39983 | 0.39986 | 8.8 |
| fs_3v3_m40c | 3.08e-05 | 0.39963 | 0.39946 | 12.1 |
| fs_3v3_125c | 4.42e-05 | 0.39960 | 0.39974 | 9.7 |

The largest linearity_error is 4.48e-5 at ss_3v3_125c, 2.2 times inside the goal. Eight of the ten 3.3 V corners read 2.9e-5 to 4.48e-5, while every 2.7 V corner reads 1.20e-5 or less. The cause of that difference was not examined. The largest step is 0.3996 V to 0.3999 V, against 0.4 V from the capacitor ratios, and the line's slope is 0.3994 to 0.3999 against 2 C_in / C_int = 0.4. The bench took 8.2 s to 12.1 s per corner, 207 s for all 21 corners run one at a time, pinned to three cores while other runs shared the machine.

With the early-phase sources replaced by P1 and P2, the copy of the deck that `tests/test_linearity.py` runs read 8.38e-4 at typical against 1.48e-5 with the early phases (`pytest tests/test_linearity.py` at commit 412b725), 57 times higher, and its slope rose to 0.4022. At ss_2v7_125c the copy read 1.548e-4 in the scatter runs above. These copies ran on the schematic.

On the drawn integrator, extracted with wire resistance, the table comes from `python -m tekal.characterise signoff/modulator.toml linearity --jobs 3`, the linearity line of `make characterise`, at commit 56f58d2, with three corners at a time while other runs shared the eight-core machine.

| Corner | linearity_error | Largest step (V) | Gain | Output before P2 (mV) | Seconds |
|---|---|---|---|---|---|
| typical | 7.03e-05 | 0.41699 | 0.41623 | 0.0006 | 398 |
| tt_2v7_m40c | 8.23e-05 | 0.41697 | 0.41640 | 0.0037 | 511 |
| tt_2v7_125c | 5.07e-05 | 0.41706 | 0.41663 | 0.0117 | 306 |
| tt_3v3_m40c | 5.74e-05 | 0.41695 | 0.41575 | 0.0116 | 467 |
| tt_3v3_125c | 6.11e-05 | 0.41700 | 0.41616 | 0.0057 | 346 |
| ss_2v7_m40c | 7.41e-05 | 0.41558 | 0.41493 | 0.0049 | 431 |
| ss_2v7_125c | 5.13e-05 | 0.41566 | 0.41516 | 0.0085 | 320 |
| ss_3v3_m40c | 5.45e-05 | 0.41553 | 0.41435 | 0.0113 | 367 |
| ss_3v3_125c | 5.77e-05 | 0.41559 | 0.41473 | 0.0037 | 371 |
| ff_2v7_m40c | 8.74e-05 | 0.41866 | 0.41814 | 0.0026 | 395 |
| ff_2v7_125c | 5.44e-05 | 0.41875 | 0.41837 | 0.0157 | 315 |
| ff_3v3_m40c | 5.49e-05 | 0.41866 | 0.41745 | 0.0126 | 428 |
| ff_3v3_125c | 5.86e-05 | 0.41869 | 0.41785 | 0.0079 | 386 |
| sf_2v7_m40c | 7.91e-05 | 0.41698 | 0.41650 | 0.0035 | 425 |
| sf_2v7_125c | 4.31e-05 | 0.41707 | 0.41668 | 0.0122 | 348 |
| sf_3v3_m40c | 5.82e-05 | 0.41695 | 0.41585 | 0.0107 | 750 |
| sf_3v3_125c | 5.81e-05 | 0.41701 | 0.41625 | 0.0062 | 327 |
| fs_2v7_m40c | 8.42e-05 | 0.41696 | 0.41629 | 0.0045 | 377 |
| fs_2v7_125c | 5.69e-05 | 0.41705 | 0.41656 | 0.0116 | 372 |
| fs_3v3_m40c | 5.43e-05 | 0.41695 | 0.41567 | 0.0127 | 441 |
| fs_3v3_125c | 6.21e-05 | 0.41697 | 0.41607 | 0.0048 | 321 |

The largest linearity_error on the extraction is 8.74e-5 at ff_2v7_m40c, inside the 1e-4 goal at every corner but with less margin than on the schematic, and the least is 4.31e-5 at sf_2v7_125c. The -40 C corners at 2.7 V read highest (7.4e-5 to 8.7e-5). Which part of the drawn integrator bends the line was not examined. The largest step is 0.4155 V to 0.4187 V and the slope 0.4144 to 0.4184, above the schematic's 0.4, because the extracted capacitor array carries wiring between the plates of C_in and C_int (the caparray section). The output before P2 stays within 0.016 mV of zero. With the deck's default solver on the netlist with wire resistance the bench took 306 s to 750 s per corner, 8401 s for all 21, which is why it runs in characterisation and not in CI.

A copy of the typical run's deck from that characterisation, with the early-phase sources replaced by P1 and P2 as `tests/test_linearity.py` replaces them, run by ngspice with the post script `python -m tekal.linearity` on its folder, read 3.46e-4 against 7.03e-5 with the early phases, 4.9 times higher and 3.5 times the goal. The bench therefore sees the missing early phases on the drawn integrator too, although the ratio is smaller than the schematic's 57.

## preamp

The preamplifier is a chain of four NMOS differential pairs with PMOS diode loads after thesis section 3.3.1 (Fig. 3.8). A diode load sets each stage's output common mode without a common-mode loop, at the price of a low gain per stage, so four stages are needed for the gain of eq. 2.136. Every tail copies IBIAS 1:1 from one diode, so each pair carries 10 uA. Two sinks from A1P and A1N to VSS copy about 0.6 uA each from the same diode, so that neither first-stage load turns off when the integrator's largest step steers the first pair completely. A load without current drifts towards VDD less a PMOS threshold in weak inversion for far longer than a phase, and the first pair's gate-drain overlap carries that drift into the integrator's outputs, which then settle late (the settle bench's section of the integrator). Power-down pulls the mirror's gate to VSS, every tail turns off, and the outputs rise towards VDD less a PMOS threshold.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, from the integrator's outputs |
| OUTP, OUTN | output | amplified difference, to the latch |
| IBIAS | input | 10 uA bias current into a diode-connected NMOS |
| PD | input | power-down, active high |
| VDD, VSS | supply | |

The sizes are those of `design/preamp.toml`, written by `tekal size preamp`. The first pair's area comes from the offset row. With the kit's mismatch parameter of 7 mV um for sg13_hv_nmos it predicts 2.25 mV for the pair and 3.13 mV for the chain at ss and 125 C, against the share of 3.375 mV and the limit of 4.5 mV. The second pair is 1 um long, so that the first stage's output carries less gate capacitance. At 2 um it took 0.88 mV of the chain's offset instead of 1.71 mV, but the extracted preamplifier of commit 2f9604e, driven alone as the comparator bench drives it, settled to only 97.9 % after 30 ns at ss_2v7_125c, against 99 %.

| Role | Device | W / L (um) | Fingers |
|---|---|---|---|
| stage 1 pair | sg13_hv_nmos | 9.74 / 2 | 2 |
| stage 1 loads | sg13_hv_pmos | 1.13 / 1.5 | 1 |
| stage 1 sinks | sg13_hv_nmos | 0.5 / 8 | 1 |
| stage 2 pair | sg13_hv_nmos | 1.86 / 1 | 1 |
| stage 2 loads | sg13_hv_pmos | 1.01 / 1.5 | 1 |
| stage 3 pair | sg13_hv_nmos | 3.77 / 1 | 1 |
| stage 3 loads | sg13_hv_pmos | 1.01 / 1.5 | 1 |
| stage 4 pair | sg13_hv_nmos | 3.77 / 1 | 1 |
| stage 4 loads | sg13_hv_pmos | 1.01 / 1.5 | 1 |
| tails | sg13_hv_nmos | 2.02 / 2 | 1 |
| bias diode | sg13_hv_nmos | 2.02 / 2 | 1 |
| power-down | sg13_hv_nmos | 1 / 0.45 | 1 |

| Prediction | tt, 27 C | ss, 125 C |
|---|---|---|
| gain | 186 | 218 |
| fraction of a 100 uV step settled after 30 ns | 0.99995 | 0.99917 |
| offset sigma, first pair and chain (mV) | 2.25, 3.35 | 2.25, 3.29 |
| output common mode at 2.7 V (V) | 1.324 | 1.229 |
| current of each sink (uA) | 0.619 | 0.619 |

The predictions take 11 fF of wiring on every stage output, the first stage's figure after extraction with the 2 um second pair (10.8 fF on A1P and 11.1 fF on A1N at commit 2f9604e), and 5 fF for the latch's input. With the 1 um second pair and the sinks, A1P and A1N carry 10.54 and 10.28 fF (`python -m tekal.pexcaps` on `signoff extract` at commit 1e8a320). The gain prediction is the ratio of the pairs' gm to the loads' and leaves out the output conductance and the body effect. The first load carries its sink's current as well, which lowers the first stage's gain from 4.21 to 3.75 at typical. The sinks' current is their W/L over the bias diode's times IBIAS, a long-channel estimate, and ngspice gives 0.558 uA at typical, 0.596 uA at ss, 2.7 V and 125 C and 0.521 uA at ff, 3.3 V and -40 C (`tests/test_preamp_sink.py`). Operating points of the schematic chain on its own, with the input 20 uV either side of balance at 1.25 V, give a gain of 139 at typical, 131 at ss, 2.7 V and 125 C and 117 at sf, 2.7 V and -40 C (ngspice at commit 1e8a320), which is still above the 82 of eq. 2.136. Note that the first pair's gate-source capacitance is about 59 fF (from the model card's oxide thickness), twice the 30 fF that `tekal size ota` assumes for the preamplifier's input. The settle bench therefore loads the OTA outputs with the comparator itself.

## latch

The latch is a dynamic comparator after thesis section 3.3.2 (Fig. 3.10), drawn as a clocked regenerative pair. While CLK is low, four PMOS switches precharge the regenerating nodes OP and ON and the input pair's drains XP and XN to VDD. When CLK rises, the tail turns on, the input pair discharges the nodes at rates set by INP and INN, and the cross-coupled NMOS and PMOS pairs regenerate the difference to full swing. Two inverters drive the output latch. There SP pulls DB low and SN pulls D low, against a cross-coupled inverter pair that holds the decision through the next reset. D is high when INP is above INN. Power-down cuts the tail through a series NMOS, holds OP and ON at VDD and pulls D low, so DB is high.

Both OP and ON fall together at first, and the losing node falls well below mid-supply before the PMOS pair pulls it back. The inverters are therefore sized (NMOS 1 um, PMOS 2 um) to trip only on a node that falls further, and the PMOS pair is as wide as the NMOS pair so that the dip stays shallow. Only the falling node then moves the output latch, and the output that ends high never falls. `tests/test_latch_outputs.py` runs five decisions of the latch alone with 1 mV (0, 1, 1, 0, 0) and 10 fF on each output, and checks that the output that ends high stays above 90 % of VDD in the repeated decisions. At ss_2v7_125c the losing node dips to 1.35 V and its inverter's output rises to 0.39 V, at sf_2v7_125c to 1.39 V and 0.42 V, and at ff_3v3_m40c to 1.56 V and 0.48 V, below the set devices' threshold (`bash .ci/run` at commit cd96581). With the sizes of commit ff2c03d (inverters at NMOS 0.5 um and PMOS 3 um, a 1 um PMOS pair) the same deck at ss_2v7_125c, run from the test's functions on those sizes, gave a dip to 1.24 V, the losing inverter's output rose to 2.43 V, and each repeated decision pulled the held output down to 0.195 V before it recovered.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, from the preamplifier |
| CLK | input | latch clock, decision on its rising edge |
| D, DB | output | decision and its complement, held until the next decision |
| PD | input | power-down, active high; D low and DB high |
| VDD, VSS | supply | |

The sizes are those of `design/latch.toml`. `tekal size latch` predicts a delay of 1.028 ns at ss, 2.7 V and 125 C with 1 mV at the inputs around 1.229 V and 10 fF on each output, against its target of 1.5 ns.

| Role | Device | W / L (um) |
|---|---|---|
| clocked tail | sg13_hv_nmos | 8 / 0.45 |
| tail enable | sg13_hv_nmos | 8 / 0.45 |
| input pair | sg13_hv_nmos | 4 / 0.45 |
| regenerating NMOS pair | sg13_hv_nmos | 2 / 0.45 |
| regenerating PMOS pair | sg13_hv_pmos | 2 / 0.4 |
| reset switches | sg13_hv_pmos | 0.4 / 0.4 |
| power-down hold | sg13_hv_pmos | 0.5 / 0.4 |
| inverter NMOS | sg13_hv_nmos | 1 / 0.45 |
| inverter PMOS | sg13_hv_pmos | 2 / 0.4 |
| output set and power-down pull-down | sg13_hv_nmos | 4 / 0.45 |
| keeper NMOS | sg13_hv_nmos | 0.5 / 0.45 |
| keeper PMOS | sg13_hv_pmos | 3 / 0.4 |
| power-down inverter NMOS | sg13_hv_nmos | 1 / 0.45 |
| power-down inverter PMOS | sg13_hv_pmos | 2 / 0.4 |

## comparator

The comparator joins the preamplifier's outputs to the latch's inputs. It decides on every rising edge of CLK, which comes 30 ns into P1 (the preamplifier's window after the integrator's output has settled in P2), and holds D and DB until the next edge.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | the integrator's outputs |
| CLK | input | latch clock, 12 MHz at most |
| D, DB | output | decision, D high for INP above INN |
| IBIAS | input | 10 uA bias current |
| PD | input | power-down, active high; the preamplifier's bias off, the latch held in reset, D low |
| VDD, VSS | supply | |

### Layout

![comparator layout](images/comparator.png)

The latch is placed transposed beside the preamplifier's output end, with its axis level between OUTP and OUTN, so the two links to its inputs are 2.4 um straight Metal4 runs and mirror images. The cell is 82.5 x 26.9 um (2220 um2 in `make signoff` at commit 288e3bc with the preamplifier's sinks, against 3327 um2 for the earlier placement of the latch above the preamplifier at commit 80710a3), 1.29 times the sum of the two cells, and its extraction carries 171 fF of wiring in the same run. LP and LN carry 5.16 and 5.11 fF (0.9 % apart) and the latch's OP and ON 3.75 fF each (`signoff extract signoff/modulator.toml comparator` and `python -m tekal.pexcaps` at commit 288e3bc). The largest coupling to OP was ON at 1.08 fF at commit c0b0fe4, before the sinks. The latch of commit 6f09b07 carried 18.3 fF on OP and 16.5 fF on ON. No output or power-down wire runs beside OP or ON.

![latch layout](images/latch.png) ![preamp layout](images/preamp.png)

### Comparator bench across corners

The bench is described in the user guide. The inputs are driven through 5611 ohm and loaded with 343.6 fF each, the OTA's closed-loop output resistance 1/(beta gm) and its load without the preamplifier, from the slow-corner prediction of `design/ota.toml`. The table gives the extracted comparator's figures from `make signoff` in `bash .ci/run` on a clean clone of commit 288e3bc, pinned to two cores of an eight-core machine while other runs used the other cores. History is the trip point after a decision of 1 less the one after a 0, settled is preamp_settled, and the seconds are taken from each run's folder. The current includes the 10 uA of IBIAS. In power-down IBIAS still flows, into the power-down switch, and is not counted.

| Corner | Delay, deciding 1 (ns) | Delay, deciding 0 (ns) | History (uV) | Kickback (uV) | Settled (%) | Current (uA) | Power-down (nA) | Seconds |
|---|---|---|---|---|---|---|---|---|
| typical | 0.627 | 0.629 | -0.40 | 2.29 | 99.92 | 52.7 | 0.0018 | 11.2 |
| tt_2v7_m40c | 0.646 | 0.644 | -0.39 | 2.09 | 99.97 | 51.6 | 0.000049 | 14.5 |
| tt_2v7_125c | 1.006 | 1.005 | -0.39 | 2.23 | 99.68 | 51.8 | 0.70 | 14.4 |
| tt_3v3_m40c | 0.458 | 0.457 | -1.17 | 3.23 | 99.97 | 53.4 | 0.00013 | 16.5 |
| tt_3v3_125c | 0.700 | 0.699 | -1.17 | 2.54 | 99.72 | 53.7 | 0.78 | 15.1 |
| ss_2v7_m40c | 0.800 | 0.799 | -0.39 | 2.28 | 99.97 | 51.0 | 0.000043 | 13.1 |
| ss_2v7_125c | 1.214 | 1.208 | -0.39 | 2.45 | 99.61 | 50.6 | 0.25 | 14.6 |
| ss_3v3_m40c | 0.531 | 0.531 | -0.39 | 2.59 | 99.97 | 53.0 | 0.000068 | 15.0 |
| ss_3v3_125c | 0.796 | 0.795 | -0.39 | 2.02 | 99.68 | 53.2 | 0.28 | 13.3 |
| ff_2v7_m40c | 0.538 | 0.537 | -0.39 | 2.48 | 99.97 | 52.2 | 0.00063 | 17.1 |
| ff_2v7_125c | 0.855 | 0.852 | -0.39 | 2.19 | 99.72 | 52.5 | 2.31 | 12.8 |
| ff_3v3_m40c | 0.400 | 0.400 | -1.18 | 3.92 | 99.98 | 53.9 | 0.0027 | 15.3 |
| ff_3v3_125c | 0.623 | 0.620 | -1.17 | 3.15 | 99.75 | 54.2 | 2.60 | 16.4 |
| sf_2v7_m40c | 0.655 | 0.653 | -0.39 | 1.95 | 99.97 | 51.6 | 0.00011 | 14.2 |
| sf_2v7_125c | 1.016 | 1.014 | -0.39 | 2.04 | 99.73 | 51.7 | 0.91 | 13.3 |
| sf_3v3_m40c | 0.465 | 0.467 | -1.17 | 2.98 | 99.98 | 53.4 | 0.00052 | 14.5 |
| sf_3v3_125c | 0.708 | 0.707 | -1.17 | 2.33 | 99.76 | 53.6 | 1.01 | 12.9 |
| fs_2v7_m40c | 0.639 | 0.637 | -0.39 | 2.29 | 99.97 | 51.7 | 0.000044 | 11.8 |
| fs_2v7_125c | 0.996 | 0.998 | -0.39 | 2.42 | 99.63 | 51.9 | 0.75 | 12.2 |
| fs_3v3_m40c | 0.453 | 0.451 | -0.40 | 3.47 | 99.97 | 53.5 | 0.000063 | 12.5 |
| fs_3v3_125c | 0.694 | 0.693 | -1.17 | 2.76 | 99.68 | 53.8 | 0.85 | 15.3 |

The delay row is met at every corner. The slowest are ss_2v7_125c at 1.214 ns, sf_2v7_125c at 1.016 ns and tt_2v7_125c at 1.006 ns, against the 2 ns limit and the 1.6 ns aimed for, which leaves room for the load that the modulator's reference logic will add to D and DB. The preamplifier settles to at least 99.61 % of a 100 uV step in its 30 ns window at every corner.

Over the 40 seeds at typical in the same run the offset sigma is 3.21 mV with a mean of -0.39 mV, against the 4.5 mV limit and the 3.35 mV that `tekal size preamp` predicts, and the bisection and the DC sweep agree within 0.197 mV on every seed. The slowest seed decided in 0.641 ns, and history lay between -1.18 uV and -0.39 uV.

Each delay period sees its designed overdrive. The first bisection ends in a bracket of 0.85 uV and the second in one of 0.78 uV, so the period that decides 1 fires 12.2 uV plus or minus 0.43 uV above the trip point after a 0, and the period that decides 0 fires 12.2 uV plus or minus 0.39 uV below the trip point after a 1. Both trip points are found with the same approach as their delay period, 100 uV away one period earlier, and the input reaches each level 77 ns before the firing. History stayed within 1.2 uV of zero at every corner and seed, about the two brackets' resolution. On the earlier latch layout it read -6.8 uV at ss_2v7_125c, -15.4 uV at typical and -27.3 uV at ff_3v3_m40c (the long form with `--extracted comparator` on the working tree after commit 5a60d75), and with one trip point for both periods the period that decides 0 went the wrong way at 13 of the 21 corners.

The table below splits the delay at ss_2v7_125c into the times from the clock's 50 % crossing at which OP and ON part by a tenth and by half of VDD, the winning inverter's output crosses half of VDD, and the later of D and DB settles (`python -m tekal.segments` on the run folders of the extracted run above and of `signoff sim signoff/modulator.toml comparator --corner ss_2v7_125c --schematic` at commit 6804289). The losing inverter's output rose to at most 0.22 V, so only the falling node moved the output latch. The extracted comparator is faster than its schematic. The kit's model file gives a schematic device (pre_layout = 1) a longer gate overlap and a fringe capacitance in place of wiring, and the drawn latch's short wiring may add less than that estimate; that this accounts for the difference was not checked.

| ss_2v7_125c, deciding 1 | Extracted (ns) | Schematic (ns) |
|---|---|---|
| OP and ON a tenth of VDD apart | 0.746 | 0.950 |
| OP and ON half of VDD apart | 0.927 | 1.164 |
| winning inverter at half of VDD | 0.907 | 1.128 |
| later of D and DB at half of VDD | 1.206 | 1.393 |

The delay row was brought under its limit in these steps, each on the extracted comparator.

| Step | What changed | Extracted delay_ns |
|---|---|---|
| 1 | the layout of commit 6f09b07 (every latch net on cell-wide Metal3 tracks, 18.3 fF on OP and 16.5 fF on ON) | 2.370 at ss_2v7_125c, 2.090 at sf_2v7_125c, 2.043 at fs_2v7_125c (`make signoff` at commit 6f09b07) |
| 2 | issue 9's wider latch | not known: its extraction was stopped after 12 minutes; the generator of that time extracted the latch drawn 1.5, 2, 2.5 and 3 times as wide in about 1 s each here, so the cause was not reproduced |
| 3 | the latch resized for a race-free output stage (commit 58b750a), on the layout of step 1 | 2.188 at ss_2v7_125c (`signoff sim` at commit 16c78c7); at the other corners the bench of that commit could not measure it, as the period that decides 0 went the wrong way at 13 of 21 |
| 4 | the latch redrawn with OP and ON as short Metal1 runs in a mirrored core (3.75 fF each), the preamplifier's outputs rerouted and its second pair shortened to 1 um | 1.204 at ss_2v7_125c, 1.008 at sf_2v7_125c, 0.997 at tt_2v7_125c (`signoff sim signoff/modulator.toml comparator --samples 0` at commit 191c482) |
| 5 | the latch placed beside the preamplifier (step 4's cells) | 1.206 at ss_2v7_125c, 1.009 at sf_2v7_125c, 0.998 at tt_2v7_125c (`make signoff` at commit 7507911) |

The comparator bench took 11.1 s to 20.4 s a run in this run, against 8 s in the budget. The run time section gives the two-core CI figures, and R9 of `doc/design_review.rst` what was tried.

The schematic's figures below come from `signoff sim signoff/modulator.toml comparator --schematic --samples 0` at commit 0a71148, whose schematics are those of the drawn comparator above. At ff_2v7_125c one trial of the bisection stopped 5.5 ns into its transient with the time step too small at the bias node, so signoff voided the run. A copy of that run's deck with a shunt of 10 aF instead of 1 aF, or with reltol=5e-4, finished, and the extracted comparator finished at every corner and seed.

| Corner | Delay, deciding 1 (ns) | Delay, deciding 0 (ns) | History (uV) | Settled (%) |
|---|---|---|---|---|
| typical | 0.701 | 0.698 | -0.39 | 99.97 |
| tt_2v7_m40c | 0.752 | 0.747 | +0.39 | 99.99 |
| tt_2v7_125c | 1.154 | 1.153 | -0.39 | 99.89 |
| tt_3v3_m40c | 0.491 | 0.488 | -1.17 | 99.99 |
| tt_3v3_125c | 0.763 | 0.759 | -1.17 | 99.91 |
| ss_2v7_m40c | 0.945 | 0.942 | -0.39 | 99.98 |
| ss_2v7_125c | 1.405 | 1.400 | -0.39 | 99.88 |
| ss_3v3_m40c | 0.569 | 0.567 | -0.39 | 99.99 |
| ss_3v3_125c | 0.868 | 0.864 | -0.39 | 99.90 |
| ff_2v7_m40c | 0.616 | 0.613 | -0.39 | 99.99 |
| ff_2v7_125c | run stopped | run stopped | run stopped | run stopped |
| ff_3v3_m40c | 0.430 | 0.428 | -1.17 | 99.99 |
| ff_3v3_125c | 0.676 | 0.674 | -1.95 | 99.92 |
| sf_2v7_m40c | 0.758 | 0.756 | -0.39 | 99.99 |
| sf_2v7_125c | 1.165 | 1.162 | -0.39 | 99.92 |
| sf_3v3_m40c | 0.500 | 0.498 | -1.17 | 99.99 |
| sf_3v3_125c | 0.773 | 0.767 | -1.17 | 99.93 |
| fs_2v7_m40c | 0.741 | 0.739 | -0.39 | 99.98 |
| fs_2v7_125c | 1.146 | 1.145 | -0.39 | 99.88 |
| fs_3v3_m40c | 0.485 | 0.482 | -1.17 | 99.99 |
| fs_3v3_125c | 0.758 | 0.750 | -1.17 | 99.89 |

The bench integrates with Gear's method and gives every node 1 aF to ground. With the trapezoidal rule, ngspice stopped with its time step too small at the bias node just after a firing at two ff corners of the extracted comparator, and with Gear's method alone in 2 of the 61 runs of `make signoff` at commit 2e6e3c3. With both, none of those 61 runs and none of 56 further seeds stopped. The cause inside the simulator was not found.

The staircase offset is checked against the DC sweep on every run, as above. The kickback was compared with a hand calculation on seed 1 at typical on the schematic. When the latch fires, the first stage's drain moves by +179 uV and its tail node by +91 uV, and INP moves by +10.8 uV 0.65 ns after the edge. The charge through the first pair's gate-drain overlap and its gate-source capacitance, shared with the 343.6 fF load and reduced by what the 5611 ohm source drains in 0.65 ns, gives +12.7 uV, so the simulation reads 0.85 of the hand value (`tests/test_comparator_offset.py` at commit 191c482). The gate-drain path alone would give only 1.3 uV, because the tail node, which follows the common-mode kick, couples through the much larger gate-source capacitance.

## Run time

The table gives the seconds of each bench a run in one named `make signoff` run, that of `bash .ci/run` on a clean clone of commit 288e3bc, pinned to two cores of an eight-core machine with `taskset -c 6,7` and with an empty HOME, while other runs used the other six cores. Each run's seconds are taken from its run folder, from signoff's command file to its last file, the post script's included. The integrator is the drawn cell extracted with wire resistance (`parasitics = "rc"`), and the settle bench carries the extracted comparator on its outputs.

| Bench | Runs | Seconds a run, least | Most | Sum | Budget a run | Core-minutes, measured | Budget |
|---|---|---|---|---|---|---|---|
| settle | 21 | 19.9 (ss_2v7_125c) | 34.3 (ff_2v7_m40c) | 522 | 25 | | |
| settle in the two settling faults | 42 | 24.0 (input_switch_min_width, typical) | 58.7 (input_switch_min_width, tt_3v3_m40c) | 1937, four at a time | 25 | 25.8 with the line above | 26 |
| loopgain | 21 | 7.2 (sf_2v7_125c) | 14.6 (ff_2v7_m40c) | 219 | 3 | 3.6 | 2 |
| noise | 21 | 14.1 (ss_2v7_125c) | 34.0 (fs_2v7_m40c) | 472 | 25 | 7.9 | 9 |
| comparator | 61 | 11.1 (typical, seed 38) | 20.4 (typical, seed 24) | 885 | 8 | 14.8 | 8 |

In the same run the modulator's spec group took 1068 s, its five faults 555 s, DRC 16 s, LVS 14 s and extraction 14 s, pytest 253 s for 868 tests, and the whole CI 1935 s against its 3600 s. signoff ran the faulted copies' settle runs up to four at a time on the two cores, so each of those runs took about twice its share of a core, and their seconds add up to more than the cores gave. From the run folders' times, the two cores were busy with them for at most 1025 core-seconds (17.1 core-minutes), which with the 8.7 core-minutes of the unfaulted runs puts settle at 25.8 against its line of 26. The spec group's runs never ran more than two at a time, so their sums stand. In the same CI at commit a65b664, with 30 fF in place of the comparator, settle took 13.0 s to 22.8 s a run, and the 29.4 core-minutes given then for settle with its fault runs were summed from the runs' seconds without this correction. With the capacitance-only extraction of commit db00cf6 the same CI took 839 s, with settle at 8.0 s to 17.3 s a run, loopgain 0.3 s to 0.9 s and noise 0.6 s to 2.1 s. Loopgain is 1.6 core-minutes over its line, and noise stays inside its line in sum but its -40 C runs at 2.7 V take up to 34 s. The comparator bench's deck did not change and the comparator gained only the two sinks, yet it took 11.1 s to 20.4 s a run against 10.1 s to 14.1 s at commit a65b664, with other runs on the machine this time. The four benches take 52 core-minutes together, against the 80 that the budget gives every bench of the release, of which 34 are booked for the benches not built yet, so the budget does not hold once those benches come unless these are brought back. What each bench's time goes into, and what was tried, is in R9 and R11 of `doc/design_review.rst`.

pytest runs in parallel workers (pytest-xdist), one for each core that the run may use, each test file on one worker, one ngspice thread a worker. The table compares `bash .ci/run` on clean clones pinned to two cores, with an empty HOME and no other run on the machine, before the workers (commit b658bf1) and with them (commit db00cf6).

| Commit | pytest | Tests | pytest seconds | Spec group | Faults | Whole CI |
|---|---|---|---|---|---|---|
| b658bf1 | one test at a time | 758 passed, 1 expected failure | 198 s | 411 s | 273 s | 934 s |
| db00cf6 | two workers | 772 passed, 1 expected failure | 153 s | 405 s | 235 s | 839 s |
| a65b664 | two workers, integrator with "rc" | 858 passed, 1 expected failure | 193 s | 827 s | 443 s | 1517 s |
| 288e3bc | two workers, comparator on the settle bench, other runs on the machine | 868 passed, 1 expected failure | 253 s | 1068 s | 555 s | 1935 s |

pytest-xdist's own worker count (`-n auto`) counts every core of the machine, not those that `taskset` leaves, once spicelib brings psutil into the environment. At commit 2cc7993 it started eight workers on the two cores and pytest took 147 s, so the test command counts the cores with `nproc` instead. The gain is smaller than two, and its cause was not studied.

At commit a4e0999 the same CI took 1430 s, with the comparator at 11.0 s to 21.9 s a run, and at commit f71bf05 1075 s on another machine. At commit 961ad53, before the noise bench lost its transient and the settle bench its 400 ns hold, noise took 120 s to 318 s a run and settle 43 s to 73 s on an eight-core machine, and CI took 1133 s wall there.
