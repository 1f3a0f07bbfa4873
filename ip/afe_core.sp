* afe_core: the drawn core of Tutsig's front end: input ladder with its test switches, gain switches,
* the DAC1 resistor and switches, and OTA1 (integrator 1's amplifier; C1 is in the level above).
*
*  VIN --Stest--+--R--t1--R--t2-- ... --R--t8      R2 = 8 units from VG to DN; DAC1: DN to VREFN (D1N
*  VCM --Szero--+   |Sg7   |Sg6          |Sg0      high) or to VREFP (D1P low)
*                   +------+---- ... ----+---- VG ---- OTA1 (INP = VCM, INN = VG, OUT = V1)
*
* Gain G = k when GSELk is high (one-hot): Sg(G) joins tap t(8-G) to VG, so R1 = (8-G)(R + r).
* Every precision switch is a low-threshold transmission gate (nfet_01v8_lvt + pfet_01v8_lvt) with
* switched body ties (subckt afe_tgb): while ON its nfet body and pfet well sit on the switch's tie
* terminal (VG for gain switches, VIN for Stest, VCM for Szero): no body effect at ss/-20 C and a
* resistance flat with the signal; while OFF the nfet body goes to VSSA and the pfet well to VDDA, so
* an OFF switch whose other terminal sits up to 350 mV from its tie terminal forward-biases nothing
* (design review finding DR-2 and the body-diode case in the design notes).
* In SPICE the nfet_01v8_lvt body is its 4th terminal; in layout each such nfet sits in its own
* isolated p-well in deep n-well (deep n-well on VDDA), and each pfet in its own n-well.
* The deep n-well and n-well junctions to the substrate are not in the device models: they load
* the body nodes only, and their leakage goes to the supplies, not to VG, while OFF.
* res_high_po units: w = 2.2, l = 134.29 um gives 20.00 kohm at tt (147.6 ohm/um of body plus
* 183 ohm of heads, measured), sigma(unit) = 2.06 %/sqrt(w l) = 0.12 % (the plan's unit budget).
* The kit's res_high_po has no voltage coefficient in ngspice.
* Control inputs come from the logic at 0/VDD: each is buffered here by CMOS inverters from VDDA.
* Junction areas: single finger, ad = as = 0.29*W, pd = ps = 2*(W+0.29) (um); a device written with
* m = k is k separate fingers of width W, each with that single-finger geometry.
.include ota1.sp

* --- helpers ---------------------------------------------------------------------------------------
* minimum logic inverter (w 0.42 / 0.84, l 0.15); larger where it drives a big switch gate
.subckt afe_inv A Y VDDA VSSA wn=0.42 wp=0.84
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends afe_inv

* two-input NOR: series pfets 2x wide (1.68) to match the nmos pull-down
.subckt afe_nor2 A B Y VDDA VSSA
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA m A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB Y B m    VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends afe_nor2

* Low-threshold transmission gate with switched body ties. T = tie terminal, O = other terminal.
* EN high = on (ENB its complement). wn, wp: finger widths; mn, mp: finger counts.
.subckt afe_tgb T O EN ENB VDDA VSSA wn=1 wp=2 mn=1 mp=1
XMN  O EN  T nb sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={mn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  O ENB T nw sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 m={mp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* body ties: they carry only junction current (pA-nA), so minimum width and long L keep their own
* leakage into T small; on-resistance of 100 k-1 M still settles the body in tens of ns.
* nfet body to T while on: nfet_01v8 in the same p-well (body = nb): Vgs = VDD - 0.9 V, no body effect
XTNON nb EN  T    nb   sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet body to VSSA while off: substrate nfet, short (it only has to hold the body at 0 V)
XTNOF nb ENB VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet well to T while on: two pfet_01v8_lvt in series in the same n-well (body = nw); a standard
* pfet has |Vth| near 1 V and would not turn on with 0.9 V of gate drive at ss/-20 C. While the
* switch is off this tie sees VDDA - VG across it with Vgs = 0: one 0.42/4 device leaked 0.2 nA into
* VG at ff/85 C; the stack of two 0.42/10 devices leaks about 20x less.
XTPON1 nw ENB tpm  nw  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPON2 tpm ENB T   nw  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet well to VDDA while off: pfet in an n-well on VDDA
XTPOF nw EN  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends afe_tgb

* --- the core --------------------------------------------------------------------------------------
.subckt afe_core VDDA VSSA VIN VCM VREFP VREFN VG V1 TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 D1N D1P IB1

* test-mode control: buffer TSEL, then a NOR pair with cross-fed enables: a switch may turn on only
* after the other's nfet gate (its last-driven gate) is low: break-before-make of a few gate delays
XIT1 TSEL tsb  VDDA VSSA afe_inv
XIT2 tsb  ts   VDDA VSSA afe_inv
* Stest on when TSEL is low and Szero's gate is low
XNT  ts   enz  ent  VDDA VSSA afe_nor2
* Szero on when TSEL is high and Stest's gate is low
XNZ  tsb  entn enzr VDDA VSSA afe_nor2
* Stest gate drivers: 4/8 um inverters for the 250 um nfet and 500 um pfet gates (about 2 pF)
XIT3 ent  entb VDDA VSSA afe_inv wn=4 wp=8
XIT4 entb entn VDDA VSSA afe_inv wn=4 wp=8
XIZ3 enzr enzb VDDA VSSA afe_inv wn=1 wp=2
XIZ4 enzb enz  VDDA VSSA afe_inv wn=1 wp=2
* (the NORs read the final nfet gates entn, enz: the pfet gate, one inverter earlier, is always
* off before its nfet gate falls)
* Stest: VIN to the ladder top LT, <= 25 ohm over VIN 0.5-1.3 V at every corner (DR-1). Ties on the
* VIN side (a low-impedance source): the tie devices' leakage goes to VIN, not into the ladder.
* nfet 10 x 25 um (l 0.15), pfet 20 x 25 um (l 0.35): worst points are VIN 0.9-1.0 V at ss/-20 C
* (both devices weak) and 1.3 V at ff/85 C (pfet alone); 4 x 25 / 8 x 25 gave 47 and 34 ohm there
XSTEST VIN LT entn entb VDDA VSSA afe_tgb wn=25 wp=25 mn=10 mp=20
* Szero: VCM to LT in test mode; only a zero flows through it, so 10/20 um is enough (about 0.2 k)
XSZERO VCM LT enz enzb VDDA VSSA afe_tgb wn=10 wp=20 mn=1 mp=1

* input ladder: eight separate 20.0 k units (separate instances: each its own mismatch draw)
XRL1 LT t1 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL2 t1 t2 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL3 t2 t3 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL4 t3 t4 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL5 t4 t5 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL6 t5 t6 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL7 t6 t7 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XRL8 t7 t8 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29

* gain-select buffers: GSELk -> gkb (pfet gate) -> gk (nfet gate)
XIG0a GSEL0 g0b VDDA VSSA afe_inv
XIG0b g0b g0 VDDA VSSA afe_inv
XIG1a GSEL1 g1b VDDA VSSA afe_inv
XIG1b g1b g1 VDDA VSSA afe_inv
XIG2a GSEL2 g2b VDDA VSSA afe_inv
XIG2b g2b g2 VDDA VSSA afe_inv
XIG3a GSEL3 g3b VDDA VSSA afe_inv
XIG3b g3b g3 VDDA VSSA afe_inv
XIG4a GSEL4 g4b VDDA VSSA afe_inv
XIG4b g4b g4 VDDA VSSA afe_inv
XIG5a GSEL5 g5b VDDA VSSA afe_inv
XIG5b g5b g5 VDDA VSSA afe_inv
XIG6a GSEL6 g6b VDDA VSSA afe_inv
XIG6b g6b g6 VDDA VSSA afe_inv
XIG7a GSEL7 g7b VDDA VSSA afe_inv
XIG7b g7b g7 VDDA VSSA afe_inv

* gain switches at the virtual-ground end, tie terminal VG. Sg7 (selects one unit): nfet 48 um +
* pfet 96 um, r7 about 0.45 % of R at ss/-20 C (24/48 gave 0.9-1.0 %, at the 1 % limit); Sg(G) has 1/(8-G) of that width so that
* r(G) = (8-G) r7 and R1 = (8-G)(R + r7) (DR-2). Widths rounded to 0.01 um.
XSG0 VG t8 g0 g0b VDDA VSSA afe_tgb wn=6 wp=12
XSG1 VG t7 g1 g1b VDDA VSSA afe_tgb wn=6.86 wp=13.71
XSG2 VG t6 g2 g2b VDDA VSSA afe_tgb wn=8 wp=16
XSG3 VG t5 g3 g3b VDDA VSSA afe_tgb wn=9.6 wp=19.2
XSG4 VG t4 g4 g4b VDDA VSSA afe_tgb wn=12 wp=24
XSG5 VG t3 g5 g5b VDDA VSSA afe_tgb wn=16 wp=32
XSG6 VG t2 g6 g6b VDDA VSSA afe_tgb wn=24 wp=48
XSG7 VG t1 g7 g7b VDDA VSSA afe_tgb wn=48 wp=96

* R2 (DAC1 resistor): eight separate 20.0 k units from VG to the DAC node DN (160 k: +-3.125 uA)
XR21 VG r1 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR22 r1 r2 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR23 r2 r3 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR24 r3 r4 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR25 r4 r5 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR26 r5 r6 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR27 r6 r7 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
XR28 r7 DN VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29

* DAC1 switches (sizes fixed by the quantizer's drivers, driven directly by D1N / D1P)
XMDN DN D1N VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP DN D1P VREFP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA1: INP = VCM, INN = VG, OUT = V1, bias current into IB1
XOTA VDDA VSSA VCM VG V1 IB1 ota1
.ends afe_core
