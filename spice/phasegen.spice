* Four 25% phases timed by the 2fs clock, inverted, with tapered drivers
.subckt phasegen CKP CKN I IB Q QB LOB1 LOB2 LOB3 LOB4 VDD VSS

* LO1 = CKP.QB, LO2 = CKN.I, LO3 = CKP.Q, LO4 = CKN.IB, each a NAND2 of the clock and
* a divider output. Each clock half period is one pulse and the divider only picks its
* phase, so both edges of a pulse pass one clock input, one gate and two inverters.
* Width sigma 2.0 to 4.4 ps at ss over 16 samples (signoff sim lo --corner ss --samples 16).
* A divider output moves one latch delay after the clock edge that ends its pulse and
* must settle before the edge that starts the next pulse it enables, so any latch delay
* between 0 and 622 ps works.
x1 CKP QB LOB1 VDD VSS phasegen_slice
x2 CKN I LOB2 VDD VSS phasegen_slice
x3 CKP Q LOB3 VDD VSS phasegen_slice
x4 CKN IB LOB4 VDD VSS phasegen_slice

.ends phasegen

* one phase: NAND2, then two inverters
* A rising starts the phase and A falling ends it. B holds still around both edges.
.subckt phasegen_slice A B LOB VDD VSS

* nand2, clock on the N next to the output, so that the inner node already sits at VSS
* when the clock edge arrives
* N 8u clock, 10u enable: start the phase
xna n1 A s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnb s1 B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* P 12u clock: ends the phase; a weaker P widens it at ss and ff alike
xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* P 2u enable: only holds n1 high while the clock is high in the other half period
xpb n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper
* 12u/8u: the strong N narrows the pulse against the NAND's widening; gap 1.2 to 3.6%
*   and no overlap at 0.78 V over 16 samples at tt, ss and ff (signoff sim lo)
xp1 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xn1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 36u/18u: the quad's final inverter (128 um of gate) and 20 fF of wire
xp2 LOB n2 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.53 pd=38.32 ps=47.9
xn2 LOB n2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74

.ends phasegen_slice
