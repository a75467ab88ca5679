* Dickson pump starting from rest with ideal two-phase clocks, a bench element only
.include setup.spice
.include pump.spice
.include dut.spice

* supply stepped at 1 us with a 1 us rise, and clocks of {swing} from 2 us, once VIN is up
vin in 0 pwl(0 0 1u 0 2u {vin})
vclock1 clock1 0 pulse(0 {swing} 2u {edge} {edge} {width} {1/frequency})
vclock2 clock2 0 pulse(0 {swing} {2u + 0.5/frequency} {edge} {edge} {width} {1/frequency})

* pump, output capacitor and the load, if the run has one
xdut in clock1 clock2 out 0 dut
cout out 0 {ccp}
.include load.spice

* run from every node at 0 V until VOUT passes 1.0 V, the start-up level of the specification, or
* until {stop}
.option method=gear
.tran {step} {stop} uic
.control
stop when v(out) > 1.0
run
let last = length(time) - 1
let vout_end_v = v(out)[last]
let end_s = time[last]
print vout_end_v end_s
if vout_end_v >= 1.0
  meas tran t_target_s when v(out)=1.0 cross=1
end
.endc
.end
