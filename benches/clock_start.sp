* Clock chain and pump starting from rest
* Every node starts at 0 V and VIN steps to {vdd} at 1 us with a 1 us rise, with no other kick. The
* run lasts 200 us, and the post script measures the last whole periods of both clocks, so a chain
* that has not started by then gives no figures.

* supply, body bias and clock chain
vin vin 0 pwl(0 0 1u 0 2u {vdd})
xbias vin pwell 0 chain_bias
xring phase2 clock vin 0 pwell ring_oscillator
xnonoverlap clock phase1 phase2 vin 0 pwell nonoverlap
xbuffer1 phase1 clock1 vin 0 pwell clock_buffer
xbuffer2 phase2 clock2 vin 0 pwell clock_buffer

* pump, output capacitor and load
xpump vin clock1 clock2 out 0 dickson_pump
cout out 0 1n
rload out 0 2meg

* run 200 us with Gear integration and at most 10 ns a step, keeping only the nets that the
* measurement reads
.save v(clock1) v(clock2) i(vin) v(pwell) v(out)
.option method=gear
.tran 10n 200u uic
.control
run
wrdata clock_chain.txt v(clock1) v(clock2) i(vin) v(pwell) v(out)
.endc
.end
