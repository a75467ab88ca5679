* Boosted clock attempt unloaded
* VIN steps from rest to {vdd} as in the start-up deck. VOUT carries no load and only 10 pF, so
* that it settles within the run. The run writes VOUT, the rail, both clocks and the pump's last
* node, for the highest voltage across each device.

* run 300 us with steps of at most 10 ns, unless signoff's --at sets other values
.param stop = 300u
.param step = 10n

* the attempt's study subcircuits
.include "$ROOT/build/study/clock_drive/netlists/ATTEMPT.spice"

* supply, p-well feed, attempt and 10 pF on VOUT
vin vin 0 pwl(0 0 1u 0 2u {vdd})
xbias vin pwell 0 chain_bias
xbooster vin out 0 pwell ATTEMPT
cout out 0 10p

* integrate with Gear and write the nets that the figures read
.save v(out) v(xbooster.rail) v(xbooster.clk1) v(xbooster.clk2) v(xbooster.xpump.n8)
.option method=gear
.tran {step} {stop} uic
.control
run
wrdata unloaded.txt v(out) v(xbooster.rail) v(xbooster.clk1) v(xbooster.clk2) v(xbooster.xpump.n8)
.endc
.end
