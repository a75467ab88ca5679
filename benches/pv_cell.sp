pv_cell bench: I-V sweep of the photovoltaic cell model
* Prints voc_v, vmpp_v, pmpp_w and isc_a, and leaves out any figure it can't find.

.include setup.spice
.include pv_cell.spice

* Hold the cell's positive terminal; i(vcell) is the current the cell gives
Xcell p 0 pv_cell
Vcell p 0 DC 0

* Sweep from short circuit past open circuit in 0.1 mV steps
.dc Vcell 0 0.5 0.1m

.control
run

* print figures to 12 digits
set numdgt=12

let volts = v(p)
let amps = i(vcell)
let watts = volts * amps
let last = length(volts) - 1

* take the short-circuit current at 0 V
if volts[0] = 0
  let isc_a = amps[0]
  print isc_a
end

* find the first step where the current reaches zero
let cross = 0
let k = 1
while k <= last
  if amps[k] <= 0
    let cross = k
    break
  end
  let k = k + 1
end

* interpolate the open-circuit voltage within that step
if cross > 0
  let voc_v = volts[cross - 1] + (volts[cross] - volts[cross - 1]) * amps[cross - 1] / (amps[cross - 1] - amps[cross])
  print voc_v
end

* find the sample of greatest power
let top = 0
let k = 1
while k <= last
  if watts[k] > watts[top]
    let top = k
  end
  let k = k + 1
end

* fit a parabola through the greatest sample and its neighbours
if top > 0 & top < last
  let step = volts[top + 1] - volts[top]
  let before = watts[top - 1]
  let peak = watts[top]
  let after = watts[top + 1]
  let bend = before - 2 * peak + after
  if bend < 0
    let vmpp_v = volts[top] + step * (before - after) / (2 * bend)
    let pmpp_w = peak - (before - after) * (before - after) / (8 * bend)
    print vmpp_v
    print pmpp_w
  end
end
.endc

.end
