* Front-end core

.include ota1.sp

* lvt transmission gate with switched body ties
* T faces the virtual ground. While the switch is on, the bodies are tied to B (VCM, within millivolts
* of T), so no body effect raises the threshold at ss/1.62 V/-20 C. While it is off they go to the
* rails, so O up to 350 mV from T forward-biases no junction. The ties must not hang on T itself,
* because the tie devices are in subthreshold at ss and tied to VG they bowed G=7 by 0.22% FS (see the
* design notes). Each nfet sits in its own p-well in deep n-well and each pfet in its own n-well.
.subckt afe_tgb T O B EN ENB VDDA VSSA wn=1 wp=2
XMN  O EN  T nb sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  O ENB T nw sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* body ties
XTNON nb EN  B    nb   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: a standard nfet has 0.72 V of drive at ss, under its threshold
XTNOF nb ENB VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keep the well ties short, because a newly selected switch's well must reach VCM within the reset
* clocks or its junctions charge VG through the next frame (two 0.42/10 ties left the first G=7 frame
* 2 LSB off). Their off leakage goes to VCM, not VG. A standard pfet would not turn on with 0.9 V at ss.
XTPON1 nw ENB tpm  nw  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPON2 tpm ENB B   nw  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPOF nw EN  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends afe_tgb

.subckt afe_core VDDA VSSA LT VCM VG V1 DN IB1 G0 G1 G2 G3 G4 G5 G6 G7 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7

* input ladder
* 20.0 k units of res_high_po 2.2/134.29 um, sigma 2.06%/sqrt(w l) = 0.12% each (the unit budget)
XRL1 LT t1 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL2 t1 t2 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL3 t2 t3 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL4 t3 t4 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL5 t4 t5 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL6 t5 t6 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL7 t6 t7 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL8 t7 t8 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29

* gain switches
* Sg(G) joins tap t(8-G) to VG with 1/(8-G) of Sg7's width, so R1 = (8-G)(R + r7). Sg7 at 48/96 um
* keeps r7 near 0.45% of R at ss/-20 C (24/48 um gave 0.9-1.0%).
XSG0 VG t8 VCM G0 GB0 VDDA VSSA afe_tgb wn=6 wp=12
XSG1 VG t7 VCM G1 GB1 VDDA VSSA afe_tgb wn=6.86 wp=13.71
XSG2 VG t6 VCM G2 GB2 VDDA VSSA afe_tgb wn=8 wp=16
XSG3 VG t5 VCM G3 GB3 VDDA VSSA afe_tgb wn=9.6 wp=19.2
XSG4 VG t4 VCM G4 GB4 VDDA VSSA afe_tgb wn=12 wp=24
XSG5 VG t3 VCM G5 GB5 VDDA VSSA afe_tgb wn=16 wp=32
XSG6 VG t2 VCM G6 GB6 VDDA VSSA afe_tgb wn=24 wp=48
XSG7 VG t1 VCM G7 GB7 VDDA VSSA afe_tgb wn=48 wp=96

* R2, DAC1 resistor
* eight units, 160 k, for +-3.125 uA from the references
XR21 VG r1 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR22 r1 r2 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR23 r2 r3 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR24 r3 r4 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR25 r4 r5 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR26 r5 r6 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR27 r6 r7 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR28 r7 DN VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29

* OTA1
XOTA VDDA VSSA VCM VG V1 IB1 ota1
.ends afe_core
