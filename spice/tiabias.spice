* CUNIQ TIA bias branch, one for the I and Q TIAs
* A branch of its own, so both TIAs hang on one VBP and differ only by their
* own mirrors, and the drawn TIA stays one cell that is placed twice.
.subckt tiabias IBIAS VBP VDD VSS

* reference in: 20 uA into the IBIAS pin
* L 2: four times the area of the L 1 mirror that each TIA used to carry, so
* the branch moves both TIAs less; about 1.9 pF on IBIAS, up in about 70 ns
xmnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
* 2x: 40 uA into the VBP diode
xmnm VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=4.64 ps=24.64

* VBP diode. Every PMOS on VBP is L 0.5, here and in both TIAs: copies at
* L 1 and L 0.5 on one diode moved 16% between ss and ff.
xmpb VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=45.4 l=0.5 nf=5 ad=13.17 as=13.17 pd=2.9 ps=21.06

.ends tiabias
