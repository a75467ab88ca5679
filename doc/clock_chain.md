# Cells of the clock chain

The booster's clock chain is a three-stage ring oscillator, a two-phase non-overlap generator and one clock buffer for each phase. Each of these cells is a row of primitive gates, `Inverter` and `Nor` cells, inside one deep n-well ring, so that every nFET of the cell sits in one isolated p-well. A separate body-bias resistor, `chain_bias`, feeds that p-well through the cell's PWELL port. Each cell is a frozen dataclass in `pegpump.cells`, and its generator writes the SPICE, GDS and LEF views from the same object.

## How the chain runs

The ring's three inverters and the non-overlap generator's latch form one loop. PHASE2 of the non-overlap generator drives the ring's IN, and the ring's OUT drives the generator's IN. The ring therefore waits for the latch, and the clock's period is the time around that loop. Each phase then drives its own clock buffer, and each buffer drives the four stage capacitors of one phase of `dickson_pump`.

| Net of the booster | From | To |
|---|---|---|
| phase 2 | `nonoverlap` PHASE2 | `ring_oscillator` IN and the second `clock_buffer` |
| clock | `ring_oscillator` OUT | `nonoverlap` IN |
| phase 1 | `nonoverlap` PHASE1 | the first `clock_buffer` |
| p-well | `chain_bias` PWELL | PWELL of every cell of the chain |

At ff_hot with VIN 0.27 V the ring no longer waits for the latch. In a scratch run of the extracted booster, which is not kept, VIN stepped from 0.30 V to 0.27 V with 2 MOhm and 1 nF on VOUT and the steady bench's presets. The loop then ran at 3.7 MHz with the ring's clock swinging from 0.10 V to 0.27 V, and PHASE2 never fell below VIN / 2. VOUT fell from 1.02 V to 0.65 V over the 180 us after the step and was still falling when the run ended.

## Ring oscillator

`RingOscillator` places three copies of one inverter in a line, from IN through the nodes N1 and N2 to OUT. The loop closes outside the cell, through the non-overlap generator.

| Port | Meaning |
|---|---|
| IN | the first inverter's input, driven by PHASE2 |
| OUT | the third inverter's output |
| VDD | the pFETs' sources, their n-wells and the deep n-well |
| VSS | the nFETs' sources and the substrate ring |
| PWELL | the isolated p-well, the nFETs' body |

| Field | Meaning |
|---|---|
| `inverter` | the `Inverter` of every stage |

## Non-overlap generator

`Nonoverlap` turns the ring's clock into two phases. One inverter turns IN into INB. A pair of the same inverter delays IN by two stages, through DELAY1 to DELAY2. Two cross-coupled NORs give PHASE1 = NOR(DELAY2, PHASE2) and PHASE2 = NOR(INB, PHASE1).

The pair is there for symmetry. PHASE2 waits for INB to fall and then rises through the NOR's series pFETs, so without the pair PHASE1 would stay high for two gate delays less than PHASE2.

| Port | Meaning |
|---|---|
| IN | the clock from the ring oscillator |
| PHASE1 | high while IN is low |
| PHASE2 | high while IN is high |
| VDD, VSS, PWELL | as in the ring oscillator |

| Field | Meaning |
|---|---|
| `inverter` | the `Inverter` of INB and of the pair |
| `nor` | the `Nor` of both phases |

At VIN 0.30 V the phases can overlap. With a slow input they cross above VIN / 2, and in the booster both stand above VIN / 2 for part of each period at tt_hot, ff and ff_hot. Two scratch runs at VIN 0.30 V, which are not kept, show this.

In the first, the extracted `nonoverlap` is fed from `chain_bias` and loaded by a first buffer stage on each phase and a ring inverter on PHASE2. Its input rises over 100 us and falls over 100 us. At tt the phases cross at 34% of VIN as IN rises and at 63% as it falls, and at ff_hot they cross at 80% both ways.

In the second, the extracted booster runs with VOUT held at 1.0 V. The table gives the share of the time for which both signals of a pair stand above VIN / 2.

| Corner | PHASE1 and PHASE2 | CLK1 and CLK2 |
|---|---|---|
| tt | 0% | 0% |
| tt_hot | 13.6% | 4.9% |
| ff | 17.5% | 0% |
| ff_hot | 37.0% | 25.4% |

## Clock buffer

`ClockBuffer` is a chain of inverter stages. Stage i is `copies[i]` instances of `inverters[i]` side by side, all on the same input and output. A large stage is therefore many small inverters, never one inverter with a multiplier. The first stage takes IN and the last drives OUT. The nodes between stages are N1, N2 and so on.

| Port | Meaning |
|---|---|
| IN | the first stage's input |
| OUT | the last stage's output |
| VDD, VSS, PWELL | as in the ring oscillator |

| Field | Meaning |
|---|---|
| `inverters` | a tuple of one `Inverter` for each stage |
| `copies` | a tuple of the number of instances in each stage |

An odd number of stages inverts the clock and an even number keeps its polarity.

## Catalogue sizes

Every gate has a gate length of 0.35 um, and every gate's nFETs are four times as wide as its pFETs. The section Sizing explains these choices.

| Gate | nFET | pFET | Used in |
|---|---|---|---|
| `ring_inverter` | one finger of 8 um | two fingers of 1 um | the three stages of `ring_oscillator` |
| `nonoverlap_inverter` | one finger of 8 um | two fingers of 1 um | the three inverters of `nonoverlap` |
| `nonoverlap_nor` | one finger of 8 um for each input | eight series stacks of 1 um | both NORs of `nonoverlap` |
| `buffer_stage1` | one finger of 8 um | two fingers of 1 um | stage 1 of `clock_buffer` |
| `buffer_stage2` | one finger of 16 um | four fingers of 1 um | stage 2 |
| `buffer_stage3` | two fingers of 16 um | eight fingers of 1 um | stage 3 |
| `buffer_unit` | four fingers of 16 um | four fingers of 4 um | stages 4 to 8, in one, two, four, eight and sixteen copies |

The buffer's eight stages each double the last, from 8 um to 1,024 um of nFET. `chain_bias` is the `BodyBias` generator in six segments, 667 kOhm, which feeds the p-wells of the whole chain.

## Sizing

The chain is sized on the schematic against the targets below, with the pump's own cell as its load. `make clock-chain` runs `signoff sim signoff/booster.toml clock_chain clock_start --schematic` at the fifteen project corners, then a few runs of its own, and writes `build/study/clock_chain/clock_chain.md`. Every figure in this section comes from one such run, made once for this guide.

| Target at every corner | Limit |
|---|---|
| clock at the stage capacitors | at or above the corner's clock floor (hand models guide, section Clock floor) |
| swing at the stage capacitors | at least 95% of VIN |
| final-stage droop | at most 2 mV |
| dead time between the phases | at least 2% of the period |
| VIN current | at most 100 uA |

### Benches

The bench `clock_chain` runs the chain with `dickson_pump`, 2 MOhm and 1 nF for 60 us at VIN 0.30 V, with the p-well and every pump node preset near VOUT of 1.0 V. The bench `clock_start` runs the same circuit for 200 us from rest, with every node at 0 V and VIN stepped at 1 us, and no other kick. After each run, `pegpump.models.clock_figures` measures the last four whole periods of both clocks at the stage capacitors.

| Figure | How it is measured |
|---|---|
| clock | from the rises of clock 1 through VIN / 2 |
| swing | the mean high level less the mean low level, each over 50% to 80% of its phase, for the worse clock |
| droop | the larger shortfall of those levels from VIN or from 0 V |
| dead time | the shorter gap from one clock falling through VIN / 2 to the other rising through it |
| edge | the slowest 10% to 90% edge of either clock |
| duty | each clock's time above VIN / 2 |
| VIN current | the mean current drawn from VIN |

A run with fewer than four whole periods of both clocks through VIN / 2 gives no figures, and the corner is listed as having no clock.

### Choices

**The loop through the latch.** In scratch runs made while sizing, which are not kept, a free-running ring of three inverters drove the non-overlap generator's latch. At tt and at ss the ring turned before the latch had settled, and one phase stayed low. The ring's loop therefore closes through the latch, so that the ring waits for the latch.

**nFET-to-pFET ratio.** The inverter table gives the pFET's current per um with its n-well at VIN over the biased nFET's at 0.30 V as 21 at tt, 6.3 at ss, 0.38 at sf and 354 at fs. The chain takes nFETs four times as wide as the pFETs, a little under the balance at ss, where the nFET is weakest against the floor. In the same scratch runs a bare ring of ratio 4 still oscillated at sf, and one of ratio 8 ran too slowly there, while no ratio from 4 to 32 gave a ring of full swing at fs.

**The pFETs' n-well.** It sits at VIN and joins the deep n-well. Forward bias of the pFETs would need their n-wells outside the deep n-well with a feed of their own, since the deep n-well must stay at VIN so that the p-well's junction to it is never forward-biased. It would also widen the gap between the corners, because it strengthens the pFET most where it is already the stronger device.

**The taper.** The plan's taper of four stages, each four times the last, gives no clock at the stage capacitors at ss or at tt, with the same final stage. The buffer therefore has eight stages, each twice the last, to the same 1,024 um of nFET.

| Corner | Buffer | Clock | Swing | Dead time | VIN current |
|---|---|---|---|---|---|
| ss | four stages, each four times the last | no clock at the stage capacitors | | | |
| ss | eight stages, each twice the last | 479 kHz | 85.3% | 10.3% | 4.4 uA |
| tt | four stages, each four times the last | no clock at the stage capacitors | | | |
| tt | eight stages, each twice the last | 1,415 kHz | 89.3% | 6.9% | 13.9 uA |

These runs are the study's own, with the body-bias resistor's temperature coefficients put back.

**The final stage.** A larger final stage would raise the swing and lower the droop at every corner, but at ff_hot the chain already draws 87.0 uA of the 100 uA that the photovoltaic cell gives. Each stage of the taper adds gate capacitance that switches at 6.6 MHz there, so the final stage stays at 1,024 um of nFET.

**The NORs' pull-up.** PHASE1 follows the shorter half of the ring's clock, so CLK1 is the narrower clock, and its swing at the stage capacitors sets VOUT. Each NOR has eight pFET stacks, so that PHASE1 rises soon after PHASE2 falls. That widens CLK1, which raises its swing and makes it less sensitive to the mismatch of the chain's small gates. The section Figures at every corner gives the yield of VOUT that results.

**The p-well's feed.** The chain holds 4,160 um of nFET. The least feed of the body-bias leakage rule, 2,674 MOhm um over that width, is 643 kOhm, so `chain_bias` has six segments. In scratch runs with the 25 segments of `body_bias`, the p-well fell to about 0.17 V when hot, the phases overlapped at ff_hot and its swing fell to 64%.

### Results

| Corner | Floor | Clock | Swing | Droop | Dead time | Duty 1/2 | VIN current | P-well | From rest |
|---|---|---|---|---|---|---|---|---|---|
| tt | 562 kHz | 1,415 kHz | 89.3% | 18.2 mV | 6.9% | 38/45% | 13.9 uA | 0.286 V | starts |
| tt_cold | none | 314 kHz | 91.9% | 15.5 mV | 7.8% | 38/43% | 2.6 uA | 0.301 V | starts |
| tt_hot | 1,120 kHz | 3,393 kHz | 78.7% | 51.0 mV | 5.2% | 41/47% | 40.5 uA | 0.195 V | starts |
| ss_cold | none | no clock | | | | | | | no clock in 200 us |
| ss | 794 kHz | 478 kHz | 85.3% | 37.0 mV | 10.3% | 37/40% | 4.4 uA | 0.287 V | starts |
| ss_hot | 891 kHz | 1,588 kHz | 83.1% | 29.4 mV | 9.6% | 36/43% | 18.7 uA | 0.198 V | starts |
| ff_cold | 1,000 kHz | 933 kHz | 92.8% | 16.8 mV | 5.3% | 39/46% | 7.8 uA | 0.300 V | starts |
| ff | 708 kHz | 3,280 kHz | 89.5% | 24.7 mV | 3.6% | 42/47% | 33.0 uA | 0.288 V | starts |
| ff_hot | 2,240 kHz | 6,557 kHz | 65.4% | 86.7 mV | read as 95.4% | 54/54% | 87.0 uA | 0.200 V | starts |
| sf_cold | 708 kHz | no clock | | | | | | | no clock in 200 us |
| sf | 891 kHz | no clock | | | | | | | no clock in 200 us |
| sf_hot | 3,550 kHz | no clock | | | | | | | no clock in 200 us |
| fs_cold | none | 356 kHz | 87.5% | 19.0 mV | 3.1% | 36/42% | 2.4 uA | 0.345 V | no clock in 200 us |
| fs | 1,780 kHz | no clock | | | | | | | no clock in 200 us |
| fs_hot | 708 kHz | no clock | | | | | | | no clock in 200 us |

VIN current stays under 100 uA at every corner with a clock. The dead time is over 2% at each of them but ff_hot, where each clock is high for 54% of the period, so that they overlap and the measure reads the overlap as a gap. The clock meets its floor at tt, tt_hot, ss_hot, ff and ff_hot, and misses it at ss and, by 7%, at ff_cold. fs_cold has a clock only from the preset, and no corner meets the swing or the droop target.

### First look at VOUT and start-up

These are not sign-off figures. The Dickson model of the hand models guide takes each corner's measured clock, swing, edge and dead time and gives VOUT into 2 MOhm and the start-up time to 1.0 V. It takes no corner whose clocks overlap, which shows as a dead time of zero or less or as duties that add up to more than the period.

| Corner | VOUT | Start-up |
|---|---|---|
| tt | 1.071 V | 0.86 ms |
| tt_cold | 0.708 V | none |
| tt_hot | 0.980 V | none |
| ss | 0.784 V | none |
| ss_hot | 0.755 V | none |
| ff_cold | 0.963 V | none |
| ff | 1.220 V | 0.36 ms |
| ff_hot | none, the phases overlap | none |
| fs_cold | 0.552 V | none |

The model takes the measured 10% to 90% edge as a straight ramp, while the chain's edges are fast at first and then creep towards the rail. The benches settle VOUT on the extracted booster.

### Ring model

The ring model of the hand models guide (section Ring model) predicts each clock from the inverter table, given the run's p-well voltage. It lies within a factor of 1.3 of the clock at the eight locked corners that have one, and misses fs_cold, where the p-well stands at 0.345 V.

| Corner | Clock | Model | Model over clock |
|---|---|---|---|
| tt | 1,415 kHz | 1,380 kHz | 0.976 |
| tt_cold | 314 kHz | 319 kHz | 1.014 |
| tt_hot | 3,393 kHz | 3,137 kHz | 0.925 |
| ss | 478 kHz | 541 kHz | 1.130 |
| ss_hot | 1,588 kHz | 1,599 kHz | 1.007 |
| ff_cold | 933 kHz | 793 kHz | 0.850 |
| ff | 3,280 kHz | 2,914 kHz | 0.888 |
| ff_hot | 6,557 kHz | 5,890 kHz | 0.898 |
| fs_cold | 356 kHz | 112 kHz | 0.315 |

The six corners with no clock have nothing to judge.

### Where the chain misses, and why

| Corners | Miss | What limits it |
|---|---|---|
| sf_cold, sf, sf_hot | no clock at the stage capacitors | the kit's sf pFET carries 0.99 to 119 nA/um at 0.30 V, against 10.8 to 117 nA/um for the biased nFET, so every pull-up of the chain is four to forty times weaker than its pull-down at the chosen ratio |
| fs_cold, fs, fs_hot | no clock at the stage capacitors, but for a slow one at fs_cold from the preset | the reverse, a biased nFET of 1.0 to 23 nA/um against a pFET of 976 to 3,490 nA/um |
| ss_cold | no clock at the stage capacitors | the biased nFET carries 1.5 nA/um, and no clock meets VOUT and start-up there in any case |
| ss, ff_cold | clock under the floor | the time around the loop, six gate delays and the latch's, with the biased nFET at 7.85 nA/um at ss |
| every corner | swing and droop | the final stage of 1,024 um of nFET, which the VIN current at ff_hot holds back, and edges of 17% to 35% of the period |

The skewed corners show that at 0.30 V no single ratio of nFET to pFET width serves both sf and fs. A chain that runs there needs more than a ratio, for example a bias on each kind of well that sets the two currents against each other, which is beyond this part of the work.

### Not run

The figures above are on the schematic, not the extracted layout. The VOUT and start-up time of the booster are a first look only, and the start-up run from rest lasts 200 us, not the 2 ms of the start-up row. The runs at the corners with no clock were not followed up with longer runs.

## Layout

The three cells share one layout generator, `GateRow` in `pegpump/cells/gate_row.py`. It places the gates in a row from left to right, in the order of the netlist.

### Wells and rings

The gates stand inside the inner box of a `DnwRing`. Each gate's n-well lies over the deep n-well and joins it. A p+ substrate ring encloses the deep n-well ring 0.4 um outside it and ties the substrate outside every deep n-well to VSS. From the inside outwards you therefore find the gates, the p+ ring of the isolated p-well, the n-well ring with its n+ tap ring, and the substrate ring.

### Supplies and bodies

The gates stand with their p+ strips level. A met1 band joins the strips to the bottom of the p+ ring, which carries PWELL. Met2 straps run down from each gate's VSS bus, across the p+ ring and the n+ ring, to the substrate ring. Neighbouring VSS buses that lie level are also joined on met1.

Gates of different heights have their supply buses at different heights. Met1 straps therefore run up from each gate's VDD bus and n+ strip to a VDD rail over the tallest gate, and met2 straps join the rail to the n+ ring of the deep n-well. So every gate's n-well and the deep n-well sit at VDD, which is VIN in the booster. Every strap is cut into pieces no wider than 2 um, so that no strap counts as wide metal under the spacing rules.

A p+ tap column stands in the middle of each gap between gates, from the p+ ring up to the top of the tallest gate. The columns keep every nFET within the latch-up rule's reach of a tap, however wide its fingers are.

### Signals

Each signal net has one met3 track above the gates. A gate's output plate leaves by its right side, on met2. An input bus leaves by the left side, or by the right side when the bus reaches the gate's right edge, as the NOR's input B does. Each pin leads into the gap beside it, to a met2 column of its net, and the column climbs to the net's track. The generator sizes each gap for its columns and refuses, with a `ValueError`, a row whose leads of different nets would touch.

### Ports in the layout

| Port | Label |
|---|---|
| VDD | the VDD rail, on met1 |
| VSS | the substrate ring's bottom side, on met1 |
| PWELL | the p+ ring's bottom side, on met1 |
| any signal port | its net's track, on met3 |

`pins()` gives each label's metal and box in the cell's own um coordinates. `Inverter.pins()` and `Nor.pins()` do the same for a gate, and `GateRow` reads them to find every gate's ports.

## Gates for a row

A gate that `GateRow` places must be a primitive cell with `outline()` and `pins()` and the supply ports VDD, VSS, PWELL and NWELL. Its p+ strip and VSS bus run along its bottom, and its VDD bus and n+ strip along its top, as `Inverter` draws them. Its output is a met2 plate and its inputs are met1 buses. Nothing else of the gate may lie between an input bus and the side by which the bus leaves.

## Sizes and limits

You can size the chain freely. The generators stay DRC and LVS clean for stages of many instances, such as a final buffer stage of 64 inverters, and for nFET fingers of 20 um, since the tap columns stand between gates. A row grows only to the right, so a buffer with many instances is long and low. Each instance adds its own width and a gap of 1.3 um at least.

## Sign-off

Each cell is listed in `signoff/booster.toml` and checked by `signoff run signoff/booster.toml`. `signoff extract signoff/booster.toml nonoverlap` writes the extracted netlist to `build/extracted/nonoverlap.spice` in seconds. The tests in `tests/test_clock_chain.py` check each netlist and the supply joins in the layout.

## The booster

`ClockDrive` holds the whole chain in one cell whose ports are the ones that the pump needs, CLK1, CLK2, VIN and VSS. `Booster` places it above `dickson_pump` and joins them. Any other drive with the same ports and pins can take its place, and the pump stays where it is.

| Port | Layout |
|---|---|
| VIN | a met4 riser from the pump's input bus to the drive's VIN spine |
| VOUT | a met2 lead from the pump's output bus down past its guard ring |
| VSS | a met1 strap from the pump's guard ring to the drive's VSS spine |

Inside the drive, the buffer of CLK2 lies at the bottom, the buffer of CLK1 above it, and the ring, the non-overlap generator and `chain_bias` on top. Signals leave each row on met3 along their own tracks, and the two phases run down met4 columns in the channel on the left. Each row's VDD straps climb on met2 to a VIN bar above the row. The clocks cross to the pump's buses on met3 and drop onto them on met2.

The booster measures 85,676 um2 in sign-off, against the specification's 150,000 um2. It passes drc, lvs, pex and lef.


## Benches on the extracted booster

Two benches measure the booster after extraction, `steady` and `startup`, each at VIN 0.30 V into 2 MOhm and 1 nF. The README's section Benches describes their decks and the figures they print. This section gives what they measure with the first clock chain, and the checks of their netlist, step and settling rule. Each figure names the run that made it. The runs of the `make` targets below were made once on an eight-core machine while other runs shared it, so their CPU times are upper bounds.

### The merged netlist

signoff simulates whatever netlist the booster's `extracted` key names, and it first checks that this netlist matches the schematic and holds at least half of Magic's wiring capacitance. Magic's own netlist keeps every finger as a transistor of its own, 658 in the booster, and a transient's cost follows that count. `make merged` writes the same netlist with each group of parallel fingers as one transistor, 89 in all, and keeps the 210 wiring capacitors of 10.05 pF as they are. The NORs' series pFETs don't merge, since no two of them share both channel nets.

A merged transistor keeps one finger's w and l and takes `m` equal to its fingers, with the fingers' summed junction areas and perimeters shared out among them. You might expect one device of the summed w with `nf` equal to the fingers to do as well, since ngspice bins on w over nf. It does at tt, but not at the other corners, because the kit writes each corner's shift of vth0 in the instance's own w. The kit's `mult` carries the number of fingers, so that a merged group's mismatch is that of its whole area. `tests/test_merge.py` biases the booster's widest groups at VGS = VDS = 0.30 V and gives these currents against the fingers' own.

| Group | Corner | m copies of one finger | One device of summed w with nf |
|---|---|---|---|
| 64 fingers of 16 um, `nfet_01v8_lvt` | ss_cold | within 1e-6 | +1.27% |
| the same | ff_hot | within 1e-6 | -0.85% |
| 64 fingers of 4 um, `pfet_01v8_lvt` | ss_cold | within 1e-6 | +9.59% |
| the same | ff_hot | within 1e-6 | -2.37% |
| 8 fingers of 25 um, `nfet_05v0_nvt` | ss_cold | within 1e-6 | +0.20% |
| the same | ff_hot | within 1e-6 | -0.07% |

Both forms agree with the fingers to 1e-5 at tt. The test holds the merged group within 1e-4 at tt, ss_cold and ff_hot, and it prints the summed form's currents without judging them.

`make netlist-check` runs the first 100 us of `startup` from rest on Magic's netlist and on the merged one at tt and ff_hot, the second simulation of the merge (fifth plan review, finding 33). The clock is taken over the last 20 periods and VOUT is its mean over them.

| Corner | Netlist | Clock, kHz | VOUT, mV | CPU, s per us |
|---|---|---|---|---|
| tt | magic | 1,804.35 | 165.161 | 1.638 |
| tt | merged | 1,804.35 | 165.161 | 0.191 |
| ff_hot | magic | 4,557.76 | 351.688 | 3.613 |
| ff_hot | merged | 4,557.76 | 351.688 | 0.475 |

The two netlists give the same clock and VOUT to every digit printed at both corners, well within the plan's 1% and 2 mV. The merged netlist runs 8.6 times faster at tt and 7.6 times at ff_hot. At tt the clock over these first 100 us is the second mode that the section Step limit describes.

### Capacitance alone

The booster is extracted with capacitance alone (`parasitics = "c"`). With resistance, Magic adds 34,865 resistors, and a run costs about 35 s of CPU a simulated microsecond at tt, so that one start-up would take about 19 hours. At a clock near 1 MHz and currents of microamperes, the wires' resistance sets no time constant that matters. `make parasitics` holds that claim with one short steady run at tt on Magic's netlist with resistance, beside the same run on the signed-off netlist. Both are preset at 1.0 V and stop after four windows, so that VOUT is the last window's mean and not a settled value.

These figures come from one run of `make parasitics`.

| Netlist | Clock, kHz | Swing, % | VIN current, uA | VOUT, V | CPU, s |
|---|---|---|---|---|---|
| signed off, capacitance, merged | 898.4 | 92.26 | 12.32 | 1.0113 | 13 |
| Magic's, resistance and capacitance | 897.3 | 92.13 | 12.28 | 1.0111 | 4,500 |

With resistance the clock is 0.12% slower, and the swing, the VIN current and VOUT move by 0.14%, 0.3% and 0.2 mV. The run with resistance took 4,500 s of CPU for about 129 us of simulated time, about 35 s a microsecond.

### Step limit

Each bench finds the clock period in a short first run and then limits its step to a hundredth of that period. It takes the period from the last quarter of its 40 us first run, because the first chain starts at tt in a second mode at about twice its clock. Where the clock is too slow for that, it takes the period after the first quarter. Where there is no clock at all, the start-up bench takes a step of 10 ns and the steady bench the step of a notional 200 kHz clock. `make step-check` runs each bench at tt and ff_hot at a hundredth of the period and at half of that. The start-up runs stop at 100 us.

These figures come from one run of `make step-check`. For `steady` the clock and VOUT are the bench's own figures. For `startup` the clock is taken over the last 20 periods before 100 us and VOUT is its mean over them.

| Bench | Corner | Steps a period | Clock, kHz | VOUT, V | CPU, s |
|---|---|---|---|---|---|
| steady | tt | 100 | 898.15 | 1.0950 | 49.3 |
| steady | tt | 200 | 899.17 | 1.0955 | 88.9 |
| startup | tt | 100 | 1,804.35 | 0.1652 | 19.6 |
| startup | tt | 200 | 1,804.76 | 0.1651 | 38.2 |
| steady | ff_hot | 100 | 4,552.10 | 1.3353 | 55.1 |
| steady | ff_hot | 200 | 4,581.53 | 1.3242 | 142.8 |
| startup | ff_hot | 100 | 4,557.76 | 0.3517 | 50.5 |
| startup | ff_hot | 200 | 4,584.44 | 0.3533 | 78.4 |

At tt, halving the step moves neither bench past the plan's 1% of clock and 2 mV of VOUT. At ff_hot the start-up bench passes, with its clock moving by 0.59% and its VOUT by 1.6 mV. The steady bench misses there, with its clock moving by 0.65% and its VOUT by 11.1 mV, because the output's time constant at ff_hot is about 159 windows against 27 at tt, so that the extrapolation magnifies a small change of the windows' means. Both time constants come from the window means of the corner table's runs below. ff_hot meets its VOUT row by more than 300 mV at either step. At tt the chain starts at about twice its settled clock, in the second oscillation mode of the fifth plan review's finding 35. In the corner table's start-up run at tt, read over windows of 10 us, the clock falls from 1.81 MHz to its settled 0.90 MHz between 200 us and 400 us. At ff_hot the same reading finds the settled clock from 10 us on. This check is to be made again with the third clock drive, which must oscillate in one mode.

The pump alone with ideal clocks, at its clock floor, shows the same at ff_hot. `make pump-step-check` runs it at tt and ff_hot at a hundredth of the period and at half of that, with the clock shape of the clock floor study. Each settled run prints its charge balance, the mean VIN current over VOUT over the load plus the output capacitor's drift.

These figures come from one run of `make pump-step-check`.

| Corner | Clock, kHz | Steps a period | VOUT, V | Balance |
|---|---|---|---|---|
| tt | 562 | 100 | 1.05530 | 0.99090 |
| tt | 562 | 200 | 1.05443 | 0.99682 |
| ff_hot | 2,240 | 100 | 1.12943 | 0.99484 |
| ff_hot | 2,240 | 200 | 1.12682 | 0.99490 |

At tt halving the step moves VOUT by 0.87 mV and passes. At ff_hot it moves VOUT by 2.62 mV and misses the plan's 2 mV, while the balance stays at 0.995, so that the step there costs accuracy rather than charge. The balance is within 1% of 1.0 at both corners and both steps, far from the 19% to 27% short that the plan found at the hot floors with its own deck. The pump bench of the clock floor study keeps a hundredth of the period, so its figures at ff_hot may read VOUT about 3 mV high. The start-up deck of the pump gives no balance, because its stage capacitors still store charge that VIN has given.

### Settling rule

The steady bench starts from VOUT and the pump nodes preset on a line from VIN to 1.0 V. After each window of 20 clock periods it extrapolates VOUT by Aitken's rule from that window's mean and the means of the windows 10 and 20 before it, and it stops once the extrapolation moves less than 1 mV from one window to the next. The plan names three neighbouring windows. At tt the output's time constant is about 27 windows, so neighbouring means shrink by only 4% a window, and a microvolt of ripple moves their extrapolation by about a millivolt. Windows ten apart shrink by about a third. A run needs at least 22 windows, and one that has not settled after 40 prints no VOUT and no steady VIN current. Where the short first run finds no clock, a window is 100 us, 20 periods of a notional 200 kHz.

`make settling-check` runs the bench at tt from presets 50 mV below and above 1.0 V, with means ten windows apart and with neighbouring means (`--at spacing=1`).

| Windows between the means | Preset, V | VOUT, V | Windows run | CPU, s |
|---|---|---|---|---|
| 10 | 0.95 | 1.0964 | 23 | 48.4 |
| 10 | 1.05 | 1.0944 | 23 | 50.3 |
| 1 | 0.95 | 1.0987 | 6 | 15.8 |
| 1 | 1.05 | 1.0941 | 6 | 14.9 |

With means ten windows apart the two presets agree within 1.97 mV, inside the plan's 2 mV. Neighbouring means stop 4.55 mV apart and miss it, which is why the bench spaces them. The hot corners are not preset from below as the plan asks, because a deck can't tell the corners apart. They run from the same preset of 1.0 V, and ff_hot settles above it.

### Figures at every corner

The table gives the figures of one run of `make signoff` on this design, read by `python -m pegpump.studies.bench_checks corners`. VOUT is the steady bench's settled value, and the clock, its swing at the stage capacitors and the steady VIN current come from the same runs. The start-up VIN current is the largest mean over 20 clock periods up to the crossing, or the run's mean current where the clock gave fewer periods. CI runs the start-up bench at the nine locked corners only.

| Corner | VOUT, V | Start-up, ms | Clock, kHz | Swing, % | Steady VIN, uA | Start-up VIN, uA | Start-up CPU, s |
|---|---|---|---|---|---|---|---|
| tt | 1.095 | 1.603 | 898 | 92.9 | 11.3 | 19.2 | 219 |
| tt_cold | 0.515 | none in 2 ms | 193 | 84.8 | 3.3 | 4.1 | 54 |
| tt_hot | 1.303 | 0.967 | 2,215 | 86.4 | 33.6 | 48.4 | 164 |
| ss_cold | 0.099 | none in 2 ms | no clock |  | 0.6 | 0.7, no clock | 110 |
| ss | 0.619 | none in 2 ms | 305 | 83.5 | 5.0 | 6.6 | 54 |
| ss_hot | 0.992 | none in 2 ms | 1,020 | 87.5 | 16.8 | 25.1 | 192 |
| ff_cold | 0.882 | none in 2 ms | 577 | 93.4 | 7.4 | 10.4 | 157 |
| ff | 1.300 | 0.597 | 2,127 | 93.6 | 24.8 | 40.7 | 102 |
| ff_hot | 1.335 | 1.098 | 4,552 | 67.7 | 82.5 | 96.3 | 351 |
| sf_cold | 0.212 | not run | no clock |  | 0.3 | not run |  |
| sf | 0.288 | not run | no clock |  | 2.8 | not run |  |
| sf_hot | 0.309 | not run | no clock |  | 20.5 | not run |  |
| fs_cold | 0.137 | not run | 235 | 61.0 | 2.2 | not run |  |
| fs | not settled | not run | no clock |  | none | not run |  |
| fs_hot | 0.258 | not run | no clock |  | 39.3 | not run |  |

The booster meets VOUT at tt, tt_hot, ff and ff_hot, and start-up within 2 ms at tt, tt_hot, ff and ff_hot. The VIN current stays within 100 uA at every corner, in steady state and in start-up. At tt_hot and ff_hot the two clocks stand above VIN / 2 together for part of each period, as section Non-overlap generator sets out, and at ff_hot the steady bench's dead time reads that overlap as a long gap. The skewed corners other than fs_cold give no clock, as in the sizing runs on the schematic, and their VOUT is what the diodes pass from VIN. At fs the steady bench has not settled after 40 windows. `signoff/pending` lists each miss with these figures.

The locked yield row's 40 mismatch samples at tt all reach 1.0 V. `make mc200` gives the yield on 200 samples. In one run of it all 200 reach 1.0 V, a yield of 1.000 with a 95% interval of 0.981 to 1.000, so that the whole interval meets the specification's yield of 0.9. No sample loses its clock. Over the 200 samples VOUT has a mean of 1.093 V, a standard deviation of 9.1 mV and a least value of 1.056 V, and the least swing is 90.6%.

`make startup-skewed` runs the start-up bench at the six skewed corners outside CI. These figures, `startup_1v_skewed`, come from one run of it. No corner crosses 1.0 V. Only fs_cold has a clock, and the start-up VIN current is each run's mean.

| Corner | Start-up, ms | VOUT at the end, V | Start-up VIN current, uA | CPU, s |
|---|---|---|---|---|
| sf_cold | none in 2 ms | 0.213 | 0.36, no clock | 137 |
| sf | none in 2 ms | 0.288 | 2.92, no clock | 190 |
| sf_hot | none in 2 ms | 0.309 | 20.73, no clock | 257 |
| fs_cold | none in 2 ms | 0.108 | 2.27 | 77 |
| fs | none in 2 ms | 0.157 | 13.35, no clock | 137 |
| fs_hot | none in 2 ms | 0.259 | 39.35, no clock | 127 |

### Cost and CI time

In the run of the corner table the benches took 67.3 core-minutes of ngspice, as the figure `cpu_s` of each run adds up.

| Runs | Core-minutes |
|---|---|
| `steady` at the nine locked corners, with 40 mismatch samples at tt and the run at VIN 0.25 V | 37.1 |
| `startup` at the nine locked corners | 23.4 |
| `steady` at the six skewed corners | 6.8 |

That run of `make signoff` took 18.7 minutes on this machine of eight cores while other runs shared it, with 70.7 minutes of CPU in all, and the unit tests took 7.9 minutes more on one core. A machine of two cores would take about 40 minutes from that CPU time, within the 60 minutes that CI may take. The start-up at ff_hot, 351 s of CPU, is the longest single run, with a step of a hundredth of its period. A start-up run meets the target of about 2 core-minutes at tt_cold, ss_cold, ss and ff only, and the skewed corners' start-up runs outside CI until it does everywhere. pytest runs its cases one after another, so CI needs no parallel pytest.
