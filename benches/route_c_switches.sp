* Doubler switch currents
* Drain current per um of each switch of the route C doublers, with the source at VIN {vdd}, the
* body at VSS for the native device and at its source for the pFET, and 0.3 V from drain to source.
* The native device is read off at VGS = 0, as when it blocks, and at VGS = VIN, as when the other top
* plate or a boosted clock drives it. The pFET is read off at VGS = -VIN and at -0.5 V, and at -VIN
* with its n-well at VSS, the forward bias that the n-well feed gives a driver's pull-up.

* the inverter cell only so that signoff supplies the kit's models with a cell of the library
xload 0 spare source 0 0 source inverter

* source and gates
vsource source 0 {vdd}
vboosted boosted 0 {2 * vdd}
vlow low 0 {vdd - 0.5}

* each device 10 um wide, with a meter in its drain
vnative_off drain_native_off 0 {vdd + 0.3}
xnative_off drain_native_off source source 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9
vnative_on drain_native_on 0 {vdd + 0.3}
xnative_on drain_native_on boosted source 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9
vpfet_vin drain_pfet_vin 0 {vdd - 0.3}
xpfet_vin drain_pfet_vin 0 source source sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
vpfet_boosted drain_pfet_boosted 0 {vdd - 0.3}
xpfet_boosted drain_pfet_boosted low source source sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
vpfet_forward drain_pfet_forward 0 {vdd - 0.3}
xpfet_forward drain_pfet_forward 0 source 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35

.control
op
let native_off = -i(vnative_off) / 10
let native_on = -i(vnative_on) / 10
let pfet_vin = i(vpfet_vin) / 10
let pfet_boosted = i(vpfet_boosted) / 10
let pfet_forward = i(vpfet_forward) / 10
echo "native_off_a_per_um = $&native_off"
echo "native_on_a_per_um = $&native_on"
echo "pfet_vin_a_per_um = $&pfet_vin"
echo "pfet_boosted_a_per_um = $&pfet_boosted"
echo "pfet_forward_a_per_um = $&pfet_forward"
.endc
.end
