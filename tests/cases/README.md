# Test cases

The files here are inputs that the project wrote for its own tests.

| File | How it was made |
|---|---|
| `switch_ss_2v7_125c.out` | ngspice output of the switch bench on the tgate schematic at ss, 2.7 V, 125 C, run through `tekal.ngspice.run` (input switch 1.7/3.4 um) |
| `switch_typical.out` | the same at tt, 3.0 V, 27 C |
| `switch_split_number.out` | `switch_ss_2v7_125c.out` with an ngspice warning written into the middle of the ron_peak_ohm value |
| `switch_truncated.out` | `switch_ss_2v7_125c.out` cut off after `q_inj_fc =` |
| `switch_failed_measure.out` | `switch_ss_2v7_125c.out` with the error line that ngspice prints when a measure at 2.5 V falls outside the sweep |
| `switch_unknown_subckt.out` | ngspice output of the switch bench run without the tgate schematic |
| `switch_fit_no_figures.out` | ngspice output of `benches/switch_fit.sp`, which writes its curves to files and prints no figure |
| `loopgain_single_pole.sp.j2` | deck template written by hand for the Tian probe (`benches/tian.j2`), an ideal fully differential single-pole amplifier with C_f, C_s and 1 TH DC paths, rendered by `tests/test_loopgain.py` with the amplifier values |
| `loopgain_two_pole.sp.j2` | the same amplifier with a VCCS-resistor-capacitor input stage ahead of the output stage, which adds the second pole |
| `opcheck.sp.j2` | deck template written for the operating-point check of `benches/integrator_dc.j2`, with ideal sources on OUTP, OUTN, SUMP, SUMN and VCM set by `tests/test_loopgain_bench.py` just inside and just past the limits |
| `trnoise_rc.sp.j2` | deck template written for `tests/test_trnoise_check.py`, a 10 kOhm, 100 fF RC low-pass whose kT/C from .noise is compared with 2048 held samples of a stepping source from `benches/stepping.j2` |
| `trnoise_ota.sp.j2` | deck template written for the same test, the OTA schematic in its integrating-phase loop (300 fF input, 500 fF feedback, 30 fF load) with a stepping source in series with one gate, sized from the .noise result and the measured closed-loop gain |
| `ota_input_noise.sp.j2` | deck template written for `tests/test_noise_ota_band.py`, the OTA schematic open loop at AC with 1e18 H DC feedback and 1 F capacitors holding its inputs, whose input-referred noise from 1 Hz to the band's edge is compared with the noise bench's in-band figure |
| `settle_cases.py` | script written to make the `settle_*.inc` files from `settle_largest.txt` of `tekal run settle --corner tt:3.0:27` (largest_settle_ns = 21.37), run by hand as the first line of each file says |
| `ron_sweeps.sp.j2` | deck template written for `tests/test_settle_sweep.py`, which runs the full 5 mV sweep and the two-stage sweep of `benches/ron.j2` one after the other on the tgate schematic or on an ideal element whose resistance the test gives as an expression of the input |
| `settle_replay.sp.j2` | deck template written for `tests/test_settle_measure.py`, which replays two `settle_*.inc` cases on node sets of their own through the measure and worst macros of `benches/settle.j2` |
| `settle_recorded.inc` | `settle_cases.py` output, the recording as a subcircuit of PWL sources, thinned so that the differential output stays within 1 % of the 2^-16 band |
| `settle_past.inc` | the same with the time after the 22 ns edge stretched so that the output settles in 45.05 ns |
| `settle_inside.inc` | the same stretched to 44.95 ns |
| `settle_close.inc` | the same stretched to 44.995 ns |
| `settle_tail_past.inc` | the same stretched to 360.5 ns, past the last 40 ns of the 400 ns hold |
| `settle_tail_inside.inc` | the same stretched to 359.5 ns |
| `settle_ringing.inc` | `settle_cases.py` output, the recording with 25 MHz ringing of twice the band per side added after the edge, so that it never settles |
| `settle_step_under.inc` | `settle_cases.py` output, the recording with both outputs scaled about their start to a step of 9.9 mV per side |
| `settle_step_over.inc` | the same scaled to 10.1 mV per side |
| `settle_flat.inc` | `settle_cases.py` output, the recording's clock with both outputs held at their start value |
| `noise_ideal.sp.j2` | deck template written for `tests/test_noise_measure.py`, the noise bench's transient on an ideal integrator (`sw` switches, C_in 100 fF, C_ref 200 fF and C_int 500 fF per side, a VCVS of gain 1e4 per side) with the bench's phases, comparator and stepping sources, whose per-sample noise is compared with the hand value; its analysis file gives its own capacitors and state noise, so the post script's small-signal sum must equal that hand value |
| `ratio_ideal.spice.j2` | subcircuit template written for `tests/test_ratio_bench.py`: an integrator with the integrator's ports, ideal `sw` switches, C_in 100 fF and C_int 500 fF per side, C_ref per side as the test sets it, and a VCVS of gain 1e5 per side, which the ratio bench measures in place of the drawn integrator, so its ratio must equal C_in/C_ref by hand; `swapped` gives each side the other side's references |
| `charge_injection_nmos.sp.j2` | deck template written for `tests/test_charge_injection.py`, the tgate's NMOS alone at the input switch's size, between a 1.25 V source and the switch bench's hold capacitor, opened by the bench's clock edge, with an operating point of the closed switch for its threshold |
| `pexcaps_goal.spice` | netlist written by hand for `tests/test_pexcaps.py`, two pairs of 100 fF against 104.99 fF and 105.01 fF, with a capacitor between AP and BP that counts on both |
| `pexcaps_rc.spice` | netlist written by hand in the form of a `parasitics = "rc"` extraction, OUTP in three pieces with a capacitor between two of them, 3 fF between OUTP and OUTN, a continued line with `m=2`, a `$` comment and the suffixes f, fF, p, e-15 and a bare F (femto, as ngspice reads it) |
| `pexcaps_empty.spice` | an empty file |
| `pexcaps_garbled.spice` | a netlist whose fourth line holds the value `40.9.1f` |
| `pexcaps_short.spice` | a netlist whose fourth line is a capacitor with two nodes and no value |
| `ring_cases.py` | script written for `tests/test_ring_check.py`, run by `$PYTHON_EXE` into the test's own folder, that draws a 20 um substrate-tap ring with an NMOS in a subcell, a PMOS in its n-well and a MIM, and its broken variants (a 0.17 um gap in the diffusion or in the Metal1, a ring joined only at corners, a device 0.2 um outside or a MIM 0.01 um over the ring, Metal1 only, no contacts, a second tap, no devices, a GDS cut in half) |
| `comparator_ideal.spice` | subcircuit written for `tests/test_comparator_bench.py`, an ideal comparator of B sources and a digital flip-flop with parameters for its trip point, a move of that trip point after 300 ns, a lower trip point after a decision of 1 and one pole on its amplified difference |
| `comparator_delay.sp.j2` | deck template written for `tests/test_comparator_delay.py`, a clock and D and DB drawn as PWL sources through points that the test gives, replayed through the delay measurement of `benches/comparator.j2` |
| `linearity_typical.txt` | `linearity_steps.txt` of `tekal run linearity --corner typical` on the schematics at commit bf46a9d, the 17 steps that the bench's wrdata wrote (linearity_error = 1.47897e-05) |
