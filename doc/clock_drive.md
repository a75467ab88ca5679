# Boosted clock drive

This guide reports route C of the booster architecture, section Clock drive. In route C the pump's clocks swing a rail above VIN, and a doubler of our own lifts that rail. It describes the three attempts that were built as study subcircuits, their hand sizing at ss_cold, their figures at five locked corners, and the hand checks of routes A and B. None of the three attempts lifted its rail above VIN at any corner, so the booster keeps the first clock chain, which the clock chain guide describes.

## The attempts

Each attempt is one subcircuit of kit devices, written by `pegpump.studies.route_c` from pegpump's typed cells and a few device lines of its own. It has the ports VIN, VOUT, VSS and PWELL. PWELL is the chain's p-well, which a `chain_bias` cell in the deck feeds from VIN. No attempt holds an ideal element or an `m=` on a subcircuit of its own.

| Part | Supply | What it is |
|---|---|---|
| start diode | VIN to RAIL | `nfet_05v0_nvt`, diode-connected, four fingers of 100 um, that lifts RAIL to VIN from rest |
| ring | RAIL | three ring inverters, each into six `res_xhigh_po` segments of 20 um (0.88 MOhm), so that the resistors set the period once RAIL has risen |
| latch | RAIL | the first chain's non-overlap generator |
| buffer stages 1 to 7 | RAIL | the first chain's stages, one instance a stage with fewer, wider fingers |
| final stages | RAIL | 1,000 um of nFET and 256 um of pFET for each phase |
| plate drivers | VIN | an eight-stage buffer of the same widths for each phase, driven from that phase |
| flying capacitors | | MIM arrays of 1.2 pF units, between each driver and its top plate |
| precharge | VIN to each top plate | cross-coupled `nfet_05v0_nvt`, each gated by the other top plate |
| output switches | each top plate to RAIL | cross-coupled `pfet_01v8_lvt`, n-wells on RAIL |
| reservoir | RAIL to VSS | eight MIM units, 10 pF |
| pump | | the catalogue's Dickson pump, its diodes drawn as fingers of 100 um |

The three attempts differ only in the doubler and the pump's diodes.

| Attempt | Flying capacitor, each | Precharge, each | Output switch, each | Pump diode |
|---|---|---|---|---|
| `route_c_attempt1` | 24 units | 50 um | 1,000 um | 200 um |
| `route_c_attempt2` | 48 units | 100 um | 2,000 um | 200 um |
| `route_c_attempt3` | 48 units | 100 um | 2,000 um | 300 um |

Attempt 3 takes the doubler of attempt 2, which kept its rail higher at tt and ss in the screening runs of 100 us, and widens each pump diode by half.

### How an attempt should start

VIN steps from rest, and the start diode lifts RAIL to within a diode's drop of VIN. The ring, the latch and the buffers then run on RAIL as the first chain runs on VIN, at its slow clock. The plate drivers run from VIN and swing the flying capacitors' bottom plates, so the top plates swing from VIN toward twice VIN and pass charge to RAIL. Once RAIL passes VIN the start diode blocks, the ring and the latch speed up on the higher rail, and the final stages swing the pump's clocks by more than VIN. This is the start that finding 26 of the fourth plan review asks for.

In the runs the last step never came. The rail stayed between 0.25 V and 0.29 V at every corner, below VIN, so the start diode never blocked.

## Hand sizing at ss_cold

The doubler's output resistance is 1 / (2 f C), with C each flying capacitor at the low MIM corner. The rail then carries the pump's 8 x 0.5 uA at VOUT 1.0 V into 2 MOhm, and both buffers' switched capacitance at the rail voltage. That gives the rail with ideal switches as (2 VIN - 4 uA / (2 f C)) / (1 + Cbuffers / 2C). The sizing clock is 500 kHz, at which the feasibility runs with ideal clocks of 0.6 V reach 1.56 V at ss_cold. The switch currents come from `benches/route_c_switches.sp` at ss_cold, with 10 um devices, the source at VIN and 0.3 V across the device. Each flying capacitor passes its charge in about 40% of the period, so each switch must carry 2.5 times the rail current.

| Device at ss_cold | Current per um |
|---|---|
| `nfet_05v0_nvt`, VGS = 0 | 0.051 nA |
| `nfet_05v0_nvt`, VGS = VIN | 0.909 uA |
| `pfet_01v8_lvt`, VGS = -VIN | 1.97 nA |
| `pfet_01v8_lvt`, VGS = -0.5 V | 179 nA |
| `pfet_01v8_lvt`, VGS = -VIN, n-well at VSS | 13.9 nA |

| Attempt | Flying capacitor, low corner | Buffers' switched capacitance | Rail, ideal switches | Rail current | Peak switch current |
|---|---|---|---|---|---|
| 1 | 26.5 pF | 17.2 pF | 0.339 V | 6.91 uA | 17.3 uA |
| 2 and 3 | 53.0 pF | 17.2 pF | 0.451 V | 7.88 uA | 19.7 uA |

| Switch at ss_cold | Attempt 1, uA | Share of the peak | Attempts 2 and 3, uA | Share of the peak |
|---|---|---|---|---|
| plate pull-up, 256 um of `pfet_01v8_lvt` at VGS = -VIN | 0.503 | 0.029 | 0.503 | 0.026 |
| precharge, `nfet_05v0_nvt` at VGS = VIN | 45.5 | 2.63 | 90.9 | 4.62 |
| output, `pfet_01v8_lvt` at VGS = -VIN | 1.97 | 0.114 | 3.93 | 0.200 |

The hand sizing shows that no attempt aims at ss_cold. The native precharge carries several times its peak, but the plate pull-up gives 3% of it and the output switches 11% to 20%. Those are the figures of finding 22 of the fourth plan review. A pull-up with its n-well at VSS gives seven times more, but it needs an input that swings the whole of VIN, and the output switches need a gate below VSS or a rail above VIN to turn fully on. Both come only once the rail has risen, so the hand sizing says that at ss_cold each attempt's doubler starves before the rail can rise. The attempts were run at ss_cold all the same, as the plan asks, and their figures there confirm it.

## Figures at five corners

Every figure below comes from runs of `pegpump.studies.clock_drive`, which calls `signoff sim build/study/clock_drive/study.toml` on the schematic with one ngspice thread a run. `make clock-drive` makes all of them in one go. Each run starts from rest, VIN steps to 0.30 V at 1 us, and VOUT drives 2 MOhm and 1 nF for 2 ms. VOUT, its slope, the steady VIN current, the clock and the rail are means over the last 20 periods of clock 1. The start-up VIN current is the largest mean over 20 periods of clock 1, counted through VIN / 2, up to the 1.0 V crossing or to the run's end without one. A dash there means that clock 1 never swung through VIN / 2 for 21 periods.

No run reached 1.0 V within 2 ms.

| Attempt | Corner | VOUT at 2 ms, V | VOUT slope, mV/ms | Start-up VIN current, uA | Steady VIN current, uA | Clock, kHz | Clock 1 high, V | Rail, V | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 0.754 | 169 | 21.5 | 20.7 | 752 | 0.256 | 0.281 | 1,712 |
| 1 | ss | 0.255 | 17 | - | 5.1 | 224 | 0.136 | 0.271 | 1,504 |
| 1 | ss_cold | | | - | | no clock | | | 1,094 |
| 1 | tt_cold | 0.203 | 37 | 3.7 | 3.7 | 282 | 0.157 | 0.270 | 1,481 |
| 1 | ff_hot | 0.318 | -3 | - | 58.9 | 2,516 | 0.089 | 0.255 | 1,580 |
| 2 | tt | 0.939 | 163 | 27.1 | 23.8 | 863 | 0.295 | 0.288 | 1,906 |
| 2 | ss | 0.272 | 20 | - | 5.9 | 488 | 0.076 | 0.274 | 1,673 |
| 2 | ss_cold | | | - | | no clock | | | 1,156 |
| 2 | tt_cold | 0.228 | 46 | 4.8 | 4.4 | 162 | 0.228 | 0.274 | 1,846 |
| 2 | ff_hot | 0.319 | -3 | - | 59.7 | 2,526 | 0.088 | 0.257 | 1,950 |
| 3 | tt | 0.878 | 184 | 27.4 | 24.6 | 833 | 0.283 | 0.286 | 2,140 |
| 3 | ss | 0.274 | 12 | - | 5.9 | 485 | 0.074 | 0.274 | 1,910 |
| 3 | ss_cold | | | - | | no clock | | | 1,404 |
| 3 | tt_cold | 0.238 | 39 | 4.9 | 4.5 | 322 | 0.151 | 0.274 | 1,923 |
| 3 | ff_hot | 0.311 | -4 | - | 59.8 | 2,523 | 0.079 | 0.257 | 1,974 |

At ss_cold clock 1 swings less than a tenth of VIN over each run's last tenth, and the study prints no settled figures there.

At tt, attempt 2 comes nearest, with VOUT still rising at 163 mV/ms at 2 ms. The first chain reached 1.0 V at tt in 1.994 ms on the same schematic (clock chain guide, section The booster), so each attempt is slower than the chain it was meant to improve. Its buffers carry the pump from a rail 12 mV to 45 mV below VIN, and its plate drivers load the phases and draw from VIN besides. At ss and ff_hot clock 1 swings less than half of VIN. At ff_hot VOUT stays near VIN and the VIN current is 59 uA to 60 uA. That steady current holds the limit with the hot corners' 1% margin. The start-up VIN current can't be given there, since clock 1 never swings through VIN / 2, and VOUT stays far from 1.0 V.

Wider diodes (attempt 3 against attempt 2) lift VOUT's slope at tt by an eighth and VOUT at tt_cold by 10 mV, and lower VOUT at tt at 2 ms by 61 mV. At ff_hot, where the reverse current counts most, VOUT is 8 mV lower and the VIN current the same. The runs can't show either effect clearly while the rail stays below VIN.

### Start-up at ss_cold

At ss_cold no attempt made a clock within 2 ms. The rail rose to between 0.27 V and 0.29 V through the start diode, and clock 1 stayed within 10 mV of VSS. The ring on a rail of 0.28 V did not start, as the first chain's ring did not start on VIN at ss_cold within 200 us. So the rail's rise and the clock after it can't be given. The study prints them from the first 10 periods and from 10 periods after the rail passes 0.45 V, and at every corner it found the rail never passed 0.45 V.

| Attempt | Corner | Rail over the first 10 periods, V | Clock over the first 10 periods, kHz |
|---|---|---|---|
| 1 | tt | 0.269 | 601 |
| 1 | ss | 0.267 | 240 |
| 1 | tt_cold | 0.257 | 148 |
| 2 | tt | 0.272 | 664 |
| 2 | ss | 0.268 | 254 |
| 2 | tt_cold | 0.258 | 166 |
| 3 | tt | 0.274 | 515 |
| 3 | ss | 0.268 | 230 |
| 3 | tt_cold | 0.258 | 165 |

At ss_cold and ff_hot the study found fewer than 10 periods across the middle of clock 1's range.

### Lowest VIN at which the oscillator starts at tt

The search runs the start-up deck for 200 us at tt, at VIN from 0.10 V to 0.30 V in steps of 40 mV, then in steps of 10 mV below the lowest VIN that started. A VIN counts as a start when clock 1 makes more than 10 rises through VIN / 2 within the run.

| Attempt | Started at, V | Did not start at, V | Lowest VIN with every higher VIN starting |
|---|---|---|---|
| 1 | 0.19, 0.22, 0.26, 0.30 | 0.10, 0.14, 0.18, 0.20, 0.21 | 0.22 V |
| 2 | 0.19, 0.22, 0.26, 0.30 | 0.10, 0.14, 0.18, 0.20, 0.21 | 0.22 V |
| 3 | 0.19, 0.22, 0.26, 0.30 | 0.10, 0.14, 0.18, 0.20, 0.21 | 0.22 V |

Every attempt started at 0.19 V but not at 0.20 V or 0.21 V within 200 us. The start is not monotonic in VIN near its edge, and the study reports 0.22 V, the lowest VIN above which every run started. Why 0.19 V starts and 0.20 V does not was not looked into.

### Unloaded VOUT at VIN 0.50 V

The kit's documents on this machine state no rated voltage for `nfet_05v0_nvt` or `cap_mim_m3_1`. The device tables of the kit's xschem and KLayout notes call `nfet_05v0_nvt` a 5 V native device and give no limit. Its model card holds a junction breakdown parameter, `bvs = 12.69`, which is no operating rating. The kit's CVC checker file lists `nfet_05v0_nvt` with no Vgs or Vds limit, and `cap_mim_m3_1` with none. So the guide gives the highest voltage across each device instead.

`benches/route_c_unloaded.sp` steps VIN to 0.50 V from rest, with 10 pF and no load on VOUT, for 300 us. In 11 of the 14 runs that gave figures, both clocks stopped within the run, one high and one at VSS. In 9 of those the rail froze above twice VIN, at up to 13.2 V (attempt 3 at tt). No doubler from 0.50 V can give such a rail, so these runs show a fault of the attempts or of the simulation that this study did not find. Their figures are not fit for a rating check. Only the three runs at ss_cold kept their clocks.

| Attempt | Corner | VOUT, V | Rail, V | Pump's last node, V | Across a stage capacitor, V |
|---|---|---|---|---|---|
| 1 | ss_cold | 2.140 | 0.507 | 2.459 | 2.514 |
| 2 | ss_cold | 2.380 | 0.560 | 2.759 | 2.816 |
| 3 | ss_cold | 2.327 | 0.543 | 2.685 | 2.736 |

In these three runs the highest voltage across a stage capacitor is 2.8 V, and the pump's last diode sees at most 2.8 V from its gate to the substrate. The runs with stopped clocks read up to 5.3 V across a stage capacitor. The rating check stays open until that fault is found.

## Cost

A start-up run of 2 ms took 1,094 s to 2,140 s of CPU on one core, 0.55 s to 1.07 s a simulated microsecond. That is four to seven times the target of about 5 core-minutes in finding 27 of the fourth plan review. The attempts hold far fewer devices than the first booster, because their buffer stages are single instances with fingers of up to 100 um.

| Attempt | `nfet_01v8_lvt` | `pfet_01v8_lvt` | `nfet_05v0_nvt` | All |
|---|---|---|---|---|
| 1 | 110 | 100 | 26 | 236 |
| 2 | 110 | 120 | 30 | 260 |
| 3 | 110 | 120 | 39 | 269 |

The first booster holds 642 transistors in its extraction. Fewer device lines did not make the runs cheaper. At tt attempt 1 took 0.86 s of CPU a simulated microsecond, and the first booster's schematic 0.60 s (clock chain guide, section Simulation cost of the booster). What sets the cost of these runs was not looked into.

## Routes A and B

`make routes` runs the hand checks of both routes (`pegpump.studies.routes`), with no simulation. It keeps the latch that the checks were made on, whose NORs have four pFET stacks, and the ring model's K of 1.25 that was fitted to it, so that its figures stand as the choice was made.

Route A keeps the chain on VIN. On the ring model, the clock ratio between ff_hot and ss_hot at 80 C comes within 3.3 only with a p-well fed by process, which must sit at 0.040 V or less at ff_hot and at 0.30 V at ss_hot. With every lever that the model can express, ss reaches 833 kHz on the model and 699 kHz once the model's error at ss is taken out, against the 794 kHz floor. Route A is not worth building.

Route B runs the ring, the latch and early buffer stages from a pump node. Its loss k x Csw x VR / C is 65 mV to 115 mV from node 1 at 0.45 V for the plan's rail through buffer stage 3 or 4, against a margin of about 50 mV at tt. A smaller rail that feeds only the ring, the latch and buffer stages 1 and 2 from node 1 costs 40 mV and passes the hand check. Route B as planned is not worth building, and that smaller form is worth a bench run.

## Choice

The plan builds the route that meets `vout_2meg` and `startup_1v` at the most locked corners, within 100 uA and the rated voltages. No attempt of route C meets either row at any of the five corners, and at tt each is slower than the first chain. Routes A and B fail their hand checks as planned. So no route is built, and the booster keeps the first clock chain. tt_cold and ss_cold stay unmet after their three attempts, with these best figures.

| Corner | Best VOUT at 2 ms | Attempt | What limits it |
|---|---|---|---|
| tt_cold | 0.238 V, rising at 39 mV/ms | 3 | the rail stays at 0.27 V, so the clock swings 0.15 V at 322 kHz |
| ss_cold | no clock | all three | the ring doesn't start on a rail of 0.28 V, and the doubler's pull-up and output switches give 3% and 11% to 20% of their peak |

The next design needs a doubler that lifts the rail above VIN from the first cycles at every corner. By the hand sizing and the runs, that takes switches whose gates swing more than VIN from the start, and a ring that starts at ss_cold on VIN.

## Cells that a boosted drive would need

No new cell is drawn, since no attempt is chosen. A boosted drive of this form would add these cells to the booster, each drawn by pegpump and signed off on its own.

| Cell | Contents |
|---|---|
| a doubler | two flying MIM arrays, cross-coupled `nfet_05v0_nvt` precharge, cross-coupled `pfet_01v8_lvt` output switches, and a reservoir MIM array |
| a plate driver | a clock buffer on VIN for each flying capacitor |
| a start diode | a diode-connected `nfet_05v0_nvt` from VIN to the rail, as `native_diode` with other fingers |
| an RC ring | three ring inverters with `res_xhigh_po` segments between them |

The rail's flying and reservoir capacitors take 56 MIM units of 1.2 pF in attempt 1 and 104 in attempts 2 and 3. At the pump's 730 um2 a unit that is about 41,000 um2 and 76,000 um2 beside the booster's 85,676 um2, so attempts 2 and 3 would pass the limit of 150,000 um2.

## Running the study

The attempts keep the latch that they were run with, whose NORs have four pFET stacks. `make clock-drive` writes the attempts' netlists, decks and signoff configuration under `build/study/clock_drive`, runs the switch bench at ss_cold, the start-up deck at the five corners, the unloaded deck at VIN 0.50 V and the oscillator search at tt, and writes `build/study/clock_drive/clock_drive.md`. It takes about an hour and a half on eight cores. `python -m pegpump.studies.clock_drive --report-only` writes the tables again from the runs already there. The study and its decks are outside CI, and no locked row reads them.

The tables of the study also hold a second calculation of one run's start-up VIN current. For attempt 1 at tt, `pegpump.models.startup_figures` gives 21.511 uA and a plain loop over the same windows gives 21.513 uA.

## Not run or not done

- No attempt reached 1.0 V, so no start-up time is given, and the start-up VIN current's project row is not written. It waits for a start-up run that CI can afford.
- The clocks stopped in 11 of the 14 unloaded runs at VIN 0.50 V that gave figures, and one run (attempt 1 at tt_cold) wrote a time axis that the reader refused. The cause of the stopped clocks was not found, and the rated-voltage check is open.
- Forms screened in runs of 60 us to 100 us before these three were dropped and are not kept in the project, so their figures are not reported. They were a supply selector of two cross-coupled pFETs, a pFET start switch held by an inverter or by the top plates' peak, plate drivers of native nFETs switched by the boosted clocks, and inverter plate drivers with their pFETs' n-wells on a feed to VSS. None of them lifted the rail above VIN at tt.
- No steady run preset near the working point was made. The settled figures are the last 20 periods of each 2 ms start-up run, where VOUT was still moving, so they are not settled values.
- The reduced route B was not run on a bench.
- Nothing of route C was laid out, extracted or run with the body-bias resistor's temperature coefficients, and no mismatch was run.
- The six skewed corners and the other four locked corners were not run.
