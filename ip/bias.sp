* bias: the chip's bias current (sunk out of IBIAS) copied to the three analog blocks.
* IB1 sources ~ibias into afe_core (OTA1, NMOS diode there at 0.5-0.7 V).
* IB2, IB3 sink ~ibias out of amp2 and the quantizer (PMOS diodes from VDDA there).
* Power: ibias (IBIAS diode) + ibias (IB1) + ibias/8 (internal NMOS reference) from VDDA,
* 21.25 uA = 38 uW at tt; the 1/8 reference branch is what keeps the block under 40 uW.
* Long channels instead of cascodes: the copies move a few % at most over the loads' voltage range,
* and the block keeps its headroom at 1.62 V.
.subckt bias VDDA VSSA IBIAS IB1 IB2 IB3
* Unit devices, each its own instance (own mismatch draw), so every ratio is a count of equal units:
* PMOS unit pfet_01v8_lvt w=4 l=4 at ibias/8; NMOS unit nfet_01v8 w=2 l=8 at ibias/8.
* lvt PMOS: the standard pfet_01v8 needs Vsg ~1.4 V at long l, which would leave the chip's bias sink
* 0.2 V at 1.62 V; the lvt unit leaves it about 1 V.
* PMOS diode at IBIAS: 8 units (ibias)
XMP0_0 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
XMP0_1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
XMP0_2 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
XMP0_3 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
XMP0_4 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
XMP0_5 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
XMP0_6 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
XMP0_7 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit; W/L 1 keeps ibias/8 in moderate inversion, l=4 for output resistance
* IB1: 8 units (ibias sourced into afe_core); l=4 holds the copy over 0.5-0.7 V loads
XMP1_0 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
XMP1_1 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
XMP1_2 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
XMP1_3 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
XMP1_4 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
XMP1_5 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
XMP1_6 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
XMP1_7 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 unit
* reference branch to the NMOS diode: 1 unit (ibias/8 keeps the block under 40 uW)
XMP2 NB IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference unit
* NMOS diode: 1 unit; IB2 and IB3: 8 units each (ibias sunk from amp2 and the quantizer)
XMN0 NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode unit at ibias/8; l=8 for output resistance (IB2 sits 0.3-0.9 V above it)
XMN1_0 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN1_1 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN1_2 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN1_3 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN1_4 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN1_5 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN1_6 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN1_7 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2 unit
XMN2_0 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
XMN2_1 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
XMN2_2 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
XMN2_3 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
XMN2_4 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
XMN2_5 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
XMN2_6 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
XMN2_7 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3 unit
.ends bias
