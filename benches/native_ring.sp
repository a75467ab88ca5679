* Pair ring starting from rest
* The study writes a copy of this deck for each pair form, with RING replaced by the form's ring and
* STAGE by its stage. Every node starts at 0 V and VDD steps to {vdd} at 1 us with a 1 us rise, with
* no other kick, and the ring drives one more stage of its own kind, as the restoring stage loads it.
* The run lasts {stop} at a step of at most {step}, and the study reads the clock from the waveforms.

* run 100 us at steps of at most 2 ns, unless the study sets other values
.param stop = 100u
.param step = 2n

.include setup.spice
.include forms.spice

* supply, ring and load
vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
xring outp outn vdd 0 RING_NAME
xload outp outn loadp loadn vdd 0 STAGE_NAME

* integrate with Gear from rest, keeping only the nets that the figures read
.save v(outp) v(outn) i(vdd)
.option method=gear
.tran {step} {stop} uic
.control
run
set wr_singlescale
wrdata ring.txt v(outp) v(outn) i(vdd)
.endc
.end
