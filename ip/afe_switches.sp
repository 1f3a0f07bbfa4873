* Front-end switches

* lvt transmission gate with switched body ties
* The same cell as the gain switch in afe_core, with the nfet length free (C1's reset switch takes
* 0.3 um) and several fingers for Stest. T is the tie terminal.
.subckt sw_tgb T O EN ENB VDDA VSSA wn=1 wp=2 nlen=0.15 mn=1 mp=1
XMN  O EN  T nb sky130_fd_pr__nfet_01v8_lvt w={wn} l={nlen} m={mn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  O ENB T nw sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 m={mp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* body ties
XTNON nb EN  T    nb   sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNOF nb ENB VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPON1 nw ENB tpm  nw  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPON2 tpm ENB T   nw  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPOF nw EN  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sw_tgb

* inverter
.subckt sw_inv A Y VDDA VSSA wn=0.42 wp=0.84
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sw_inv

* NOR2
.subckt sw_nor2 A B Y VDDA VSSA
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA m A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair 4x to match the nfet pull-down
XMPB Y B m    VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends sw_nor2

.subckt afe_switches VDDA VSSA VIN VCM VREFP VREFN LT DN TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7
+ D1N D1P G0 G1 G2 G3 G4 G5 G6 G7 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7

* test-mode control
* Each NOR reads the other switch's nfet gate (its last-driven gate), so one switch turns on only
* after the other is off. This gives break-before-make by a few gate delays.
XIT1 TSEL tsb  VDDA VSSA sw_inv
XIT2 tsb  ts   VDDA VSSA sw_inv
XNT  ts   enz  ent  VDDA VSSA sw_nor2
XNZ  tsb  entn enzr VDDA VSSA sw_nor2
XIT3 ent  entb VDDA VSSA sw_inv wn=4 wp=8 $ Stest gates are about 2 pF
XIT4 entb entn VDDA VSSA sw_inv wn=4 wp=8
XIZ3 enzr enzb VDDA VSSA sw_inv wn=1 wp=2
XIZ4 enzb enz  VDDA VSSA sw_inv wn=1 wp=2

* Stest and Szero
* Stest's ties sit on VIN, a low-impedance source, so their leakage never reaches the ladder.
* 250/500 um keeps Stest under 25 ohm over VIN 0.5-1.3 V at every corner (100/200 um gave 47 ohm
* at ss). Szero carries only a zero, so 10/20 um is enough.
XSTEST VIN LT entn entb VDDA VSSA sw_tgb wn=25 wp=25 mn=10 mp=20
XSZERO VCM LT enz enzb VDDA VSSA sw_tgb wn=10 wp=20

* gain-select buffers
XIG0a GSEL0 GB0 VDDA VSSA sw_inv
XIG0b GB0 G0 VDDA VSSA sw_inv
XIG1a GSEL1 GB1 VDDA VSSA sw_inv
XIG1b GB1 G1 VDDA VSSA sw_inv
XIG2a GSEL2 GB2 VDDA VSSA sw_inv
XIG2b GB2 G2 VDDA VSSA sw_inv
XIG3a GSEL3 GB3 VDDA VSSA sw_inv
XIG3b GB3 G3 VDDA VSSA sw_inv
XIG4a GSEL4 GB4 VDDA VSSA sw_inv
XIG4b GB4 G4 VDDA VSSA sw_inv
XIG5a GSEL5 GB5 VDDA VSSA sw_inv
XIG5b GB5 G5 VDDA VSSA sw_inv
XIG6a GSEL6 GB6 VDDA VSSA sw_inv
XIG6b GB6 G6 VDDA VSSA sw_inv
XIG7a GSEL7 GB7 VDDA VSSA sw_inv
XIG7b GB7 G7 VDDA VSSA sw_inv

* DAC1 switches
* They slew DN's capacitance (R2's body, about 2.4 times the narrow units') at each transition, and
* the DAC state starts when they turn on, so the charge per transition pair (DR-7) follows the
* difference. A standard nfet to VREFN turns on late and weakly at ss (gate near 75% of 1.62 V). With
* a 7.5 um pfet, +1 lost 66 ps a pair against -1 there, and with the 4 um pfet +1 gained 76 ps at tt.
XMDN DN D1N VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, on early and strong at ss, Vgs -0.4 V when off
XMDP DN D1P VREFP VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 7.5 um balances the lvt nfet's edges over corners (4 um +76 ps at tt, 9 um -33)
.ends afe_switches
