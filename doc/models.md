# Hand models

The hand models give the figures that every later simulation of the booster is held to. There are five of them, all under `pegpump.models`. The photovoltaic cell model describes the source that the booster must start from. The native diode table describes the pump's diodes at every project corner, and the inverter table does the same for the devices of the clock chain. The Dickson model predicts the pump's output from the diode table, and the ring model predicts the clock's frequency from the inverter table. Each model is held to a second simulation in the tests, so that a change that moves a model away from ngspice fails CI.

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

The project corners are the nine locked corners of the specification and six skewed corners that take the kit's sf and fs sections. The skewed corners are the project's own. The sign-off configuration `signoff/booster.toml` defines them, and the locked specification does not name them. Their passives follow the locked extremes, whose low passives are the worse side for the pump's stage capacitors. Call `pegpump.corners.project()` for every project corner in the tables' order, or `pegpump.corners.locked()` for the locked ones alone. The rival-pump study stays at the locked corners.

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

`benches/inverter_current.sp` measures the drain current of each device of the `inverter` cell, with its drawn junction areas, at |VGS| = |VDS| = VIN for VIN of 0.25 V, 0.27 V and 0.30 V. Each device runs with its body at its source and with 0.3 V of forward body bias, the nFET's body above its source and the pFET's below. For the nFET, the gate, drain and VDD sit at VIN, which leaves the pFET off with no voltage across it. For the pFET, the gate, drain and VSS sit at 0 V. The bench reads the current in the drain alone, so a forward-biased source junction adds nothing to it. `python -m pegpump.models.inverter_table --spice build/spice --out build/characterisation` runs it at every project corner, one ngspice run a corner, and `make models` runs it as part of `make`.

The table is the committed view `views/characterisation/inverter.csv`, and a row holds one current. Like the native diode table, it holds every project corner in the order of `pegpump.corners.project()`, the locked corners first.

| Column | Meaning |
|---|---|
| `corner` | the project corner |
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

The currents at the six skewed corners, in nA per um, are these.

| Corner | Device | Body | 0.25 V | 0.27 V | 0.30 V |
|---|---|---|---|---|---|
| sf_cold | nFET | plain | 0.235 | 0.460 | 1.249 |
| sf_cold | nFET | biased | 2.369 | 4.380 | 10.84 |
| sf_cold | pFET | plain | 0.196 | 0.379 | 0.986 |
| sf_cold | pFET | biased | 1.996 | 3.511 | 7.852 |
| sf | nFET | plain | 1.789 | 3.127 | 7.152 |
| sf | nFET | biased | 11.65 | 19.31 | 40.66 |
| sf | pFET | plain | 4.582 | 7.590 | 15.60 |
| sf | pFET | biased | 24.53 | 37.46 | 68.35 |
| sf_hot | nFET | plain | 9.074 | 14.43 | 28.62 |
| sf_hot | nFET | biased | 41.36 | 62.89 | 116.7 |
| sf_hot | pFET | plain | 47.30 | 69.19 | 118.9 |
| sf_hot | pFET | biased | 160.4 | 221.3 | 348.3 |
| fs_cold | nFET | plain | 0.0171 | 0.0337 | 0.0928 |
| fs_cold | nFET | biased | 0.213 | 0.400 | 1.023 |
| fs_cold | pFET | plain | 489.8 | 655.9 | 975.6 |
| fs_cold | pFET | biased | 1058 | 1320 | 1784 |
| fs | nFET | plain | 0.200 | 0.353 | 0.826 |
| fs | nFET | biased | 1.581 | 2.673 | 5.831 |
| fs | pFET | plain | 1278 | 1564 | 2067 |
| fs | pFET | biased | 2079 | 2448 | 3071 |
| fs_hot | nFET | plain | 1.449 | 2.337 | 4.760 |
| fs_hot | nFET | biased | 7.869 | 12.19 | 23.28 |
| fs_hot | pFET | plain | 2420 | 2820 | 3490 |
| fs_hot | pFET | biased | 3310 | 3782 | 4556 |

In this kit, sf gives a fast nFET with a slow pFET and fs the reverse, against the usual reading with the nFET first. At sf the nFET carries more than at tt and the pFET far less, because the kit's `parameters_fet_sf.spice` lowers the nFET's threshold and raises the pFET's in magnitude. A slow nFET with a fast pFET is therefore found at the fs corners. In the cold, the pFET at sf_cold and the nFET at fs_cold carry less than the same device at ss_cold, so ss_cold is not the weakest corner for either device.

`tests/test_inverter_table.py` applies the biased point at 0.27 V at tt to one bare finger of each device, 5 um of nFET and 1 um of pFET without junction areas. Its operating point agrees with the table within 0.1%, against the 1% that the test allows.

The booster architecture (section Device choices and the evidence for them) gives plain currents at 0.30 V from single 10 um devices without junction areas. These are 2.7 nA/um for the nFET and 180 nA/um for the pFET at tt, and 0.15 nA/um and 2.0 nA/um at ss and -20 C. The inverter's nFET carries 7% to 9% less than that, and its pFET 1.8 times as much at tt and 2.6 times as much at ss_cold. The test reruns bare 10 um devices beside the table, and they give the architecture's figures within 2% against the 3% that the test allows, so the difference comes from the narrower fingers and not from the junction areas. Use this table rather than the architecture's figures for the inverter.

## Dickson pump

`pegpump.models.dickson.Pump` gives VOUT of an N-stage Dickson pump driven by two-phase clocks. You give it the stage count, the stage capacitance, VIN, one corner of a diode table and the clocks: their frequency, their swing, the edge time from 0 to full swing and the dead time between one phase's falling and the other's rising mid-swing crossing. The edge and dead time default to 2% of the period each, the clocks of the ideal-clock bench. You may also give the parasitic ratio C / (C + Cpar). Without it the model takes each node's parasitic capacitance from the diode table, as the anode capacitance of one diode and the cathode capacitance of the next at the node's own voltage.

| Call | Gives |
|---|---|
| `solve(load)` | the operating point into a load in ohms, or with the output open for `math.inf`, with VOUT, IOUT, each diode's end drop and mean reverse current, and each node's levels |
| `open_circuit()` | VOUT with no load |
| `output_resistance(load)` | (open-circuit VOUT - VOUT) / IOUT at that load |
| `conduction_time()` | the time each diode conducts forwards in a period |

### How the model works

The model follows one period of the steady state. Each node steps by its share of the clock swing when its clock rises. A diode conducts forwards from the middle of its anode clock's rising edge to the start of its falling edge, which is half the period less the dead time and half an edge. During that time its voltage falls along its own current curve at its own cathode voltage, and the drop it ends on is the stage's loss. The neighbouring diodes' reverse leakage squeezes the same two nodes, so a diode can end its forward time with its cathode above its anode.

Each diode leaks backwards for the rest of the period, which is its neighbours' forward time and both changeovers. Its reverse bias is largest at the start of that time and shrinks as the neighbouring diodes' drops fall, so the model follows both of its nodes along those drops and averages the tabled reverse current over the path. The load current is VOUT over the load, so the model solves VOUT and IOUT together. Damped passes bring the state near its solution and Newton steps finish it. A state that does not settle within a fixed count of passes raises `ValueError`.

An earlier form of the model took each diode's reverse current at the end of the phase, where the reverse bias is smallest, and for 48% of the period. It read up to 282 mV high at 80 C. An ngspice run of the pump at ff_hot and 1.7 MHz with a current probe in each diode, a run that the project does not keep, showed why. Each diode there is reverse-biased for 53% to 91% of the period, and its reverse current is already some microamperes 40 mV into reverse bias, far above the load's 0.5 uA.

For diodes that conduct like a resistor forwards and ten million times less backwards, the model reduces to a closed form. `tests/test_dickson.py` holds it to that form within 1 mV into 2 MOhm, 500 kOhm and an open output, and to its output resistance within 1%.

### Against ngspice

`make dickson-points` runs `python -m pegpump.studies.dickson_points`, which sets the model beside ngspice runs of the `dickson_pump` cell's netlist. Each run uses `benches/pump_ideal_clocks.sp`, a bench-only deck with ideal trapezoid clocks and 1 nF at the output, preset from the model's operating point. It runs five output time constants, at least 1,500 cycles, and must move less than 0.2 mV between its last two windows of 20 cycles. Each settled run with a load also gives its charge balance, the mean VIN current over the last window against VOUT over the load plus the output capacitor's drift, which is 1.0 when the step loses no charge. The clock chain guide, section Step limit, gives the balance and a halved step at the clock floors of tt and ff_hot. The points are these.

- The nine locked corners at 500 kHz and 1.7 MHz into 2 MOhm.
- tt at 500 kHz into 100 kOhm, 500 kOhm and an open output, and at 250 kHz into 2 MOhm.
- The ends of the booster's expected clock range, ss_cold at 200 kHz and ff_hot at 5 MHz.
- tt at 500 kHz with the booster's clock shape, edges of 15% of the period and a swing of 95% of VIN, and with each of the two alone.

Each point has its own tolerance, half the smaller distance from the model's VOUT to the model's own VOUT with one stage fewer and with the clock halved. A simulation lying on either faulty figure then falls outside it. `dickson.tolerance` and `dickson.agrees` make this rule. Where the model misses by more than either faulty figure lies from ngspice, no tolerance could pass the clean pump and fail both faults, and the table says so.

The figures below are from one run of `make dickson-points`.

| Corner | Clock | Load | Clock shape | ngspice | Model | Seven stages | Half clock | Error | Tolerance | Agrees |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 500 kHz | 2 MOhm | ideal | 1.106 V | 1.098 V | 1.047 V | 0.799 V | -7 mV | 26 mV | yes |
| tt_cold | 500 kHz | 2 MOhm | ideal | 0.916 V | 0.916 V | 0.880 V | 0.747 V | -0 mV | 18 mV | yes |
| tt_hot | 500 kHz | 2 MOhm | ideal | 0.455 V | 0.478 V | 0.450 V | 0.355 V | +23 mV | 14 mV | no, none can |
| ss_cold | 500 kHz | 2 MOhm | ideal | 0.803 V | 0.804 V | 0.775 V | 0.650 V | +1 mV | 15 mV | yes |
| ss | 500 kHz | 2 MOhm | ideal | 1.008 V | 1.004 V | 0.963 V | 0.772 V | -4 mV | 20 mV | yes |
| ss_hot | 500 kHz | 2 MOhm | ideal | 0.742 V | 0.767 V | 0.697 V | 0.393 V | +25 mV | 35 mV | yes |
| ff_cold | 500 kHz | 2 MOhm | ideal | 0.971 V | 0.970 V | 0.932 V | 0.762 V | -1 mV | 19 mV | yes |
| ff | 500 kHz | 2 MOhm | ideal | 1.031 V | 1.018 V | 0.957 V | 0.504 V | -13 mV | 31 mV | yes |
| ff_hot | 500 kHz | 2 MOhm | ideal | 0.345 V | 0.360 V | 0.352 V | 0.316 V | +15 mV | 4 mV | no, none can |
| tt | 1.7 MHz | 2 MOhm | ideal | 1.300 V | 1.302 V | 1.232 V | 1.223 V | +3 mV | 35 mV | yes |
| tt_cold | 1.7 MHz | 2 MOhm | ideal | 1.041 V | 1.048 V | 0.995 V | 0.996 V | +6 mV | 26 mV | yes |
| tt_hot | 1.7 MHz | 2 MOhm | ideal | 1.471 V | 1.454 V | 1.348 V | 0.982 V | -17 mV | 53 mV | yes |
| ss_cold | 1.7 MHz | 2 MOhm | ideal | 0.922 V | 0.929 V | 0.884 V | 0.880 V | +7 mV | 22 mV | yes |
| ss | 1.7 MHz | 2 MOhm | ideal | 1.183 V | 1.187 V | 1.127 V | 1.114 V | +4 mV | 30 mV | yes |
| ss_hot | 1.7 MHz | 2 MOhm | ideal | 1.418 V | 1.412 V | 1.325 V | 1.200 V | -6 mV | 43 mV | yes |
| ff_cold | 1.7 MHz | 2 MOhm | ideal | 1.143 V | 1.149 V | 1.091 V | 1.076 V | +7 mV | 29 mV | yes |
| ff | 1.7 MHz | 2 MOhm | ideal | 1.382 V | 1.382 V | 1.303 V | 1.252 V | -0 mV | 40 mV | yes |
| ff_hot | 1.7 MHz | 2 MOhm | ideal | 1.034 V | 1.050 V | 0.910 V | 0.429 V | +16 mV | 70 mV | yes |
| tt | 500 kHz | 0.1 MOhm | ideal | 0.164 V | 0.157 V | 0.158 V | 0.082 V | -7 mV | 1 mV | no, none can |
| tt | 500 kHz | 0.5 MOhm | ideal | 0.543 V | 0.537 V | 0.526 V | 0.318 V | -6 mV | 6 mV | no |
| tt | 500 kHz | open | ideal | 2.157 V | 2.157 V | 1.907 V | 2.087 V | +0 mV | 35 mV | yes |
| tt | 250 kHz | 2 MOhm | ideal | 0.808 V | 0.799 V | 0.765 V | 0.424 V | -9 mV | 17 mV | yes |
| ss_cold | 200 kHz | 2 MOhm | ideal | 0.593 V | 0.591 V | 0.579 V | 0.404 V | -2 mV | 6 mV | yes |
| ff_hot | 5 MHz | 2 MOhm | ideal | 1.639 V | 1.631 V | 1.511 V | 1.424 V | -8 mV | 60 mV | yes |
| tt | 500 kHz | 2 MOhm | swing 95%, edges 15% | 1.023 V | 1.016 V | 0.965 V | 0.697 V | -8 mV | 25 mV | yes |
| tt | 500 kHz | 2 MOhm | edges 15% | 1.071 V | 1.064 V | 1.012 V | 0.740 V | -6 mV | 26 mV | yes |
| tt | 500 kHz | 2 MOhm | swing 95% | 1.058 V | 1.050 V | 1.002 V | 0.756 V | -8 mV | 24 mV | yes |

The model agrees at 23 of the 27 points. These four points miss, and each stays in the table as a listed miss.

- tt_hot and ff_hot at 500 kHz, where the pump barely lifts VOUT above VIN. The model reads 23 mV and 15 mV high, while one stage fewer moves its VOUT by only 28 mV at tt_hot and 7 mV at ff_hot, so no tolerance can do both.
- tt into 100 kOhm, where VOUT sits below VIN and one stage fewer gives a higher VOUT. No tolerance can do both.
- tt into 500 kOhm, where the model reads 6 mV low against a tolerance of 6 mV. A tolerance could separate the pump from its faults here, but the rule above gives a narrower one.

At the booster's clock shape at tt the model reads 8 mV low, within its 25 mV. Edges of 15% of the period cost 35 mV in ngspice and a swing of 95% costs 48 mV, and both together cost 83 mV.

Three of these points run in CI as the model's second simulations. They are tt at 500 kHz with ideal clocks and with the booster's clock shape, and ff_hot at 1.7 MHz, the worst miss at the fast clock of the earlier model. `tests/test_dickson.py::test_second_simulation` runs them side by side. It checks that ngspice lies within each point's tolerance and that the model's seven-stage and half-clock figures lie outside it. The tolerance rule has its own tests, with a simulated VOUT just past the tolerance on each side, both orders of the two faulty figures, and missing or garbled figures, which must fail.

### Where the model is weak

The model cannot judge a pump that barely lifts VOUT above VIN, at 80 C with a slow clock or under a heavy load. There a lost stage or a halved clock moves VOUT by less than the model's error. Use the model there to preset a bench, not to judge a figure. Outside the table's cathode voltages, 0.1 V to 3 V, the model takes the nearest row.

The model does not settle for the rival pump of `nfet_03v3_nvt` diodes at eight of the nine locked corners, because that diode conducts nearly as well backwards as forwards. Only ss_cold settles, where the earlier form of the model settled at five corners. `tests/test_dickson.py` lists the eight corners as known misses, and the rival-pump study starts those runs at VIN instead.

## Clock floor

The clock floor is the lowest clock at the stage capacitors at which the signed-off pump gives VOUT of at least 1.0 V into 2 MOhm and reaches 1.0 V within 2 ms of a VIN step, with 1 nF at the output. The clocks have the shape that the booster's buffers will give, a swing of 95% of VIN and edges of 15% of the period, and VIN is 0.30 V. The clock chain is sized against this floor at each corner.

The clock shape is an input of the study. By default it takes the first chain's shape above, each edge a straight ramp over 15% of the period. With `--targets` it takes the third clock drive's targets of the booster architecture, section Clock drive, which are a swing of 97% of VIN (99% at tt_cold), edges of 5% of the period and a dead time of 2%. With `--shapes FILE` it takes each corner's shape from a CSV of corner, swing_pct, edge_pct and dead_pct, which the native clock study writes from the drive's steady runs. An edge there is the 10% to 90% time, so the ideal clock ramps over the whole swing in that time over 0.8, and a shape whose ramps and dead time leave no flat top is refused. `make clock-floor-targets` runs the study at the target shape, and the native clock guide gives its floors.

`make clock-floor` runs `python -m pegpump.studies.clock_floor` at the fifteen project corners on a grid of twenty clocks a decade from 100 kHz to 10 MHz. The Dickson model first bisects the grid for the lowest clock that it passes. It estimates start-up from the pump's Thevenin source through its VOUT into 2 MOhm and into 1 MOhm, charging the output from 0 V. ngspice then decides. `benches/pump_startup.sp` starts the pump from rest, steps VIN at 1 us and starts the clocks at 2 us, and ends when VOUT passes 1.0 V or at 2 ms. The search moves one grid step at a time from the model's floor, at most three steps each way, until a clock that passes lies next to one that fails. A steady run at the floor, preset from the model, then gives VOUT into 2 MOhm. Where the model finds no floor up to 10 MHz, the steady run is at 10 MHz and gives the best VOUT.

The figures below are from one run of `make clock-floor`, which took 17 minutes on seven workers.

| Corner | Floor | Model's floor | VOUT, ngspice | VOUT, model | Start-up | Start-up one step below | Model's start-up |
|---|---|---|---|---|---|---|---|
| tt | 562 kHz | 562 kHz | 1.055 V | 1.050 V | 1.858 ms | 0.967 V at 2 ms at 501 kHz | 1.90 ms at its floor |
| tt_cold | none up to 10 MHz | none | 0.978 V at 10 MHz | 0.997 V at 10 MHz |  |  |  |
| tt_hot | 1.12 MHz | 1.26 MHz | 1.064 V | 1.000 V | 1.629 ms | 0.887 V at 2 ms at 1 MHz | 1.15 ms at its floor |
| ss_cold | none up to 10 MHz | none | 0.861 V at 10 MHz | 0.879 V at 10 MHz |  |  |  |
| ss | 794 kHz | 794 kHz | 1.024 V | 1.030 V | 1.883 ms | 0.979 V at 2 ms at 708 kHz | 1.73 ms at its floor |
| ss_hot | 891 kHz | 891 kHz | 1.106 V | 1.053 V | 1.544 ms | 0.951 V at 2 ms at 794 kHz | 1.93 ms at its floor |
| ff_cold | 1 MHz | 891 kHz | 1.016 V | 1.030 V | 1.718 ms | 0.990 V at 2 ms at 891 kHz | 1.88 ms at its floor |
| ff | 708 kHz | 708 kHz | 1.100 V | 1.074 V | 1.604 ms | 0.974 V at 2 ms at 631 kHz | 1.81 ms at its floor |
| ff_hot | 2.24 MHz | 2.24 MHz | 1.129 V | 1.046 V | 0.813 ms | 0.961 V at 2 ms at 2 MHz | 1.13 ms at its floor |
| sf_cold | 708 kHz | 708 kHz | 1.044 V | 1.050 V | 1.725 ms | 0.985 V at 2 ms at 631 kHz | 1.63 ms at its floor |
| sf | 891 kHz | 1 MHz | 1.090 V | 1.042 V | 1.700 ms | 0.915 V at 2 ms at 794 kHz | 1.31 ms at its floor |
| sf_hot | 3.55 MHz | 3.55 MHz | 1.099 V | 1.003 V | 0.639 ms | 0.901 V at 2 ms at 3.16 MHz | 1.41 ms at its floor |
| fs_cold | none up to 10 MHz | none | 0.765 V at 10 MHz | 0.783 V at 10 MHz |  |  |  |
| fs | 1.78 MHz | 1.41 MHz | 1.005 V | 1.022 V | 1.590 ms | 0.998 V at 2 ms at 1.58 MHz | 1.54 ms at its floor |
| fs_hot | 708 kHz | 794 kHz | 1.081 V | 1.049 V | 1.755 ms | 0.955 V at 2 ms at 631 kHz | 1.46 ms at its floor |

At every floor VOUT clears 1.0 V, by 5 mV at fs and by up to 129 mV at ff_hot, while one grid step lower no pump reaches 1.0 V within 2 ms. The hot corners need the fastest clocks, 3.55 MHz at sf_hot and 2.24 MHz at ff_hot, because the diodes' reverse leakage grows with temperature. At tt_cold, ss_cold and fs_cold no clock up to 10 MHz reaches 1.0 V, even with ideal clocks, because the diode's drop rises in the cold. The best VOUT there is 0.978 V, 0.861 V and 0.765 V at 10 MHz. These are the cold corners that the booster architecture names as the first release's principal risk.

The model's floor is the ngspice floor or one grid step from it at every corner but fs, where ngspice needs two steps more. Where both floors are the same clock, the model's start-up lies within 26% of ngspice at five of the seven corners. It reads long at ff_hot and sf_hot, 1.13 ms against 0.81 ms and 1.41 ms against 0.64 ms, and the study has not looked into why. The search needs the model only as a seed, so the floor rests on the ngspice runs alone.

## Ring model

`pegpump.models.ring_model` predicts the clock chain's frequency from the inverter table. It models the ring oscillator closed through the non-overlap generator, with the first stage of one clock buffer on each phase, at one corner of the table, one VIN and one p-well voltage. The p-well voltage is an input because the p-well is fed through a resistor and settles where its junctions let it, so you take it from the simulation that you compare with.

| Call | Gives |
|---|---|
| `clock(table, corner, vin, well)` | a `Clock` with the period and frequency, each edge's delay and its time within the cycle, each net's capacitance and each pulling device's current |
| `within(model_hz, simulated_hz, factor=1.3)` | whether the model's clock lies within the factor of a simulated one, either way |
| `fit(simulated_hz, table)` | the K that puts the model on a simulated clock at the fit point |
| `Loop()` | the loop's gates from the catalogue's cells, checked against the model's cycle |

```python
from pegpump.models import inverter_table, ring_model

table = inverter_table.read("views/characterisation/inverter.csv")
print(ring_model.clock(table, "tt", vin=0.30, well=0.20).frequency)
```

### How the model works

Each edge of a gate's output takes t = K C (VIN / 2) / I. C is every capacitance on the output's net. That is the gate capacitance of each input the net drives, the kit's oxide capacitance over the drawn gate area and its overlap at both ends, and the junction of every drain on the net, from the areas and perimeters in the SPICE views. `pegpump.tech.sky130.FET_CAPACITANCE` holds the model card's figures at tt, and the model uses them at every corner. I is the current of the device that pulls the net, from the table at |VGS| = |VDS| = VIN. The nFET pulls a falling output with its body at the p-well voltage, and the pFET pulls a rising one with its n-well at VIN. A NOR's pFETs stand in series stacks of two, so each stack counts as half its width.

The table holds the nFET with its body plain and forward-biased by 0.3 V. The model interpolates between the two on a logarithmic scale, because subthreshold current grows nearly exponentially with forward body bias, and it interpolates between the table's VINs in the same way. At the catalogue's sizes the loop's nets carry these capacitances.

| Net | Driven by | Capacitance |
|---|---|---|
| PHASE2 | `nonoverlap_nor` | 124.9 fF |
| PHASE1 | `nonoverlap_nor` | 92.0 fF |
| OUT | `ring_inverter` | 71.1 fF |
| INB, DELAY2 | `nonoverlap_inverter` | 55.6 fF |
| N1, N2 | `ring_inverter` | 38.2 fF |
| DELAY1 | `nonoverlap_inverter` | 38.2 fF |

Every gate pulls down through 8 um of nFET. The inverters pull up through 2 um of pFET, and the NORs through 4 um, counting their eight stacks of 1 um at half.

The period comes from one cycle of events, starting when PHASE2 rises. Each edge starts at the later of the last edges of the inputs it waits for, and never before its own net's last edge. A NOR's output falls as soon as one input rises, and rises only once both inputs are low, so it takes the later of their two falls. The cycle ends when PHASE2 rises again.

| Edge | Waits for |
|---|---|
| N1 falls, N2 rises, OUT falls | PHASE2, N1 and N2 in turn |
| INB and DELAY1 rise | OUT |
| DELAY2 falls | DELAY1 |
| PHASE2 falls | INB |
| PHASE1 rises | DELAY2 and PHASE2 |
| N1 rises, N2 falls, OUT rises | PHASE2, N1 and N2 in turn |
| INB and DELAY1 fall | OUT |
| DELAY2 rises | DELAY1 |
| PHASE1 falls | DELAY2 |
| PHASE2 rises | INB and PHASE1 |

`Loop()` reads the gates of `ring_oscillator`, `nonoverlap` and the first stage of `clock_buffer` from the catalogue and joins them as the bench does. It checks each edge of the cycle against the gate that drives its net, and raises `ValueError` when a gate takes other inputs, when a net has no single driver, or when an input has not last moved the other way. A change to the chain's netlists that the cycle does not follow therefore stops the model rather than giving a wrong clock.

K is the model's one fitted constant, 1.205. It was fitted once, at tt with VIN and the p-well at 0.30 V, as the bench's period there over the model's period with K of 1. That p-well voltage is the table's biased point, so the fit rests on no interpolation. Every edge scales with K, so `fit` gives it from one run.

The model raises `ValueError` for a VIN outside the table's 0.25 V to 0.30 V, a p-well voltage outside 0 V to 0.3 V, a corner that the table lacks or a K that is not a positive number. It never extrapolates.

### Against ngspice

`benches/ring_loop.sp` runs the catalogue's `ring_oscillator` and `nonoverlap` in a loop, with PHASE2 on the ring's IN and the ring's OUT on the generator's IN. Each phase drives a copy of the clock buffer's first stage, `buffer_stage1`. A source holds every p-well at one voltage, and VIN rises from 0 V in 10 ns so that the loop starts from rest. The run lasts 60 of the model's periods in steps of a 200th of one. The bench measures the period from PHASE2's rising crossings of VIN / 2 after the first 20 of those periods. A run gives a clock only if PHASE2 crosses at least nine times, PHASE1 crosses as often within one, and the mean period moves by less than 1% between the two halves of the crossings. Otherwise the run fails and says which of these it missed, so a loop that does not oscillate is never read as a clock of zero.

`make ring-model` runs `python -m pegpump.models.ring_model`, three ngspice runs at a time. It repeats the fit run and reports the K that it gives, then runs the bench at the fifteen project corners with VIN at 0.30 V and the p-well held at 0.20 V, and writes `build/study/ring_model/ring_model.md`. The p-well voltage lies between the table's two biases, so these runs test the interpolation as well as the corners.

The figures below are from one run of `make ring-model`, which took 28 seconds. Its fit run gave 1.49 MHz at tt, and K refitted to it was 1.205. The second column is a ring inverter's pull-up current over its pull-down current in the model, 2 um of pFET against 8 um of nFET with its body at the p-well voltage.

| Corner | Pull-up over pull-down | Model | ngspice | Model over ngspice | Within 1.3 |
|---|---|---|---|---|---|
| tt | 9.78 | 857 kHz | 957 kHz | 0.895 | yes |
| tt_cold | 10.4 | 161 kHz | 173 kHz | 0.929 | yes |
| tt_hot | 8.32 | 3.21 MHz | 3.43 MHz | 0.937 | yes |
| ss_cold | 1.9 | 52 kHz | 45.1 kHz | 1.151 | yes |
| ss | 2.98 | 359 kHz | 343 kHz | 1.049 | yes |
| ss_hot | 3.86 | 1.61 MHz | 1.58 MHz | 1.016 | yes |
| ff_cold | 31.6 | 390 kHz | 517 kHz | 0.755 | no |
| ff | 19.4 | 1.78 MHz | 2.22 MHz | 0.801 | yes |
| ff_hot | 11.7 | 5.88 MHz | 6.55 MHz | 0.897 | yes |
| sf_cold | 0.0467 | 32.1 kHz | 27.5 kHz | 1.167 | yes |
| sf | 0.171 | 443 kHz | 357 kHz | 1.240 | yes |
| sf_hot | 0.407 | 2.71 MHz | 2.21 MHz | 1.229 | yes |
| fs_cold | 530 | 50.5 kHz | run failed, the loop did not oscillate |  | no, run failed |
| fs | 170 | 333 kHz | run failed, the loop did not oscillate |  | no, run failed |
| fs_hot | 63.6 | 1.49 MHz | run failed, the loop did not oscillate |  | no, run failed |

The model lies within 1.3 of ngspice at 11 of the 15 corners. These four corners miss, and each stays in the table as a listed miss.

- At fs_cold, fs and fs_hot the loop does not oscillate. PHASE2 settles at 0.284 V, 0.286 V and 0.285 V. There the pull-up is 64 to 530 times as strong as the pull-down, so each inverter switches close to VIN and the loop holds a steady state. A run that started the loop from set node voltages, which the project does not keep, settled at the same levels. The model still gives a clock at these corners, because it has no notion of a loop that stops.
- At ff_cold the model reads low, just outside the window.

The model's error follows the balance of the two devices. It reads high where the pull-up is the weaker, at the sf corners and ss_cold, and low where the pull-up is much the stronger, at ff and ff_cold. The model takes each edge as if its input had switched at once, and as if each gate switched at VIN / 2. An ngspice run of the loop at tt, sf and ff_cold with every node written, which the project does not keep, showed how both fail. At sf a fast falling edge that follows a slow rising one lasts several times its own delay, so the model reads high. At ff_cold the strong pFET moves each gate's switching point above VIN / 2, so the gates switch early and the model reads low.

`tests/test_ring_model.py` repeats the fit run and requires K refitted within 1% of the module's. It also runs the bench at tt with the p-well at 0.20 V and holds the model within 1.3 of it, with half that clock outside. At each corner of the table above where the model lies within 1.3, the test checks that a clock of half the simulated one falls outside the window. Other tests hold the model to its netlists, its capacitance to a figure taken by hand from the SPICE view, and its interpolation to the table's own points and their geometric means. They check each input just past its limits, a missing or garbled table, and each choice of a later arrival with unequal arrivals in both orders.

### Where the model is weak

Use the model only where the bench oscillates. At the fs corners it gives a clock that the loop does not make. Its capacitances are the typical corner's at no bias, while the kit moves the junctions by up to 23% at the other corners and a forward-biased p-well raises the nFET's drain junctions further. K absorbs these at tt only.
