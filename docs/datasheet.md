# Datasheet

The cells below are the first central cells of the first-order modulator. Each is drawn from the kit's device generators and signed off for DRC, LVS and extraction. The modulator's specification rows are judged once the integrator and comparator exist, so no row is met here yet.

Unless a table says otherwise, figures come from the extracted netlists. The sign-off figures come from `signoff run signoff/modulator.toml` and the switch figures from `make characterise` (which runs `signoff sim signoff/modulator.toml switch` at each of the 21 locked corners), both at commit be1f61a.

## tgate

The transmission gate is the switch of every charging path. The cell is drawn at the input switch's size. The reference switch size is in `design/tgate.toml`, but no cell is drawn at that size yet.

| Port | Direction | Function |
|---|---|---|
| A, B | analog | switch terminals (NMOS and PMOS drains on A, sources on B) |
| CLK | input | NMOS gate, switch on when high |
| CLKB | input | PMOS gate, switch on when low |
| VDD | supply | PMOS n-well ring |
| VSS | supply | NMOS substrate ring |

| Device | W / L (um) |
|---|---|
| sg13_hv_nmos | 1.7 / 0.45 |
| sg13_hv_pmos | 3.4 / 0.4 |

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

The switch bench took 1.2 s to 2.0 s per corner, 32 s for all 21 corners. No specification row uses it, so it does not count against the sign-off run-time budget.

| Sign-off figure | Value |
|---|---|
| tgate.area_um2 | 44.7 um2 |
| tgate.wiring_fF | 5.2 fF |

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

Every unit brings its top plate out on TopMetal1 and its bottom plate on Metal5 into a routing channel on its left. There the plates drop to Metal4 tracks, which run down to one Metal3 bus for each port below the array.

| Sign-off figure | Value |
|---|---|
| caparray.area_um2 | 6123 um2 |
| caparray.wiring_fF | 395 fF |

The wiring capacitance is the figure that signoff's extraction reports for the whole cell. It is not split by net here. The dropped C_ref unit fault (`tests/faults/cref_unit_dropped.patch`) leaves one C_ref unit out of the layout script, and signoff's LVS of caparray catches it.
