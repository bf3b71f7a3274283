* Four 25% phases from I and Q, inverted, with tapered drivers
.subckt phasegen I IB Q QB LOB1 LOB2 LOB3 LOB4 VDD VSS

* LO1 = I.QB, LO2 = I.Q, LO3 = IB.Q, LO4 = IB.QB as NOR2 of the complements.
* Every divider output drives one A and one B input.
x1 IB Q LOB1 VDD VSS phasegen_slice
x2 QB IB LOB2 VDD VSS phasegen_slice
x3 I QB LOB3 VDD VSS phasegen_slice
x4 Q I LOB4 VDD VSS phasegen_slice

.ends phasegen

* one phase: NOR2, then three inverters
* A falling starts the phase and B rising ends it.
.subckt phasegen_slice A B LOB VDD VSS

* nor2, A on the P next to the output
* We use a NOR, not a NAND: the phase then starts on a divider fall and a P-stack rise,
* and ends on a divider rise (the P-stack) and an N fall. Both edges carry one P stack,
* so the slow P at ss, 1.3 V, 0 C moves them together.
* P 3.5u: a phase starts 23 to 32 ps after the previous one ends at 0.6 V (lo, tt ss ff)
xpb s1 B VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xpa n1 A s1 VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
* N 2u: ends the phase promptly; with 1.5u adjacent phases overlap at ss
xna n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper, fan-out 2.5 to 4 a stage
* 4u/2u: light load on the NOR
xp1 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10u/5u
xp2 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn2 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 24u/12u: the quad's final inverter and 20 fF of wire, edges under 150 ps (lo --corner tt)
xp3 LOB n3 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xn3 LOB n3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

.ends phasegen_slice
