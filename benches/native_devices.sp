* Native device currents for the third clock drive's hand sizing
* Each device is 1 um wide with VDS at {vin}. The figures are currents per um at VGS of 0, 0.15 V,
* VIN, 0.45 V and 0.6 V, and the current of a keeper of eight nfet_03v3_nvt of 0.42 um at 0.5 um in
* series, each gate on its own source, into a node held at half of VIN.

.include setup.spice
.csparam vin_v = {vin}

* supplies and gates
vd d 0 {vin}
vg g 0 0
vz z 0 0
vmid mid 0 {vin / 2}

* nfet_05v0_nvt at 0.9 um, 1.5 um, 2 um and 4 um, and nfet_03v3_nvt at 0.5 um and 0.9 um
x5a d g z z sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5d d g z z sky130_fd_pr__nfet_05v0_nvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5b d g z z sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5c d g z z sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3a d g z z sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3b d g z z sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper into half of VIN
xk1 d k1 k1 z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2 k1 k2 k2 z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3 k2 k3 k3 z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4 k3 k4 k4 z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk5 k4 k5 k5 z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk6 k5 k6 k6 z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk7 k6 k7 k7 z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk8 k7 mid mid z sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control

* print the keeper's current, then each device's current at each gate voltage, in uA
op
let keeper_ua = i(vmid) * 1e6
echo "keeper_ua = $&keeper_ua"
foreach step 0 1 2 3 4
  let gate = 0.15 * $step
  if $step = 2
    let gate = vin_v
  end
  alter vg = $&gate
  op
  let nvt5_l09 = @m.x5a.msky130_fd_pr__nfet_05v0_nvt[id] * 1e6
  let nvt5_l15 = @m.x5d.msky130_fd_pr__nfet_05v0_nvt[id] * 1e6
  let nvt5_l2 = @m.x5b.msky130_fd_pr__nfet_05v0_nvt[id] * 1e6
  let nvt5_l4 = @m.x5c.msky130_fd_pr__nfet_05v0_nvt[id] * 1e6
  let nvt3_l05 = @m.x3a.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
  let nvt3_l09 = @m.x3b.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
  echo "nvt5_l09_vgs$step = $&nvt5_l09"
  echo "nvt5_l15_vgs$step = $&nvt5_l15"
  echo "nvt5_l2_vgs$step = $&nvt5_l2"
  echo "nvt5_l4_vgs$step = $&nvt5_l4"
  echo "nvt3_l05_vgs$step = $&nvt3_l05"
  echo "nvt3_l09_vgs$step = $&nvt3_l09"
end
.endc
.end
