* Dickson pump driven by ideal two-phase clocks, a bench element only
.include setup.spice
.include pump.spice
.include dut.spice

* supply and clocks: edges of 2% of the period, each phase high for 48% of it at mid-swing
vin in 0 {vin}
vclock1 clock1 0 pulse(0 {swing} 0 {0.02/frequency} {0.02/frequency} {0.46/frequency} {1/frequency})
vclock2 clock2 0 pulse(0 {swing} {0.5/frequency} {0.02/frequency} {0.02/frequency} {0.46/frequency} {1/frequency})

* pump, output capacitor and load
xdut in clock1 clock2 out 0 dut
cout out 0 {ccp}
rload out 0 {rload}

* run to {stop} with Gear integration, which keeps its time step through the clock edges of a long
* run where the trapezoidal rule can stall, then average the last two windows of {window} each
.option method=gear
.tran {step} {stop} uic
.meas tran vout_v avg v(out) from={stop - window} to={stop}
.meas tran earlier_v avg v(out) from={stop - 2 * window} to={stop - window}
.meas tran iin_a avg i(vin) from={stop - window} to={stop}
.end
