* Ring oscillator closed through the non-overlap generator, with a buffer's first stage on each phase
.include setup.spice
.include ring_oscillator.spice
.include nonoverlap.spice
.include load.spice

* supply ramped up from 0 V, so that the loop starts from rest, and every p-well held at {well}
vin supply 0 pwl(0 0 {ramp} {vin})
vwell well 0 {well}

* the loop: the ring's IN on PHASE2 and the generator's IN on the ring's OUT
xring phase2 out supply 0 well ring_oscillator
xnonoverlap out phase1 phase2 supply 0 well nonoverlap
xload1 phase1 supply 0 well load
xload2 phase2 supply 0 well load

.tran {step} {stop}

.control
run

* write both phases for the period and the check that the loop oscillates
wrdata phases.txt v(phase1) v(phase2)
let points = length(time)
echo "points = $&points"
.endc
.end
