* Isolated inverter's p-well current with forward body bias
.include setup.spice
.include inverter_isolated.spice
.include segment.spice

* supply, VDD and deep n-well at VIN
vin supply 0 {vin}

* p-well tied to VIN, with the input low and high
vwell_tied_low supply well_tied_low 0
xtied_low 0 out_tied_low supply 0 well_tied_low supply inverter_isolated
vwell_tied_high supply well_tied_high 0
xtied_high supply out_tied_high supply 0 well_tied_high supply inverter_isolated

* one resistor segment with 10 mV across it just below VIN
vsegment segment_end 0 {vin - 0.01}
xsegment supply segment_end 0 segment

* p-well on a source of its own, with the input low and high
vwell well 0 0
vwell_swept_low well well_swept_low 0
xswept_low 0 out_swept_low supply 0 well_swept_low supply inverter_isolated
vwell_swept_high well well_swept_high 0
xswept_high supply out_swept_high supply 0 well_swept_high supply inverter_isolated

.control

* solve the tied p-well and the segment
op
let tied_low_a = i(vwell_tied_low)
let tied_high_a = i(vwell_tied_high)
let segment_ohm = (v(supply) - v(segment_end)) / i(vsegment)
let top = v(supply)
echo "tied_low_a = $&tied_low_a"
echo "tied_high_a = $&tied_high_a"
echo "segment_ohm = $&segment_ohm"

* sweep the p-well from 0 V to VIN in 1 mV steps and write its current for each input
dc vwell 0 $&top 0.001
let swept_low_a = i(vwell_swept_low)
let swept_high_a = i(vwell_swept_high)
wrdata sweep.txt swept_low_a swept_high_a
let points = length(swept_low_a)
echo "points = $&points"
.endc
.end
