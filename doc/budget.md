# Noise budget

The noise budget is the first step of the flow. `tekal budget` turns the converter's targets into the reference voltages, the capacitor ratios, the noise budget, the least input capacitor and the targets that the OTA and the comparator are sized to. It follows sections 2.3 to 2.5 of the thesis "Concept and design of a high-voltage delta-sigma ADC in a 0.35 um BCD process for automotive applications" and reproduces its worked numbers.

```
tekal budget --fs 10.24e6 --osr 2560 --fsr 0.5:2.5 --dr 80
tekal budget --json build/budget.json
```

The command prints a Markdown table with one row for each number, its condition and the thesis equation it implements. `--json PATH` writes the same rows to a file. The sizing commands call the same code as a library (`tekal.budget.targets`), so the targets they size to are the ones printed here.

## Inputs

Every option falls back to `spec/modulator.toml`, which holds the thesis values. The lowest supply and the hottest temperature come from the corners of the locked limits (`--limits`, default `signoff/modulator.limits.toml`).

| Option | Spec key | Value in the spec | Meaning |
|---|---|---|---|
| `--fs HZ` | `[converter] fs_hz` | 10.24e6 | sampling rate |
| `--osr N` | `[converter] osr` | 2560 | oversampling ratio, band edge fs/(2 OSR) |
| `--fsr LOW:HIGH` | `[converter] u_in_min_v`, `u_in_max_v` | 0.5:2.5 | differential input range in volts |
| `--dr DB` | `[budget] dr_db` | 80 | dynamic range |
| `--ucm V` | `[converter] u_cm_v` | 1.25 | common mode U_cm |
| `--uref-top V` | `[converter] u_ref_top_v` | 2.5 | top reference, from which C_in/C_ref follows |
| `--temperature K` | `[budget] temperature_k` | 448.15 | temperature of the thesis's C_in bound |
| `--reservation FRACTION` | `[budget] quantization_reservation` | 0.14 | share of the budget kept for quantization noise |
| `--share FRACTION` | `[budget] budget_share` | 0.80 | share of the budget for thermal and quantization noise |
| `--order N` | `[budget] order` | 1 | modulator order of the peak SQNR |

The spec also gives the fastest clock (`fs_max_hz`, 12 MHz), the resolution of the settling and gain targets (`resolution_bits`, 16), the OTA's noise factor (4 for a folded cascode), the swing margins (`[swing]`, 0.3 V and 0.4 V saturation voltages and a 0.25 V reserve), the comparator's least input (`[comparator] min_input_mv`, 1 mV) and the chosen C_in (two 50 fF units).

The order enters only the peak SQNR and the quantization rows. The thermal noise model is that of the first-order loop in the thesis (eq. 2.107 to 2.120), so the C_in rows hold for order 1 only.

Inputs that have no meaning stop the command with a message, exit code 2 and no JSON file. The range must rise and start at 0 V or above, because the references add charge of one sign. The top reference must lie above U_cm and at most at the lowest locked supply, and the lowest reference, 2 U_cm minus the top reference, must not fall below VSS. U_cm must leave some output swing between the limits of eq. 2.60 and 2.61. The quantization noise alone must stay below the budget share, which at 80 dB and order 1 needs an OSR of 650 or more.

## Results

The values are from `tekal budget --fs 10.24e6 --osr 2560 --fsr 0.5:2.5 --dr 80` at commit e433094, which reads the spec and the locked limits of that commit. Where the thesis works at OSR 2500, the table gives the row at OSR 2500, which the command prints beside the row at the given OSR.

| Quantity | Condition | Tekal | Thesis | Thesis section, equation |
|---|---|---|---|---|
| Band edge | fs 10.24 MHz, OSR 2560 | 2000 Hz | | 3.5.1, eq. 3.9 |
| C_in/C_ref | top reference 2.5 V, U_cm 1.25 V | 0.5 | 1/2 | 2.3, eq. 2.34 |
| References U_ref,pp, U_ref,pn, U_ref,np, U_ref,nn | | 2.5, 1.5, 1.0, 0 V | 2.5, 1.5, 1, 0 V | 2.3, eq. 2.38 to 2.41 |
| OTA output window | 2.7 V | 0.85 to 1.65 V | 0.85 to 1.65 V | 2.3.1, eq. 2.60, 2.61 |
| C_int/C_in | 0.4 V step a side | 5 | 5 | 2.3.1, eq. 2.62, 2.63 |
| Largest input, rms | 1.5 V plus a 1 V sine | 1.658 V | 1.66 V | 2.4.1, eq. 2.97 |
| Total noise budget | 80 dB | 165.8 uV | 166 uV | 2.4.1, eq. 2.98 |
| Peak SQNR | OSR 2500 | 98.53 dB | 98.5 dB | 2.4.1, eq. 2.99 |
| Peak SQNR | OSR 2560 | 98.84 dB | | 2.4.1, eq. 2.99 |
| Quantization noise | OSR 2500 | 19.65 uV | 20 uV | 2.4.1, eq. 2.101 |
| Quantization share | OSR 2500, noise in whole microvolts | 1.45 % | 14 % (see below) | 2.4.1, eq. 2.102 |
| Quantization share | OSR 2500, 2560 | 1.40 %, 1.31 % | | 2.4.1, eq. 2.102 |
| Thermal share | 14 % reservation | 134.7 uV | 135 uV | 2.4.1, eq. 2.106 |
| Thermal share | computed share at OSR 2560 | 147.1 uV | | 2.4.1, eq. 2.104 |
| Least C_in | OSR 2500, 448.15 K | 2.59 fF | 2.6 fF | 2.4.1, eq. 2.132 |
| Least C_in | OSR 2500, 398.15 K (125 C, the hottest locked corner) | 2.30 fF | | 2.4.1, eq. 2.132 |
| Least C_in | OSR 2560, 398.15 K and 448.15 K | 2.25 fF, 2.53 fF | | 2.4.1, eq. 2.132 |
| In-band kT/C noise of C_in = 100 fF | OSR 2560, 398.15 K and 448.15 K | 20.2 uV, 21.4 uV | | 2.4.1, eq. 2.129 |
| Least OTA DC gain | 16 bits | 6554 (76.3 dB) | 6554 (76.3 dB) | 2.4, eq. 2.71 |
| Settling time constant | 12 MHz, 16 bits | 3.757 ns | 3.75 ns | 2.4, eq. 2.76 |
| Integrator transit frequency | | 67.8 MHz | 67 MHz | 2.4, eq. 2.80 |
| OTA slew rate | 0.4 V step | 106.5 V/us | 106.5 V/us | 2.4, eq. 2.83 |
| Smallest integrator output step | one 16-bit LSB inside the range | 12.21 uV | 12.2 uV | 2.5, eq. 2.135 |
| Preamplifier gain | 1 mV at the comparator | 81.9 (38.3 dB) | 82 (38.3 dB) | 2.5, eq. 2.136 |

The thesis rounds the settling time to 11.1 time constants, so its tau reads 3.75 ns and its transit frequency 67 MHz. Tekal keeps ln(2^16) unrounded. The least C_in comes from the thermal share with the chosen ratios (C_ref = 2 C_in, C_int = 5 C_in, no load capacitance), in which the switch and OTA noise sampled at the input is 19 kT/C_in and the OTA noise at the output 4.55 kT/C_in (eq. 2.126, 2.127). The chosen C_in of 100 fF is about 40 times the bound, for matching, as in the thesis.

## The 14 % reservation

The thesis reserves 14 % of the budget for quantization noise (eq. 2.102) and gives the thermal noise the remaining 66 % of the 80 % share, 135 uV (eq. 2.105, 2.106). The ratio it computes is (20 uV / 166 uV)^2, which is 1.45 %, or 1.40 % without rounding at OSR 2500 and 1.31 % at OSR 2560. Tekal keeps the 14 % as the named parameter `quantization_reservation`, so it reproduces the 135 uV, and prints beside it the 147 uV that the computed share would allow. The specification's noise row keeps 135 uV.

## Tests

`tests/test_budget.py` recomputes each number of the table by a hand calculation written in the test, compares it with the command's JSON to 1e-9, and compares the hand calculation with the thesis's printed value to within the thesis's rounding (0.1 % to 1.5 %, and 3 % for the quantization noise that the thesis rounds to 20 uV). Each test prints the three numbers as it runs. The option checks have a case just past each limit, which must fail with no output file, and a case just inside, which must pass.
