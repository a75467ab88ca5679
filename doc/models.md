# Hand models

The hand models give the figures that every later simulation of the booster is held to. There are four of them, all under `pegpump.models`. The photovoltaic cell model describes the source that the booster must start from. The native diode table describes the pump's diodes at every locked corner, and the inverter table does the same for the devices of the clock chain. The Dickson model predicts the pump's output from the diode table. Each model is held to a second simulation in the tests, so that a change that moves a model away from ngspice fails CI.

## Photovoltaic cell

The cell is the published one of "A Micro Solar Energy Harvesting Circuit with MPPT Control" (section II.1), measured at 10 klux with VOC of 350 mV, ISC of 147 uA and VMPP of 266 mV. `pegpump.models.pv_cell` fits a single diode to it, I = Iph - I0 (exp(V / (n Vt)) - 1), with no series or shunt resistance and Vt taken at 27 C. Three figures fix the three unknowns: the current at 0 V, the zero of current at VOC, and the maximum of power at VMPP.

| Figure | Value |
|---|---|
| Iph | 147.000 uA |
| I0 | 3.7365e-08 A |
| n | 1.6347 |
| IMPP | 126.871 uA |
| PMPP | 33.748 uW |
| KMPP, VMPP / VOC | 0.7600, against the 0.75 that the paper states |
| current at 0.30 V | 101.970 uA |

The paper states 0.75, while its own VMPP and VOC give 266 / 350 = 0.76. The fit uses the two voltages, so its KMPP is 0.76.

`python -m pegpump.models.pv_cell --out build` writes the fitted subcircuit `pv_cell` (ports P and N), a short report and a plot of the I-V and P-V curves into `build/models/`. The subcircuit is committed as `views/models/pv_cell.spice` for benches that feed the booster from the cell. It is an ideal current source and diode, so it never belongs in a signed-off block. Add `--simulate` to run the second simulation too.

The second simulation is `benches/pv_cell.sp`, a DC sweep of the subcircuit in 0.1 mV steps. In the run of `python -m pegpump.models.pv_cell --out build --simulate`, its VOC, VMPP and PMPP differ from the model's by less than 1 part in 10^6, against the 1 mV and 1% that `tests/test_pv_cell.py` allows.

## Native diode table

`benches/native_diode.sp` sweeps a diode cell's anode from 0.6 V below to 1.2 V above its cathode in 2 mV steps, with the cathode from 0.1 V to 3 V and the body at 0 V. It also drives each terminal at 100 kHz to give its capacitance. `python -m pegpump.models.diode_table` runs it for `native_diode_05v0` and `native_diode_03v3` at every project corner, one ngspice run a corner, and reduces each sweep to a table. `make models` runs it as part of `make`.

The project corners are the nine locked corners of the specification and six skewed corners that take the kit's sf and fs sections. The skewed corners are the project's own. The sign-off configuration `signoff/booster.toml` defines them, and the locked specification does not name them. Their passives follow the locked extremes, whose low passives are the worse side for the pump's stage capacitors. Call `pegpump.corners.project()` for every project corner in the tables' order, or `pegpump.corners.locked()` for the locked ones alone. The inverter table and the rival-pump study stay at the locked corners.

| Corner | Process | Temperature | Passives |
|---|---|---|---|
| `sf_cold` | sf | -20 C | low |
| `sf` | sf | 27 C | low |
| `sf_hot` | sf | 80 C | low |
| `fs_cold` | fs | -20 C | low |
| `fs` | fs | 27 C | low |
| `fs_hot` | fs | 80 C | low |

Each table is a committed view, `views/characterisation/native_diode_05v0.csv` and `views/characterisation/native_diode_03v3.csv`. A row holds one corner at one cathode voltage, and the locked corners come first.

| Column | Meaning |
|---|---|
| `corner`, `cathode_v` | the corner and the cathode voltage, 0.1 V to 2 V in 0.1 V steps, then 2.25 V to 3 V |
| `anode_capacitance_f`, `cathode_capacitance_f` | each terminal's capacitance with both at the cathode voltage and the other terminal held |
| `current_a_at_0_v` | the anode current with no drop, which is the anode's junction leakage |
| `drop_v_at_I_a` | the forward drop at an anode current I, three currents a decade from 100 pA to 100 uA |
| `reverse_a_at_V_v` | the current from cathode to anode with the anode V below the cathode, from 5 mV to 0.6 V |

Every current includes the anode's junction leakage, so a reverse current can be negative when the anode sits high and hot. `diode_table.read` refuses a table with a missing column, a field that is not a number, a missing cathode voltage or drops that do not rise with current.

`tests/test_diode_table.py` applies one tabled point of `native_diode_05v0` at tt in a second ngspice deck. At a cathode of 0.6 V the table gives 86.74 mV at 1 uA and 432.3 nA at 0.3 V reverse, and the deck's operating point gives the same within 1%. The anode's 149 fF from the AC drive agrees with a fast transient ramp through zero drop within 10%.

## Inverter table

`benches/inverter_current.sp` measures the drain current of each device of the `inverter` cell, with its drawn junction areas, at |VGS| = |VDS| = VIN for VIN of 0.25 V, 0.27 V and 0.30 V. Each device runs with its body at its source and with 0.3 V of forward body bias, the nFET's body above its source and the pFET's below. For the nFET, the gate, drain and VDD sit at VIN, which leaves the pFET off with no voltage across it. For the pFET, the gate, drain and VSS sit at 0 V. The bench reads the current in the drain alone, so a forward-biased source junction adds nothing to it. `python -m pegpump.models.inverter_table --spice build/spice --out build/characterisation` runs it at the nine locked corners, one ngspice run a corner, and `make models` runs it as part of `make`.

The table is the committed view `views/characterisation/inverter.csv`, and a row holds one current.

| Column | Meaning |
|---|---|
| `corner` | the locked corner |
| `device` | `nfet` or `pfet` |
| `vin_v` | VIN, the magnitude of both VGS and VDS |
| `body_bias_v` | 0 for the body at the source, 0.3 for forward bias |
| `drain_current_a_per_um` | the drain current over the device's whole width, 20 um for the nFET and 1 um for the pFET |

`inverter_table.read` gives a table that you index by corner, device, VIN and bias, as in `table["tt", "nfet", 0.30, 0.3]`. An entry that the table lacks raises `KeyError` with the entry and the table's contents in its message. A table with a missing column, a field that is not a number, a current that is not positive or a corner without all twelve of its entries raises `ValueError`.

The currents at tt and ss_cold, in nA per um, are these.

| Corner | Device | Body | 0.25 V | 0.27 V | 0.30 V |
|---|---|---|---|---|---|
| tt | nFET | plain | 0.602 | 1.059 | 2.455 |
| tt | nFET | biased | 4.334 | 7.270 | 15.62 |
| tt | pFET | plain | 142.4 | 202.0 | 329.8 |
| tt | pFET | biased | 408.4 | 541.8 | 799.7 |
| ss_cold | nFET | plain | 0.0256 | 0.0505 | 0.139 |
| ss_cold | nFET | biased | 0.307 | 0.577 | 1.473 |
| ss_cold | pFET | plain | 1.193 | 2.177 | 5.105 |
| ss_cold | pFET | biased | 8.995 | 14.68 | 29.26 |

`tests/test_inverter_table.py` applies the biased point at 0.27 V at tt to one bare finger of each device, 5 um of nFET and 1 um of pFET without junction areas. Its operating point agrees with the table within 0.1%, against the 1% that the test allows.

The booster architecture (section Device choices and the evidence for them) gives plain currents at 0.30 V from single 10 um devices without junction areas. These are 2.7 nA/um for the nFET and 180 nA/um for the pFET at tt, and 0.15 nA/um and 2.0 nA/um at ss and -20 C. The inverter's nFET carries 7% to 9% less than that, and its pFET 1.8 times as much at tt and 2.6 times as much at ss_cold. The test reruns bare 10 um devices beside the table, and they give the architecture's figures within 2% against the 3% that the test allows, so the difference comes from the narrower fingers and not from the junction areas. Use this table rather than the architecture's figures for the inverter.

## Dickson pump

`pegpump.models.dickson.Pump` gives VOUT of an N-stage Dickson pump with ideal two-phase clocks. You give it the stage count, the stage capacitance, the clock frequency and swing, VIN, one corner of a diode table and, if you wish, the parasitic ratio C / (C + Cpar). Without a ratio the model takes each node's parasitic capacitance from the diode table, as the anode capacitance of one diode and the cathode capacitance of the next at the node's own voltage.

| Call | Gives |
|---|---|
| `solve(load)` | the operating point into a load in ohms, with VOUT, IOUT, each diode's end drop and reverse current, and each node's levels |
| `open_circuit()` | VOUT with no load |
| `output_resistance(load)` | (open-circuit VOUT - VOUT) / IOUT at that load |

The model follows one period of the steady state. Each node steps by its share of the clock swing when its clock rises. While high, it loses the charge its forward diode passes on and the charge that leaks back through the diode below it. Each diode conducts for 48% of the period, the time that the bench's clocks leave each phase high, and its voltage falls along its own current curve at its own cathode voltage until that time runs out. The drop it ends on is the stage's loss. The neighbouring diodes' reverse leakage squeezes the same two nodes during that time, so an early diode can end with its cathode above its anode. The load current is VOUT over the load, so the model solves VOUT and IOUT together. Damped passes bring the state near its solution and Newton steps finish it, and a state that does not settle within a fixed count of passes raises `ValueError`.

For diodes that conduct like a resistor forwards and not at all backwards, the model reduces to a closed form. `tests/test_dickson.py` holds it to that form within 1 mV into 2 MOhm and 500 kOhm, and to its output resistance within 1%.

### Against ngspice at tt

The second simulation runs the `dickson_pump` cell's netlist in `benches/pump_ideal_clocks.sp`, a bench-only deck with ideal 0.3 V clocks at 500 kHz (edges of 2% of the period, each phase high for 48%), 2 MOhm and 1 nF, from the model's own preset. It runs 1500 cycles and averages the last 20. `tests/test_dickson.py::test_second_simulation` makes these figures.

| Pump | VOUT |
|---|---|
| model, eight stages | 1.1158 V |
| ngspice, eight stages | 1.1058 V |
| model, seven stages | 1.0662 V |
| model, clock halved to 250 kHz | 0.8498 V |

The model lies within `dickson.AGREEMENT`, 25 mV, of ngspice. That tolerance is half of the 50 mV that one stage moves VOUT here, so a pump with a stage missing or its clock halved lies outside it, and the test checks both.

### At every corner

The rival-pump study (`make study`, described in the rival-pump study report) sets the model beside ngspice for the signed-off pump at the nine locked corners, at 500 kHz and at 1.7 MHz, each run as above. The figures below are from that run.

| Corner | 500 kHz, ngspice | 500 kHz, model | 1.7 MHz, ngspice | 1.7 MHz, model |
|---|---|---|---|---|
| tt | 1.106 V | 1.116 V | 1.300 V | 1.309 V |
| tt_cold | 0.916 V | 0.919 V | 1.041 V | 1.050 V |
| tt_hot | 0.455 V | 0.626 V | 1.471 V | 1.510 V |
| ss_cold | 0.803 V | 0.806 V | 0.922 V | 0.931 V |
| ss | 1.008 V | 1.013 V | 1.183 V | 1.192 V |
| ss_hot | 0.742 V | 0.945 V | 1.418 V | 1.438 V |
| ff_cold | 0.971 V | 0.975 V | 1.143 V | 1.153 V |
| ff | 1.031 V | 1.088 V | 1.382 V | 1.396 V |
| ff_hot | 0.345 V | 0.386 V | 1.034 V | 1.316 V |

The model lies within 25 mV of ngspice at 12 of the 18 points. It misses at tt_hot, ss_hot, ff and ff_hot at 500 kHz and at tt_hot and ff_hot at 1.7 MHz, where it is 39 mV to 282 mV high.

### Where the model is weak

The model is optimistic wherever the diodes' reverse leakage is a large share of the load current, which is at 80 C and at the slower clock. It takes each diode's reverse current at the end of its phase, where the reverse bias is smallest. Use the model there to preset a bench, not to judge a figure. Outside the table's cathode voltages, 0.1 V to 3 V, the model takes the nearest row.

The model does not settle for the rival pump of `nfet_03v3_nvt` diodes at some corners, because that diode conducts nearly as well backwards as forwards. `tests/test_dickson.py` lists those corners as known misses, and the rival-pump study starts those runs at VIN instead.
