# Primitives of the clock chain

The ring oscillator, the non-overlap generator and the clock buffers are built from five primitives. The `inverter` gives the gain, the `nor` holds the two clock phases apart in the non-overlap generator, the `dnw_ring` isolates the p-well under its nFETs, the `body_bias` resistor feeds that p-well from VIN, and the tap rings tie wells and substrate. Each is a cell object in `pegpump.cells`, and its generator writes the SPICE, GDS and LEF views from the same object. The catalogue in `pegpump.catalogue` holds an instance of each, and sign-off checks every one.

## Inverter

`Inverter` draws `nfet_01v8_lvt` and `pfet_01v8_lvt` with one gate length for both. The nFET row lies at the bottom and the pFET row above it in an n-well. The gates of both rows are contacted between the rows, where one met1 bus joins them as the input. The fingers alternate source and drain from the left. The sources run out to a met1 bus below the nFET (VSS) and above the pFET (VDD). The drains climb by via1 to one met2 plate over both rows, the output. A p+ strip under VSS taps the nFET's body and an n+ strip over VDD taps the n-well, each on a port of its own.

One nitride cut (NPC) covers both rows of gate contacts. It reaches 0.1 um past every contact, as rule licon.15 asks, and ends 0.09 um from the nFET's gates, the least space that rule npc.4 allows. At a gate length of 0.35 um it therefore reaches 0.01 um past the outer gates.

| Port | Metal | Meaning |
|---|---|---|
| IN | met1 | both gates |
| OUT | met2 | both drains |
| VDD | met1 | pFET source |
| VSS | met1 | nFET source |
| PWELL | met1 | nFET body, the p+ strip |
| NWELL | met1 | pFET body, the n+ strip |

| Field | Meaning |
|---|---|
| `nfet_width`, `nfet_fingers` | width of one nFET finger and the number of fingers |
| `pfet_width`, `pfet_fingers` | the same for the pFET |
| `length` | gate length of both devices, 0.35 um at least |

`pins()` gives the metal and box of each port's label in the cell's own um coordinates. The cells of the clock chain read it to wire their gates.

The SPICE view gives each finger as its own instance, with the junction areas and perimeters of its drawn source and drain. A diffusion between two fingers is split between them. Because the bodies are ports, you can bias the nFET's p-well forward and tie the n-well apart from the pFET's source.

The catalogue holds two sizes. `inverter` has four nFET fingers of 5 um and one pFET finger of 1 um at 0.35 um, the clock chain's kind of inverter with an nFET 20 times the pFET's width. `inverter_large` has nine nFET fingers of 8 um and three pFET fingers of 1.2 um at 0.5 um, so that sign-off also sees an odd finger count and a pFET row of several fingers.

The inverter table in the hand models guide gives the devices' currents per um at every locked corner. Use it rather than the booster architecture's figures, which came from 10 um devices and do not hold for narrow fingers.

## Inverter in an isolated p-well

`IsolatedInverter` places an inverter inside a `dnw_ring`, 0.7 um clear of the ring's p+ tap so that the inverter's n-well stays the n-well spacing away from the ring's. The inverter's n-well lies over the deep n-well and joins it, so the pFET's body is the deep n-well. The inverter's p+ strip and the ring's p+ ring both tap the isolated p-well.

| Port | Meaning |
|---|---|
| IN, OUT, VDD, VSS | the inverter's |
| PWELL | the isolated p-well, the nFET's body |
| DNW | the deep n-well and the pFET's n-well |

In the booster, DNW sits at VIN, so the p-well junction to the deep n-well is never forward-biased, and PWELL is fed from VIN through `body_bias`. The substrate outside the deep n-well has no tap in this cell. The cell that places it ties the substrate.

## Two-input NOR

`Nor` draws a two-input NOR of the inverter's devices, `nfet_01v8_lvt` and `pfet_01v8_lvt` at one gate length, with each body on a port of its own. Its rows, buses and taps lie where an inverter of twice its fingers puts them, so a NOR and an inverter of the same finger widths line up in one row. The NOR draws its rows, taps and n-well with the inverter's own drawing methods, so when you change how the inverter draws them, the NOR changes with them.

The nFET row holds the fingers of both inputs in parallel between OUT and VSS. The pFET row holds series stacks. Each stack runs from VDD through the gate of A to a middle diffusion, and on through the gate of B to OUT. Each stack is the mirror of the one before it, so that neighbouring stacks share their VDD or OUT diffusion. The middle diffusion has no contact, and in the SPICE view the middle of stack n is the internal net MIDn.

The gates of both rows take their inputs in the order A, B, B, A from the left, repeating, so each column of gates carries one input. Between the rows, the poly contacts of each column are joined on li and reach the met1 bus of their input. Bus A lies over the nFET's contacts and runs out to the cell's left edge. Bus B lies over the pFET's contacts and runs out to the right edge. A router can therefore reach each input on met1 from outside the cell. The sources run out to VSS and VDD, and the drains of both rows climb by via1 to one met2 plate, OUT, as in the inverter.

| Port | Metal | Meaning |
|---|---|---|
| A | met1 | the lower bus between the rows, open to the cell's left edge |
| B | met1 | the upper bus between the rows, open to the cell's right edge |
| OUT | met2 | the nFET drains and the ends of the stacks |
| VDD | met1 | the pFET stacks' sources |
| VSS | met1 | the nFET sources |
| PWELL | met1 | nFET body, the p+ strip |
| NWELL | met1 | pFET body, the n+ strip |

| Field | Meaning |
|---|---|
| `nfet_width`, `nfet_fingers` | width of one nFET finger and the number of fingers of each input |
| `pfet_width`, `pfet_fingers` | width of one pFET finger and the number of stacks, which is also the number of pFET fingers of each input |
| `length` | gate length of both devices, 0.35 um at least |

The SPICE view gives each finger as its own instance with the junction areas and perimeters of its drawn diffusions, as the inverter's does. `pins()` gives each port's metal and labelled box, and `outline()` gives the cell's outer edges, both in um in the cell's own coordinates.

The catalogue's `nor` has two nFET fingers of 5 um and one pFET stack of 1 um for each input, at 0.35 um, so its rows match those of `inverter`.

## Tap rings

`TapRing` draws a closed ring of tap with contacts, local interconnect and met1 around an inner box. A p+ ring (`implant="p"`) ties the substrate or a p-well and has the port VSS. An n+ ring (`implant="n"`) sits in an n-well ring of its own, just wide enough for the n-well's width rule, and has the port VDD. The contacts of the ring's top and bottom sides stay a cut spacing clear of those of its left and right sides. The catalogue's `tap_ring` and `tap_ring_n` enclose 10 um by 10 um.

## Deep n-well ring

`DnwRing` isolates a p-well. Its inner box holds what sits in the p-well. Outwards from the box lie a p+ ring (PWELL), a gap of 0.4 um, and an n-well ring that carries an n+ tap ring (DNW). The deep n-well ends under the n-well ring, 1.05 um past the ring's inner edge, and the ring reaches 0.45 um past the deep n-well. These clear the well rules' 1.03 um and 0.4 um. The catalogue's `dnw_ring` has an inner box of 10 um by 10 um.

| Port | Meaning |
|---|---|
| DNW | the deep n-well and its n-well ring |
| PWELL | the isolated p-well |

## Body-bias resistor

`BodyBias` draws `res_xhigh_po` as straight segments side by side, each a poly strip with a contact head of 2.16 um at both ends. Local interconnect joins neighbouring heads, alternately at the top and the bottom, so the segments are in series from SUPPLY to PWELL. The resistor lies over the substrate, which a p+ ring ties to VSS, and the SPICE view gives the substrate as each segment's third terminal.

| Port | Meaning |
|---|---|
| SUPPLY | the end at the supply, VIN in the booster |
| PWELL | the end at the isolated p-well |
| VSS | the substrate under the resistor |

| Field | Meaning |
|---|---|
| `width` | one of the kit's widths, 0.35, 0.69, 1.41, 2.85 or 5.73 um, the only ones that extract as a named device |
| `length` | body length of one segment |
| `segments` | number of segments in series |

Each segment is the kit's subcircuit for its width, such as `sky130_fd_pr__res_xhigh_po_0p35`. Its length is the body and the resistor marker's 0.08 um reach into each head, which is the length that Magic extracts.

### Sizing the feed

The feed must hold the p-well's junction current at the fast corner and 80 C, where a p-well tied to VIN draws microamps. The body-bias leakage run (`make leakage`, which writes `build/leakage/body_leakage.md`) places 50 `inverter_isolated` cells, 1,000 um of nFET on one p-well, at ff, 80 C and low passives. VIN, VDD and the deep n-well sit at 0.5 V, and the input at whichever of 0 V and VIN draws more. These are its figures.

| Figure at ff, 80 C and VIN 0.5 V | Value |
|---|---|
| p-well current when tied to VIN | 89.31 uA |
| p-well voltage at which the current reaches 100 nA | 0.2326 V |
| least feed for 1,000 um of nFET | 2.674 MOhm |
| one segment of 0.35 um by 20 um | 111.11 kOhm |
| segments that reach the least feed | 25 |
| p-well current through the catalogue's `body_bias` | 96.7 nA |
| p-well voltage through it | 0.231 V |

The least feed times the nFET width, 2,674 MOhm um, stays the same for any p-well, so a smaller p-well needs a proportionally larger feed. The catalogue's `body_bias` holds the 25 segments that the run asks for at 1,000 um.

The same run feeds the block through `body_bias` at VIN 0.30 V at every locked corner. The forward bias holds when cold and limits itself when hot.

| Corner | P-well voltage | P-well current |
|---|---|---|
| tt | 0.283 V | 4.66 nA |
| tt_cold | 0.299 V | 0.16 nA |
| tt_hot | 0.190 V | 33.9 nA |
| ss_cold | 0.299 V | 0.16 nA |
| ss | 0.285 V | 4.91 nA |
| ss_hot | 0.195 V | 37.9 nA |
| ff_cold | 0.299 V | 0.16 nA |
| ff | 0.285 V | 4.88 nA |
| ff_hot | 0.195 V | 37.7 nA |

At -20 C most of the current is ngspice's minimum conductance of 1 pS across each junction rather than junction current, so read it as an upper bound.

### Temperature

The kit's model card gives the resistor's body a first-order coefficient of -1.47e-3 less 5e-7 per ohm of sheet resistance, a second-order coefficient of 2.7e-6 and a reference of 25 C. ngspice drops both coefficients, because the kit writes the body as an expression of its own voltage, so it gives a segment the same value at every temperature. Every run that pegpump starts puts the coefficients back. `pegpump.tech.sky130.resistor_correction` writes the subcircuits that do it, ahead of the models, and its description explains how they work.

At the typical sheet resistance of 2,000 ohm the first-order coefficient is -2.47e-3, not the -1.47e-3 that the booster architecture (section Device choices) takes from the card. A segment is therefore 0.872 of its 25 C value at 80 C and 1.117 times it at -20 C, and at the low corner's 1,700 ohm it is 0.881 of it at 80 C. The tests hold a simulated segment to these hand figures within 0.1%.

Runs that signoff makes don't get the correction, because signoff writes the kit's models ahead of any file that the project includes and ngspice keeps the first definition of a subcircuit. No bench that signoff runs places `body_bias` yet. Until one puts the coefficients back, its figures at -20 C and 80 C take the resistor at its 25 C value.

## Views and checks

`python -m pegpump --out build` writes `spice/`, `gds/` and `lef/` for every catalogue cell. The LEF view is a macro of CLASS BLOCK whose size is the layout's bounding box over all layers. Each port's pin is its labelled pin box on its own metal, and the rest of the metal of li1 and met1 to met4 is obstruction. Its geometry keeps the layout's coordinates, and ORIGIN moves the bounding box's lower left corner to the placement point.

| Check | Does |
|---|---|
| `signoff run signoff/booster.toml` | DRC, LVS, extraction and the LEF check of every listed cell |
| `make check-views` | reads each cell's GDS, LEF and SPICE views back, and compares the ports, their order, their metals and the size |
| `make check-rings` | checks that each lone ring's ports lie on closed tap rings of the right kind with contacts on every side, on nets of their own |
| `make check-nitride` | checks that NPC encloses every poly contact by 0.1 um and keeps 0.09 um from every gate (rules licon.15, licon.18 and npc.4) |

The lone rings hold no device, and signoff's LVS refuses a schematic without one. Their LVS item stays open in `signoff/pending` with a reason that starts with 'tool:', and `make check-rings` stands in for it. The same generators' rings pass LVS inside `native_diode_05v0`, `dickson_pump` and `inverter_isolated`.

Sign-off's DRC does not see the three rules of `make check-nitride`. The kit's KLayout deck checks the width and spacing of NPC and its space to contacts on diffusion, but not its enclosure of poly contacts outside the core or its space to gates. Magic ignores a drawn NPC when it reads GDS and makes its own around every poly contact. `make` therefore runs `make check-nitride` before sign-off, and the planted fault `short_nitride_cut`, whose NPC ends at the outer gates' edges, shows that the check catches a cut that is too short.
