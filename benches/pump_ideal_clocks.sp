* Dickson pump driven by ideal two-phase clocks, a bench element only
.include setup.spice
.include pump.spice
.include dut.spice

* supply and clocks: trapezoids of {swing} with edges of {edge}, each phase flat for {width}
vin in 0 {vin}
vclock1 clock1 0 pulse(0 {swing} 0 {edge} {edge} {width} {1/frequency})
vclock2 clock2 0 pulse(0 {swing} {0.5/frequency} {edge} {edge} {width} {1/frequency})

* pump, output capacitor and the load, if the run has one
xdut in clock1 clock2 out 0 dut
cout out 0 {ccp}
.include load.spice

* run to {stop} with Gear integration, which keeps its time step through the clock edges of a long
* run where the trapezoidal rule can stall, then average the last two windows of {window} each. The
* run goes one step past {stop} because ngspice finds no value at the last time point.
.option method=gear
.tran {step} {stop + step} uic
.meas tran vout_v avg v(out) from={stop - window} to={stop}
.meas tran earlier_v avg v(out) from={stop - 2 * window} to={stop - window}
.meas tran iin_a avg i(vin) from={stop - window} to={stop}

* take VOUT at both ends of the last window for the output capacitor's share of the charge balance
.meas tran window_start_v find v(out) at={stop - window}
.meas tran window_end_v find v(out) at={stop}
.end
