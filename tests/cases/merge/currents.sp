* Fingers against their merged transistor
* dut.spice holds three subcircuits of ports d g s b: the fingers as Magic writes them, the same after
* the merge, and one device of the summed width with nf fingers. Each is biased alone from its own
* drain source, with the gate and source at {gate} and {source}.
.include setup.spice
.include dut.spice

* bias each subcircuit from sources of its own
vfingers dfingers 0 {drain}
vmerged dmerged 0 {drain}
vsummed dsummed 0 {drain}
vgate g 0 {gate}
vsource s 0 {source}
xfingers dfingers g s s fingers
xmerged dmerged g s s merged
xsummed dsummed g s s summed

* print the three drain currents
.control
op
let fingers_a = abs(i(vfingers))
let merged_a = abs(i(vmerged))
let summed_a = abs(i(vsummed))
print fingers_a merged_a summed_a
.endc
.end
