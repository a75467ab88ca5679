* Booster in steady state
* The booster runs from VIN {vdd} into 1 nF and {rload}, with VOUT and every pump node preset on a
* straight line from VIN to {preset}. A short run at a coarse step finds the clock period, and the run
* proper takes a step limit of a {steps}th of it. It goes on in windows of {cycles} clock periods, and
* after each window it extrapolates the means of VOUT over that window and the windows {spacing} and
* twice {spacing} before it (Aitken). It ends when that extrapolation moves less than {tolerance} from
* one window to the next, or after {windows} windows. The post script pegpump.models.steady_figures
* applies the same rule to the window means that ngspice printed and reads the clock from the waveforms.

* defaults, which signoff's --at may change
.param preset = 1.0
.param rload = 2meg
.param steps = 100
.param cycles = 20
.param windows = 40
.param spacing = 10
.param tolerance = 1m
.param probe = 40u
.param coarse = 10n

* supply, booster, output capacitor and load
vin vin 0 {vdd}
xbooster vin out 0 booster
cout out 0 1n
rload out 0 {rload}

* preset the p-well near VIN, and each pump node a ninth of the way from VIN to the preset higher
.param rise = {(preset - vdd) / 9}
.ic v(xbooster.xdrive.pwell)={vdd - 0.02} v(out)={preset}
+ v(xbooster.xpump.n1)={vdd + 1 * rise} v(xbooster.xpump.n2)={vdd + 2 * rise}
+ v(xbooster.xpump.n3)={vdd + 3 * rise} v(xbooster.xpump.n4)={vdd + 4 * rise}
+ v(xbooster.xpump.n5)={vdd + 5 * rise} v(xbooster.xpump.n6)={vdd + 6 * rise}
+ v(xbooster.xpump.n7)={vdd + 7 * rise} v(xbooster.xpump.n8)={vdd + 8 * rise}

* hand the settings to the control block
.csparam middle_v = {vdd / 2}
.csparam load_ohm = {rload}
.csparam steps_per_period = {steps}
.csparam window_cycles = {cycles}
.csparam window_limit = {windows}
.csparam window_spacing = {spacing}
.csparam tolerance_v = {tolerance}
.csparam probe_s = {probe}
.csparam coarse_s = {coarse}

* integrate with Gear from the operating point, which holds the presets without uic, keeping only the
* nets that the figures read
.save v(xbooster.clk1) v(xbooster.clk2) i(vin) v(xbooster.xdrive.pwell) v(out)
.option method=gear
.control

* print ngspice's own CPU time before the runs, as a line of /proc/PID/stat
shell cat /proc/$$/stat

* find the clock period over three periods in the last quarter of a short run, or after its first
* quarter where the clock is too slow for that
tran $&coarse_s $&probe_s
let quarter_probe_s = probe_s / 4
let late_probe_s = 3 * probe_s / 4
let probe_period_s = 0
meas tran probe_period_s trig v(xbooster.clk1) val=$&middle_v rise=1 td=$&late_probe_s targ v(xbooster.clk1) val=$&middle_v rise=4 td=$&late_probe_s
if probe_period_s = 0
  meas tran probe_period_s trig v(xbooster.clk1) val=$&middle_v rise=1 td=$&quarter_probe_s targ v(xbooster.clk1) val=$&middle_v rise=4 td=$&quarter_probe_s
end

* take the step and window from the period, or from a clock of 200 kHz where the probe saw none. They
* are kept as shell variables, since the run proper is a new plot that doesn't see these vectors.
let period_s = 5u
if probe_period_s > 0
  let period_s = probe_period_s / 3
end
let step_s = period_s / steps_per_period
let window_s = window_cycles * period_s
let end_s = (window_limit + 1) * window_s
echo settle: period $&period_s s step $&step_s s window $&window_s s load $&load_ohm ohm tolerance $&tolerance_v V spacing $&window_spacing
set step_value = $&step_s
set window_value = $&window_s
set end_value = $&end_s
set limit_value = $&window_limit
set spacing_value = $&window_spacing
set tolerance_value = $&tolerance_v
destroy all

* run window by window until the extrapolated VOUT moves less than the tolerance
stop when time > $window_value
tran $step_value $end_value
let window_s = $window_value
let window_limit = $limit_value
let spacing = $spacing_value
let tolerance_v = $tolerance_value
let means = vector(window_limit + 1) * 0
let count = 1
let previous = 0
let previous_valid = 0
let settled = 0
while count <= window_limit
  let from_s = (count - 1) * window_s
  let to_s = count * window_s
  meas tran window_mean avg v(out) from=$&from_s to=$&to_s
  let means[count] = window_mean
  echo settle: window $&count from $&from_s to $&to_s

  * extrapolate three means a spacing apart where they fall or rise, and take the last where they turn
  if count > 2 * spacing
    let first_index = count - 2 * spacing
    let second_index = count - spacing
    let first = means[first_index]
    let second = means[second_index]
    let third = means[count]
    let valid = 1
    let extrapolated = third
    let rise_one = second - first
    let rise_two = third - second
    if rise_one * rise_two > 0
      let ratio = rise_two / rise_one
      if ratio < 1
        let extrapolated = third + rise_two * ratio / (1 - ratio)
      else
        let valid = 0
      end
    end
    if valid * previous_valid > 0
      if abs(extrapolated - previous) < tolerance_v
        let settled = 1
        break
      end
    end
    let previous = extrapolated
    let previous_valid = valid
  end

  * run one more window, unless this was the last
  if count >= window_limit
    break
  end
  let count = count + 1
  let next_s = count * window_s
  delete all
  stop when time > $&next_s
  resume
end
echo settle: windows $&count settled $&settled

* print the CPU time after the runs, and write the waveforms
shell cat /proc/$$/stat
wrdata steady.txt v(xbooster.clk1) v(xbooster.clk2) i(vin) v(xbooster.xdrive.pwell) v(out)
.endc
.end
