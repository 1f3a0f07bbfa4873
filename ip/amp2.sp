* amp2: autozeroed class-AB inverter amplifier of the second integrator (Tutsig).
*
* .subckt amp2 VDDA VSSA X OUT VREF AZ IB2
*   X     summing node of integrator 2 (C2, R3 and R4 are in the level above)
*   OUT   V2, the integrator output (C2 from X to OUT in the level above)
*   VREF  V1, the autozero reference (OTA1 is a follower while AZ is high)
*   AZ    autozero phase from the logic (0/VDDA), buffered here
*   IB2   bias current sunk out of this port by the bias block (about ibias)
*
* One NMOS (MN) and one PMOS (MP) gain device, sources on the rails: no tail or starving device
* (no headroom at ss, 1.62 V, -20 C: design review finding DR-3). Each gate is coupled from X by
* its own MIM capacitor (CN, CP), so the two gates sit at independent DC levels:
*   AZ high: X is tied to VREF (not VCM: finding DR-4); GP is tied to the gate of the PMOS diode MPB
*            that carries IB2, so MP copies IB2 x 1.25; GN is tied to OUT, so MN is diode-connected and
*            carries MP's current, and OUT settles at MN's Vgs for that current. C2 (in the level
*            above) is charged to VREF - OUT(AZ): the integrator's reset.
*   AZ low:  both gates follow X through CN and CP: class-AB push-pull, gain (gmn+gmp)/(gdsn+gdsp),
*            quiescent current = 1.25 x IB2 at every supply and corner.
* Switch timing: the gate switches open first (az1), the X switch one inverter pair later (az2), so
* the charge that the X switch releases lands on X (a virtual ground) and not in the stored gate
* levels. Both gate switches are the same NMOS with the same half-size dummy, so what charge is
* left after the dummies is small and of one sign on both gates: a like step on GN and GP shifts
* mainly the input offset (taken up by the loop), not the quiescent current.
*
* Design current 1.25 x IB2 in the gain branch (MP is 5 units against MPB's 4): at ff (1.98 V,
* 12 uA) (1 + 1.25) x 12 uA x 1.98 V = 53.5 uW against the 60 uW budget; 1 x IB2 is too slow to
* recharge C2 in the 300 ns autozero at ss, and 2 x IB2 would be 71 uW.

.subckt amp2 VDDA VSSA X OUT VREF AZ IB2

* --- gain devices ------------------------------------------------------------------------------
* MN: W/L = 8/1. L = 1 um gives gm/gds about 170 at 10 uA; W = 8 um puts MN in moderate inversion
* (gm about 0.15-0.19 mS at 8-15 uA), so the autozero tail (C2 + CN over gm) is about 40 ns, and
* Vgs = 0.65-0.71 V: OUT(AZ) leaves V2 its +-0.35 V swing with both devices saturated at 1.62 V.
* Its gate-drain overlap (0.245 fF/um) against CN sets a Miller leak gm*Cgd/CN: CN is sized for it.
XMN OUT GN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MP: five pfet_01v8 units W/L = 2/1 against four in the diode MPB: 1.25 x IB2. The extra 25 %
* (over 1 x) is what lets the autozero recharge C2 from OUT = 0.4 V within 300 ns at ss (8 uA x
* 1.25); power at ff stays 54 uW against 60 uW. Separate instances so that each unit draws its
* own mismatch. L = 1 um as MPB; the units share their gate GP and drain OUT.
XMP1 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 OUT GP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- bias: PMOS diode at IB2 (the bias block sinks ibias out of IB2) ------------------------------
* Four units, the same as MP's: the copy ratio is 5/4 by unit count, not by drawn width. The
* diode's Vsd (= Vsg, about 1.2 V) is close to MP's (VDDA - 0.65 V), so channel-length modulation
* costs the copy only a few percent. IB2 sits at VDDA - Vsg (0.40-0.90 V) for the bias block.
XMPB1 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB3 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- level-shift / offset-storage capacitors (cap_mim_m3_1, 2 fF/um^2 + 0.19 fF/um) --------------
* CN = 2 pF (31.4 x 31.4 um): MN's gate-drain overlap (about 2.6 fF) feeds OUT back to GN, and
* through CN it acts as a conductance gm*Cgd/CN at OUT; at 0.5 pF it took a third of the gain
* (41.9 dB at ff), at 2 pF it costs about 1 dB. It does not slow the autozero: GN already holds
* the old OUT(AZ), so closing the switch shares charge toward the final level.
XCN X GN sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
* CP = 1 pF (22.2 x 22.2 um): 20x the MP gate; the PMOS overlap is a fifth of the NMOS's, so 1 pF
* suffices, and the smaller CP lets GP recover faster (diode 1/gm x CP) from the X excursions
* while C2 recharges in autozero.
XCP X GP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* --- autozero switches ---------------------------------------------------------------------------
* GN to OUT: GN and OUT sit at 0.6-0.7 V, so an NMOS with its gate at VDDA has 0.9 V of drive even
* at 1.62 V; low-threshold for margin at ss/-20 C. w=0.84 l=0.15: about 7 kohm at ss, so the GN
* pole (7 kohm x 2 pF, 14 ns) stays above the 5 MHz of MN's diode loop; minimum length for the
* least channel charge. Body at VSSA (no deep n-well needed here).
XSN OUT az1 GN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Dummy on the gate side: half the switch width, source and drain on GN, driven by the complement:
* takes back the half of the switch's channel charge that goes to GN.
XDN GN azb1 GN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* GP to the MPB gate: GP sits at 0.40-0.90 V (VDDA - Vsg), so the same NMOS as on GN works, with
* the same dummy: the charge left on GP is alike in size and sign to GN's.
XSP IB2 az1 GP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP GP azb1 GP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* X to VREF: a precision switch near 0.9 V (finding DR-2): low-threshold transmission gate, bodies
* at the VREF terminal (NMOS in deep n-well, PMOS n-well at VREF): no body effect, no junction bias.
* It carries C2's recharge current (about 10 uA) in autozero; X - VREF must fall below 0.2 mV by
* the end of AZ. NMOS w=4 l=0.3: nfet_01v8_lvt at l=0.15 has a much higher threshold at ss/-20 C
* (11 kohm for w=2 against 5.4 kohm at l=0.3-0.35). PMOS w=4 l=0.35 (the shortest pfet_01v8_lvt
* with a model): about 1.6 kohm in parallel at ss. Complementary devices cancel most of the charge.
XSXN X az2 VREF VREF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXP X azb2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- AZ buffer: real CMOS inverters from VDDA (the logic's AZ arrives through a bridge) ----------
* Minimum-size inverters: each drives only a few fF of switch gate; a chain of four gives
* azb1/az1 for the gate switches and, two inverter delays later, azb2/az2 for the X switch.
* NMOS w=0.42 l=0.15, PMOS w=1 l=0.15 (about equal rise and fall at the weak pfet_01v8).
XI1N azb1 AZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P azb1 AZ VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N az1 azb1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P az1 azb1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N azb2 az1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P azb2 az1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N az2 azb2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P az2 azb2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends amp2
