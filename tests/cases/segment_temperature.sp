* One body-bias segment at the run's temperature
.include setup.spice
.include segment.spice

* 10 mV across the segment, its substrate at 0 V
vsegment supply 0 0.01
xsegment supply 0 0 segment

.control
op
let segment_ohm = 0.01 / (-i(vsegment))
echo "segment_ohm = $&segment_ohm"
.endc
.end
