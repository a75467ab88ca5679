* booster, extracted by Magic
.subckt booster VIN VOUT VSS
X0 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=0.35
%%% this line is no element
.ends booster
