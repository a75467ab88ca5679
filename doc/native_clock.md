# Native clock drive

This guide reports the third clock drive of the booster architecture, section Clock drive. The drive is built of native nFETs and MIM capacitors alone, so that its currents follow the corners no more than the native devices do. It was studied on the schematic with the pump, 2 MOhm and 1 nF at every project corner. The guide describes the chosen drive and how it runs, its hand sizing beside the simulated figures, the ring forms, the buffer attempts, the choice, the cells that the layout needs and their area, and what was not run.

The chosen drive, `native_drive`, starts from rest at every corner and clocks the pump at all fifteen. It misses the swing and edge targets at every corner, as the section Figures sets out.

## The drive

`pegpump.studies.native_forms` writes the drive and each of its parts as study subcircuits of kit devices. No part holds a resistor, an ideal element or an `m=` on a subcircuit of our own.

| Port | Direction | Description |
|---|---|---|
| CLK1, CLK2 | out | the pump's two clocks, each swinging from VSS toward VIN |
| VIN | supply in | the photovoltaic cell's voltage, from which every part runs |
| VSS | ground | substrate and return |

| Part | Subcircuit | Contents |
|---|---|---|
| ring | `native_ring` | three pair stages, closed with their wires crossed |
| restoring stage | `native_restore` | one pair stage that lifts the ring's outputs to full VIN as A and AB |
| pre-drivers | `native_pre1`, `native_pre2` | two pair stages from A and AB to X1 and X2 |
| delay pair | `native_delay` | a pair stage that makes XB1 and XB2 from X2 and X1 |
| output stage | `native_output` | each clock's pull-up and pull-down, two reservoirs and their switches |

Every pair stage has the same form. Each output has a pull-down of `nfet_05v0_nvt` driven by the other input, a cross-coupled pull-down driven by the other output, and a pull-up of `nfet_05v0_nvt` whose gate is charged from the in-phase input through an `nfet_03v3_nvt` with its gate on VIN and lifted above VIN by a MIM capacitor to the output. A keeper of eight `nfet_03v3_nvt` of 0.42 um at 0.5 um in series, each gate on its own source, holds the output high. The buffer pairs add a depletion follower of `nfet_03v3_nvt` from VIN, driven by the in-phase input.

| Stage | Pull-down, cross and pull-up | Gate feed | Lift capacitor | Follower | Output capacitor |
|---|---|---|---|---|---|
| ring stage | 0.84 um, 2.52 um and 0.84 um at 4 um | 0.42 um at 0.9 um | 4 um | none | 3.4 um, 3.9 um on the first stage's OUTP |
| restoring stage | 1.68 um at 2 um | 0.42 um at 0.9 um | 4 um | none | none |
| `native_pre1`, `native_delay` | 4 um at 1.5 um | 0.84 um at 0.9 um | 4 um | 0.42 um at 0.9 um | none |
| `native_pre2` | 12 um at 1.5 um | 2 um at 0.9 um | 8 um | 1 um at 0.9 um | none |

Capacitors are squares of `cap_mim_m3_1` of the side given. Where a side passes the kit's 30 um, the capacitor is a square array of equal units.

| Output stage part, each phase | Device |
|---|---|
| pull-up of CLK_k | `nfet_05v0_nvt`, 8 fingers of 25 um at 1.5 um |
| pull-down of CLK_j | `nfet_05v0_nvt`, 6 fingers of 25 um at 1.5 um |
| reservoir T_k, from T_k to CLK_k | 80 um, nine units of 26.665 um, 12.9 pF |
| reservoir precharge from VIN | `nfet_03v3_nvt` of 10 um at 0.9 um, its gate on VIN, and `nfet_05v0_nvt` of 20 um at 0.9 um gated by the other reservoir |
| switches from T_k to G_k and to L_j | `nfet_05v0_nvt` of 40 um at 0.9 um each |
| each switch's gate feed from X_k | `nfet_03v3_nvt` of 4 um at 0.9 um, gated by XB_k |
| each switch's lift capacitor, gate to the gate it drives | 14 um |
| releases of G_k and L_j by XB_k, and of L_j by X_j | `nfet_05v0_nvt` of 6 um at 0.9 um each |
| release of G_k by CLK_j | `nfet_05v0_nvt` of 4 um at 0.9 um |

The drive holds 222 transistors.

### How it runs

VIN rises from rest and every node starts at VSS. Each ring stage latches, since its cross-coupled pull-downs feed back positively at DC, and the ring's crossed closure leaves it no state in which all three stages can rest. The ring therefore oscillates from rest with no kick. Its first stage carries 0.5 um more of output capacitor on OUTP, so that the ring never rests on its balanced point. Each rise in the ring follows a pull-up whose gate has been charged to the input's level and then lifted by its capacitor as the output rises, so that the rise ends at VIN, as the fall ends at VSS.

The restoring stage follows the ring's last outputs and gives A and AB at full VIN. The two pre-drivers carry them to X1 and X2 with rising strength, and the delay pair makes XB_k, which falls a stage after X_k rises.

In the output stage, phase k starts when X_k rises. X_k charges the gates HG_k and HL_k of the two switches while XB_k is still high, and XB_k still holds G_k and L_j at VSS. XB_k then falls, the gate feeds shut with their gates 0.3 V below their sources, and each switch passes the reservoir T_k, charged to VIN, to the gate it drives. Each switch's gate rides up with that gate on its lift capacitor, so the switch stays on. L_j rises and CLK_j falls. G_k is held at VSS by CLK_j until CLK_j is low, which gives the dead time. CLK_k then rises, and T_k rises with it above VIN, lifting G_k and L_j further. When phase k ends, CLK_k falls with T_k, and T_k draws G_k down through its switch.

## Floors at the drive's shape

The clock floor study of the hand models guide gives each corner's lowest clock at a given clock shape. At the third drive's target shape, 97% swing (99% at tt_cold), edges of 5% of the period and 2% dead time, one run of `python -m pegpump.studies.clock_floor --targets` on six workers gave these floors. `make clock-floor-targets` runs the same on every core.

| Corner | Floor | VOUT at the floor | Start-up at the floor |
|---|---|---|---|
| tt | 501 kHz | 1.067 V | 1.880 ms |
| tt_cold | 1.26 MHz | 1.007 V | 1.604 ms |
| tt_hot | 1.00 MHz | 1.059 V | 1.732 ms |
| ss_cold | none up to 10 MHz | 0.902 V at 10 MHz | |
| ss | 708 kHz | 1.046 V | 1.685 ms |
| ss_hot | 794 kHz | 1.107 V | 1.639 ms |
| ff_cold | 794 kHz | 1.026 V | 1.804 ms |
| ff | 631 kHz | 1.107 V | 1.694 ms |
| ff_hot | 2.00 MHz | 1.133 V | 0.828 ms |
| sf_cold | 631 kHz | 1.058 V | 1.708 ms |
| sf | 794 kHz | 1.082 V | 1.863 ms |
| sf_hot | 3.16 MHz | 1.103 V | 0.647 ms |
| fs_cold | none up to 10 MHz | 0.805 V at 10 MHz | |
| fs | 1.00 MHz | 1.013 V | 1.822 ms |
| fs_hot | 631 kHz | 1.090 V | 1.818 ms |

`make native-clock` then measures each corner's floor at the shape that the chosen drive's own steady run gives. The section Figures sets those floors beside the drive's clock.

## Hand sizing

### Devices

The device bench, `benches/native_devices.sp`, gives each native device's current per um with VIN across it at five gate voltages. These figures, from the run of `make native-clock` named in the section Running the study, set every width below. The pull-up and pull-down of the output stage are drawn at L 1.5 um.

| Device | VGS | fs_cold | tt_cold | ss | tt | ff_hot | sf_hot |
|---|---|---|---|---|---|---|---|
| nfet_05v0_nvt, L 1.5 um | 0 V | 5.23e-05 | 0.000333 | 0.00161 | 0.00333 | 0.0361 | 0.0648 |
| nfet_03v3_nvt, L 0.9 um | 0 V | 0.0103 | 0.0966 | 0.133 | 0.305 | 1.35 | 2.16 |
| nfet_05v0_nvt, L 1.5 um | 0.15 V | 0.00791 | 0.0409 | 0.0837 | 0.161 | 0.72 | 1.06 |
| nfet_05v0_nvt, L 1.5 um | VIN | 0.583 | 1.6 | 1.62 | 2.27 | 3.63 | 4.09 |
| nfet_03v3_nvt, L 0.9 um | VIN | 5.27 | 9.84 | 8.01 | 10.6 | 13.9 | 15.5 |
| nfet_05v0_nvt, L 1.5 um | 0.45 V | 4.38 | 6.03 | 5.16 | 6.05 | 6.8 | 7.03 |

### Ring

A ring of pair stages that latch needs no small-signal start. Its loop gain at the balanced point already feeds back positively at DC (the loop bench reports "latches at DC"), so that point is unstable at every corner, and the crossed closure leaves no latched state. The check that stands for form 4 is therefore this instability at every corner, and for form 3 at the thirteen corners where it latches, each confirmed by a run from rest. Forms 1 and 2 are rings of gain stages, and their check is the loaded loop gain where its phase reaches -180 degrees, at ff_hot and fs, from `benches/native_loop.sp` and `benches/native_loop_single.sp` with the next two stages as the load. For form 1 the hand model of `pegpump.models.loop_gain`, three equal single-pole stages from the bench's transconductance, output conductance and node capacitance, gives |L| of 12.5 at 2.59 MHz and 99.8 at DC against the AC analysis's 12.5 at 2.57 MHz and 103 at DC at tt. The unit test `tests/test_native_clock.py` runs both and holds them within 10% at DC, 20% in frequency and 30% in gain.

The ring's node capacitor sets its clock. With 3.4 um at each output the ring alone runs at 1.07 MHz at fs and 4.61 MHz at sf_hot, against floors at the target shape of 1 MHz and 3.16 MHz, so the slowest and the fastest corners clear their floors together.

### Output stage

A pull-up of `nfet_05v0_nvt` is a source follower. It starts a rise with its gate at VIN over a clock at VSS, and ends it with what the lift has left of its gate drive. The reservoir T_k can lift the gate toward twice VIN, less what the two gates it feeds take from it, and less what the switch between them drops.

| Ratio | First form | Chosen drive |
|---|---|---|
| share of a switch gate's lift that its capacitor passes, against the switch's own gate | 71% | 79% |
| share of the reservoir's rise that reaches the gates, against the pull-up's and pull-down's gates | 80% | 89% |

The gate capacitance is the oxide's 2.98 fF/um2 (epsrox 3.9 over toxe 11.6 nm in the kit's cards) over the drawn channel, and each MIM capacitor takes the kit's 2 fF/um2 with its edge term. `pegpump.studies.native_clock.lift_ratios` computes both ratios, and the unit test holds the first form's to a hand calculation.

The hand figures of the chosen output stage at the corners of drive and of current follow.

| Corner | Pull-up at VGS VIN | Pull-up at VGS 0.15 V | Pull-down at VGS 0.45 V | Off current of both |
|---|---|---|---|---|
| fs_cold | 117 uA | 2 uA | 657 uA | 0.0 uA |
| tt_cold | 319 uA | 8 uA | 904 uA | 0.1 uA |
| ss | 323 uA | 17 uA | 774 uA | 0.6 uA |
| ff_hot | 726 uA | 144 uA | 1020 uA | 12.6 uA |

At the top of a rise 0.15 V to 0.25 V of gate drive is left. At 0.15 V the pull-up gives 2 uA at fs_cold and 8 uA at tt_cold, against the pump's draw of the same order. The hand sizing thus shows that no width of this stage holds 99% swing at tt_cold, and tt_cold has no attempt of its own. The off current of both output devices at ff_hot, 12.6 uA, is about a seventh of the drive's steady VIN current there.

## Ring forms

Four three-stage forms were built, each with its loop check and its runs from rest at the fifteen corners. The sizes of each are in `pegpump.studies.native_forms`.

| Form | Stage | Transistors | Loop check at ff_hot and fs | Corners with a clock from rest | Clock, slowest to fastest corner |
|---|---|---|---|---|---|
| form 1 | single-ended inverter, a pull-down of 16 um at 2 um under a depletion load | 6 | |L| 2.04 at 9.13 MHz at ff_hot, 9.12 at 0.823 MHz at fs | 14, none at sf_hot | 0.416 MHz at fs_cold to 10.3 MHz at sf |
| form 2 | pair with followers and cross-coupled pull-downs | 18 | |L| 0.785 at 2.16 MHz at ff_hot, 0.214 at 0.0533 MHz at fs | 3, ff, sf_cold and sf | 0.584 MHz at sf_cold to 1.43 MHz at sf |
| form 3 | latching pair with a keeper and no pull-up | 60 | |L| 142 at 1.1 MHz at ff_hot, latches at DC at fs | 15 | 0.318 MHz at fs_cold to 5.38 MHz at sf_hot |
| form 4, `native_ring` | form 3 with a bootstrapped pull-up | 72 | latches at DC at both | 15 | 0.559 MHz at fs_cold to 4.61 MHz at sf_hot |

Form 1 is the native-load inverter. Its loaded loop has |L| 2.04 at ff_hot and 9.12 at fs, and at sf_hot 0.936, where it gives no clock. Form 2 replaces the loads by followers and cross-coupled pull-downs, and its loop gain falls under 1 at most corners. Form 3 latches at DC at thirteen corners, has loop gains of 142 at ff_hot and 1.48 at sf_hot, and runs at all fifteen, but its rise follows only the keeper. Form 4 adds a bootstrapped pull-up to form 3, so that each rise follows a native nFET at VGS of VIN and more. It runs at all fifteen corners in one mode, since its early clock is within 0.3% of its settled clock at every corner, and spreads 8.2 times from fs_cold to sf_hot and 4.3 times from fs. The ring needed no fifth stage.

## Buffer attempts

The first form's output stage was sized on a bench with ideal X and XB drives, which is not part of the study, and put behind two bootstrapped pairs and the delay pair. It missed swing and edges at every corner and gave no clock at sf_hot and fs_cold. Three attempts followed, each sized by hand for what it aimed at.

| Drive | Change from the first form | Aim | Hand sizing |
|---|---|---|---|
| `native_drive_first` | | | |
| `native_drive_lifted`, attempt 1 | the pull-down's gate L_j charged from X_k through a depletion nFET of 16 um and lifted by a 24 um capacitor on the rising CLK_k, in place of its switch, with `native_pre2` widened to 16 um | the edges at tt, ss and fs, with one switch a phase | the pull-down's gate needs only VIN and a lift, so X_k feeds it directly; X_k then carries about 2 pF, which the 16 um pair at 2.27 uA/um (L 1.5 um, VGS of VIN, tt) drives in about 18 ns |
| `native_drive_followers`, attempt 2 | the pre-drivers and the delay pair as native pull-downs at 0.9 um with depletion followers of 2 um, 4 um and 1 um and no latch | the edges of X at tt, ss and fs | X carries about 0.4 pF, which a 4 um follower at 3.27 uA/um (VGS 0.15 V, tt) charges in about 10 ns |
| `native_drive`, attempt 3, chosen | switches of 40 um in place of 20 um, lift capacitors of 14 um in place of 8 um, reservoirs of 80 um in place of 60 um, and pull-downs of six fingers in place of eight | the gate's lag behind its reservoir at tt, ss and fs | the switch gate lift rises from 71% to 79% and the reservoir share from 80% to 89%, and the switch carries twice the current at the same gate drive |

`native_drive_first`, 226 transistors:

| Corner | Clock | Swing | Edge | Dead time | VOUT | VIN current |
|---|---|---|---|---|---|---|
| tt | 2.30 MHz | 86.5% | 19.1% | 6.9% | 1.099 V | 21.3 uA |
| tt_cold | 2.50 MHz | 60.5% | 21.7% | 23.6% | not settled |  |
| tt_hot | 2.59 MHz | 69.9% | 16.6% | 10.6% | 1.052 V | 46.3 uA |
| ss_cold | 1.27 MHz | 50.6% | 21.9% | 33.4% | 0.142 V | 3.9 uA |
| ss | 1.68 MHz | 79.8% | 21.5% | 10.2% | 0.832 V | 13.3 uA |
| ss_hot | 1.83 MHz | 76.4% | 18.4% | 9.2% | 1.053 V | 28.0 uA |
| ff_cold | 4.04 MHz | 73.8% | 21.9% | 16.3% | 0.581 V | 18.7 uA |
| ff | 3.82 MHz | 83.5% | 18.2% | 6.7% | 1.187 V | 35.7 uA |
| ff_hot | 4.43 MHz | 54.0% | 18.2% | 21.3% | not settled |  |
| sf_cold | 4.37 MHz | 83.4% | 19.7% | 9.3% | 0.998 V | 29.1 uA |
| sf | 4.42 MHz | 81.0% | 16.2% | 6.0% | 1.246 V | 48.3 uA |
| sf_hot | no clock |  |  |  | 0.323 V | 92.4 uA |
| fs_cold | no clock |  |  |  | 0.089 V | 1.6 uA |
| fs | 1.07 MHz | 73.5% | 21.8% | 13.3% | 0.564 V | 6.2 uA |
| fs_hot | 1.44 MHz | 80.1% | 20.4% | 8.7% | 1.021 V | 19.2 uA |

`native_drive_lifted`, 222 transistors:

| Corner | Clock | Swing | Edge | Dead time | VOUT | VIN current |
|---|---|---|---|---|---|---|
| tt | no clock |  |  |  | 0.497 V | 18.7 uA |
| tt_cold | no clock |  |  |  | not settled |  |
| tt_hot | no clock |  |  |  | 0.366 V | 39.8 uA |
| ss_cold | no clock |  |  |  | 0.013 V | 2.7 uA |
| ss | no clock |  |  |  | 0.308 V | 10.4 uA |
| ss_hot | no clock |  |  |  | 0.408 V | 25.1 uA |
| ff_cold | no clock |  |  |  | not settled |  |
| ff | no clock |  |  |  | 0.542 V | 31.0 uA |
| ff_hot | no clock |  |  |  | 0.313 V | 53.6 uA |
| sf_cold | no clock |  |  |  | 0.387 V | 25.9 uA |
| sf | no clock |  |  |  | 0.623 V | 43.1 uA |
| sf_hot | no clock |  |  |  | 0.299 V | 61.4 uA |
| fs_cold | no clock |  |  |  | 0.015 V | 1.1 uA |
| fs | no clock |  |  |  | not settled |  |
| fs_hot | no clock |  |  |  | 0.408 V | 16.6 uA |

`native_drive_followers`, 208 transistors:

| Corner | Clock | Swing | Edge | Dead time | VOUT | VIN current |
|---|---|---|---|---|---|---|
| tt | 2.39 MHz | 84.5% | 20.0% | 7.5% | 1.082 V | 23.4 uA |
| tt_cold | 2.60 MHz | 67.1% | 24.2% | 22.1% | not settled |  |
| tt_hot | 2.62 MHz | 62.9% | 15.8% | 12.7% | 0.929 V | 50.7 uA |
| ss_cold | 1.30 MHz | 64.4% | 24.3% | 22.8% | 0.196 V | 4.4 uA |
| ss | 1.76 MHz | 81.9% | 21.4% | 9.2% | 0.895 V | 13.6 uA |
| ss_hot | 1.87 MHz | 76.9% | 17.0% | 7.8% | 1.081 V | 30.4 uA |
| ff_cold | 4.24 MHz | 70.3% | 24.4% | 20.3% | 0.505 V | 18.7 uA |
| ff | 3.91 MHz | 79.0% | 20.4% | 8.3% | 1.131 V | 38.2 uA |
| ff_hot | no clock |  |  |  | 0.360 V | 81.8 uA |
| sf_cold | 4.54 MHz | 78.6% | 20.7% | 11.7% | 0.912 V | 29.9 uA |
| sf | 4.48 MHz | 73.2% | 17.7% | 8.0% | 1.147 V | 41.0 uA |
| sf_hot | no clock |  |  |  | 0.301 V | 99.0 uA |
| fs_cold | 0.570 MHz | 59.2% | 23.9% | 26.8% | 0.124 V | 1.9 uA |
| fs | 1.12 MHz | 78.8% | 22.3% | 11.0% | 0.690 V | 17.7 uA |
| fs_hot | 1.48 MHz | 82.0% | 19.7% | 7.3% | 1.069 V | 21.2 uA |

Attempt 1 gives no clock at the stage capacitors at any corner. Probe runs of its internal nodes at tt, which are not part of the study, showed X_k rising over about 190 ns, so that XB_k falls before X_k has charged the switch's gate. The hand sizing took the pair's pull-up at VGS of VIN throughout. Its gate, fed from the in-phase input through a depletion nFET gated by VIN, loses its lift back into that input as X_k nears VIN, so the pull-up ends each rise near VGS of 0. Attempt 2 clocks at every corner but sf_hot and ff_hot, with swings within about 8 points of the first form's either way. Probe runs at sf_hot showed the pre-drivers' lows near 70 mV, since each depletion follower leaks 2.16 uA/um there at VGS of 0 (the device table), which its hand sizing did not take. Attempt 3 raises the swing at every corner over the first form's and keeps the steady VIN current within 99 uA at ff_hot, so it is the chosen drive.

## Figures

Each row is one steady run from presets and one start-up run from rest of the chosen drive with the pump, 2 MOhm and 1 nF, at VIN 0.30 V. The floor is measured at the swing, edges and dead time of that corner's steady run. The early clock is the clock over the first 20 periods of the start-up run over the settled one, less 1.

| Corner | Floor | Clock | Swing | Edge | Dead time | VOUT | VIN current | Start-up to 1.0 V | VIN current in start-up | Early clock | CPU of start-up |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.631 MHz | 2.29 MHz | 93.0% | 15.8% | 4.9% | 1.173 V | 23.2 uA | 0.486 ms | 64.5 uA | +0.2% | 211 s |
| tt_cold | none up to 10 MHz | 2.50 MHz | 68.1% | 17.5% | 16.7% | 0.356 V | 10.9 uA | none, 0.466 V at 2.00 ms | 13.9 uA | -99.2% | 560 s |
| tt_hot | 1.41 MHz | 2.59 MHz | 85.0% | 16.0% | 6.1% | 1.278 V | 51.0 uA | 0.431 ms | 92.2 uA | +0.0% | 197 s |
| ss_cold | none up to 10 MHz | 1.27 MHz | 59.6% | 18.4% | 21.9% | 0.174 V | 4.7 uA | none, 0.280 V at 2.00 ms | 6.2 uA |  | 349 s |
| ss | 2.00 MHz | 1.68 MHz | 90.1% | 18.6% | 6.7% | 0.994 V | 14.4 uA | none, 0.985 V at 2.00 ms | 35.0 uA | +0.2% | 521 s |
| ss_hot | 1.00 MHz | 1.83 MHz | 89.7% | 15.7% | 5.1% | 1.233 V | 30.9 uA | 0.587 ms | 58.6 uA | +0.5% | 194 s |
| ff_cold | none up to 10 MHz | 4.04 MHz | 80.9% | 17.6% | 11.3% | 0.763 V | 22.3 uA | none, 0.771 V at 2.00 ms | 29.5 uA | -31.1% | 1180 s |
| ff | 0.794 MHz | 3.82 MHz | 90.9% | 15.9% | 5.0% | 1.256 V | 38.8 uA | 0.304 ms | 97.1 uA | +0.3% | 229 s |
| ff_hot | at or under 6.31 MHz | 4.44 MHz | 70.6% | 18.6% | 11.6% | 1.042 V | 84.4 uA | 1.082 ms | 128.3 uA | +0.2% | 618 s |
| sf_cold | 1.00 MHz | 4.37 MHz | 90.2% | 17.4% | 6.7% | 1.092 V | 32.5 uA | 0.564 ms | 76.5 uA | +0.6% | 380 s |
| sf | 1.00 MHz | 4.42 MHz | 90.1% | 14.5% | 4.4% | 1.332 V | 53.0 uA | 0.227 ms | 125.6 uA | +0.5% | 165 s |
| sf_hot | not measured | 4.85 MHz | 40.7% | 19.4% | 38.9% | not settled |  | none, 0.366 V at 2.00 ms | 139.0 uA | +0.2% | 1105 s |
| fs_cold | not measured | 0.556 MHz | 53.4% | 17.8% | 29.2% | 0.105 V | 2.0 uA | none, 0.161 V at 2.00 ms | 2.9 uA |  | 259 s |
| fs | none up to 10 MHz | 1.07 MHz | 85.5% | 19.8% | 8.2% | 0.789 V | 9.7 uA | none, 0.760 V at 2.00 ms | 16.8 uA | -4.7% | 319 s |
| fs_hot | 0.794 MHz | 1.44 MHz | 91.5% | 16.4% | 5.0% | 1.170 V | 20.8 uA | 0.780 ms | 43.1 uA | +0.4% | 190 s |

| Corner | Misses |
|---|---|
| tt | swing, edges |
| tt_cold | no floor up to 10 MHz at its shape, swing (99%), edges, no start-up to 1.0 V |
| tt_hot | swing, edges |
| ss_cold | no floor up to 10 MHz at its shape, no start-up to 1.0 V (swing and edges excepted) |
| ss | clock 1.68 MHz under its floor of 2.00 MHz, swing, edges, VOUT 0.994 V, no start-up to 1.0 V |
| ss_hot | swing, edges |
| ff_cold | no floor up to 10 MHz at its shape, swing, edges, no start-up to 1.0 V |
| ff | swing, edges |
| ff_hot | floor not found, swing, edges, start-up VIN current 128.3 uA |
| sf_cold | swing, edges |
| sf | swing, edges, start-up VIN current 125.6 uA |
| sf_hot | floor not measured, swing 40.7%, edges, no settled VOUT and so no steady VIN current, no start-up to 1.0 V, start-up VIN current 139.0 uA |
| fs_cold | floor not measured, no start-up to 1.0 V (swing and edges excepted) |
| fs | no floor up to 10 MHz at its shape, swing, edges, no start-up to 1.0 V |
| fs_hot | swing, edges |

A floor is missing where the pump meets VOUT and start-up at no clock up to 10 MHz with that corner's swing and edges. At sf_hot and fs_cold the floor bench's ideal clock can't take the drive's shape, since the edges and dead time leave it no flat top. At ff_hot every clock that the floor search tried passed, down to 6.31 MHz, so the floor lies at or under that and was not found within the search's three steps. The floor study of the same run gives each search in `build/study/native_clock/floors/clock_floor.md`. The early clock at tt_cold and ff_cold counts periods that CLK1 missed while the pump charged, rather than a second mode. At tt_cold CLK1 crosses VIN / 2 once as VIN rises and then not for about 1 ms.

The dead time clears 2% of the period at every corner, and the steady VIN current stays within 99 uA at every corner where VOUT settled. At ff_hot the early clock of the start-up run is within 0.2% of the settled one, so the drive oscillates in one mode there (fifth plan review, finding 35).

### Oscillator start

The search runs the booster from rest at VIN from 0.10 V to 0.30 V in steps of 10 mV at tt, each run for 200 us, and counts a start when CLK1 makes 20 periods through VIN / 2.

The oscillator started at every trial from 0.22 V to 0.30 V and at none from 0.10 V to 0.21 V. It therefore starts from rest at 0.22 V at tt, 50 mV under the 0.27 V of the osc_start row.

## Choice

The chosen drive is form 4's ring with the restoring stage, the first form's buffer pairs and attempt 3's output stage. It is the only drive of the four that clocks the pump at all fifteen corners, and it gives the highest swing of the four at every corner but ss_cold and fs_cold, where attempt 2 swings 5 and 6 points more. On the schematic its VOUT clears 1.0 V at eight of the fifteen corners and starts to 1.0 V within 2 ms at the same eight, while the first clock chain's extracted booster clears VOUT at three, tt, tt_hot and ff, by the pending list. It misses the swing and edge targets everywhere, because a source-follower pull-up ends each rise with 0.15 V to 0.25 V of gate drive, and its edges stay at 15% to 20% of the period.

## Cells for the layout

The layout issue draws these cells with pegpump's generators.

| Cell | Made from | In the drive |
|---|---|---|
| pair stage | `PairStage`: native pull-downs, cross-coupled pull-downs, a bootstrapped pull-up with its gate feed and lift capacitor, a keeper of eight in series, an optional follower and output capacitor | three ring stages of two sizes, the restoring stage, `native_pre1`, `native_pre2` and `native_delay` |
| output stage | `OutputStage`: the two phases' pull-ups and pull-downs, reservoirs, precharges, switches with their gate feeds and lift capacitors, and releases | one |
| reservoir | a 3 by 3 `mim_array` of 26.665 um units | two, inside the output stage |
| drive | the ring, the restoring stage and the buffers, with the ports CLK1, CLK2, VIN and VSS | one |

## Area

`pegpump.studies.native_forms.drawn_area` sums each device's footprint: a finger with its own diffusion and marker enclosure, and a MIM unit with its spacing. The chosen drive takes 17,520 um2 by this sum, of which the output stage takes 16,401 um2, and the study's pump subcircuit takes 44,942 um2. The pump's cell measures 228.625 um by 257.2 um, 58,803 um2, in its LEF, 1.31 times its sum. At the same ratio the drive takes about 22,900 um2. The booster with the first drive measures 85,676 um2, of which the pump and the first drive's 20,448 um2 leave 6,425 um2 between them. The booster with the chosen drive is then about 88,200 um2, against the 150,000 um2 row.

## Running the study

`make native-clock` runs `python -m pegpump.studies.native_clock` outside CI, with one ngspice thread a run and a run a core, and prints each run as it ends. It writes the runs and `native_clock.md` under `build/study/native_clock/`.

| Step | Runs | What it gives |
|---|---|---|
| devices | `benches/native_devices.sp` at each corner | the device currents and the output stage's hand figures |
| rings | `benches/native_loop.sp` and `benches/native_ring.sp`, or their single-ended copies, for each form at each corner | the loop check and the run from rest |
| booster | `benches/steady.sp` and `benches/startup.sp`, each with the study's booster in place of the signed-off one, for the chosen drive, and `steady.sp` for each earlier drive | the figures, then the floors at the chosen drive's shape by the clock floor study |
| start | `benches/startup.sp` at tt at each trial VIN for 200 us | the lowest VIN at which the oscillator starts |

The pump in every booster run has its diodes written as one device line of m copies of one finger, as the merge of the booster's extraction writes them, with `m=` on the kit's device alone. The figures in this guide are from one run of `make native-clock`, which took about 80 minutes on eight cores.

## What was not run

- No layout, extraction or sign-off of the drive. The layout issue takes the cells above.
- Start-up runs of the earlier drives, which ran the steady bench alone.
- Monte Carlo mismatch, VIN other than 0.30 V outside the oscillator start search, and the corner crossings of the plan.
- A fourth attempt at any corner, and any attempt aimed at tt_cold, ff_hot or sf_hot. The hand figures show that this output stage can't hold 99% at tt_cold, and the three attempts went to the edges at tt, ss and fs first.
- The ring of five stages, which the plan allows only after three three-stage forms fail.
