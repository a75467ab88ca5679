* Boosted clock attempt starting from rest
* Every node starts at 0 V and VIN steps to {vdd} at 1 us with a 1 us rise, with no other kick. The
* run lasts {stop}, long enough for VOUT to settle into 2 MOhm and 1 nF. The route C study writes a
* copy of this deck for each attempt, with ATTEMPT replaced by the attempt's name, and the post script
* pegpump.models.startup_figures reads the waveforms and the CPU time that the run prints.

* run 2 ms with steps of at most 10 ns, unless signoff's --at sets other values
.param stop = 2m
.param step = 10n

* the attempt's study subcircuits
.include "$ROOT/build/study/clock_drive/netlists/ATTEMPT.spice"

* supply, p-well feed, attempt, output capacitor and load
vin vin 0 pwl(0 0 1u 0 2u {vdd})
xbias vin pwell 0 chain_bias
xbooster vin out 0 pwell ATTEMPT
cout out 0 1n
rload out 0 2meg

* integrate with Gear, keeping only the nets that the figures read
.save v(out) v(xbooster.clk1) v(xbooster.clk2) v(xbooster.rail) v(vin) i(vin)
.option method=gear
.tran {step} {stop} uic
.control

* print ngspice's own CPU time before and after the transient, as lines of /proc/PID/stat
shell cat /proc/$$/stat
run
shell cat /proc/$$/stat

* write the start-up columns, then the rail and both clocks
wrdata booster_start.txt v(out) v(xbooster.clk1) i(vin)
wrdata rail.txt v(xbooster.rail) v(xbooster.clk1) v(xbooster.clk2) v(out) i(vin)
.endc
.end
