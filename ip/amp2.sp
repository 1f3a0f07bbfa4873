* Integrator 2 class-AB amplifier

.subckt amp2 VDDA VSSA X OUT VREF AZ CLR IB2

* gain devices
* MN 8/1 gives gm/gds about 170 at 10 uA in moderate inversion. Its Vgs of 0.65-0.71 V leaves OUT
* +-0.35 V of swing with both devices saturated at 1.62 V.
XMN OUT GN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MP is five 2/1 units against four in MPB, so 1.25 x IB2. 1 x was too slow to recharge C2 in
* autozero at ss, and 2 x would be 71 uW at ff against the 60 uW budget.
XMP1 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode at IB2
* four units like MP's, so the copy ratio is a count of units (IB2 sits at 0.40-0.90 V for the bias block)
XMPB1 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB3 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level-shift and offset-storage capacitors
* After autozero both gates follow X through CN and CP, a push-pull inverter whose quiescent current
* follows IBIAS at every supply, with no device stacked on the pair.
* CN is 2 pF because MN's gate-drain overlap feeds OUT back to GN, a conductance gm Cgd/CN at OUT.
* 0.5 pF took a third of the gain at ff, and 2 pF costs about 1 dB.
XCN X GN sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
* CP is 1 pF because the PMOS overlap is a fifth of the NMOS's, and smaller lets GP recover faster
XCP X GP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate autozero switches
* In autozero (AZ high) GP is tied to the MPB diode's gate and GN to OUT, so MN carries MP's 1.25 x IB2
* and OUT settles at its Vgs. GN and GP sit at 0.4-0.9 V, so an lvt nfet with its gate at VDDA has
* drive even at 1.62 V. 0.84/0.15 is about 7 k at ss, so the GN pole (14 ns) stays above MN's diode
* loop. Each has a half-size dummy on the gate side that takes back half of its channel charge.
XSN OUT az1 GN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN GN azb1 GN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP IB2 az1 GP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP GP azb1 GP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* X to VREF
* In autozero X is tied to VREF (V1, with OTA1 a follower then), and C2 in the level above stores
* VREF - OUT. The switch is an lvt transmission gate with its bodies at VREF. It carries C2's recharge
* (about 10 uA) and X - VREF must fall below 0.2 mV within autozero. The lvt nfet at l=0.15 has a much
* higher threshold at ss/-20 C, so 4/0.3 with a 4/0.35 pfet is used, about 1.6 k at ss.
XSXN X xg  VREF VREF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXP X xgb VREF VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C2 short, X to OUT in the first autozero clock
* In the first autozero clock (CLR high) X is held off VREF and shorted to OUT instead, so C2 and CN
* are shorted and OUT reaches the diode level in tens of ns. From a saturated OUT (0 V after an
* overranged frame) MP's 12 uA alone took more than the three autozero clocks to recharge C2.
* OUT may start anywhere from 0 V to VDDA, so these are standard devices. They are small because they
* are off for the whole conversion and their junctions on X are a few fF.
XSCN X clg  OUT VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCP X clgb OUT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers
* The gate switches open first (az1), the X switch two inverters and a NOR later, so the charge that
* the X switch releases lands on X (a virtual ground) and not on the stored gate levels.
* Minimum sizes, because each drives a few fF. The pfet at 1 um evens rise and fall.
XI1N azb1 AZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P azb1 AZ VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N az1 azb1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P az1 azb1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N azb2 az1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P azb2 az1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xg = AZ and not CLR
XXNA xg azb2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXNB xg clg VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXPA xm azb2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXPB xg clg xm VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4N xgb xg VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P xgb xg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CLR buffer
XI5N clgb CLR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P clgb CLR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6N clg clgb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI6P clg clgb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends amp2
