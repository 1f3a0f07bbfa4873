OTA1 in integrator 1
.param vsh=0
.include ../ip/afe.sp

* supplies and references, ideal here
Vdd   vdda  0 {vdd}
* VCM pin, carrying the AC stimulus of the A0 run (it is OTA1's INP inside afe_core)
Vcm   vcm   0 dc {vcm} ac 0
* a second VCM-level node, AC ground, for the far ends of R3 and the VIN source
Vcmr  vcmr  0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
* VIN at VCM through its 20 ohm source impedance (a buffered monitor), R1 to an AC ground
Vin   vins  vcmr 0
Rsrc  vins  vin 20
* IB1 from the bias block, ibias with a 10 Mohm shunt
Ib1   vdda  ib1 {ibias}
Rib1  vdda  ib1 10meg

* controls from the logic (0 / VDD), G = 0, normal mode, DAC1 parked (D1N low, D1P high)
Vg0 gs0 0 {vdd}
Vgz gsz 0 0
Vd1p d1p 0 {vdd}
* device under test
XDUT vdda 0 vin vcm vrefp vrefn vg v1 gsz gs0 gsz gsz gsz gsz gsz gsz gsz gsz d1p ib1 afe

* loop-gain probe at V1, v1 the OTA1 output (driving side) and y its load (return side)
Vt    y  v1 dc 0 ac 0
It    0  v1 dc 0 ac 0

* OTA1's load in place, with the top level's devices and sizes (ip/tutsig.sp)
XC1   y   vg  sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
* R3, three 1/60.3 um units from V1 to amp2's virtual ground (near VCM)
XR3a  y   r3a 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3b  r3a r3b 0 sky130_fd_pr__res_high_po w=1 l=60.3
XR3c  r3b vcmr 0 sky130_fd_pr__res_high_po w=1 l=60.3
* C1 reset switch, off during conversion (EN low, ENB high)
XRST  vg  y  0 vdda vdda 0 sw_tgb wn=20 wp=20 nlen=0.3
* V1's estimated wire load (ip/wires)
CW    y   0  50f

* DC feedback fixture for the modulator loop that holds V1 at its working level
* The 1 GH choke from V1 to VG is open above a few Hz, so it does not touch the loop gain above 1 kHz.
* The DC shift vsh in series sets V1 = VG + vsh for the A0 sweep.
Lfb   y   fb  1e9
Vsh   fb  vg  {vsh}

.control
* measure the offset and power at the nominal point
* vos_mv is the systematic input offset VG - VCM. power_uw is the VDDA of afe_core including OTA1's
* bias branch, plus the bias current it takes.
op
let vos = (v(vg) - v(vcm))*1e3
let pw = -i(vdd)*v(vdda)*1e6
echo "vos_mv = $&vos"
echo "power_uw = $&pw"

* measure the loop gain by double injection at V1
* Run 1 injects a voltage and run 2 a current. With vb1 = v(y) in run 1 and i2 the current from v1
* into y in run 2, T = (1 - vb1 - i2)/(vb1 + i2), exact for a unilateral amplifier (checked against
* the return ratio of an ideal transconductor).
alter vt acmag=1
ac dec 40 1e4 1e9
let vb1 = v(y)
alter vt acmag=0
alter it acmag=1
ac dec 40 1e4 1e9
let i2 = -i(vt)
let vb1r = ac1.vb1
let t = (1 - vb1r - i2)/(vb1r + i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
alter it acmag=0

* find the worst open-loop DC gain at V1 = VCM + Vos + vsh, vsh = -0.25 .. +0.25 V
* The AC stimulus is on INP (the VCM pin) at 1 Hz.
set a0min = 1000
foreach s -0.25 -0.125 0 0.125 0.25
  alterparam vsh = $s
  reset
  alter vcm acmag=1
  op
  ac lin 1 1 1
  let a0 = db(v(v1)/(v(vcm) - v(vg)))
  let a0old = $a0min
  if a0 < a0old
    set a0min = "$&a0"
  end
end
echo "a0_db = $a0min"
.endc
.end
