* Clock chain driving the pump, preset near its working point
* Each run is one sample of the chain at VIN {vdd}: the ring oscillator's loop closes through the
* non-overlap generator, a clock buffer drives each phase's four stage capacitors, and chain_bias
* feeds the isolated p-well from VIN. The pump starts with VOUT and its nodes near 1.0 V, so that
* the buffers carry about the current of the working point from the first cycle.

* supply, body bias and clock chain
vin vin 0 {vdd}
xbias vin pwell 0 chain_bias
xring phase2 clock vin 0 pwell ring_oscillator
xnonoverlap clock phase1 phase2 vin 0 pwell nonoverlap
xbuffer1 phase1 clock1 vin 0 pwell clock_buffer
xbuffer2 phase2 clock2 vin 0 pwell clock_buffer

* pump, output capacitor and load
xpump vin clock1 clock2 out 0 dickson_pump
cout out 0 1n
rload out 0 2meg

* preset the p-well near VIN, and each pump node a ninth of the way from VIN to 1.0 V higher
.param rise = {(1.0 - vdd) / 9}
.ic v(pwell)={vdd - 0.02} v(out)=1.0
+ v(xpump.n1)={vdd + 1 * rise} v(xpump.n2)={vdd + 2 * rise} v(xpump.n3)={vdd + 3 * rise}
+ v(xpump.n4)={vdd + 4 * rise} v(xpump.n5)={vdd + 5 * rise} v(xpump.n6)={vdd + 6 * rise}
+ v(xpump.n7)={vdd + 7 * rise} v(xpump.n8)={vdd + 8 * rise}

* run 60 us with Gear integration and at most 5 ns a step, keeping only the nets that the
* measurement reads
.save v(clock1) v(clock2) i(vin) v(pwell) v(out)
.option method=gear
.tran 5n 60u uic
.control
run
wrdata clock_chain.txt v(clock1) v(clock2) i(vin) v(pwell) v(out)
.endc
.end
