* booster, extracted by Magic
.subckt booster VIN VOUT VSS
X0 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=0.35
X1 VSS in out pwell sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.29 w=16 l=0.35
X2 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.35
X3 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5
X4 out in VSS pwell sky130_fd_pr__nfet_05v0_nvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.9
X5 out in VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.35
X6 other in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.35
X7 out gate VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.35
X8 VOUT out sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X9 VIN pwell VSS sky130_fd_pr__res_xhigh_po_0p35 l=20.16
X10 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.35
Cw0 out VSS 1.25e-15
Cw1 in VSS 2.5e-15
Cw2 VOUT out 3e-16
.ends booster
