# Tekal

Tekal sizes, lays out and signs off switched-capacitor delta-sigma blocks on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd). Its first block is a fully differential first-order modulator, built after the worked design in the thesis "Concept and design of a high-voltage delta-sigma ADC in a 0.35 um BCD process for automotive applications". This release holds the transmission-gate switches (`tgate`, `tgate_ref` and `tgate_cm`), the capacitor unit (`capunit`), the integrator's capacitor array (`caparray`), the folded-cascode OTA (`ota`) and its common-mode feedback (`cmfb`), drawn and signed off, the integrator (`integrator`), drawn from these parts inside its guard ring, and the comparator (`preamp`, `latch` and `comparator`), drawn, with its offset, delay and kickback bench.

## Getting started

Two commands cover the project. Each creates `.venv` and installs the package on first use.

```
make signoff    # build every schematic, bench and layout, then run signoff on every configuration
make test       # run the tests, in one worker a core (pytest-xdist)
```

The user guide is `doc/guide.md` with `doc/budget.md` for the noise budget, the datasheet is `doc/datasheet.md`, and `doc/design_review.rst` tracks the findings of the plan's review.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows at every corner |
| ngspice 45 | benches, run by `signoff` and by the tests |
| Magic 8.3 | device generators and GDS, from the Tcl that `tekal layout` writes |
| netgen, KLayout | LVS and DRC inside `signoff` |
| Python 3.11 | the `tekal` package (numpy, scipy, jinja2, spicelib, pytest with pytest-xdist) |

The kit must be in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). `.ci/run` installs the Debian packages it needs and runs both commands.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names every row, cell, bench and fault that is not built or not met yet. CI prints that list and `tests/misses.md`.

## Commands

| Command | Writes |
|---|---|
| `tekal budget` | the noise budget, references, least C_in and sizing targets (stdout, `--json PATH`) |
| `tekal size switch` | `design/tgate.toml`, the switch sizes and predicted peak on-resistance |
| `tekal size capunit` | `design/capunit.toml`, the 50 fF unit |
| `tekal size ota` | `design/ota.toml` and `design/cmfb.toml`, the OTA and CMFB sizes and predicted figures |
| `tekal size preamp` | `design/preamp.toml`, the preamplifier's sizes with its predicted gain, settling and offset |
| `tekal size latch` | `design/latch.toml`, the latch's sizes and the delay of one ngspice run at ss, 2.7 V, 125 C |
| `make gmid` | `design/gmid/*.csv`, the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos |
| `tekal netlist CELL...` (`make netlists`) | `cells/CELL.spice` from `cells/CELL.spice.j2` and the sizes |
| `tekal bench NAME...` (`make benches`) | `build/benches/NAME.sp` from `benches/NAME.sp.j2` |
| `tekal layout CELL [--no-tap]` (`make gds`) | `build/layout/CELL.tcl`, which Magic turns into `build/gds/CELL.gds`; `--no-tap` writes `CELL_notap.tcl`, the switch cells, OTA or CMFB without their own substrate taps |
| `tekal run <bench> --corner ss:2.7:125 [--seed N] [--short] [--extracted CELL,...]` | the bench's figures at a locked corner or at PROCESS:VDD:TEMP (stdout), with the run in `build/runs/`; a seed takes the kit's mismatch at a tt corner, `--short` runs the form that signoff runs, and `--extracted` takes those cells from `build/extracted/` |
| `make characterise` | the switch bench and the loopgain, settle and noise benches on the schematic, and the ratio and linearity benches on the extracted integrator, at every locked corner with `signoff sim`, into `build/characterise/` |
| `make parts` | the settle, loopgain and noise benches at every locked corner on the integrator's schematic with its drawn parts extracted, and the settle bench's comparator extracted, into `build/characterise-parts/` |
| `make pictures` | `doc/images/CELL.png`, the layouts drawn by KLayout's Python module |
| `python -m tekal.pexcaps NETLIST OUTP:OUTN...` | the wiring capacitance of each net of a pair in an extracted netlist, their asymmetry in percent and the pairs beyond the 5 % goal (stdout) |
| `python -m tekal.segments RUNFOLDER --out FOLDER [--view schematic]` | the times from the latch clock at which OP and ON part, the winning inverter switches and D and DB settle, from a rerun of a comparator bench's run folder (stdout) |
