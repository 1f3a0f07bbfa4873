amp2 in integrator 2

* bench controls, changed by alterparam in .control
* azhi = 1 holds AZ high from t = 0 (the .op), tp ends the integration ramp (DAC2 parks), rsel = 1
* puts DAC2 at VREFP during the ramp and 0 at VREFN, rhold is the series resistance of the gate holds
* (1e15 open, 1 holding in the AC run only)
.param rhold=1e15 azhi=1 tp=20u rsel=1 vgnh=0.65 vgph=0.6

.include ../ip/amp2.sp

* supplies and fixtures
* VDDA of amp2 alone, so its current is the block's supply current
Vdda vdda 0 {vdd}
* OTA1's output (a follower of VCM + Vos1 in reset) stands as a source at vcm + 2 mV
Vv1 v1 0 {vcm+2m}
* DAC2 switch output at VCM (no current at X's rest point) except during the integration ramp, when
* it stands for the switch tying R4 to VREFP (OUT falls) or VREFN (OUT rises), with 1 ns edges
Vdac dac2 0 PWL(0 {vcm} 400n {vcm} 401n {rsel*vrefp+(1-rsel)*vrefn} {tp} {rsel*vrefp+(1-rsel)*vrefn} {tp+1n} {vcm})
* AZ from the logic (0/VDD, 0.3 ns edges), high at t = 0 (first autozero), low at 300 ns, and high
* again for the 300 ns AZ window one clock after the DAC parks (PARK leads AZ by one clock)
Vaz az 0 PWL(0 {azhi*vdd} 300n {azhi*vdd} 300.3n 0 {tp+100n} 0 {tp+100.3n} {vdd} {tp+400n} {vdd}
+ {tp+400.3n} 0)
* CLR from the logic, high for the first clock of the second autozero window
Vclr clr 0 PWL(0 0 {tp+100n} 0 {tp+100.3n} {vdd} {tp+200n} {vdd} {tp+200.3n} 0)
* IB2 sink of the bias block, with a 10 Mohm shunt for its output resistance
* Vib2 is an ammeter for the IB2 diode branch.
Vib2 ib2 ib2m 0
Iib2 ib2m 0 {ibias}
Rib2 ib2m 0 10meg

* device under test
Xdut vdda 0 x out v1 az clr ib2 amp2

* integrator 2 around it
* C2 = 4 pF, 44.4 x 44.4 um cap_mim_m3_1 (2 fF/um^2 + perimeter), from X to OUT through the probe
XC2 x outc sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
* loop probe at OUT -> C2, 0 V in transient, then AC 1 V series and AC 1 A shunt
Vinj outc out dc 0 ac 1
Iinj 0 out dc 0 ac 0
* R3 = 3 units of 20 kohm, the top level's 1/60.3 um res_high_po, each its own instance
XR3a x r3a 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3b r3a r3b 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3c r3b v1 0 sky130_fd_pr__res_high_po w=1 l=60.3
* R4 = 10 units from X to the DAC2 switch output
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
* quantizer input stand-in, 100 fF cap_mim_m3_1 (6.9 x 6.9 um) plus 20 fF estimated wire
XCQ out 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Cwire out 0 20f

* gate holds for the AC run
* Each gate's DC is held to its stored level through a 1e9 H choke, standing for the charge on CN and
* CP. This is exact at DC and open above 1 kHz, so the AC sees the gates floating on their capacitors
* as after autozero. A 1e12 ohm hold does not work, because the off switches leak nA at ff and would
* move the held gate by volts. rhold = 1e15 leaves the gates free (.op in AZ and transients).
Vhgn hgn 0 {vgnh}
Rhgn hgn hgn2 {rhold}
Lhgn hgn2 xdut.gn 1e9
Vhgp hgp 0 {vgph}
Rhgp hgp hgp2 {rhold}
Lhgp hgp2 xdut.gp 1e9

.control
set noaskquit
save vdda v1 out x outc az dac2 xdut.gn xdut.gp i(vdda) i(vib2) i(vinj)

* find the stored gate levels and the settled OUT with AZ high
op
let vgn0 = v(xdut.gn)
let vgp0 = v(xdut.gp)
let vout_az = v(out)
let ib = @iib2[dc]
let vddv = v(vdda)
set vddn = "$&vddv"
set voutaz = "$&vout_az"
* design gain-branch current kq x ibias, kq = 1.25 (amp2's MP is 5 units against MPB's 4)
let iqdes = @iib2[dc]*1.25
set ibn = "$&iqdes"
echo "amp2 autozero state: gn $&vgn0 gp $&vgp0 out $&vout_az"

* measure the loop gain with AZ low and the gates held
* The loop is broken at OUT -> C2 by Middlebrook's double injection, a series voltage probe and then a
* shunt current probe at the same point, T = (Tv Ti - 1) / (Tv + Ti + 2), which keeps both sides of the
* break loaded. gain_db is |v(OUT) / v(X)| at 10 kHz in the voltage-probe run, the inverter's gain from
* X through the coupling capacitors to OUT.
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

* autozero from OUT = 0.4 V and from 1.3 V
* The worst of the two starts is kept for each figure, in shell variables because they cross plots.
* az_err_mv is |OUT at the end of AZ - OUT settled in AZ (.op)|. The gain-branch current is the VDDA
* current less the IB2 diode branch from 0.3 to 1.3 us after AZ falls, with iq_ratio its ratio to
* kq x ibias. power_uw is the whole block's VDDA current over one 13.2 us frame period that holds one
* AZ pulse, times vdd.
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
  * find when the ramp alone takes OUT to the start level (the first AZ ends at 300 ns)
  alterparam tp=20u
  reset
  tran 1n 3u
  if $st = 1
    meas tran tcross when v(out)=0.4 fall=1
  else
    meas tran tcross when v(out)=1.3 rise=1
  end
  set tcr = "$&tcross"
  * park the DAC at that time, run AZ one clock later for 300 ns, then one frame period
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
