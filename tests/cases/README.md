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
