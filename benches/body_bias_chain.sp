* A block of isolated inverters with its p-well fed through the body-bias resistor
.include setup.spice
.include inverter_isolated.spice
.include body_bias.spice
.include block.spice

* supply, VDD and deep n-well at VIN
vin supply 0 {vin}

* the block with its input low and high, each with a resistor of its own
vfeed_low supply feed_low 0
xresistor_low feed_low well_low 0 body_bias
xblock_low 0 out_low supply 0 well_low supply block
vfeed_high supply feed_high 0
xresistor_high feed_high well_high 0 body_bias
xblock_high supply out_high supply 0 well_high supply block

.control
op
let low_a = i(vfeed_low)
let high_a = i(vfeed_high)
let low_v = v(well_low)
let high_v = v(well_high)
echo "low_a = $&low_a"
echo "high_a = $&high_a"
echo "low_v = $&low_v"
echo "high_v = $&high_v"
.endc
.end
