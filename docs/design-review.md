# Design review

Each finding of the plan's review has a row here, with the test or run that covers it and its result. A finding whose part is not built yet says so, and its specification row stays on `signoff/pending` until the part exists.

## Findings of the plan's review

| # | Finding | Covered by | Result |
|---|---|---|---|
| R1 | Loop-gain and noise benches had no DC operating point | The integrator brings out SUMP, SUMN, CMC and the OTA outputs apart from INTP and INTN. The loopgain bench gives them DC paths and checks the operating point (`benches/integrator_dc.j2`). `tests/test_loopgain_bench.py` runs the bench without the DC paths and sees the check fail (the output common mode 542 mV from VCM), and checks the limits on ideal sources just inside and just past 50 mV and 10 mV. The bench printed its operating point at all 21 corners, at most 10.0 mV from VCM (`make characterise` at commit f99da6c, in the datasheet). The DC paths are 1000 TH instead of 1 TH, because at 1 TH their own loop still moved the 10 Hz reading by 6 dB. The noise bench is not built yet. | covered for loop_gain; open for noise, on `signoff/pending` |
| R2 | The input range was given per pin | Not built yet. The settle bench and the behavioural model come later. | open, on `signoff/pending` (settling) |
| R3 | Settling was judged only where the switches are strongest | Started. The switch bench prints the peak on-resistance and the input where it lies at all 21 corners (`make characterise`, in the datasheet). The highest peak is 4390 ohm at 1.71 V at ss_2v7_125c (`make characterise` at commit be1f61a). The settle bench's weak-switch case is not built yet. | partly covered |
| R4 | The wake-up test could not decide and could pass a stuck loop | Not built yet. The wakeup bench comes with the modulator. | open, on `signoff/pending` (wakeup) |
| R5 | Wake-up ignored the charge on the CMFB sense capacitors | `tekal size ota` refuses C_S below C_C/4 and keeps the drawn pair within the rule (`tests/test_ota_sizing.py`, with 20 fF passing and 19.99 fF refused for C_C = 80 fF). The design uses C_S = C_C/2, a decay of 1.5 per clock. In the first release step PARK holds CMC at VCMB while the bias starts, so each C_C is charged to VCM - VCMB (`tests/test_integrator_powerdown.py`, within 1 mV at three corners). The wakeup bench comes with the modulator. | sizing rule covered; open, on `signoff/pending` (wakeup) |
| R6 | Comparator delay was taken at 82 times the smallest loop input | Not built yet. The comparator bench comes with the comparator. | open, on `signoff/pending` (delay) |
| R7 | Wildcard pending rows hid schematic regressions | `signoff/pending` was read row by row against `build/signoff/*/report.json` after `make signoff` at commit c11dfb4. The loop_gain row now covers only its layout item, since loop_gain/schematic is met at every corner, so a regression of the schematic fails CI. The other specification rows have no bench yet and still cover both items. | checked at this release |
| R8 | The behavioural check against eq. 1.14 could not pass | Not built yet. | open, on `signoff/pending` (the sndr row is a stretch row) |
| R9 | CI sign-off overran its time | The switch bench took 1.2 s to 2.0 s per corner (`make characterise` at commit be1f61a, in the datasheet). It is a characterisation bench, so it is outside the sign-off budget. The loopgain bench took 1.0 s to 2.4 s per corner on the schematic against its 3 s line (`make characterise` at commit f99da6c, in the datasheet). It is not yet timed on the extracted integrator. | nothing over budget |
| R10 | The current row left out the switch drivers | Not built yet. The supply bench comes with the modulator. | open, on `signoff/pending` (current) |

## Cases from the second review

These cases were found by reading the plan. None of the parts they concern is built yet, so each is written down as a rule for the bench or model that will carry it, and the row it concerns stays on `signoff/pending`.

| # | Case | Rule for the part | Status |
|---|---|---|---|
| S1 | The wakeup bench can pass a modulator whose bitstream is wrong, because clocks after the last complete 32-decision window have no window that can fail. With D and DB swapped, the mean of D at U_in = 1.37 V is 0.565 instead of 0.435, yet t_valid_us reads about 3.4 us. | Each window starts at its clock, and the run lasts at least 32 clocks past 5 us. The bench fails unless every clock from t_valid_us to 5 us starts a complete window that is correct. A recorded case with D and DB swapped must fail. | not built yet (wakeup) |
| S2 | A bandgap that stays in its zero-current state can pass the startup and taps rows, because start-up is judged against each tap's own final value and the taps bench may converge to the conducting state as an operating point. | The startup transient starts with every node at 0 V and fails unless each tap's final value in that same run lies within its 1 % limits. | not built yet (bandgap) |
| S3 | OTA flicker noise in the band is divided by the OSR when it is treated as white per sample, so the sndr row can pass a design that misses 80 dB. With 50 uV rms of flicker at the OTA input from 1 Hz to 2 kHz, 75 uV reaches the input (gain (C_in + C_ref)/(2 C_in) = 1.5), which alone limits a -1 dBFS tone to 78.5 dB. | The noise bench and the behavioural model integrate the OTA's flicker noise from 1 Hz to 2 kHz separately, refer it to the input without dividing by the OSR, and add it to the model as low-frequency noise. | not built yet (noise, sndr) |
