* Booster preset near its working point
* Each run is one sample of the booster at VIN {vdd} into 1 nF and 2 MOhm. The pump starts with VOUT
* and its nodes near 1.0 V and the p-well near VIN, so that the clock drive carries about the current
* of the working point from the first cycle. The bench writes the columns of benches/clock_chain.sp,
* and pegpump.models.clock_figures measures its last clock periods.

* run 60 us unless signoff's --at sets another stop time
.param stop = 60u

* supply, booster, output capacitor and load
vin vin 0 {vdd}
xbooster vin out 0 booster
cout out 0 1n
rload out 0 2meg

* preset the p-well near VIN, and each pump node a ninth of the way from VIN to 1.0 V higher
.param rise = {(1.0 - vdd) / 9}
.ic v(xbooster.xdrive.pwell)={vdd - 0.02} v(out)=1.0
+ v(xbooster.xpump.n1)={vdd + 1 * rise} v(xbooster.xpump.n2)={vdd + 2 * rise}
+ v(xbooster.xpump.n3)={vdd + 3 * rise} v(xbooster.xpump.n4)={vdd + 4 * rise}
+ v(xbooster.xpump.n5)={vdd + 5 * rise} v(xbooster.xpump.n6)={vdd + 6 * rise}
+ v(xbooster.xpump.n7)={vdd + 7 * rise} v(xbooster.xpump.n8)={vdd + 8 * rise}

* run with Gear integration and at most 5 ns a step from the operating point, keeping only the nets
* that the measurement reads. The operating point holds the presets without uic, so that with rc
* parasitics every piece of a preset net NET__* starts at its value too.
.save v(xbooster.clk1) v(xbooster.clk2) i(vin) v(xbooster.xdrive.pwell) v(out)
.option method=gear
.tran 5n {stop}
.control
run
wrdata clock_chain.txt v(xbooster.clk1) v(xbooster.clk2) i(vin) v(xbooster.xdrive.pwell) v(out)
.endc
.end
