* three fingers of one switch, the middle one drawn the other way round, an edge finger
* with the larger drain, a lone inverter device, a wiring capacitor and a MIM unit
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=2.0 pd=10.0 as=1.0 ps=5.0 w=7.5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=0.5 ps=2.5 w=7.5 l=0.15
C0 A VSS 1e-15
X2 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=3.0 ps=15.0 w=7.5 l=0.15
X3 G A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.0 as=0.5 ps=2.0 w=2 l=0.15
X4 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=1.0 ps=5.0 w=4 l=0.15
.ends
