* Reset synchroniser for the divider: RST sets RSTO at once, its release leaves on CKP
.subckt rstsync CKP CKN RST RSTO VDD VSS

* RSTO = RST or Q2, from two master-slave flops: flop 1 samples RST, flop 2 samples
* flop 1's output q1, each at a CKP rise. RST low through two CKP rises lets RSTO fall
* 66 to 121 ps after the second rise (ff to ss, with mismatch), early in the CKP-high
* half period, while div2's latch I is transparent and latch Q opaque; div2 wants its
* rstb up within a quarter period of the release. A metastable flop 1 has about a clock
* period until flop 2 samples it, and RST, which stands still, settles its master again
* when it next turns transparent: q1 settles within 0.65 ns of the CKP rise at ss.
* RST high sets both flops without a fight, whatever the clock and their state: set
* devices pull q1 and RSTO up, and gates with an RST input put every other node of both
* flops at its set value. RSTO rises 93 to 198 ps after RST (ff to ss), through the
* rstno inverter and the set P.
* Each latch's clocked devices are an N on one clock phase and a P of the same width on
* the other, so CKP and CKN carry equal loads: 10 um of gate each.
* Outside it: RSTO to div2's RST, about 100 um of met1 (10 fF), with the block beside
* the divider.

* rstn, P 2u N 1u, for flop 1's NAND and slave foot only (3 um of gate), so that it
* is up before the release reaches flop 1's NAND
xrn_p rstn RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn_n rstn RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rstno, N 2u P 2u, for the set devices: RSTO's 12u P and q1's 1u P
xro_p rstno RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro_n rstno RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- flop 1: D = RST, Q = q1 (high under RST)
* It decides in which clock period a release counts. Clocked by CKP itself, its setup
* (RST falling through the transmission gate, the inverter and the NAND to mf1) was 57
* ps at ff and 132 ps at ss. It runs instead on CKN and CKP inverted, one gate delay
* later at every corner, so that it decides 21 ps (ff) to 72 ps (ss) before the CKP
* crossing: a release earlier than that counts at that rise, a later one at the next.
* inverters P 2u N 1u into flop 1's 4 um of clocked gate per phase; each loads one clock
* phase, so CKP and CKN stay equal
xdp_p ckpd CKN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp_n ckpd CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_p cknd CKP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_n cknd CKP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* master: m1 takes RST while ckpd is low; while ckpd is high mf1 holds it
* transmission gates N 1u P 1u
xa1_tn m1 cknd RST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_tp m1 ckpd RST VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_fn m1 ckpd mf1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_fp m1 cknd mf1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mb1 = not m1, P 4u N 0.5u: switches high in the swing, so mb1 rises early as m1 falls
xa1_ip mb1 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_in mb1 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mf1 = nand(mb1, rstn): 1 under RST, which sets m1 while ckpd is high (while ckpd is
* low m1 takes RST itself). N 1u each in series, mb1 next to the output; P 1u each
xa1_na mf1 mb1 a1_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_nb a1_x rstn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_pa mf1 mb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_pb mf1 rstn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slave: q1 = not mb1 while ckpd is high, N 1u P 1u each, clock next to q1. mb1 falls
* two gate delays after RST rises, so an N on rstn at the foot of the stack keeps the
* stack from fighting the set P meanwhile.
xb1_cn q1 ckpd b1_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_dn b1_x mb1 b1_z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_rn b1_z rstn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_cp q1 cknd b1_y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_dp b1_y mb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* set P 1u on rstno
xb1_sp q1 rstno VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fb1 = nor(q1, RST), P 1u each in series, N 0.5u each
xb1_pa b1_u q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_pb fb1 RST b1_u VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_na fb1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1_nb fb1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keeper: q1 = not fb1 while ckpd is low, N 1u P 1u, as the forward pair
xb1_kcn q1 cknd b1_v VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_kdn b1_v fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_kcp q1 ckpd b1_w VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_kdp b1_w fb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- flop 2: D = q1, Q = RSTO, into div2's RST: 44 um of P gate (headers, rstb
* inverter) and 4 um of N, about 80 fF, and the wire
* master: m2 takes q1 while CKP is low; while CKP is high mf2 holds it. q1 moves a gate
* delay after the CKP rise that flop 2's master closes on, and settles a period before
* the next. Transmission gates N 1u P 1u
xa2_tn m2 CKN q1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_tp m2 CKP q1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_fn m2 CKP mf2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_fp m2 CKN mf2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mb2 = nor(m2, RST): 0 under RST. P 4u each in series: rises half a period before it
* is used; N 2u each, so that RST turns the output stack off as fast as rstno turns the
* set P on
xa2_pa a2_y m2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2_pb mb2 RST a2_y VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2_na mb2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2_nb mb2 RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mf2 = not mb2, P 1u N 0.5u: 1 under RST, which sets m2 while CKP is high
xa2_ip mf2 mb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_in mf2 mb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* slave: RSTO = not mb2 while CKP is high
* N 4u each in series, CKP next to RSTO so that the inner node already sits at VSS and
*   the CKP edge itself pulls RSTO down
* P 4u on CKN next to VDD, so that its channel forms as fully as the N's on CKP: it
*   loads CKN as the N loads CKP. The P on mb2 would only raise RSTO, which the set P
*   does: 2u
xb2_cn RSTO CKP b2_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_dn b2_x mb2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_dp RSTO mb2 b2_y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_cp b2_y CKN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* set P 12u/4f on rstno: raises RSTO two gate delays after RST
xb2_sp RSTO rstno VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* fb2 = nor(RSTO, RST) and a keeper as flop 1's: they only hold RSTO while CKP is low
xb2_pa b2_u RSTO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_pb fb2 RST b2_u VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_na fb2 RSTO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2_nb fb2 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2_kcn RSTO CKN b2_v VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_kdn b2_v fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_kcp RSTO CKP b2_w VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_kdp b2_w fb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rstsync
