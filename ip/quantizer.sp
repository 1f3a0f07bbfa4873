* Quantizer and DAC drivers

* inverter, l = 0.15, wn and wp in um
.subckt qz_inv A Y VDD VSS wn=0.42 wp=0.84
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qz_inv

* NAND2, series NMOS (A next to the output), parallel PMOS
.subckt qz_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMna Y A m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb m B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qz_nand2

* NAND3, series NMOS (A next to the output), parallel PMOS
.subckt qz_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XMna Y A m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qz_nand3

* NOR2, series PMOS (A next to the output), parallel NMOS
.subckt qz_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XMna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa Y A m VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb m B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qz_nor2

* transmission gate, passes when EN high (ENB low), minimum devices by default
.subckt qz_tg A B EN ENB VDD VSS wn=0.42 wp=0.42
XMn A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp A ENB B VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qz_tg

* master-slave flip-flop, takes D when C rises (CB its complement)
* The slave is written on both sides at once, S (= !D) from mb and X (= D) from mc, each through its
* own TG, and held by two weak cross-coupled keepers. S and X switch together, S by an NMOS and X by a
* PMOS or the reverse, and every DAC gate is an even number of stages from its node. The paths that
* start and end a DAC state then have equal counts of NMOS- and PMOS-driven edges and track over
* corners (DR-7).
.subckt qz_dff D C CB S X VDD VSS
Xt1 D ma CB C VDD VSS qz_tg $ master input, open while C low
Xi1 ma mb VDD VSS qz_inv wn=0.6 wp=1.68 $ drives S through Xt3, wn < wp/2 evens the slave's rise and fall (DR-7)
Xi5 mb mc VDD VSS qz_inv wn=0.6 wp=1.68 $ drives X through Xt5, same
Xi2 mb mf VDD VSS qz_inv wn=0.42 wp=0.42 $ weak feedback, overwritten by Xt1
Xt2 mf ma C CB VDD VSS qz_tg $ master holds while C high
Xt3 mb S C CB VDD VSS qz_tg wn=0.42 wp=1.68 $ slave, S side, open while C high, wide PMOS passes a 1 as fast as the NMOS a 0
Xt5 mc X C CB VDD VSS qz_tg wn=0.42 wp=1.68 $ slave, X side, same
* weak keepers, overwritten by the TGs
XMk1n X S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper S -> X
XMk1p X S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper S -> X, short PMOS (the l=0.5 one has |Vt| ~1 V)
XMk2n S X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper X -> S
XMk2p S X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper X -> S
.ends qz_dff

.subckt quantizer VDDA VSSA IN CLK AZ RSTI PARK IB3 Q D1N D1P D2N D2P
* RSTI is not used here.

* bias
* IB3 is sunk by the bias block into the PMOS diode here, and the gain stages take 1/8 each. With
* switching the block draws about 35 uW at tt.
XMb0 IB3 IB3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode at ibias, lvt keeps Vsg low for headroom at 1.62 V
XMb1 s1 IB3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain stage source, ibias/8 (w=2 clear of narrow-width effect)
XMb2 s2 IB3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy stage source, same

* control buffers from VDDA
* The inputs come from the logic at VDD levels.
Xaz1 AZ azn VDDA VSSA qz_inv wn=0.42 wp=0.84 $ minimum, input buffers load the logic lightly
Xpk1 PARK parkn VDDA VSSA qz_inv wn=0.42 wp=0.84 $ minimum

* clock, ckn to the delay, ckp and sackn to the StrongARM
Xck1 CLK ckn VDDA VSSA qz_inv wn=0.42 wp=0.84 $ clock input buffer, drives Xck2 and the RC (its 5 k or so is small beside R)
Xck2 ckn ckp VDDA VSSA qz_inv wn=0.84 wp=1.68 $ StrongARM gate
* The StrongARM evaluates from CLK rising until CKD and is reset there, not at CLK falling. The SR
* latch holds the decision meanwhile, and the reset shares the flip-flop's burst of edges (one
* switching event fewer a clock, 8% fewer solver iterations a frame).
* It is held in reset while the DACs are parked, and so while the AZ switches are closed. Its kicks
* would pass through the closed switch into the floating input node and out to V2 (330 mV spikes were
* measured on IN through 60 k), and one while the switch opens would be frozen into the stored
* threshold.
Xck3 ckp ckdb pkb sackn VDDA VSSA qz_nand3 wn=1.5 wp=1 $ tail and four reset gates, ~10 fF
* RC delay from CLK through an inverter, R into C and an inverter to CKD (~3.5 ns after CLK at tt)
* Poly R and MIM C spread about +-25 % over corners, less than an inverter chain's speed does.
XRd ckn drc VSSA sky130_fd_pr__res_high_po w=0.35 l=60 $ ~60 kohm, large R and small C for the RC (power)
XCd drc VSSA sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ ~68 fF, RC ~4 ns, CKD ~3.5 ns after CLK
* the inverter reading the slow ramp has a weak NMOS so that its crowbar current stays small
XMd2n ckd0 drc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, limits the crowbar current on the slow ramp
XMd2p ckd0 drc VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reads the ramp (its rise makes CKD), short because the long pfet_01v8 has |Vt| ~1 V
Xd3 ckd0 ckdb VDDA VSSA qz_inv wn=0.42 wp=0.84 $ sharpens the edge, ends the StrongARM's evaluation
Xd4 ckdb ckd VDDA VSSA qz_inv wn=0.84 wp=1.68 $ CKD to the two flip-flops
Xd5 ckd ckdb2 VDDA VSSA qz_inv wn=0.84 wp=1.68 $ CKD complement for the flip-flops

* AZ switch gate
* The gate is AZ & PARKq, so the switches open while the StrongARM is still held in reset. They close
* from 128 + tau to 131 + the logic's delay.
Xazg azn pkb azg VDDA VSSA qz_nor2 wn=0.42 wp=0.84 $ drives the two AZ switch gates (~3 fF)

* gain stage and its dummy
* IN (= V2) drives a current-starved inverter (gain ~18) through Cc, autozeroed during AZ with its
* input shorted to its output. An identical dummy stage is autozeroed at the same time with its Cc to
* VSSA. The two outputs carry the same trip point and the same AZ charge injection, so the StrongARM
* sees only A*(V2 - V2az).
XCc1 g1 IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF coupling, ~20x the stage's input capacitance
XCg1 g1 VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds g1 against kicks through Cgd while V2's source is soft
XMp1 og g1 s1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter PMOS
XMn1 og g1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter NMOS, sets gm at ibias/8
XMz1 g1 azg og VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AZ switch, lvt to be on at 0.7 V and 1.62 V, smallest lvt
XCc2 g2 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dummy's coupling cap, same size for the same injection step
XCg2 g2 VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ same as XCg1
XMp2 or g2 s2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy = main
XMn2 or g2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy = main
XMz2 g2 azg or VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy AZ switch = main

* StrongARM
* PMOS input because the inputs sit near 0.6-0.7 V. Reset is low from CKD to the next CLK rising.
XMt T sackn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, on from CLK rising to CKD
XMi1 p1 og T VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pair, lvt for Vsg at 1.62 V
XMi2 p2 or T VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pair
XMc1 o1 o2 p1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS
XMc2 o2 o1 p2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS
XMx1 o1 o2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled NMOS
XMx2 o2 o1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled NMOS
XMr1 o1 sackn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMr2 o2 sackn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMr3 p1 sackn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMr4 p2 sackn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
* o1 rises when og < or, that is V2 above its autozeroed value (y = +1)

* SR latch
* o1 and o2 each pass through an identical inverter (both in the same state when evaluation starts)
* into a NAND latch. A NOR latch straight on o1, o2 loads them by the latch's state (a conducting or an
* off series PMOS), and the StrongARM then repeated its last decision up to ~15 mV.
Xsb1 o1 o1b VDDA VSSA qz_inv wn=0.42 wp=0.84 $ minimum, the StrongARM output load stays small and equal
Xsb2 o2 o2b VDDA VSSA qz_inv wn=0.42 wp=0.84 $ same as Xsb1
Xsr1 o1b qsb qs VDDA VSSA qz_nand2 wn=0.84 wp=0.42 $ qs = 1 after o1 (y = +1), series NMOS 2x
Xsr2 o2b qs qsb VDDA VSSA qz_nand2 wn=0.84 wp=0.42 $ qsb = 1 after o2

* decision and park flip-flops
* Both are identical, clocked by CKD, and each sits behind an identical NOR2. CKD is CLK delayed
* ~3.5 ns by the RC stage, and the DAC gate edges follow it, so tau does not depend on how long the
* latch took.
* PARK comes from the logic already retimed to CLK falling, so the flip-flops see clock n's value at
* edge n+1 whatever the logic's own delay. PARKq parks the DACs from 128 + tau to 0 + tau, and Q is
* the preset 0 one clock later, from edge 129 + tau to edge 1 + tau (the first decision of a frame is
* the fixed y = -1). PARKq also holds the StrongARM in reset.
Xdn qsb pk dd VDDA VSSA qz_nor2 wn=0.42 wp=0.84 $ dd = decision & !PARKq, preset 0 the clock after the park starts, minimum
Xpn parkn VSSA pkd VDDA VSSA qz_nor2 wn=0.42 wp=0.84 $ pkd = PARK (same gate as the decision path)
Xfq dd ckd ckdb2 fqs fqx VDDA VSSA qz_dff $ decision flip-flop, Q
Xfp pkd ckd ckdb2 fps fpx VDDA VSSA qz_dff $ park flip-flop, PARKq, identical
* complementary outputs, each one inverter from a slave node (S = !D, X = D)
* Loads are balanced, so each slave node drives one keeper inside the flip-flop and two inverters
* outside. The remaining rise/fall balance of the DAC states is set by these driver sizes (DR-7).
Xoq fqs qd VDDA VSSA qz_inv wn=1.5 wp=2 $ qd = Q, to the DAC1 gates (~12 fF), wn/wp trims rise against fall (DR-7)
Xoqb fqx qdb VDDA VSSA qz_inv wn=1.5 wp=2 $ qdb = !Q, to the DAC2 gates, same as Xoq
Xoport fqs Q VDDA VSSA qz_inv wn=0.42 wp=0.84 $ Q port (~20 fF of wire to the logic), off the DAC paths
Xol1 fqx nc3 VDDA VSSA qz_inv wn=0.42 wp=0.84 $ load balance with Xoport on fqs
Xop fps pk VDDA VSSA qz_inv wn=0.84 wp=1.68 $ pk = PARKq, to the two NOR2 and the preset (not timing-critical within a frame)
Xopb fpx pkb VDDA VSSA qz_inv wn=0.84 wp=1.68 $ pkb = !PARKq, to the two NAND2, the StrongARM gate and the AZ gate
Xol2 fps nc4 VDDA VSSA qz_inv wn=0.42 wp=0.84 $ load balance, as in the decision flip-flop
Xol3 fpx nc5 VDDA VSSA qz_inv wn=0.42 wp=0.84 $ load balance

* DAC drivers
* D1N = Q & !PARKq, D1P = Q | PARKq, D2N = !Q & !PARKq and D2P = !Q | PARKq, each a NAND2 or NOR2 and
* a strong driver inverter that loads one switch gate and its wire.
Xg1n qd pkb d1na VDDA VSSA qz_nand2 wn=3 wp=3 $ drives Xv1n (~25 fF), series NMOS 2x
Xg1p qd pk d1pa VDDA VSSA qz_nor2 wn=1.5 wp=6 $ drives Xv1p, series PMOS 4x
Xg2n qdb pkb d2na VDDA VSSA qz_nand2 wn=3 wp=3 $ as Xg1n
Xg2p qdb pk d2pa VDDA VSSA qz_nor2 wn=1.5 wp=6 $ as Xg1p
* strong drivers, ~50 ps edges into ~60 fF (40 fF of wire and the 7.5 um pfet switch), so that the
* switches' own thresholds cost few ps of asymmetry (DR-7)
Xv1n d1na D1N VDDA VSSA qz_inv wn=6 wp=12 $ D1N, turns the VREFN switch on by its rise
Xv1p d1pa D1P VDDA VSSA qz_inv wn=6 wp=12 $ D1P, turns the VREFP switch on by its fall, twice the 4 um switch's driver
Xv2n d2na D2N VDDA VSSA qz_inv wn=6 wp=12 $ D2N, as D1N
Xv2p d2pa D2P VDDA VSSA qz_inv wn=6 wp=12 $ D2P, as D1P
.ends quantizer
