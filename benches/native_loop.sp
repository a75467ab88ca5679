* Loop gain of a three-stage pair ring, opened at the first stage's inputs
* The study writes a copy of this deck for each form, with STAGE_NAME replaced by the form's stage. The
* three stages run in a chain, and the last drives a copy of the first, which drives a copy of the
* second, so that the opening loads the loop as the ring does. Inductors of 1 GH close the loop for
* the operating point, which is the ring's balanced point, and capacitors of 1 F feed a differential
* test signal into the first stage's inputs for the small-signal analysis. The loop gain is
* L = -(v(OUTN) - v(OUTP)) / (v(INP) - v(INN)) with the last stage's outputs crossed, as the ring
* closes them, so that a ring starts where L exceeds 1 at the frequency where its phase reaches
* -180 degrees.

.include setup.spice
.include forms.spice

* supply, the chain and its load
vdd vdd 0 {vdd}
x1 inp inn p2 n2 vdd 0 STAGE_NAME
x2 p2 n2 p3 n3 vdd 0 STAGE_NAME
x3 p3 n3 outp outn vdd 0 STAGE_NAME
xload1 outn outp lp2 ln2 vdd 0 STAGE_NAME
xload2 lp2 ln2 lp3 ln3 vdd 0 STAGE_NAME

* close the loop at DC, crossed, and feed the test signal at AC
lclosep outn inp 1e9
lclosen outp inn 1e9
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac -0.5
ctestp testp inp 1
ctestn testn inn 1

.control

* print the balanced point and the supply current
op
let balance_v = v(inp)
let supply_ua = -i(vdd) * 1e6
echo "balance_v = $&balance_v"
echo "supply_ua = $&supply_ua"

* write the loop gain from 10 Hz to 1 GHz, 50 points a decade
ac dec 50 10 1g
let loop = -(v(outn) - v(outp)) / (v(inp) - v(inn))
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
wrdata loop.txt loop_re loop_im
.endc
.end
