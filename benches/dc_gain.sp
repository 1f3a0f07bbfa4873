afe_core DC gain ratios
.include ../ip/afe.sp

* Keep reltol at 1e-6. At 1e-7 the operating points failed Newton and gmin stepping and fell back to a
* transient op in about half of the mismatch samples, which read the ratios up to 0.26% off. At 1e-6,
* 3e-7 and 1e-5 every point converges as an operating point and the ratios agree to all printed digits.
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* supplies and references (stimulus)
Vdd   vdda  0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
* VIN through the 20 ohm source impedance of the buffered monitor
Vin   vins  0 {vcm}
Rsrc  vins  vin 20
* IB1 from the bias block, ibias with a 10 Mohm shunt
Ib1   vdda  ib1 {ibias}
Rsh   vdda  ib1 10meg
* controls from the logic (0 / VDD), set per range by alter
* DAC1 is parked (D1N low, D1P high).
Vts  ts  0 0
Vg0  gs0 0 {vdd}
Vg1  gs1 0 0
Vg2  gs2 0 0
Vg3  gs3 0 0
Vg4  gs4 0 0
Vg5  gs5 0 0
Vg6  gs6 0 0
Vg7  gs7 0 0
Vdn  d1n 0 0
Vdp  d1p 0 {vdd}
* device under test, VIN through Stest
XDUT vdda 0 vin vcm vrefp vrefn vg v1 ts gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 d1n d1p ib1 afe
* DC feedback fixture, one 20 k res_high_po unit from V1 to VG
* Its noise gain is small, so OTA1's finite gain moves the ratios by < 0.01 %.
XRF   v1 vg 0 sky130_fd_pr__res_high_po w=2.2 l=134.29

.control
* set the two input points
* VIN = VCM +- 37.5 mV is inside every range's full scale, and both signs cancel the offset. The gain
* is dV1/dVIN, and mismatch (one sample a run) is kept across the alters.
op
let vcmx = v(vcm)
let vddx = v(vdda)
let a = vcmx + 0.0375
let b = vcmx - 0.0375
set vddv = "$&vddx"
set vp = "$&a"
set vm = "$&b"
* measure the gain at G = 0
alter vg0 dc=$vddv
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain0 = "$&gn"

* G = 1
alter vg0 dc=0
alter vg1 dc=$vddv
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain1 = "$&gn"

* G = 2
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=$vddv
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain2 = "$&gn"

* G = 3
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=$vddv
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain3 = "$&gn"

* G = 4
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=$vddv
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain4 = "$&gn"

* G = 5
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=$vddv
alter vg6 dc=0
alter vg7 dc=0
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain5 = "$&gn"

* G = 6
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=$vddv
alter vg7 dc=0
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain6 = "$&gn"

* G = 7
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=$vddv
alter vin dc=$vp
op
let x = v(v1)
let y = v(vins)
set v1p = "$&x"
set vip = "$&y"
alter vin dc=$vm
op
let gn = ($v1p - v(v1))/($vip - v(vins))
set gain7 = "$&gn"

* report ratio_err_gN_pct = 100 (gain(N)/gain(0) / (8/(8-N)) - 1) and the signed worst
let worst = 0
let r = 100*(($gain1)/($gain0)/(8/(8-1)) - 1)
echo "ratio_err_g1_pct = $&r"
if abs(r) > abs(worst)
  let worst = r
end
let r = 100*(($gain2)/($gain0)/(8/(8-2)) - 1)
echo "ratio_err_g2_pct = $&r"
if abs(r) > abs(worst)
  let worst = r
end
let r = 100*(($gain3)/($gain0)/(8/(8-3)) - 1)
echo "ratio_err_g3_pct = $&r"
if abs(r) > abs(worst)
  let worst = r
end
let r = 100*(($gain4)/($gain0)/(8/(8-4)) - 1)
echo "ratio_err_g4_pct = $&r"
if abs(r) > abs(worst)
  let worst = r
end
let r = 100*(($gain5)/($gain0)/(8/(8-5)) - 1)
echo "ratio_err_g5_pct = $&r"
if abs(r) > abs(worst)
  let worst = r
end
let r = 100*(($gain6)/($gain0)/(8/(8-6)) - 1)
echo "ratio_err_g6_pct = $&r"
if abs(r) > abs(worst)
  let worst = r
end
let r = 100*(($gain7)/($gain0)/(8/(8-7)) - 1)
echo "ratio_err_g7_pct = $&r"
if abs(r) > abs(worst)
  let worst = r
end
echo "ratio_err_worst_pct = $&worst"
.endc
.end
