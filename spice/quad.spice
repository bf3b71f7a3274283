* balanced switch quad: final LO inverters, eight switches, four path capacitors
.subckt quad RFP RFN BIP BIN BQP BQN LOB1 LOB2 LOB3 LOB4 VDD VSS

* final inverters, skewed low; diffusion as 0.29 um strips shared by fingers
* N 64u/8f: strong pull-down into two switch gates, so the off edge leads
* P 64u/8f: about 2.5x weaker than N; adjacent phases cross at 0 to 0.28 VDD,
*   yet the duty at VDD/2 is 22% at ss (signoff sim quad --corner ss, ff)
xn1 lo1 LOB1 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xp1 lo1 LOB1 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xn2 lo2 LOB2 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xp2 lo2 LOB2 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xn3 lo3 LOB3 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xp3 lo3 LOB3 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xn4 lo4 LOB4 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xp4 lo4 LOB4 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9

* switches; each strip is shared with a finger of another switch or a dummy, half of 0.29 um a side
* W 120u/16f, L 0.15u: Ron 16.45 ohm at ss, 1.3 V, 0 C, VCM 0.30 V on the extracted quad
*   (signoff sim signoff/quad.toml quad --corner ss) and 19.26 ohm with the wiring's resistance
*   extracted too (make quad-rc); at 112u the same wiring read 17.65 and 20.53 ohm there
* path 1: RFP-BIP, RFN-BIN
xs1p RFP lo1 BIP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64
xs1n RFN lo1 BIN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64
* path 2: RFP-BQN, RFN-BQP
xs2p RFP lo2 BQN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64
xs2n RFN lo2 BQP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64
* path 3: RFP-BIN, RFN-BIP
xs3p RFP lo3 BIN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64
xs3n RFN lo3 BIP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64
* path 4: RFP-BQP, RFN-BQN
xs4p RFP lo4 BQP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64
xs4n RFN lo4 BQN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=4.64 ps=4.64

* dummy fingers closing the row ends, gate and outer strip on VSS, four a net of 7.5u each:
*   Magic's "rc" extraction models a strip with one finger on it as single licons fed from
*   one point, which put 0.9 ohm on path 1 while the row ends were open
xdp RFP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=8.7 pd=1.16 ps=32.32
xdn RFN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=4.35 as=8.7 pd=1.16 ps=32.32

* path capacitors; the top plate (c0) sits on the node that the path's RFP switch reaches
* 8 x 35u x 35u: 19.8 pF by the kit model; units under 40 um a side,
*   32 in all for a common centroid
xc1a BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1b BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1c BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1d BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1e BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1f BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1g BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1h BIP BIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3a BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3b BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3c BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3d BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3e BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3f BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3g BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3h BIN BIP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2a BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2b BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2c BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2d BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2e BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2f BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2g BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2h BQN BQP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4a BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4b BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4c BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4d BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4e BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4f BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4g BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4h BQP BQN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends quad
