amp2_loop: amp2 in its place in integrator 2 (loop gain, gain, current, power, autozero)
*
* The block in its place: C2 = 4 pF (cap_mim_m3_1) from X to OUT; R3 = 3 x 20 kohm res_high_po units
* from X to V1; R4 = 10 units from X to the DAC2 switch output; VREF = V1. OUT is loaded by the
* quantizer's input: a 100 fF cap_mim_m3_1 stand-in plus 20 fF of estimated wire.
*
* Figures (all in .control below):
*  pm_deg, ugf_mhz  loop gain of amp2 through C2, broken at OUT -> C2 by Middlebrook's double
*                   injection (a series voltage probe, then a shunt current probe at the same point;
*                   T = (Tv Ti - 1) / (Tv + Ti + 2)), which keeps both sides of the break loaded.
*                   Operating point: the autozero state. An .op with AZ high gives the stored gate
*                   levels GN and GP; the AC run has AZ low and each gate's DC held to its stored level
*                   by a source through a 1e9 H choke (a fixture standing for the charge on CN and CP:
*                   exact at DC, open above 1 kHz), so the AC sees the gates floating on their
*                   capacitors, as after autozero. (A 1e12 ohm hold does not work: the off switches
*                   leak nA at ff, which would move the held gate by volts.)
*  gain_db          |v(OUT) / v(X)| at 10 kHz in the voltage-probe run: the inverter's gain from X
*                   through the coupling capacitors to OUT, loop open at the probe.
*  az_err_mv        the integrator runs (DAC2 output held at VREFP or VREFN) until OUT reaches 0.4 V
*                   or 1.3 V (the time is found by a first run), the DAC parks for one clock, then AZ
*                   is high for 300 ns: |OUT at the end of AZ - OUT settled in AZ (.op)|, worst of the
*                   two starts.
*  iq_ua, iq_ratio  gain-branch current after that autozero (transient, from 0.3 to 1.3 us after AZ
*                   falls): VDDA current less the IB2 diode branch; ratio to the design value
*                   kq x ibias (kq = 1.25: MP is five units against the diode's four).
*                   Worst (furthest from 1) of the two starts.
*  power_uw         VDDA current of the whole block averaged over one 13.2 us frame period that holds
*                   one AZ pulse (gain branch, IB2 diode branch, AZ buffer), times vdd.

* Bench controls (changed by alterparam in .control): azhi = 1 holds AZ high from t = 0 (the .op);
* tp = end of the integration ramp (DAC2 parks); rsel = 1: DAC2 at VREFP during the ramp, 0: at
* VREFN; rhold = series resistance of the gate holds (1e15: open; 1: holding, AC run only).
.param rhold=1e15 azhi=1 tp=20u rsel=1 vgnh=0.65 vgph=0.6

.include ../ip/amp2.sp

* --- supplies and fixtures ------------------------------------------------------------------------
* VDDA of amp2 alone (its current is the block's supply current).
Vdda vdda 0 {vdd}
* V1 fixture: OTA1's output (a follower of VCM + Vos1 in reset) stands as a source at vcm + 2 mV.
Vv1 v1 0 {vcm+2m}
* DAC2 switch output: VCM (no current at X's rest point) except during the integration ramp, when it
* stands for the DAC2 switch tying R4 to VREFP (OUT falls) or VREFN (OUT rises); 1 ns edges.
Vdac dac2 0 PWL(0 {vcm} 400n {vcm} 401n {rsel*vrefp+(1-rsel)*vrefn} {tp} {rsel*vrefp+(1-rsel)*vrefn} {tp+1n} {vcm})
* AZ from the logic (0/VDD, 0.3 ns edges): high at t = 0 (first autozero), low at 300 ns, high again
* one clock after the DAC parks (PARK leads AZ by one clock), for the 300 ns AZ window.
Vaz az 0 PWL(0 {azhi*vdd} 300n {azhi*vdd} 300.3n 0 {tp+100n} 0 {tp+100.3n} {vdd} {tp+400n} {vdd}
+ {tp+400.3n} 0)
* CLR from the logic: high for the first clock of the second autozero window
Vclr clr 0 PWL(0 0 {tp+100n} 0 {tp+100.3n} {vdd} {tp+200n} {vdd} {tp+200.3n} 0)
* IB2: the bias block's output sinks ibias out of IB2 (current source with a 10 Mohm shunt standing
* for the bias block's output resistance). Vib2 is an ammeter for the IB2 diode branch.
Vib2 ib2 ib2m 0
Iib2 ib2m 0 {ibias}
Rib2 ib2m 0 10meg

* --- the block ------------------------------------------------------------------------------------
Xdut vdda 0 x out v1 az clr ib2 amp2

* --- integrator 2 around it (the level above) ----------------------------------------------------
* C2 = 4 pF: 44.4 x 44.4 um cap_mim_m3_1 (2 fF/um^2 + perimeter), from X to OUT through the probe.
XC2 x outc sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
* Loop probe at OUT -> C2 (measurement fixture): 0 V in transient; AC 1 V series, then AC 1 A shunt.
Vinj outc out dc 0 ac 1
Iinj 0 out dc 0 ac 0
* R3 = 3 units of 20 kohm, the top level's own 1/60.3 um res_high_po, each its own instance.
XR3a x r3a 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3b r3a r3b 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3c r3b v1 0 sky130_fd_pr__res_high_po w=1 l=60.3
* R4 = 10 units from X to the DAC2 switch output.
XR4a x r4a 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4b r4a r4b 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4c r4b r4c 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4d r4c r4d 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4e r4d r4e 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4f r4e r4f 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4g r4f r4g 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4h r4g r4h 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4i r4h r4i 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR4j r4i dac2 0 sky130_fd_pr__res_high_po w=1 l=60.3
* Quantizer input stand-in: 100 fF cap_mim_m3_1 (6.9 x 6.9 um) plus 20 fF estimated wire.
XCQ out 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Cwire out 0 20f

* --- gate holds for the AC run (fixtures standing for the charge stored on CN and CP) -------------
* rhold = 1e15 leaves the gates free (.op in AZ and transients); rhold = 1 holds them (AC run).
Vhgn hgn 0 {vgnh}
Rhgn hgn hgn2 {rhold}
Lhgn hgn2 xdut.gn 1e9
Vhgp hgp 0 {vgph}
Rhgp hgp hgp2 {rhold}
Lhgp hgp2 xdut.gp 1e9

.control
set noaskquit
save vdda v1 out x outc az dac2 xdut.gn xdut.gp i(vdda) i(vib2) i(vinj)

* ---- 1. autozero state (.op with AZ high): stored gate levels and the settled OUT --------------
op
let vgn0 = v(xdut.gn)
let vgp0 = v(xdut.gp)
let vout_az = v(out)
let ib = @iib2[dc]
let vddv = v(vdda)
set vddn = "$&vddv"
set voutaz = "$&vout_az"
* design gain-branch current: kq x ibias, kq = 1.25 (amp2's MP is 5 units against MPB's 4)
let iqdes = @iib2[dc]*1.25
set ibn = "$&iqdes"
echo "amp2 autozero state: gn $&vgn0 gp $&vgp0 out $&vout_az"

* ---- 2. loop gain: AZ low, gates held at their stored levels ------------------------------------
alterparam azhi=0
alterparam rhold=1
alterparam vgnh=$&vgn0
alterparam vgph=$&vgp0
reset
op
echo "amp2 AC point: out $&v(out) x $&v(x) gn $&v(xdut.gn) gp $&v(xdut.gp)"
* voltage probe
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 1k 10g
let tv = -v(out)/v(outc)
set acv = $curplot
let gx = v(out)/v(x)
let gmag = abs(gx)
meas ac gxm find gmag at=10k
* current probe
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10g
let ti = (1 + i(vinj))/(-i(vinj))
let tl = ({$acv}.tv*ti - 1)/({$acv}.tv + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
meas ac fugf when tmag=1 fall=1
meas ac phugf find tph at=fugf
let pm = 180 + phugf
let ugf = fugf/1e6
let gdb = 20*log10({$acv}.gxm)
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "gain_db = $&gdb"
* ---- 3. autozero from OUT = 0.4 V and from 1.3 V; then quiescent current and power -----------
* (values that cross plots are kept in shell variables)
set errw = 0
set rw = 1
set iqw = 0
set pw = 0
alterparam rhold=1e15
alterparam azhi=1
foreach st 1 2
  if $st = 1
    alterparam rsel=1
  else
    alterparam rsel=0
  end
  * pass 1: the ramp alone (the first AZ ends at 300 ns), to find when OUT reaches the start level
  alterparam tp=20u
  reset
  tran 1n 3u
  if $st = 1
    meas tran tcross when v(out)=0.4 fall=1
  else
    meas tran tcross when v(out)=1.3 rise=1
  end
  set tcr = "$&tcross"
  * pass 2: park the DAC at that time, AZ one clock later for 300 ns, then one frame period
  alterparam tp=$tcr
  reset
  let tend = $tcr + 13.4e-6
  tran 1n $&tend 0 2n
  let tf1 = $tcr + 100e-9
  let taze = $tcr + 400e-9
  let tq1 = $tcr + 700e-9
  let tq2 = $tcr + 1.7e-6
  let tf2 = $tcr + 13.3e-6
  meas tran vstart find v(out) at=$&tf1
  meas tran vend find v(out) at=$&taze
  meas tran xend find v(x) at=$&taze
  let xerr = (xend - v(v1)[0])*1000
  let ibr = -i(vdda) - i(vib2)
  let itot = -i(vdda)
  meas tran iqa avg ibr from=$&tq1 to=$&tq2
  meas tran itavg avg itot from=$&tf1 to=$&tf2
  let err = abs(vend - $voutaz)*1000
  let iqu = iqa*1e6
  let ratio = iqa/$ibn
  let pwr = itavg*$vddn*1e6
  echo "amp2 AZ start $st: OUT $&vstart -> $&vend (settled $voutaz), err $&err mV (X - VREF $&xerr mV), iq $&iqu uA, ratio $&ratio, power $&pwr uW"
  let errw = $errw
  let rw = $rw
  let pw = $pw
  if err > errw
    set errw = "$&err"
  end
  if abs(ratio - 1) > abs(rw - 1)
    set rw = "$&ratio"
    set iqw = "$&iqu"
  end
  if pwr > pw
    set pw = "$&pwr"
  end
end
echo "az_err_mv = $errw"
echo "iq_ua = $iqw"
echo "iq_ratio = $rw"
echo "power_uw = $pw"
.endc
.end
