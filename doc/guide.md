# User guide

Tekal takes a cell from the specification to a signed-off layout in five steps: size it, render its schematic, draw it, check it, and characterise it. Every step reads plain files and writes plain files, so you can look at each result before going on, and `signoff` does all the judging.

## Noise budget

`tekal budget` turns the converter's targets into the reference voltages, the capacitor ratios, the noise budget, the least input capacitor and the OTA and comparator targets, and reproduces the worked numbers of the thesis. The page `doc/budget.md` gives its inputs and results.

## From specification to sizes

The design inputs are in `spec/modulator.toml` (sampling rate, OSR, input range, capacitor unit, switch sizing rule). The limits are the specification's and sit in the locked `signoff/modulator.limits.toml`, which the project copies unchanged and never edits. `tekal size` reads its targets from these two files and writes `design/<cell>.toml`, which records the sizes and the figures it predicts.

```
tekal size capunit    # design/capunit.toml
tekal size switch     # design/tgate.toml
tekal size ota        # design/ota.toml and design/cmfb.toml
tekal size preamp     # design/preamp.toml
tekal size latch      # design/latch.toml
```

The capacitor unit is a square cap_cmim of 50 fF. Its side comes from the kit's area and fringe capacitance, read from the kit's model files at the typical corner.

The transmission gates are sized at the slow corner (ss, 2.7 V, 125 C), where their on-resistance is highest. The settling row allows 45 ns for the integrator output to settle to 2^-16 of its final value, that is ln(2^16) = 11.1 time constants (thesis, eq. 2.74). The switches in a charging path may take `tau_share` of that time constant, and the OTA keeps the rest. `tekal size switch` widens each gate, with the PMOS at `p_to_n` times the NMOS width, until the series on-resistance at its peak across the input range, times the capacitor it charges, meets that share. The peak comes from a long-channel model whose slow-corner parameters are given in `spec/modulator.toml`. The `switch` bench checks the prediction against ngspice, and a test holds the two within 30 %.

The OTA is sized from gm/ID tables of sg13_hv_nmos and sg13_hv_pmos. `make gmid` sweeps both devices in ngspice at eight lengths from 0.4 or 0.45 um to 4 um, at tt, ss and ff and at -40 C, 27 C and 125 C, and writes `design/gmid/*.csv`. The tables are committed, so you only rerun `make gmid` when the kit changes.

`tekal size ota` works from the budget's targets (`tekal budget`) and the `[ota]` and `[cmfb]` tables of the spec. You choose each signal device's length and gm/ID there. The command finds the load C_O of eq. 2.124 with the CMFB, preamplifier and wiring estimates, sets the tail current from the slew rate and the gm that the OTA's share of the settling time constant needs at the slow corner, and takes each width from the table's ID/W. Every mirror runs at the density of the device it copies. The cascode bias diodes are sized so that each current source keeps its saturation voltage plus `vds_margin_v`. The command refuses a spec whose output swing misses the window of eq. 2.60 and 2.61, whose predictions at ss and 125 C miss the settling time constant, slew rate or the locked loop-gain limit, or whose CMFB has C_S below C_C/4. A width you want to set by hand goes in `[ota.override.<role>]` with `w_um` and a `reason`, and the reason is written into `design/ota.toml`.

`tekal size preamp` sizes the four diode-loaded differential pairs of the preamplifier (thesis section 3.3.1, Fig. 3.8) from the `[preamp]` table of the spec. Every tail copies IBIAS 1:1, so each pair carries `tail_ua`, and you choose each device's length and gm/ID in `[preamp.device.<role>]`. The widths come from the tables at tt and 27 C, and the predictions are made there and at the locked corner named in `corner` (ss_2v7_125c). Each stage's gain is the ratio of the input pair's gm to the load's, each gm/ID times its current, and the chain's gain must reach the preamplifier gain of the budget (eq. 2.136). Each stage output has a pole set by its load's gm and the gate capacitance of the next pair, its own load and the wiring estimate, with `c_latch_ff` on the last output. The step response of the four poles must be within `settle_error` of its final value after `window_ns`. The offset sigma comes from the kit's mismatch parameters in `sg13g2_moshv_mismatch.lib`, read at run time. The first input pair may take `offset_share` of the locked offset limit, and the whole chain, with each load referred through its stage's gain and each stage through the gain ahead of it, must stay within the limit. Two sinks from the first stage's outputs to VSS (`[preamp.device.bleed1]`, a fixed W and L) copy IBIAS by their W/L over the bias diode's, a long-channel estimate that `tests/test_preamp_sink.py` checks against ngspice. They keep both first-stage loads conducting when a full-scale step steers the first pair completely, because a load without current drifts towards VDD less a threshold for far longer than a phase, and the first pair's gate-drain overlap carries that drift to the integrator's outputs. Their current adds to the first load's, which is sized for the sum, and to the supply, and their mismatch is referred to the input through their gm over the first pair's. The command refuses a spec that misses any of these at either corner, and it writes the output common mode at the lowest supply and the supply current into `design/preamp.toml`. Note that the gain leaves out the output conductance and the body effect and lies above what ngspice gives. A width you want to set by hand goes in `[preamp.override.<role>]` with `w_um` and a `reason`.

`tekal size latch` checks the dynamic latched comparator (thesis section 3.3.2, Fig. 3.10), whose widths you choose in `[latch.device.<role>]`. The command renders `cells/latch.spice.j2` with these sizes and runs one ngspice transient at the locked corner in `[latch]` with the kit's models, composed as `tekal run` composes them. The clock runs at `fs_max_hz` with 0.2 ns edges, and each output carries `load_ff`. The input is the comparator's least input of the budget (1 mV), applied around the slow-corner output common mode in `design/preamp.toml`, or around `input_cm_v` until the preamplifier has been sized. Each measured decision follows one of the opposite sign, so the outputs move. The delay runs from CLK at 50 % to the later of D and DB at 50 %, and the larger of the two directions must not exceed `delay_max_ns` (1.5 ns, inside the locked 2 ns). Both commands also take `--kit`, and a kit other than ihp-sg13g2 stops them with a message and no file.

## Schematics and benches

`make netlists` renders `cells/<cell>.spice` from the template `cells/<cell>.spice.j2` and the sizes, so a schematic never disagrees with `design/`. Edit the template or rerun `tekal size`, never the rendered file. `make benches` renders the bench decks into `build/benches/`.

`tekal run <bench> --corner ss:2.7:125` renders the long form of a bench with the kit's models for that corner, runs ngspice through spicelib in a new folder under `build/runs/`, and prints every figure. The corner is a locked corner name, `typical`, or PROCESS:VDD:TEMP within the specification's supply and temperature ranges. The ss corners take the worst-case resistor, capacitor and HBT sections and the ff corners the best-case ones, as in signoff.

The loopgain bench holds the integrator in its integrating phase and reads the loop gain with a Tian probe. Capacitor-only nodes get DC paths from `benches/integrator_dc.j2`, whose operating-point check stops the run when the output common mode is more than 50 mV from VCM or a summing node more than 10 mV from it. Each path has a 1 mOhm resistor in series, which `open_paths` sets to 1e18 ohm before a transient, because an inductor would otherwise carry its operating-point current into the summing node for the whole run. The same file sets `noopiter`, so every analysis starts its operating point with gmin stepping, because with wire resistance Newton's first attempt failed at the -40 C corners after 100 iterations. The loop is swept at ten points a decade from 1 Hz to 1 GHz, since each point costs one factorisation of the extracted netlist.

The settle bench first sweeps a closed `tgate` to find the input where the input switch has its peak on-resistance at the corner, then runs two transients with the integrating phase held for 150 ns and the comparator on OUTP and OUTN, its latch in reset as between firings: the largest step (INP = 2.5 V, INN = 0 V, REFPN and REFNP) and the same step with INP at the weak input. `benches/settle.j2` measures each case. It takes the output 150 ns after the phase edge as the final value and reports the time from the edge to the last point outside a band of 2^-16 of the step, interpolated to the band. The run fails when a case steps by less than 10 mV, never leaves the band, or still leaves it within 40 ns of the end, so a case up to 110 ns still gives a figure. Only this deck sets reltol=1e-6. The short form that signoff runs takes ngspice's KLU solver, a step of at most 200 ps and a two-stage sweep, 50 mV steps and then 5 mV steps within 50 mV of the coarse peak (`sweep_refined` in `benches/ron.j2`), and starts its operating point with gmin stepping (`noopiter`). The long form keeps the default solver, a 50 ps step and the full 5 mV sweep, and the datasheet compares the two at every corner. A `.nodeset` at the parked values guides the operating point, which at ss and -40 C otherwise needs ngspice's transient fallback even though every node has a DC path.

The noise bench holds the integrating phase with the loopgain bench's DC paths and check and runs three .noise analyses: the state across C_int, the outputs, and the summing nodes in the band. Three AC runs at 10 kHz then measure C_int, C_in and C_ref on the netlist it is given, each from the charge it puts on C_int. The post script `python -m tekal.noise` refers the sampling phase's kT (C_in + C_ref) and the state noise to the input, combines them by thesis eq. 2.119 and 2.120, adds the OTA's in-band noise whole (rule S3 of `doc/design_review.rst`) and prints vn_inband_uvrms. No transient runs in the short form that signoff judges. The long form that `tekal run noise` renders adds a 256-clock transient with a bench comparator and sources at INP and INN that step once per phase, sized from the small-signal figures, and the post script then prints the per-sample noise that the transient shows beside the small-signal one. `tests/test_noise_second.py` runs it at typical on the schematics. `tekal run` runs a bench's post script too, as signoff does.

The ratio bench reads the C_in/C_ref that the loop sees, from the charge that whole clock periods leave on C_int. It releases the park into P1 and runs one P2 and the next P1 with the `[phases]` timing of the spec, the early phases falling 0.5 ns ahead of P1 and P2, and reads each side's state, the voltage across its C_int, where the latch fires, 30 ns into the first P1 and again into the next. Three such periods run: U_in = 1.5 V and 0.5 V with S2 selected, and 1.5 V with S1. The first two give the input's share of a period and the first and third the reference's, since the references on either side move by 1 V between the two selections (2.5 V and 1.5 V on the P side, 0 V and 1.0 V on the N side). The bench prints ratio_p and ratio_n for each side, ratio from the difference of the two sides, ratio_error_pct, the largest distance of the three from 1/2 in percent, and the range of U_in that the loop converts, ratio_u_low_v = 0.25/r and ratio_u_high_v = 1.25/r. It also prints ratio_held and its sides, read 1 ns before P2E falls instead of in the next P1. The difference between the two forms is charge that the driven plates couple straight onto the summing node in P2 and that returns when the plates go back to VCM in P1, so it counts in a held phase but not over a period. The noise bench's capacitance runs measure in a held phase too, at 10 kHz and from other sources, so their C_in/C_ref counts the same coupling and lies near ratio_held, not near the ratio over a period. The run fails when the reference adds charge of the same sign as the input on either side. `src/tekal/ratio.py` holds the 0.1 % test and the converted range. No row reads the bench, so `make characterise` runs it at every corner, with KLU, as the extracted VDD and VSS meshes otherwise make the matrix factorisation most of each run.

The linearity bench reads how closely the integrator's step follows U_in over the inputs where the input switch would otherwise leave part of its channel charge on C_in. It runs the integrator once for each of 17 inputs, INP = 1.10 V to 1.50 V in 25 mV steps with INN = 0 V, each run from the parked operating point after an `alter` of INP. Each run releases the park after 5 ns and then follows the `[phases]` table of the spec, P1 for `p1_ns` (35 ns), a gap of `gap_ns` and P2 for `p2_ns` (46.3 ns) with S2 (REFPN and REFNP), with the early phases falling 0.5 ns ahead of P1 and P2. A hold of 10 ns with every switch open follows P2, so that the output settles from the charge that the summing-side switches release when P2E falls. C_int's charge is fixed from then on, as it is in the next sampling phase. The step is the differential output at the end of the hold less the output just before P1E falls, each interpolated between its two nearest points, and the deck writes the 17 steps against INP into `linearity_steps.txt`. The post script `python -m tekal.linearity` fits a least-squares line to them and prints linearity_error, the largest distance of a step from the line in parts of the largest step, with linearity_step_v, the largest step, and linearity_gain, the line's slope, all as magnitudes. It fails, naming the file and line, on a missing or garbled value, a repeated input, or any count other than 17. The goal for linearity_error is below 1e-4 at every corner. It is a characterisation goal, and no specification row reads it. The deck sets reltol=1e-5 and a 0.5 ns step, and the datasheet gives the scatter that these settings leave. `tests/test_linearity.py` runs the bench at typical and a copy of its deck whose early-phase sources are replaced by P1 and P2, and the copy must read higher by more than that scatter.

The comparator bench drives the comparator's inputs around the OTA output common mode (1.25 V) through the integrator's output impedance, the OTA's closed-loop output resistance and its load without the preamplifier, both taken from the slow-corner prediction in `design/ota.toml`. The latch clock runs at the fastest clock of the spec (12 MHz), and its first firing comes 5 ns into each transient, on inputs that the operating point has settled. The input then moves at the start of each P2, `p1_ns - lclk_ns + gap_ns` (6 ns) after the firing, as the integrator's output does in the modulator's phase timing of `[phases]`, so the preamplifier has 77 ns to settle before the next firing. A staircase of 2.5 mV steps from -20 mV to +20 mV finds the trip point coarsely, and the run fails unless the decisions flip exactly once inside it. A bisection in the same sample then narrows the trip point in 12 trials from a 3.5 mV bracket, the two steps around the flip widened by 0.5 mV each way, to 0.85 uV, under a tenth of the 12.2 uV overdrive. Each trial decides once 100 uV below its level, which decides 0, and then at the level, so that the trip point is found with the same history as the delay run. If every trial decided the same way, the end of the bracket that was kept is tried too, and the run fails unless it decides the other way. offset_mv is the middle of the bracket. A second bisection of 7 trials then finds the trip point after a decision of 1, each trial deciding once 100 uV above its level, within 50 uV of the first trip point, to 0.78 uV, and the bench prints the difference as history_uv. The run fails if that trip point lies more than 50 uV away. The delay run decides once at the first trip point less 100 uV, then 12.2 uV above the first trip point and then 12.2 uV below the second, so each period sees 12.2 uV beyond the trip point of its own history. The bisection and the delay run take steps of at most 0.05 ns for 2.5 ns from the second and third firings and 1 ns elsewhere. delay_ns is the larger of the two delays from the clock at 50 % to the later of D and DB at 50 %, each output read at its last crossing toward the decision within 5 ns of the edge, so an output that dips and recovers is read where it settles. A period whose outputs never cross, or end the wrong way, fails the run. `benches/comparator.j2` holds this measurement, and `tests/test_comparator_delay.py` runs it on drawn waveforms with known delays. kickback_mv is the largest move of either input pin from the firing until the input moves at the start of P2. With the latch held in reset, preamp_settled is the fraction of a 100 uV step up from the trip point that the preamplifier's output has made 30 ns (`window_ns`) after the step, against the difference between two operating points. A DC sweep with the latch in reset then reads offset_dc_mv where the preamplifier's differential output crosses zero, as the second method, and an operating point with PD high prints the supply current in power-down and checks that D is held low. Every transient starts with the last decision 0 (`.ic` on D and DB), because the output latch is bistable and an operating point left to itself can land on its metastable point. The bench integrates with Gear's method and gives every node 1 aF to ground (`cshunt`), because the extracted comparator otherwise stopped now and then with the time step too small just after a firing.

`python -m tekal.segments RUNFOLDER --out NEWFOLDER [--view schematic]` reruns the delay part of a comparator bench's run folder with the latch's inner nets written out and prints, for each decision, the times from the clock edge at which OP and ON part by a tenth and by half of VDD, the winning inverter's output crosses half of VDD and the later of D and DB settles, with the highest level that the losing inverter's output reaches.

`tekal run <bench> --corner typical --seed N` takes the kit's mismatch sections with seed N, as signoff does for the samples of a row with `samples`. `tests/test_comparator_offset.py` runs the comparator bench for seeds 1 to 10 this way.

## Layout

`tekal layout <cell>` writes `build/layout/<cell>.tcl`, a Magic script that calls the kit's device generators, paints the wiring and labels every port on metal in the top cell. To place wires exactly, the writer first generates each device once in Magic and reads its geometry back. `make gds` runs the scripts and writes `build/gds/<cell>.gds`. A missing or garbled sizes file, or a kit other than ihp-sg13g2, stops the command with a message and no script.

| Cell | Devices | Wiring |
|---|---|---|
| `tgate`, `tgate_ref`, `tgate_cm` | one sg13_hv_nmos and one sg13_hv_pmos, each in its own guard ring; with `--no-tap` the NMOS has none | drains joined on Metal3 below the devices, sources on Metal3 across the middle, gates brought up on Metal2 |
| `capunit` | one 50 fF cap_cmim | top plate on TopMetal1, bottom plate on Metal5 |
| `caparray` | 32 active units and a ring of 28 dummy units | common-centroid blocks for the P and N sides, each unit's plates in a channel on its outer side, the N half the mirror image of the P half with its buses level with the P buses |
| `preamp` | the first input pair as D A B B A D units with a dummy at each end, the later pairs one unit a side in A B, B A and A B order, tails and bias mirror below on a VSS rail, diode loads above their own stage, every device in its own guard ring | each stage's drains straight up to two Metal4 tracks 2 um apart at its loads, and a Metal5 link from there down to the next stage's gate contacts, so that each pair's outputs are equally long and never run beside each other |
| `latch` | devices without their own guard ring in five rows, from the bottom the tail, enable and input pair with a dummy at each end, the regenerating NMOS pair with the inverters' NMOS, the regenerating PMOS pair with the reset, hold and inverters' PMOS, then the output latch's PMOS and NMOS; p-tap rails on VSS between the NMOS rows, one n-well with an n-tap rail on VDD | the OP half right of the axis and the ON half its mirror image, OP and ON as short Metal1 runs in the gap between the regenerating rows that cross once on Metal2, no Metal3 or Metal4 over that gap and no output or power-down wire near it, the other nets on Metal3 tracks in the outer channels |
| `ota` | the input pair as four units each in the common-centroid order A B B A B A A B with a dummy at each end, then the sinks, NMOS cascodes, PMOS cascodes and folding sources each in a row of their own with the N-side device left of the centre line, its mirror image right of it and a dummy at each end, the tail and the bias devices in rows of their own, no device with a guard ring, the NMOS rows inside a substrate-tap ring on VSS and the PMOS rows in an n-well with an n-tap ring on VDD, a tap rail between each two rows | the N and P halves mirrored about the centre line, gates in a channel on one side of each row and drains and sources in a channel on the other, Metal3 tracks joined by Metal4 links, FN and FP crossed on Metal4 at the centre of the input row's channel |
| `cmfb` | the eight `tgate_cm` switches in one row, the two sense and two switched cap_cmim below them, the N half the mirror image of the P half | phase buses and VDD above the switches, VSS below, a channel of Metal3 tracks between the switches and the capacitors reached by Metal4 drops, the sense capacitors' top plates joined on TopMetal1 across the axis where CMC drops to its track |
| `comparator` | the preamp and latch built in the same Magic session, their device cells renamed apart, the latch transposed (Magic's orientation 90v, which swaps x and y) and placed beside the preamp's output end with its axis level between OUTP and OUTN | OUTP and OUTN run 2.4 um on Metal4 straight into the latch's inputs as mirror images, VSS continues under the latch on Metal1, VDD comes down the latch's margin, PD runs along the bottom on Metal3, and no wire passes over the latch's core |
| `integrator` | the `caparray` on top, the `cmfb_notap` under it on the axis with its switches facing down, the input and reference switches beside it in five columns a side of up to two switches each, the parking switches in a row below the CMFB with SKC on the axis, and `ota_notap` turned upside down below them, the N half the mirror image of the P half | switch terminals rise on Metal4 to a channel of Metal3 tracks and to the caparray's buses, the CMFB's phase buses run on under the switch columns and S1 and S2 above them, the early phases leave the band past the outer columns and cross to the other half above the caparray, clear of SUMP, SUMN and the C_int plates, SUMP and SUMN come down beside the OTA on Metal4 to its inputs, OUTP and OUTN rise from the OTA to the CMFB, and a ring of substrate taps on Metal1 runs round the whole cell |

The integrator places only parts without their own substrate taps, so its guard ring is the cell's only substrate tie. The kit's latch-up rule LU.b wants every NMOS within 20 um of a substrate tie, so the ring follows the outline of the parts: it runs wide round the capacitor array and the switch band and narrows to a waist round the OTA, whose NMOS rows lie within 20 um of the waist's sides. The ring is drawn in one step of the script (`draw_guard_ring`), and the `guard_ring_removed` fault leaves out exactly that step.

For use inside the integrator, `tekal layout <cell> --no-tap` draws the switch cells, the OTA and the CMFB without their own substrate taps as `<cell>_notap`, so that the integrator's guard ring is the only substrate tie. The OTA keeps its VSS rails and ring on Metal1, and every n-well keeps its taps to VDD. These variants are not signed off on their own, because their substrate has no tie there (the OTA's fails the kit's latch-up rule LU.b and LVS).

`make ring-check` builds the layouts and checks the integrator's guard ring in `build/gds/integrator.gds` with KLayout's Python module (`tools/ring_check.py`, run by `$PYTHON_EXE`). The ring is the merged p+ tap diffusion (Activ with pSD, outside NWell) under Metal1, flattened over the hierarchy. The check passes when this region contains a closed loop with contacts, every MOS gate (GatPoly over Activ) and every MIM capacitor lies inside the loop's hole, and no other substrate tap with a contact is found. Otherwise it names the GDS and the reason and exits with 1. A gap of any width in the diffusion or in the Metal1, or shapes that touch only at a corner, leave the loop open, and the message gives the gap's place and layer. Devices outside the ring are listed with their positions. `--cell` names the expected top cell, which otherwise is the file's stem.

## Sign-off

`make signoff` builds everything and runs `signoff run` on `signoff/modulator.toml` and `signoff/bandgap.toml`. While you work on a layout, `signoff run signoff/modulator.toml --only drawn` runs DRC, LVS and extraction in seconds. Only a last line of `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows of `signoff/pending`, and each such row says why it is open. When nothing fails under a row any more, remove it, because signoff fails a row that covers nothing.

## Characterisation

Benches that no specification row uses run from `make characterise`, which calls `signoff sim` at every locked corner and writes a CSV and a Markdown table into `build/characterise/`. The datasheet takes its figures from there and names the run.

Signoff simulates the integrator's extracted netlist with the wiring's resistance and capacitance (`parasitics = "rc"`). `python -m tekal.characterise signoff/modulator.toml settle --extracted integrator,comparator --long` runs the strict long form on the netlists of `signoff extract signoff/modulator.toml integrator comparator` at every corner. `make parts` runs the same benches on the integrator's schematic with its drawn parts extracted inside it, which leaves out the integrator's own wiring. It extracts each drawn part with `signoff extract` into `build/extracted/`, then runs the settle, loopgain and noise benches at every locked corner with `tekal run <bench> --short --extracted <cells>`, two corners at a time, and writes the tables into `build/characterise-parts/`. `--short` renders the form that signoff runs, and `--extracted` puts each named cell's extracted netlist ahead of the schematics, since ngspice keeps the first definition of a subcircuit and warns about the others. A named cell without an extracted netlist stops the run. These runs are characterisation, not sign-off.

`make pictures` draws the layouts in `doc/images/` with KLayout's Python module and the kit's layer colours (`tools/render_layout.py`, run by `$PYTHON_EXE`).
