* Tutsig modulator top level

.include afe.sp
.include amp2.sp
.include quantizer.sp
.include bias.sp
.include wires/tutsig_wires.sp

* Only the leaf blocks are listed cells. The logic (tutsig_ctrl, in d_cosim) and the decimator sit
* outside this netlist.
.subckt tutsig VDDA VSSA VIN VCM VREFP VREFN IBIAS CLK RSTI AZ CLR PARK TSEL
+ GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 Q

* leaf blocks
xafe VDDA VSSA VIN VCM VREFP VREFN VG V1 TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7
+ D1N D1P IB1 afe
xamp2 VDDA VSSA X V2 V1 AZ CLR IB2 amp2
xq VDDA VSSA V2 CLK AZ RSTI PARK IB3 Q D1N D1P D2N D2P quantizer
xbias VDDA VSSA IBIAS IB1 IB2 IB3 bias

* integrator 1 capacitor
* The loop constants are C1 = C2 = 4 pF, R = 20 k, R2 = 8 R (in afe_core), R3 = 3 R and R4 = 10 R, so
* a2/(b1 c2) = 8 R C1 R3/(R4 T) = 1.92 at T = 100 ns. The decimator's weights rest on them.
* 4 pF sets b1 = 3.125 uA x 100 ns / 4 pF = 78 mV a clock, so V1 swings
* about +-0.25 V (3.3 b1) for inputs to +-FS.
xc1 VG V1 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
* C1 reset switch
* It shorts C1 in the 4 reset clocks so OTA1 is a follower. The input current (up to 2.5 uA at +-FS)
* keeps flowing through it in reset, so its resistance sets V1's starting point, V1(0) - VG =
* -I_in R_sw, a start of x1 that grows with the input. 21 kohm (a weak switch at ss) gave 52 mV at
* +FS and a nonlinear start, 0.45% FS of INL at ss. A few hundred ohm, strongly on and so linear,
* gives under 1 mV and a gain error of a few 0.01%.
xrst VG V1 RST RSTB VDDA VSSA sw_tgb wn=20 wp=20 nlen=0.3
* reset switch driver
* Two inverters from RSTI (the logic's output) give RSTB and RST, with 1/2 um at the second stage for
* the 20 um switch gates (about 60 fF).
xmd1n RSTB RSTI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd1p RSTB RSTI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd2n RST RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2p RST RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator 2
* R3 is 3 units from V1, R4 10 units from DAC2, and C2 4 pF. The units are 20 k res_high_po of
* w = 1 um, l = 60.3 um (325 ohm/sq body plus one head). Only the ratio R3/R4 and R3 C2 matter here,
* so they are narrower than the ladder's matched units. Each unit is its own instance.
xr3a V1 r3a VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr3b r3a r3b VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr3c r3b X VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4a D2O r4a VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4b r4a r4b VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4c r4b r4c VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4d r4c r4d VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4e r4d r4e VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4f r4e r4f VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4g r4f r4g VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4h r4g r4h VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4i r4h r4i VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4j r4i X VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xc2 X V2 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
* DAC2
* R4's far end goes to VREFP when y = +1 (D2P low), to VREFN when y = -1 (D2N high), and is open when
* parked. The switches are the sizes of DAC1's, for which the quantizer's drivers are sized, at
* 0.45-0.86 kohm, under 0.5% of R4 and alike in both directions.
xmdn D2O D2N VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, as DAC1's (DR-7)
xmdp D2O D2P VREFP VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as DAC1's

* reference decoupling
* The chip's references arrive through about 100 ohm. 5 pF each holds the DAC steps (3 uA) to well
* under 1 mV and settles in about 0.5 ns x ln(...), far inside a clock.
xcdm VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
xcdp VREFP VSSA sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
xcdn VREFN VSSA sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8

* wire load estimates until the top is drawn
xw VSSA VG V1 X V2 Q D1N D1P D2N D2P VCM VREFP VREFN RST RSTB tutsig_wires
.ends tutsig
