* Loop gain of a three-stage ring of inverters, opened at the first stage's input
* The study writes a copy of this deck for each single-ended form, with STAGE replaced by the form's
* stage. The three stages run in a chain, and the last drives a copy of the first, which drives a
* copy of the second, so that the opening loads the loop as the ring does. An inductor of 1 GH closes
* the loop for the operating point, which is the ring's balanced point, and a capacitor of 1 F feeds
* the test signal. The loop gain is L = -v(OUT) / v(IN), so that a ring starts where L exceeds 1 at
* the frequency where its phase reaches -180 degrees. The deck also prints the small-signal figures
* of the first stage's devices at the balanced point, for the hand check of the same loop.

.include setup.spice
.include forms.spice

* supply, the chain and its load
vdd vdd 0 {vdd}
x1 in n2 vdd 0 STAGE_NAME
x2 n2 n3 vdd 0 STAGE_NAME
x3 n3 out vdd 0 STAGE_NAME
xload1 out l2 vdd 0 STAGE_NAME
xload2 l2 l3 vdd 0 STAGE_NAME

* close the loop at DC and feed the test signal at AC
lclose out in 1e9
vtest test 0 dc 0 ac 1
ctest test in 1

.control

* print the balanced point, the supply current and the first stage's small-signal figures
op
let balance_v = v(in)
let supply_ua = -i(vdd) * 1e6
echo "balance_v = $&balance_v"
echo "supply_ua = $&supply_ua"
echo "pull_down_gm = $&@m.x1.xd.msky130_fd_pr__nfet_05v0_nvt[gm]"
echo "pull_down_gds = $&@m.x1.xd.msky130_fd_pr__nfet_05v0_nvt[gds]"
echo "pull_down_cgg = $&@m.x1.xd.msky130_fd_pr__nfet_05v0_nvt[cgg]"
echo "pull_down_cdd = $&@m.x1.xd.msky130_fd_pr__nfet_05v0_nvt[cdd]"
echo "pull_down_cgso = $&@m.x1.xd.msky130_fd_pr__nfet_05v0_nvt[cgso]"
echo "pull_down_cgdo = $&@m.x1.xd.msky130_fd_pr__nfet_05v0_nvt[cgdo]"
echo "pull_down_capbd = $&@m.x1.xd.msky130_fd_pr__nfet_05v0_nvt[capbd]"
echo "load_gds = $&@m.x1.xl1.msky130_fd_pr__nfet_03v3_nvt[gds]"
echo "load_gmbs = $&@m.x1.xl1.msky130_fd_pr__nfet_03v3_nvt[gmbs]"
echo "load_css = $&@m.x1.xl1.msky130_fd_pr__nfet_03v3_nvt[css]"
echo "load_capbs = $&@m.x1.xl1.msky130_fd_pr__nfet_03v3_nvt[capbs]"

* write the loop gain from 10 Hz to 1 GHz, 50 points a decade
ac dec 50 10 1g
let loop = -v(out) / v(in)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
wrdata loop.txt loop_re loop_im
.endc
.end
