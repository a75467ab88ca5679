# Cells of the clock chain

The booster's clock chain is a three-stage ring oscillator, a two-phase non-overlap generator and one clock buffer for each phase. Each of these cells is a row of primitive gates, `Inverter` and `Nor` cells, inside one deep n-well ring, so that every nFET of the cell sits in one isolated p-well. A separate body-bias resistor, `chain_bias`, feeds that p-well through the cell's PWELL port. Each cell is a frozen dataclass in `pegpump.cells`, and its generator writes the SPICE, GDS and LEF views from the same object.

## How the chain runs

The ring's three inverters and the non-overlap generator's latch form one loop. PHASE2 of the non-overlap generator drives the ring's IN, and the ring's OUT drives the generator's IN. Each phase can rise only once the other has fallen, and the ring turns only once the latch has settled, so the ring can never run faster than the latch can follow. The clock's period is the time around that loop. Each phase then drives its own clock buffer, and each buffer drives the four stage capacitors of one phase of `dickson_pump`.

| Net of the booster | From | To |
|---|---|---|
| phase 2 | `nonoverlap` PHASE2 | `ring_oscillator` IN and the second `clock_buffer` |
| clock | `ring_oscillator` OUT | `nonoverlap` IN |
| phase 1 | `nonoverlap` PHASE1 | the first `clock_buffer` |
| p-well | `chain_bias` PWELL | PWELL of every cell of the chain |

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

`Nonoverlap` turns the ring's clock into two phases that are never high together. One inverter turns IN into INB. A pair of the same inverter delays IN by two stages, through DELAY1 to DELAY2. Two cross-coupled NORs give PHASE1 = NOR(DELAY2, PHASE2) and PHASE2 = NOR(INB, PHASE1).

The pair is there for symmetry. PHASE2 waits for INB to fall and then rises through the NOR's series pFETs, so without the pair PHASE1 would stay high for two gate delays less than PHASE2.

| Port | Meaning |
|---|---|
| IN | the clock from the ring oscillator |
| PHASE1 | high while IN is low, once PHASE2 has fallen |
| PHASE2 | high while IN is high, once PHASE1 has fallen |
| VDD, VSS, PWELL | as in the ring oscillator |

| Field | Meaning |
|---|---|
| `inverter` | the `Inverter` of INB and of the pair |
| `nor` | the `Nor` of both phases |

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
| `nonoverlap_nor` | one finger of 8 um for each input | four series stacks of 1 um | both NORs of `nonoverlap` |
| `buffer_stage1` | one finger of 8 um | two fingers of 1 um | stage 1 of `clock_buffer` |
| `buffer_stage2` | one finger of 16 um | four fingers of 1 um | stage 2 |
| `buffer_stage3` | two fingers of 16 um | eight fingers of 1 um | stage 3 |
| `buffer_unit` | four fingers of 16 um | four fingers of 4 um | stages 4 to 8, in one, two, four, eight and sixteen copies |

The buffer's eight stages each double the last, from 8 um to 1,024 um of nFET. `chain_bias` is the `BodyBias` generator in six segments, 667 kOhm, which feeds the p-wells of the whole chain.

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
