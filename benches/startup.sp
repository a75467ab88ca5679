* Booster starting from rest
* Every node starts at 0 V and VIN steps to {vdd} at 1 us with a 1 us rise, with no other kick, into
* 1 nF and 2 MOhm. A short run at a coarse step finds the clock period, and the run proper takes a
* step limit of a {steps}th of it. It ends 20 clock periods after VOUT passes 1.0 V, or at {stop} if it
* never does. The post script pegpump.models.startup_figures reads the waveforms and the CPU time that
* the run prints.

* defaults, which signoff's --at may change
.param stop = 2m
.param steps = 100
.param probe = 40u
.param coarse = 10n

* supply, booster, output capacitor and load
vin vin 0 pwl(0 0 1u 0 2u {vdd})
xbooster vin out 0 booster
cout out 0 1n
rload out 0 2meg

* hand the settings to the control block
.csparam stop_s = {stop}
.csparam middle_v = {vdd / 2}
.csparam steps_per_period = {steps}
.csparam probe_s = {probe}
.csparam coarse_s = {coarse}

* integrate with Gear, keeping only the nets that the figures read
.save v(out) v(xbooster.clk1) v(vin) i(vin)
.option method=gear
.control

* print ngspice's own CPU time before the runs, as a line of /proc/PID/stat
shell cat /proc/$$/stat

* find the clock period over three periods in the last quarter of a short run from rest, or after its
* first quarter where the clock is too slow for that. The first chain starts at ff_hot in a mode of
* twice its clock, which the later periods leave out.
tran $&coarse_s $&probe_s uic
let quarter_probe_s = probe_s / 4
let late_probe_s = 3 * probe_s / 4
let probe_period_s = 0
meas tran probe_period_s trig v(xbooster.clk1) val=$&middle_v rise=1 td=$&late_probe_s targ v(xbooster.clk1) val=$&middle_v rise=4 td=$&late_probe_s
if probe_period_s = 0
  meas tran probe_period_s trig v(xbooster.clk1) val=$&middle_v rise=1 td=$&quarter_probe_s targ v(xbooster.clk1) val=$&middle_v rise=4 td=$&quarter_probe_s
end

* take the step from the period, or the coarse step where the probe saw no clock. The transient
* reaches a quarter past the stop time, so that a crossing just before it still gets its 20 periods
* at clocks down to 25 kHz. Both are kept as shell variables, since the run proper is a new plot
* that doesn't see these vectors.
let step_s = coarse_s
if probe_period_s > 0
  let step_s = probe_period_s / 3 / steps_per_period
end
let end_s = 1.25 * stop_s
echo startup: step $&step_s s
set step_value = $&step_s
set end_value = $&end_s
set stop_value = $&stop_s
destroy all

* run from rest until VOUT passes 1.0 V, or to the stop time
stop when v(out) > 1.0
stop when time > $stop_value
tran $step_value $end_value uic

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

* print the CPU time after the runs, and write the waveforms
shell cat /proc/$$/stat
wrdata booster_start.txt v(out) v(xbooster.clk1) i(vin)
.endc
.end
