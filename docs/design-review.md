# Design review

Each finding of the plan's review has a row here, with the test or run that covers it and its result. A finding whose part is not built yet says so, and its specification row stays on `signoff/pending` until the part exists.

## Findings of the plan's review

| # | Finding | Covered by | Result |
|---|---|---|---|
| R1 | Loop-gain and noise benches had no DC operating point | The integrator brings out SUMP, SUMN, CMC and the OTA outputs apart from INTP and INTN. The loopgain and noise benches give them DC paths and check the operating point (`benches/integrator_dc.j2`). `tests/test_loopgain_bench.py` runs the loopgain bench without the DC paths and sees the check fail (the output common mode 542 mV from VCM), and checks the limits on ideal sources just inside and just past 50 mV and 10 mV. The loopgain bench printed its operating point at all 21 corners, at most 10.0 mV from VCM (`make characterise` at commit f99da6c), and the noise bench printed -9.97 mV to 3.63 mV (`python -m tekal.characterise signoff/modulator.toml noise --schematic` at commit 48e3779). The DC paths are 1000 TH instead of 1 TH, because at 1 TH their own loop still moved the 10 Hz reading by 6 dB. Each has a series resistor that the noise bench's long form opens before its transient: an inductor otherwise carries its operating-point current into the summing node for the whole run. On the extracted integrator the loopgain bench's operating point lay at most 10.0 mV from VCM at every corner (`make signoff` at commit 8fe92a5, the datasheet's integrator section). Node sets on CMC, the folding nodes and the cascode sources keep ngspice off its transient fallback, which at ss_3v3_m40c and fs_3v3_m40c had left the outputs near 1.84 V. | covered for loop_gain and noise, on the extracted integrator |
| R2 | The input range was given per pin | The settle bench drives the largest step as U_in = 2.5 V (INP = 2.5 V, INN = 0 V) with the 1.5 V and 1.0 V references and prints the step per side. It read 0.4001 V to 0.4014 V at all 21 corners (`python -m tekal.characterise signoff/modulator.toml settle --schematic` at commit 48e3779, in the datasheet). The behavioural model that converts U_in = 0.5, 1.5 and 2.5 V is not built yet. | covered for the settle bench; open for the behavioural model |
| R3 | Settling was judged only where the switches are strongest | The switch bench prints the peak on-resistance and the input where it lies at all 21 corners, the highest 4390 ohm at 1.71 V at ss_2v7_125c (`make characterise` at commit be1f61a). The settle bench finds that input itself with a DC sweep of a closed `tgate` (1.705 V and 4389 ohm at ss_2v7_125c) and runs its weak-switch case there. Both cases are printed at all 21 corners (the settle run named under R2). The weak-switch case settled in 15.94 ns to 29.17 ns, faster than the largest step at every corner, because its step is smaller. The kit's minimum width for sg13_hv_nmos and sg13_hv_pmos is 0.30 um. With only the four input switches (SIP1, SIP2, SIN1 and SIN2) at 0.30/0.30 um and every other switch at its design size, the weak-switch case became the slower one and missed the limit: 66.94 ns against 45.25 ns for the largest step at ss_2v7_125c, where the narrow switch peaks at 44.4 kOhm at 1.77 V (`signoff sim signoff/modulator.toml settle --corner ss_2v7_125c --schematic` on a copy at commit 367ef9f). An earlier reading of 44.04 ns took the lower end of the sizing search, 0.5/1.0 um, for the minimum and is superseded. The four input switches now have the `tgate` cell to themselves, and the `input_switch_min_width` fault narrows them alone in `design/tgate.toml`. In `make signoff` at commit 8fe92a5 the faulted extracted integrator read 90.55 ns at ss_2v7_125c, and signoff caught the fault on spec:settling. | covered on the extracted integrator |
| R4 | The wake-up test could not decide and could pass a stuck loop | Not built yet. The wakeup bench comes with the modulator. | open, on `signoff/pending` (wakeup) |
| R5 | Wake-up ignored the charge on the CMFB sense capacitors | `tekal size ota` refuses C_S below C_C/4 and keeps the drawn pair within the rule (`tests/test_ota_sizing.py`, with 20 fF passing and 19.99 fF refused for C_C = 80 fF). The design uses C_S = C_C/2, a decay of 1.5 per clock. In the first release step PARK holds CMC at VCMB while the bias starts, so each C_C is charged to VCM - VCMB (`tests/test_integrator_powerdown.py`, within 1 mV at three corners). The wakeup bench comes with the modulator. | sizing rule covered; open, on `signoff/pending` (wakeup) |
| R6 | Comparator delay was taken at 82 times the smallest loop input | The comparator bench finds the trip point by a staircase and then by a bisection in the same sample, 12 trials from a 3.5 mV bracket to 0.85 uV, under a tenth of the 12.2 uV overdrive. If every trial decided one way, the kept end of the bracket is tried too, and the run fails unless it decides the other way. The input moves at the start of P2, 6 ns after each firing, as the integrator's output does in the phase timing, so the preamplifier has 77 ns to settle before the latch fires at the end of its 30 ns window in P1, and the bench prints preamp_settled, the fraction of a 100 uV step made in that window (at least 99.59 % at every corner on the extracted comparator). A second bisection of 7 trials finds the trip point after a decision of 1 within 50 uV of the one after a 0, to 0.78 uV. The delay run fires 12.2 uV above the trip point after a 0, deciding 1, and then 12.2 uV below the trip point after a 1, deciding 0, so each period sees 12.2 uV beyond its own trip point to within half its bracket, 0.43 uV and 0.39 uV. The two trip points lay within 1.2 uV of each other at every corner and seed on the extracted comparator (`make signoff` at commit 7507911, the datasheet's comparator section). On the earlier latch layout they lay 6.8 uV to 27.3 uV apart, and with one trip point for both periods the period that decides 0 went the wrong way at 13 of 21 corners. Each output is read at its last crossing toward the decision within 5 ns of the edge, and a period whose outputs end the wrong way fails the run. `tests/test_comparator_delay.py` runs the delay measurement on drawn waveforms with known delays in both directions and orders, with outputs that both dip before they settle (read at the later final crossing, 1.8 ns), with outputs that both end low and with outputs that never cross, which fail. `tests/test_comparator_bench.py` runs the bench on an ideal comparator: trip points 0.6 uV inside either end of the bracket are found within 0.18 uV, trip points 0.6 uV outside fail, a trip point 20 uV lower or higher after a 1 is found within 0.08 uV, one 50.6 uV away fails, and a single 8 ns pole reads 0.96920 settled against 0.96902 by hand (`bash .ci/run` at commit a4e0999). | covered |
| R7 | Wildcard pending rows hid schematic regressions | `signoff/pending` was read row by row against `build/signoff/*/report.json` after `make signoff` at commit c65ef8c. The settling, loop_gain and noise rows cover only their layout items, as settling/schematic, loop_gain/schematic and noise/schematic passed at every corner, so a regression of the schematic fails CI. The offset, delay, current, wakeup and tap rows fail only because their benches do not exist yet. | checked at this release |
| R8 | The behavioural check against eq. 1.14 could not pass | Not built yet. | open, on `signoff/pending` (the sndr row is a stretch row) |
| R9 | CI sign-off overran its time | The noise bench takes its figure from three .noise runs and three single-point AC runs that measure C_int, C_in and C_ref on the netlist it is given, and its 256-clock transient runs only in the long form, once at typical in `tests/test_noise_second.py`, as the figure's second simulation. The settle bench holds its integrating phase for 150 ns instead of 400 ns and keeps the 50 ps step and reltol=1e-6. At ss_2v7_125c every shorter hold and coarser setting tried moved t_settle_ns by at most 0.005 ns (the table in the datasheet's settle section). In `bash .ci/run` on a clean clone of commit 48e3779 pinned to two cores, settle took 9.2 s to 15.8 s a run against 25 s, loopgain 0.4 s to 1.3 s against 3 s and noise 0.7 s to 2.7 s against 25 s (the datasheet's Run time section), and the whole CI took 328 s wall. These were runs on the integrator schematic. On the extracted integrator, with `parasitics = "c"`, settle took 14.6 s to 29.8 s a run with eight runs sharing an eight-core machine (`make signoff` at commit 8fe92a5). With "rc" its 1679 wiring resistors took each settle run to 330 s to 450 s, so the integrator is extracted with capacitance only, which moved t_settle_ns at ss_2v7_125c from 41.45 ns to 41.10 ns. The two-core CI figures are in the datasheet's Run time section. In `bash .ci/run` on a clean clone of commit a4e0999 pinned to two cores (`taskset -c 0,1`, empty HOME), the comparator bench took 11.0 s to 21.9 s a run, 844 s for its 61 runs, against its 8 s line, so it is over by 38 % to 174 %. A run holds the staircase of 17 firings, 19 bisection trials of two firings each, 12 for the trip point after a 0 and 7 for the one after a 1, the three-firing delay run, a 36 ns settling run and a DC sweep. On a copy of the extracted run at ss_2v7_125c at commit 16c78c7, a trial took about 370 time points, 195 of them in the 2.5 ns after its deciding firing, where the latch regenerates from under a microvolt with the forced 0.05 ns steps that keep the trials and the delay run alike. On copies of extracted runs at commits 16c78c7 and 94444d5, KLU and a 2 ns step limit outside the forced steps each changed the run's time by under 2 %, and trtol = 10 made it 7 % longer, so none was kept. The second bisection costs about 3 s a run and gives the period that decides 0 its designed overdrive. Seeding the first bracket from the DC sweep, which lay within 0.20 mV of the trip point over the 40 seeds of `make signoff` at commit 7507911, would save two trials, but would tie the two offset methods together, so it was not done. In the same CI run the modulator's spec group took 627 s, its five faults 402 s, pytest 330 s for 759 tests, 30 s over its 5-minute share, and the whole CI 1430 s wall against its 60 minutes. | within budget with "c"; "rc" is over it; the comparator bench is over its line |
| R10 | The current row left out the switch drivers | Not built yet. The supply bench comes with the modulator. | open, on `signoff/pending` (current) |

## Cases from the second review

These cases were found by reading the plan. Each is written down as a rule for the bench or model that will carry it, and the row it concerns stays on `signoff/pending` until that part exists.

| # | Case | Rule for the part | Status |
|---|---|---|---|
| S1 | The wakeup bench can pass a modulator whose bitstream is wrong, because clocks after the last complete 32-decision window have no window that can fail. With D and DB swapped, the mean of D at U_in = 1.37 V is 0.565 instead of 0.435, yet t_valid_us reads about 3.4 us. | Each window starts at its clock, and the run lasts at least 32 clocks past 5 us. The bench fails unless every clock from t_valid_us to 5 us starts a complete window that is correct. A recorded case with D and DB swapped must fail. | not built yet (wakeup) |
| S2 | A bandgap that stays in its zero-current state can pass the startup and taps rows, because start-up is judged against each tap's own final value and the taps bench may converge to the conducting state as an operating point. | The startup transient starts with every node at 0 V and fails unless each tap's final value in that same run lies within its 1 % limits. | not built yet (bandgap) |
| S3 | OTA flicker noise in the band is divided by the OSR when it is treated as white per sample, so the sndr row can pass a design that misses 80 dB. With 50 uV rms of flicker at the OTA input from 1 Hz to 2 kHz, 75 uV reaches the input (gain (C_in + C_ref)/(2 C_in) = 1.5), which alone limits a -1 dBFS tone to 78.5 dB. | The noise bench and the behavioural model integrate the OTA's flicker noise from 1 Hz to 2 kHz separately, refer it to the input without dividing by the OSR, and add it to the model as low-frequency noise. | Built in the noise bench, which integrates the noise between the summing nodes from 1 Hz to 2 kHz as the OTA's in-band noise, refers it to the input with (C_in + C_ref)/(2 C_in) = 1.5 and adds it without dividing by the OSR (vn_flicker_uvrms, 32 to 49 uV at the input over the 21 corners, in the datasheet). `tests/test_noise_ota_band.py` checks that figure against the OTA alone (26.06 uV against 26.05 uV at typical). The behavioural model's part is not built yet (sndr). |
