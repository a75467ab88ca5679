# Rival pump study

This study sets the pump of `nfet_03v3_nvt` diodes against the signed-off pump of `nfet_05v0_nvt` diodes. It follows finding 0 of the design review of the booster plan, which holds that the 3.3 V native device does not rectify in this kit.

## The two pumps

Both pumps are `dickson_pump` cells with eight stages of the 10 pF `mim_array`. The signed-off pump uses `native_diode_05v0`, eight fingers of 25 um at 0.9 um. The rival, `dickson_pump_03v3`, uses `native_diode_03v3`, eight fingers of 25 um at 0.5 um. Only its SPICE view is built, for this study.

## How the figures were made

`make study` runs `python -m pegpump.studies.rival_pumps`. Each pump runs in `benches/pump_ideal_clocks.sp` at the nine locked corners, with ideal 0.3 V clocks at 500 kHz and at 1.7 MHz, VIN at 0.30 V, 2 MOhm and 1 nF at VOUT. The 500 kHz clock is what the pump needs for 1.0 V into 2 MOhm, and 1.7 MHz is the published booster's clock. Each run starts from the Dickson model's operating point, or at VIN where the model does not settle, and lasts 3000 cycles at 500 kHz and 6000 at 1.7 MHz. VOUT is the mean of the last 20 cycles, and a run whose last two windows of 20 cycles differ by more than 0.2 mV fails. The stage capacitance is the MIM model's at the corner's passives. The figures below are from one run of `make study`, which took 20 minutes on eight cores.

## Results

| Corner | 500 kHz, nfet_05v0_nvt | 500 kHz, nfet_03v3_nvt | 1.7 MHz, nfet_05v0_nvt | 1.7 MHz, nfet_03v3_nvt |
|---|---|---|---|---|
| tt | 1.106 V | 0.300 V | 1.300 V | 0.301 V |
| tt_cold | 0.916 V | 0.300 V | 1.041 V | 0.302 V |
| tt_hot | 0.455 V | 0.300 V | 1.471 V | 0.300 V |
| ss_cold | 0.803 V | 0.301 V | 0.922 V | 0.305 V |
| ss | 1.008 V | 0.300 V | 1.183 V | 0.302 V |
| ss_hot | 0.742 V | 0.300 V | 1.418 V | 0.301 V |
| ff_cold | 0.971 V | 0.300 V | 1.143 V | 0.301 V |
| ff | 1.031 V | 0.300 V | 1.382 V | 0.300 V |
| ff_hot | 0.345 V | 0.300 V | 1.034 V | 0.300 V |

The rival pump holds VOUT within 5 mV of VIN at every corner and at both clocks. Its diode conducts nearly as well backwards as forwards, so the stages give nothing. The signed-off pump reaches 1.0 V at three corners at 500 kHz, tt, ss and ff, and at eight at 1.7 MHz, all but ss_cold. At 80 C its diodes leak back so much that 500 kHz is too slow, and 1.7 MHz restores VOUT. The booster architecture expects the ring to run faster when hot, but no run of this project's clock chain shows that yet. At -20 C the diode drop rises, and even 1.7 MHz gives only 0.92 V at ss_cold.

The study's table also sets the Dickson model beside each figure. The hand models guide gives that comparison for the signed-off pump.

## What was not run

The study uses ideal clocks and no layout, so it bounds the pumps rather than predicting the booster. It does not run the kit's sf and fs corners, other loads or other supplies.
