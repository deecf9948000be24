Design review
=============

Each finding of the plan's reviews has a row here: the failing case, its severity, the fix or the reason for none, and the test or run that covers it with its result. A finding whose part is not built yet is open, and its specification row stays on ``signoff/pending`` until the part exists. A finding that a later review adds gets a row of its own.

The severity says what the failing case would do if it stayed:

- **high**: a specification row could pass a design that misses it, or could not be judged at all.
- **medium**: a row would fail or a budget would be overrun, visibly, with no false pass.

Findings R1 to R10 come from the review of the plan, R11 to R14 from the review of the modulator's assembly, S1 to S3 from the second review of the benches and the model, and S4 from a settle run with the comparator on the outputs.

.. list-table::
   :header-rows: 1
   :widths: 4 14 20 6 26 30

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and result
   * - R1
     - Loop-gain and noise benches had no DC operating point
     - In the held integrating phase the summing nodes and the CMFB storage node see only capacitors, so the operating point is undefined and a pair can sit far from VCM or switch fully.
     - high
     - The integrator brings out SUMP, SUMN, CMC and the OTA outputs apart from INTP and INTN. The loopgain and noise benches give them DC paths and check the operating point (``benches/integrator_dc.j2``). The DC paths are 1000 TH instead of 1 TH, because at 1 TH their own loop still moved the 10 Hz reading by 6 dB. Each has a series resistor that the noise bench's long form opens before its transient, since an inductor otherwise carries its operating-point current into the summing node for the whole run. Node sets on CMC, the folding nodes and the cascode sources keep ngspice off its transient fallback, which at ss_3v3_m40c and fs_3v3_m40c had left the outputs near 1.84 V.
     - ``tests/test_loopgain_bench.py`` runs the loopgain bench without the DC paths and sees the check fail (the output common mode 542 mV from VCM), and checks the limits on ideal sources just inside and just past 50 mV and 10 mV. The loopgain bench printed its operating point at all 21 corners, at most 10.0 mV from VCM (``make characterise`` at commit f99da6c), and the noise bench printed -9.97 mV to 3.63 mV (``python -m tekal.characterise signoff/modulator.toml noise --schematic`` at commit 48e3779). On the extracted integrator the loopgain bench's operating point lay at most 10.0 mV from VCM at every corner (``make signoff`` at commit 8fe92a5, the datasheet's integrator section). Covered for loop_gain and noise, on the extracted integrator.
   * - R2
     - The input range was given per pin
     - With both pins in 0.5 V to 2.5 V, INP = INN = 1.5 V is outside what the one-sided references can follow, so the loop rails, and the largest settle step is 0.3 V instead of 0.4 V.
     - high
     - The range is the differential U_in = INP - INN from 0.5 V to 2.5 V, each pin from 0 V to 2.5 V. The settle bench drives the largest step as U_in = 2.5 V (INP = 2.5 V, INN = 0 V) with the 1.5 V and 1.0 V references and prints the step per side.
     - The settle bench read 0.4001 V to 0.4014 V a side at all 21 corners (``python -m tekal.characterise signoff/modulator.toml settle --schematic`` at commit 48e3779, in the datasheet). The behavioural model that converts U_in = 0.5, 1.5 and 2.5 V is not built yet. Covered for the settle bench, open for the behavioural model.
   * - R3
     - Settling was judged only where the switches are strongest
     - At 2.7 V, ss and 125 C the input switch's on-resistance peaks near 1.8 V, well above its value at 2.5 V, and a narrow switch then misses the settling row while the largest step still passes.
     - high
     - The switch bench finds the peak on-resistance and where it lies. The settle bench finds that input itself with a DC sweep of a closed ``tgate`` and adds a weak-switch case there. The four input switches (SIP1, SIP2, SIN1 and SIN2) have the ``tgate`` cell to themselves, so the ``input_switch_min_width`` fault narrows them alone in ``design/tgate.toml``.
     - The switch bench printed the peak at all 21 corners, the highest 4390 ohm at 1.71 V at ss_2v7_125c (``make characterise`` at commit be1f61a). The settle bench's own sweep found 1.705 V and 4389 ohm there, and both cases are printed at all 21 corners (the settle run named under R2). The weak-switch case settled in 15.94 ns to 29.17 ns, faster than the largest step at every corner, because its step is smaller. With the four input switches at the kit's minimum, 0.30/0.30 um, the weak-switch case became the slower one and missed the row, 66.94 ns against 45.25 ns for the largest step at ss_2v7_125c, where the narrow switch peaks at 44.4 kOhm at 1.77 V (``signoff sim signoff/modulator.toml settle --corner ss_2v7_125c --schematic`` on a copy at commit 367ef9f). An earlier reading of 44.04 ns took the lower end of the sizing search, 0.5/1.0 um, for the minimum and is superseded. In ``make signoff`` at commit 8fe92a5 the faulted extracted integrator read 90.55 ns at ss_2v7_125c, and signoff caught the fault on spec:settling. Covered on the extracted integrator.
   * - R4
     - The wake-up test could not decide and could pass a stuck loop
     - Released from 0 V at U_in = 1.5 V the state returns to 0 V every second clock, where the decision follows the offset, so t_valid never arrives. A loop stuck at a rail matches every sign check and passes.
     - high
     - Validity needs the outputs inside 1.25 V plus or minus 0.4 V, the common mode and supply current settled, and each 32-decision mean within 1/16 of (U_in - 0.5)/2, with a 30 mV dead band on sign checks and U_in = 1.37 V.
     - Not built yet. The wakeup bench comes with the modulator. Open, on ``signoff/pending`` (wakeup).
   * - R5
     - Wake-up ignored the charge on the CMFB sense capacitors
     - In power-down each C_C holds 1.25 V instead of about 0.3 V. On release the common mode heads for about 2.1 V and decays by C_S/(C_S + C_C) a clock, 47 clocks (4.6 us) with C_S = C_C/10.
     - medium
     - Two-step release, with the bias and the CMFB refresh first and the integrator after, and C_S at least C_C/4. The design uses C_S = C_C/2, a decay of 1.5 a clock. In the first release step PARK holds CMC at VCMB while the bias starts, so each C_C is charged to VCM - VCMB.
     - ``tekal size ota`` refuses C_S below C_C/4 and keeps the drawn pair within the rule (``tests/test_ota_sizing.py``, with 20 fF passing and 19.99 fF refused for C_C = 80 fF). ``tests/test_integrator_powerdown.py`` checks the charge on each C_C within 1 mV at three corners. The wakeup bench comes with the modulator. Sizing rule covered, open on ``signoff/pending`` (wakeup).
   * - R6
     - Comparator delay was taken at 82 times the smallest loop input
     - At 1 mV at the preamplifier input the latch sees about 82 mV and skips about 4.4 time constants of regeneration, so the delay row passes a latch that is too slow at the loop's smallest integrator output, 12.2 uV.
     - high
     - The comparator bench finds the trip point by a staircase and then by a bisection in the same sample, 12 trials from a 3.5 mV bracket to 0.85 uV, under a tenth of the 12.2 uV overdrive. If every trial decided one way, the kept end of the bracket is tried too, and the run fails unless it decides the other way. The input moves at the start of P2, 6 ns after each firing, as the integrator's output does in the phase timing, so the preamplifier has 77 ns to settle before the latch fires at the end of its 30 ns window in P1, and the bench prints preamp_settled, the fraction of a 100 uV step made in that window. A second bisection of 7 trials finds the trip point after a decision of 1 within 50 uV of the one after a 0, to 0.78 uV. The delay run fires 12.2 uV above the trip point after a 0, deciding 1, and then 12.2 uV below the trip point after a 1, deciding 0, so each period sees 12.2 uV beyond its own trip point to within half its bracket, 0.43 uV and 0.39 uV. Each output is read at its last crossing toward the decision within 5 ns of the edge, and a period whose outputs end the wrong way fails the run.
     - On the extracted comparator preamp_settled was at least 99.59 % at every corner, and the two trip points lay within 1.2 uV of each other at every corner and seed (``make signoff`` at commit 7507911, the datasheet's comparator section). On the earlier latch layout they lay 6.8 uV to 27.3 uV apart, and with one trip point for both periods the period that decides 0 went the wrong way at 13 of 21 corners. ``tests/test_comparator_delay.py`` runs the delay measurement on drawn waveforms with known delays in both directions and orders, with outputs that both dip before they settle (read at the later final crossing, 1.8 ns), with outputs that both end low and with outputs that never cross, which fail. ``tests/test_comparator_bench.py`` runs the bench on an ideal comparator: trip points 0.6 uV inside either end of the bracket are found within 0.18 uV, trip points 0.6 uV outside fail, a trip point 20 uV lower or higher after a 1 is found within 0.08 uV, one 50.6 uV away fails, and a single 8 ns pole reads 0.96920 settled against 0.96902 by hand (``bash .ci/run`` at commit a4e0999). Covered.
   * - R7
     - Wildcard pending rows hid schematic regressions
     - A row such as ``bandgap:spec:tap_1v0*`` stays pending for the missing layout and also covers tap_1v0/schematic, so a schematic that drifts out of its limits gives SIGNOFF OPEN and exit 0.
     - high
     - Each project row is narrowed to exactly the items that fail, and a row stops covering ROW/schematic once the schematic meets it.
     - ``signoff/pending`` was read row by row against ``build/signoff/*/report.json`` after ``make signoff`` at commit c65ef8c. The settling, loop_gain and noise rows then covered only their layout items, since settling/schematic, loop_gain/schematic and noise/schematic passed at every corner. The offset, delay, current, wakeup and tap rows failed only because their benches did not exist yet. Checked at that release.
   * - R8
     - The behavioural check against eq. 1.14 could not pass
     - An ideal first-order loop with 2^18 samples at -1 dBFS gives 113 dB SNDR against 97.8 dB from eq. 1.14, because the quantization error is tonal.
     - medium
     - The model is checked bit for bit against a separately written difference equation, the leak against eq. 2.68 and 2.69, and eq. 1.14 is a lower bound only.
     - Not built yet. Open, on ``signoff/pending`` (fft; the sndr row is a stretch row).
   * - R9
     - CI sign-off overran its time
     - At 0.67 ms a time point for the extracted integrator at reltol=1e-6 and a 50 ps step, settle, noise, wakeup, predict and fft with their fault reruns came to 130 to 150 core-minutes against 80.
     - medium
     - The noise bench takes its figure from three .noise runs and three single-point AC runs that measure C_int, C_in and C_ref on the netlist it is given, and its 256-clock transient runs only in the long form, once at typical in ``tests/test_noise_second.py``, as the figure's second simulation. The settle bench holds its integrating phase for 150 ns instead of 400 ns and keeps the 50 ps step and reltol=1e-6, since at ss_2v7_125c every shorter hold and coarser setting tried moved t_settle_ns by at most 0.005 ns (the table in the datasheet's settle section). The integrator is extracted with wire resistance. Its settle deck takes KLU, a 200 ps step and a two-stage sweep (R11), and the loopgain and noise benches start their operating points with gmin stepping (``noopiter``), which cut the noise run at ss_2v7_m40c from 56 s to 21 s, and sweep the loop at ten points a decade to 1 GHz. KLU made the loopgain run slower and the noise run's operating point fail, so neither takes it. The comparator bench holds the staircase of 17 firings, 19 bisection trials of two firings each, the three-firing delay run, a 36 ns settling run and a DC sweep. On copies of extracted runs at commits 16c78c7 and 94444d5, KLU and a 2 ns step limit outside the forced steps each changed the run's time by under 2 %, and trtol = 10 made it 7 % longer, so none was kept. Seeding the first bracket from the DC sweep would save two trials but would tie the two offset methods together, so it was not done. pytest runs in parallel workers, one ngspice thread a worker.
     - In ``bash .ci/run`` on a clean clone of commit 48e3779 pinned to two cores, settle took 9.2 s to 15.8 s a run against 25 s, loopgain 0.4 s to 1.3 s against 3 s and noise 0.7 s to 2.7 s against 25 s, on the integrator schematic. In ``bash .ci/run`` on a clean clone of commit a4e0999 pinned to two cores (``taskset -c 0,1``, empty HOME), the comparator bench took 11.0 s to 21.9 s a run, 844 s for its 61 runs, against its 8 s line, the modulator's spec group 627 s, its five faults 402 s, pytest 330 s for 759 tests and the whole CI 1430 s wall against its 60 minutes. pytest now runs in one worker a core, and on clean clones pinned to two cores it took 198 s one test at a time (commit b658bf1, whole CI 934 s) and 153 s with two workers (commit db00cf6, whole CI 839 s), where the comparator bench took 7.6 s to 10.8 s a run (the datasheet's Run time section). With "rc", in ``bash .ci/run`` on a clean clone of commit a65b664 pinned to two cores, settle took 13.0 s to 22.8 s a run and 20.4 s to 45.2 s in the two settling faults (29.4 core-minutes against 26), loopgain 6.5 s to 13.4 s (3.4 against 2), noise 12.2 s to 31.4 s (7.0 against 9) and the comparator 10.1 s to 14.1 s (11.4 against 8), and the whole CI 1517 s (the datasheet's Run time section). With the extracted comparator on the settle bench's outputs, in ``bash .ci/run`` on a clean clone of commit 288e3bc pinned to two cores while other runs used the rest of the machine, settle took 19.9 s to 34.3 s a run and 24.0 s to 58.7 s in the two settling faults, whose runs shared the two cores four at a time (25.8 core-minutes against 26 from the cores' busy time), loopgain 3.6 against 2, noise 7.9 against 9, the comparator 14.8 against 8, and the whole CI 1935 s. Loopgain and the comparator are over their lines. Open.
   * - R10
     - The current row left out the switch drivers
     - About 26 clocked gates with 25 fF to 60 fF each need 26 uA to 62 uA at 3.3 V and 12 MHz, which ideal phase sources would supply outside the measured VDD.
     - high
     - The phase inputs are logic-level, and buffers inside the modulator drive the switches.
     - Not built yet. The supply bench comes with the modulator. Open, on ``signoff/pending`` (current).
   * - R11
     - The plan's run-time table still booked the settle deck of the first release
     - Two 400 ns holds at 50 ps took 43 s to 73 s a run, so settle (63 runs) and predict (21 runs) alone came to 60 to 100 core-minutes against 35. A settle run with wire resistance took 310 s, 76 % of it factorising the matrix of the VDD and VSS meshes.
     - medium
     - The settle deck holds 150 ns, as built. With "rc" it is to use KLU, a 200 ps step and a two-stage sweep, and predict is to rerun only the largest step. The wake-up line is to be measured on the extracted modulator and the table corrected then.
     - The 150 ns hold is built and timed (R9). The integrator is signed off with "rc", and its settle deck takes KLU, a 200 ps step and a two-stage sweep. Against the strict deck (the default solver, 50 ps and the full 5 mV sweep) run at all 21 corners on the extraction of commit 288e3bc, with the extracted comparator on the outputs, the fast deck read 0.003 ns to 0.019 ns less at every corner and found the same weakest input, and ``tests/test_settle_sweep.py`` checks the two-stage sweep against the full one on the drawn ``tgate`` at three corners. In ``bash .ci/run`` at commit 288e3bc a settle run took 19.9 s to 34.3 s and the whole CI 1935 s. The predict bench and the wake-up bench are not built yet. Open, on ``signoff/pending`` (predict, wakeup).
   * - R12
     - Charge injection depended on the input near VCM
     - Each C_in's input switch and summing-side switch open on one edge, so for INP between VCM and about 1.40 V at 2.7 V the input switch opens first and 0.05 fC to 0.6 fC of its channel charge stays on C_in, 0.4 mV to 5 mV at the input against about 0.2 mV for 80 dB. No bench sees it.
     - high
     - Early phases P1E and P2E, whose falling edges lead P1 and P2 by at least 0.5 ns, drive the summing-side switches (bottom-plate sampling), and a linearity bench sweeps INP from 1.10 V to 1.50 V.
     - The early phases drive the summing-side switches in the integrator's schematic (commit 07f8c46) and layout (commit 9b6e731), and every integrator bench drives them 0.5 ns ahead of P1 and P2. The linearity bench runs at every corner in ``make characterise``. On the integrator extracted with wire resistance its largest linearity_error was 8.74e-5 at ff_2v7_m40c (commit 56f58d2), inside the 1e-4 goal, and on the schematic 4.48e-5 (commit 412b725). ``tests/test_linearity.py`` runs the bench at typical on the schematic and on a copy whose early phases are P1 and P2, and requires the copy to read higher by more than the bench's scatter: 8.38e-4 against 1.48e-5. A copy of the extracted typical run read 3.46e-4 against 7.03e-5. Closed.
   * - R13
     - The integrating phase was shorter than the settling row
     - With equal phases at 12 MHz and LCLK 30 ns into P1, P2 lasts about 40.7 ns, while the extracted integrator needs 41.10 ns at ss_2v7_125c, the row allows 45 ns, and the reference switches close one gate later than P2.
     - high
     - Unequal phases, P2 46.3 ns and P1 35 ns with 1 ns gaps and LCLK 30 ns into P1, so a 2 ns decision is valid 3 ns before P2.
     - The comparator bench takes this timing from the ``[phases]`` table of the design spec and fires the latch at the end of its 30 ns window in P1 (R6). The timing diagram, and the wake-up and supply benches that run with this timing, come with the modulator. Open.
   * - R14
     - The input range had no margin at either end
     - The loop converts U_in between 0.25/r and 1.25/r V with r = C_in/C_ref. The drawn integrator's noise bench reads r = 0.4876 at typical (``make signoff`` at commit 8fe92a5), so the loop converts only from 0.513 V, and at U_in = 0.5 V the integrator winds up by about 3 mV a clock until the OTA saturates.
     - high
     - C_in/C_ref within 0.1 % of 1/2 at every corner after extraction, by matched wiring or a trim unit of the project's own, and the datasheet gives the range that the loop converts.
     - The caparray's tracks and buses are ordered so that no bottom plate of C_in or C_ref lies beside the other's top plate, and C_in's tracks carry a trim length. The ratio bench reads C_in/C_ref over whole clock periods on each side, since the noise bench's held-phase measurement also counts wiring whose charge returns in the next P1 (0.5045 to 0.5054). At every corner on the integrator extracted with wire resistance (``make characterise``, commit 56f58d2), r lay within 0.025 % of 1/2 (worst ratio_n = 0.50012 at ff_3v3_125c), and the loop converts U_in from 0.5000 V to 2.4997 V or more. ``tests/test_ratio_bench.py`` checks the bench on an ideal integrator against the hand value with ratios 0.12 % and 0.08 % off either way. The behavioural cases at 0.5 V and 2.5 V come with the behavioural model, which is not built yet. Open for those cases only.
   * - S1
     - The wake-up bench can pass a wrong bitstream
     - Clocks after the last complete 32-decision window have no window that can fail. With D and DB swapped, the mean of D at U_in = 1.37 V is 0.565 instead of 0.435, yet t_valid_us reads about 3.4 us.
     - high
     - Each window starts at its clock, and the run lasts at least 32 clocks past 5 us. The bench fails unless every clock from t_valid_us to 5 us starts a complete window that is correct. A recorded case with D and DB swapped must fail.
     - Not built yet (wakeup). Open, on ``signoff/pending``.
   * - S2
     - A bandgap in its zero-current state can pass
     - Start-up is judged against each tap's own final value, and the taps bench may converge to the conducting state as an operating point, so a bandgap that stays at zero current passes the startup and taps rows.
     - high
     - The startup transient starts with every node at 0 V and fails unless each tap's final value in that same run lies within its 1 % limits.
     - Not built yet (bandgap). Open, on ``signoff/pending``.
   * - S3
     - OTA flicker noise in the band was divided by the OSR
     - Treated as white per sample, in-band flicker is divided by the OSR, so the sndr row can pass a design that misses 80 dB. With 50 uV rms of flicker at the OTA input from 1 Hz to 2 kHz, 75 uV reaches the input, which alone limits a -1 dBFS tone to 78.5 dB.
     - high
     - The noise bench and the behavioural model integrate the OTA's flicker noise from 1 Hz to 2 kHz separately, refer it to the input without dividing by the OSR, and add it to the model as low-frequency noise.
     - The noise bench integrates the noise between the summing nodes from 1 Hz to 2 kHz as the OTA's in-band noise, refers it to the input with (C_in + C_ref)/(2 C_in) = 1.5 and adds it without dividing by the OSR (vn_flicker_uvrms, 32 uV to 49 uV at the input over the 21 corners, in the datasheet). ``tests/test_noise_ota_band.py`` checks that figure against the OTA alone (26.06 uV against 26.05 uV at typical). Covered in the noise bench. The behavioural model's part is not built yet (fft), so it is open there.
   * - S4
     - The settle bench had a capacitor for the comparator
     - A full-scale step turned a first-stage load off, and settling took 90 ns.
     - high
     - Sinks keep both first-stage loads on.
     - The settle bench carries the comparator. Met, worst 41.08 ns.
