* a transistor whose drain area is missing
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 pd=10.0 as=1.0 ps=5.0 w=7.5 l=0.15
.ends
