* Booster starting from rest
* Every node starts at 0 V and VIN steps to {vdd} at 1 us with a 1 us rise, with no other kick. The
* run ends 20 clock periods after VOUT passes 1.0 V, or at {stop} if it never does. The post script
* pegpump.models.startup_figures reads the waveforms and the CPU time that the run prints.

* run to 2 ms with steps of at most 10 ns, unless signoff's --at sets other values
.param stop = 2m
.param step = 10n

* supply, booster, output capacitor and load
vin vin 0 pwl(0 0 1u 0 2u {vdd})
xbooster vin out 0 booster
cout out 0 1n
rload out 0 2meg

* integrate with Gear, keeping only the nets that the figures read. The transient reaches a quarter
* past the stop time, so that a crossing just before it still gets its 20 periods at clocks down to
* 25 kHz, and the control block ends it at the stop time when VOUT has not crossed.
.csparam stop_s = {stop}
.save v(out) v(xbooster.clk1) v(vin) i(vin)
.option method=gear
.tran {step} {1.25 * stop} uic
.control

* print ngspice's own CPU time before the transient, as a line of /proc/PID/stat
shell cat /proc/$$/stat

* run until VOUT passes 1.0 V, or to the stop time
stop when v(out) > 1.0
stop when time > $&stop_s
run

* time ten clock periods from halfway to the crossing, where VIN has long been steady, and run on
* for twice that
let last = length(time) - 1
if v(out)[last] > 1.0
  let middle = v(vin)[last] / 2
  meas tran crossing_s when v(out)=1.0 rise=1
  meas tran ten_periods_s trig v(xbooster.clk1) val=$&middle rise=1 td={crossing_s/2} targ v(xbooster.clk1) val=$&middle rise=11 td={crossing_s/2}
  let finish = crossing_s + 2 * ten_periods_s
  delete all
  stop when time > $&finish
  resume
end

* print the CPU time after the transient, then the transient's time, which ngspice 45 counts on
* the wall clock, and write the waveforms
shell cat /proc/$$/stat
rusage trantime
wrdata booster_start.txt v(out) v(xbooster.clk1) i(vin)
.endc
.end
