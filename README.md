# pegpump

pegpump is a Python library of SKY130 layout primitives and the low-voltage booster built from them. The booster lets a sensor node wake from a miniature photovoltaic cell that gives well under 0.5 V, with no battery. Each cell is one Python object, and its generator writes the cell's SPICE, GDS and LEF views from that object with `klayout.db`, so the views can't drift apart.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `native_diode_05v0` | diode-connected `nfet_05v0_nvt`, eight fingers of 25 um at 0.9 um, in its own p+ tap ring | ANODE, CATHODE, VSS |
| `native_diode_03v3` | the same with `nfet_03v3_nvt` at 0.5 um, for the rival pump | ANODE, CATHODE, VSS |
| `mim_array` | eight unit `cap_mim_m3_1` of 24.85 um on one met3 bottom plate, top plates joined on met4 | TOP, BOTTOM |
| `tap_ring` | a closed p+ tap ring with contacts, local interconnect and met1 | VSS |
| `tap_ring_n` | the n+ kind of the same ring, in an n-well ring of its own | VDD |
| `dnw_ring` | a deep n-well with its n-well ring, an n+ tap ring on the n-well and a p+ ring that taps the isolated p-well inside | DNW, PWELL |
| `inverter` | `nfet_01v8_lvt` of four fingers of 5 um and `pfet_01v8_lvt` of 1 um, both at 0.35 um, with each body on a port of its own | IN, OUT, VDD, VSS, PWELL, NWELL |
| `inverter_large` | the same generator with nine nFET fingers of 8 um and three pFET fingers of 1.2 um at 0.5 um | IN, OUT, VDD, VSS, PWELL, NWELL |
| `inverter_isolated` | `inverter` in the isolated p-well of a `dnw_ring`, its n-well joined to the deep n-well | IN, OUT, VDD, VSS, PWELL, DNW |
| `nor` | a two-input NOR of `nfet_01v8_lvt` with two fingers of 5 um for each input and one series stack of `pfet_01v8_lvt` of 1 um, all at 0.35 um, with each body on a port of its own | A, B, OUT, VDD, VSS, PWELL, NWELL |
| `body_bias` | `res_xhigh_po` of 0.35 um in 25 segments of 20 um, from a supply to a p-well, over substrate tied by a p+ ring | SUPPLY, PWELL, VSS |
| `chain_bias` | the same resistor in 6 segments, the feed of the clock chain's p-wells | SUPPLY, PWELL, VSS |
| `dickson_pump` | nine `native_diode_05v0` and eight `mim_array` stages of 10 pF, inside a closed guard ring | IN, CLK1, CLK2, OUT, VSS |
| `ring_oscillator` | three `ring_inverter` in a line, each of one nFET finger of 8 um and two pFET fingers of 1 um at 0.35 um, in one isolated p-well inside a p+ substrate ring; its loop closes through `nonoverlap` | IN, OUT, VDD, VSS, PWELL |
| `nonoverlap` | three `nonoverlap_inverter`, each the size of `ring_inverter`, and two cross-coupled `nonoverlap_nor` of one nFET finger of 8 um for each input and eight series pFET stacks of 1 um, in the same kind of well | IN, PHASE1, PHASE2, VDD, VSS, PWELL |
| `clock_buffer` | eight inverter stages, each twice the last, from 8 um to 1,024 um of nFET with a quarter of that in pFET, in the same kind of well | IN, OUT, VDD, VSS, PWELL |
| `clock_drive` | `chain_bias`, `ring_oscillator`, `nonoverlap` and one `clock_buffer` for each phase, in three rows with spines of VIN, VSS and PWELL on the left | CLK1, CLK2, VIN, VSS |
| `booster` | `clock_drive` above `dickson_pump`, laid out whole in 228.4 um by 374.6 um | VIN, VOUT, VSS |

Every port is labelled on metal in the cell's top level. Every transistor's SPICE line carries its junction areas and perimeters (ad, as, pd, ps) from the drawn geometry. The MIM array reports its modelled capacitance with `capacitance("tt")` and `capacitance("low")`. `doc/primitives.md` describes the inverter, the NOR, the rings and the body-bias resistor, and `doc/clock_chain.md` the clock chain's cells, whose sizes are provisional.

## Using the library

A cell's lengths carry units, and a bare number, a wrong dimension, a value off the 5 nm grid or a size outside the kit's range for that device raises a `ValueError` that names the field.

```python
import klayout.db as db
from pegpump.cells import NativeDiode
from pegpump.units import um

diode = NativeDiode(name="my_diode", width=20 * um, length=0.9 * um, fingers=4)
print(diode.spice())
library = db.Layout()
diode.layout(library)
library.write("my_diode.gds")
```

The kit's facts, its layers, rules, device ranges and model file, live in `pegpump/tech/sky130.py`.

## Hand models

Five models under `pegpump.models` give the figures that every later simulation is held to. Each is held to a second simulation in the tests, and `doc/models.md` describes them with their results.

| Model | Gives | Committed view |
|---|---|---|
| `pv_cell` | the single-diode fit of the published photovoltaic cell, its maximum-power point and KMPP | `views/models/pv_cell.spice`, the fitted cell for benches |
| `diode_table` | each native diode's forward drop, reverse current and terminal capacitance against cathode voltage at the fifteen project corners | `views/characterisation/*.csv` |
| `inverter_table` | the inverter's nFET and pFET drain current per um at VIN of 0.25 V to 0.30 V, with the body plain and forward-biased, at the fifteen project corners | `views/characterisation/inverter.csv` |
| `dickson` | VOUT of a pump against stages, stage capacitance, the clocks' frequency, swing, edge time and dead time, parasitic ratio, diode table and load, with its open-circuit voltage and output resistance | none |
| `ring_model` | the clock's frequency from the ring oscillator closed through the non-overlap generator, at a corner of the inverter table, a VIN and a p-well voltage, with one fitted constant K of 1.205 | none |

```python
from pegpump import catalogue
from pegpump.models import diode_table, dickson

table = diode_table.read("views/characterisation/native_diode_05v0.csv")
pump = dickson.Pump(stages=8, capacitance=10e-12, frequency=500e3, swing=0.3, vin=0.3, diode=table["tt"])
print(pump.solve(2e6).vout, pump.open_circuit())
```

The fitted cell's subcircuit is a bench element. Never place it in a signed-off block.

## Benches

Two benches measure the extracted booster at VIN 0.30 V into 2 MOhm and 1 nF. Each is a plain ngspice deck that signoff runs at every corner of a configuration, and a post script under `pegpump.models` reads its waveforms and prints its figures. Each deck first runs 40 us at a 10 ns step to find the clock period, and then takes a step limit of a hundredth of that period.

| Bench | Deck | Starts from | Ends | Prints |
|---|---|---|---|---|
| `steady` | `benches/steady.sp` | VOUT and the pump nodes preset on a line from VIN to 1.0 V | when the extrapolated VOUT settles, or after 40 windows of 20 clock periods | `vout_2meg`, `pass_2meg`, `f_clk_hz`, `swing_pct`, `droop_mv`, `dead_pct`, `edge_pct`, `iin_ua`, `eff_2meg_pct`, `cpu_s` |
| `startup` | `benches/startup.sp` | rest, with VIN stepped to 0.30 V at 1 us and no kick | 20 clock periods after VOUT passes 1.0 V, or at 2 ms | `t_1v_ms`, `iin_peak_ua`, `vout_end_v`, `cpu_s` |

The steady bench extrapolates VOUT from the means of three windows, each of 20 clock periods and ten windows apart, and it ends once that extrapolation moves less than 1 mV from one window to the next. The figure `iin_peak_ua` is the largest mean VIN current over any 20 clock periods up to the 1.0 V crossing. The clock chain guide, section Benches on the extracted booster, gives their figures at every corner and the checks of their step, settling rule and netlist.

The benches simulate the project's own extraction of the booster. `make merged` runs `signoff extract` for Magic's netlist with capacitance alone, and `python -m pegpump.merge` writes it again with each group of parallel fingers as one transistor. A group shares device, size, gate, body and its two channel nets in either order, and the merged line keeps one finger's w and l with `m` and `mult` equal to the fingers. Every capacitor, resistor and other line stays as it is. The booster's `extracted` key in `signoff/benches.toml` names the result.

The locked corners are signed off in `signoff/booster.toml`. The kit's sf and fs corners at -20, 27 and 80 C are the project's own, and `signoff/skewed.toml` holds them with the steady rows `vout_2meg_skewed` and `iin_steady_skewed` under the same limits. They need a configuration of their own, because signoff judges every row at each corner of its configuration, and the start-up row at the skewed corners runs outside CI (`make startup-skewed`).

The locked yield row judges 40 mismatch samples of `steady` at tt in CI, and at a yield of 0.84 a draw of 40 still reaches the row's 36 passes about one time in five. `make mc200` therefore runs 200 samples outside CI under `signoff/mc200.toml`, whose configuration `booster-mc200` holds the row `vout_2meg_yield_200` at the same 0.9. `python -m pegpump.models.yield_figures` then prints the yield with its 95% Wilson interval, the samples that never settled or gave no clock, and the least clock swing.

## Building and signing off

You need these system tools on your PATH. The two commands below do the rest of the set-up.

| Tool | Used for |
|---|---|
| `make`, `patch` and `git` | the Makefile, and the planted faults that sign-off applies to a copy of the project |
| `python3` 3.11 or later, with its `venv` module | the project's virtual environment |
| `ngspice` | the models' benches and every simulation in sign-off |
| `signoff` | judging every view against the specification |
| `magic`, `netgen` and `klayout` | the DRC, LVS and extraction that `signoff` runs |

The SKY130 kit must lie under `$PDK_ROOT` with `$PDK` set to `sky130A`. `signoff` is the project's sign-off, and only a run whose last line is `SIGNOFF PASS` is signed off. While parts of the plan are still being built, a run ends in `SIGNOFF OPEN`, and `signoff/pending` lists what is open.

| Command | Does |
|---|---|
| `make` | builds every cell's views and the models' views into `build/`, extracts and merges the booster, and runs `signoff run signoff/booster.toml` and `signoff run signoff/skewed.toml` |
| `make test` | runs the unit tests, then does all that `make` does |

Both commands first create the virtual environment `.venv` when it is missing or older than `pyproject.toml`, and install the package into it with its test extra. That first run fetches the Python dependencies from PyPI. Every target runs the package from `.venv`, so you don't need to activate it.

CI installs from Debian's packages any of these tools that Debian packages and the machine lacks, runs `make test`, then prints `signoff/pending`. It fails on SIGNOFF FAIL. These targets do one part of the work.

| Target | Does |
|---|---|
| `make views` | builds the cells' SPICE, GDS and LEF views (`python -m pegpump --out build`) |
| `make merged` | extracts the booster with `signoff extract` and writes `build/merged/booster.spice` with its parallel fingers merged |
| `make fault-views` | the views and the merged booster for a planted fault, leaving no merged netlist where the booster no longer extracts |
| `make models` | fits the photovoltaic cell and runs the native diode bench and the inverter bench at every project corner, into `build/models/` and `build/characterisation/` |
| `make leakage` | runs the isolated inverter's p-well leakage at ff and 80 C, sizes its feed resistor and writes `build/leakage/body_leakage.md` |
| `make check-views` | reads every cell's GDS, LEF and SPICE views back and compares their ports, pin layers and size |
| `make check-rings` | checks that each ring cell's ports lie on closed, contacted tap rings of the right kind and are not shorted |
| `make check-nitride` | checks the nitride cut around every poly contact and its space to gates, three kit rules that sign-off's DRC does not see |
| `make check-guard` | checks the pump's guard ring on the built GDS |
| `make study` | simulates the rival pump against the signed-off one with ideal clocks, outside CI, and writes `build/study/rival_pumps/rival_pumps.md` |
| `make dickson-points` | sets the Dickson model beside ngspice runs of the pump at every point of its table, outside CI, and writes `build/study/dickson_points/dickson_points.md` |
| `make clock-floor` | finds the lowest clock that meets VOUT and start-up at every project corner, outside CI, and writes `build/study/clock_floor/clock_floor.md` |
| `make clock-chain` | runs the clock chain with the pump on the schematic at every project corner with `signoff sim`, outside CI, and writes `build/study/clock_chain/clock_chain.md` |
| `make ring-model` | sets the ring model beside ngspice runs of the ring and the non-overlap generator at every project corner, outside CI, and writes `build/study/ring_model/ring_model.md` |
| `make routes` | runs the hand checks of the clock drive's routes A and B, outside CI, and writes `build/study/routes/routes.md` |
| `make clock-drive` | runs the three boosted clock attempts of route C on the schematic at five locked corners with `signoff sim`, outside CI, and writes `build/study/clock_drive/clock_drive.md` |
| `make clock-floor-targets` | finds the lowest clock at every project corner at the third clock drive's target shape, outside CI, and writes `build/study/clock_floor_targets/clock_floor.md` |
| `make native-clock` | studies the third clock drive on native devices with the pump on the schematic at every project corner, outside CI, and writes `build/study/native_clock/native_clock.md` |
| `make netlist-check` | sets Magic's netlist beside the merged one over the first 100 us of `startup` at tt and ff_hot, outside CI, and writes `build/study/bench_checks/netlists/netlists.md` |
| `make step-check` | runs each bench at its step and at half of it at tt and ff_hot, outside CI, and writes `build/study/bench_checks/steps/steps.md` |
| `make settling-check` | runs `steady` at tt from presets 50 mV either side of 1.0 V, outside CI, and writes `build/study/bench_checks/settling/settling.md` |
| `make parasitics` | runs a short `steady` at tt on the netlist with wire resistance beside the signed-off one, outside CI, and writes `build/study/bench_checks/parasitics/parasitics.md` |
| `make startup-skewed` | runs `startup` at the six skewed corners, outside CI, and writes `build/study/bench_checks/skewed/skewed.md` |
| `make mc200` | runs `steady` on 200 mismatch samples at tt with `signoff run signoff/mc200.toml`, outside CI, and prints the yield of VOUT at 1.0 V with its 95% interval |

The generated views are committed under `views/`, and sign-off fails when they differ from the ones just built. After a change to a generator, copy `build/spice/*.spice` to `views/spice/`, `build/lef/*.lef` to `views/lef/`, `build/models/*.spice` to `views/models/` and `build/characterisation/*.csv` to `views/characterisation/`.

## Documents

`doc/design_review.rst` tracks each finding of the design review of the booster plan and the test or run that covers it. `doc/models.md` describes the hand models and their agreement with ngspice, `doc/rival_pumps.md` reports the rival-pump study, `doc/clock_drive.md` reports the boosted clock attempts, and `doc/native_clock.md` reports the third clock drive on native devices.
