* Bias current distribution

.subckt bias VDDA VSSA IBIAS IB1 IB2 IB3

* unit mirrors
* Every ratio is a count of equal units at ibias/8 (PMOS pfet_01v8_lvt w=4 l=4, NMOS nfet_01v8 w=2
* l=8). Each group of eight is one kit device with m=8, whose units share one mismatch draw, so a
* copy's ratio error is that of one unit pair rather than of eight. That is acceptable for bias
* currents that move +-20% over corners anyway, and it saves 28 device evaluations on every time point
* of the modulator's transient.
* Long channels are used instead of cascodes, because the copies move a few % at most over the loads'
* voltage range and the block keeps its headroom at 1.62 V.
* The PMOS units are lvt because the standard pfet_01v8 needs Vsg ~1.4 V at long l, which would leave
* the chip's bias sink 0.2 V at 1.62 V. The lvt unit leaves it about 1 V.
XMP0 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode at ibias, W/L 1 keeps a unit in moderate inversion, l=4 for output resistance
XMP1 IB1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1, ibias into the OTA1 diode in afe_core, l=4 holds the copy over its 0.5-0.7 V
XMP2 NB IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference branch of one unit, ibias/8 keeps the block at 2.125 ibias (21.25 uA, 38 uW at tt), under 40 uW
XMN0 NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode at ibias/8, l=8 for output resistance (IB2 sits 0.3-0.9 V above it)
XMN1 IB2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB2, ibias sunk from amp2
XMN2 IB3 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB3, ibias sunk from the quantizer
.ends bias
