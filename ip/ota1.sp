* OTA1 two-stage Miller OTA

.subckt ota1 VDDA VSSA INP INN OUT IB

* bias
* IB takes ibias (8/10/12 uA at ss/tt/ff), 75 uA in all and 135 uW at tt (90 uA, 178 uW at ff)
* reference diode, W/L = 2 keeps Vgs near 0.72-0.79 V at 8-12 uA, long L for mirror matching
XMB   IB   IB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=4  l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail at 2.25x the reference (22.5 uA tt), the extra taken from the cascode-gate branches, because at
* 2x the loop fell to 19.5 MHz at tt/85 C. L = 2 for output resistance, Vdsat < 0.25 V at ss
XM5   tail IB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=9  l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
* stage-2 sink at 4x the reference (40 uA tt), sinks R3 (+-4 uA) and C1 current (<= 6 uA) with margin
XM7   OUT  IB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode-gate branch, 1/8 of the reference (1.25 uA) into a pfet_01v8_lvt diode ...
XMBP  vcp  IB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCP  vcp  vcp  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ... mirrored 1:1 into the stack that makes vcn (fed from IB, so it needs no start-up)
XMCPM vcn  vcp  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcn = Vgs(lvt, like the cascode) + Vgs(wide nfet_01v8) = 1.10-1.27 V over corners. This puts the
* input pair drains at 0.56-0.61 V (>= 0.2 V above the tail) and leaves n1 >= 0.1 V above them at ss
XMCN1 vcn  vcn  cn   VSSA sky130_fd_pr__nfet_01v8_lvt w=1  l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN2 cn   cn   VSSA VSSA sky130_fd_pr__nfet_01v8     w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 1
* R3 (60 k) caps the second stage at 21-25 dB, so the first stage is telescopic. Its LVT pfet load is
* a low-voltage cascode because those pfets lose their output resistance below about 0.5 V at ff.
* input pair, LVT for headroom at 0.9 V input, ss/-20 C/1.62 V (tail stays >= 0.29 V)
* W/L = 32 puts 11 uA in weak inversion (gm/Id about 22, gm1 about 240 uS). WL = 72 um^2 because the
* pair sets sigma(Vos). 20 um^2 gave about 2.0 mV and 60 um^2 1.3 mV, against the 1.2 mV budget.
XM1   c1   INN  tail VSSA sky130_fd_pr__nfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2   c2   INP  tail VSSA sky130_fd_pr__nfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* nmos cascodes, short L (0.5) for speed, gm*ro about 80 already with the pair's own ro
XM1C  n1a  vcn  c1   VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2C  n1   vcn  c2   VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* self-biased low-voltage cascode mirror
* The diode current through Rcas sets Vsd(M3,M4) = I*Rcas (about 0.14 V ss .. 0.19 V ff), tracking
* ibias with no extra branch. Rcas is 14 kohm (w 1, l 45).
XRCAS g    n1a  VSSA sky130_fd_pr__res_high_po w=1 l=45
* mirror at W/L = 8 (moderate inversion), L = 3 for output resistance and 72 um^2 for matching
* (its offset enters times gm3/gm1, about 0.5)
XM3   p3   g    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4   p4   g    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pmos cascodes, wide and long (64/2) for low Vdsat and high ro at the 0.3-0.4 V they get at
* ff/85 C, where the LVT pfet's output resistance is poor below 0.45 V. This sets A0 at ff.
XM3C  g    n1a  p3   VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4C  n1   n1a  p4   VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* stage 2
* common source at W/L = 16 (not wider, nor shorter) so that n1 = VDD - Vsg6 stays low enough at ff to
* leave the pmos cascode its headroom, and high enough at ss (0.73 V) for the nmos cascode; gm6 about
* 270 uS (8/0.5 gave 340 uS but raised n1 to 1.53 V at ff, and A0 fell to 63 dB)
XM6   OUT  n1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Cc and Rz leave room for the drawn core's wiring, about 180 fF on VG and 25 fF across Cc.
* Miller capacitor 0.58 pF (17 x 17 um mim), the drawn plates add about 25 fF across it
XCC   n1   nz   sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* nulling resistor about 14 k (3.7/gm6). Its LHP zero, near 25 MHz, offsets the output pole that VG's
* wiring (seen at V1 through C1) pulls down. 9.5 k with 18 x 18 um gave 17.4 MHz at ss, 59.5 deg at ff.
XRZ   nz   OUT  VSSA sky130_fd_pr__res_high_po w=1 l=42
.ends ota1
