afe_core switch resistances and leakage
.include ../ip/afe.sp

* Keep reltol at 1e-6. At 1e-7 the leakage points at ss, 1.98 V, -20 C failed Newton, gmin and source
* stepping and fell back to a transient op, whose unsettled capacitor currents read the leakage as
* 205% FS. At 1e-6 every point converges as an operating point.
.option reltol=1e-6 abstol=1e-15 vntol=1e-10

* supplies and references
Vdd   vdda  0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
* VIN, DC level plus the AC test signal, through the 20 ohm source impedance of the buffered monitor
Vin   vins  0 dc {vcm} ac 0
Rsrc  vins  vin 20
* IB1 of each instance from the bias block, ibias with a 10 Mohm shunt
Ib1a  vdda  iba {ibias}
Rsha  vdda  iba 10meg
Ib1b  vdda  ibb {ibias}
Rshb  vdda  ibb 10meg

* controls from the logic (0 / VDD), set per measurement by alter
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
Vhi  hi  0 {vdd}
Vlo  lo  0 0

* instance A, with VG as OTA1's own virtual ground
XA vdda 0 vin vcm vrefp vrefn vga v1a ts gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 d1n d1p iba afe
* DC feedback fixture, one res_high_po unit from V1 to VG, with a 0 V ammeter for the VG-node current
XRF   v1a  fba 0 sky130_fd_pr__res_high_po w=2.2 l=134.29
Vama  fba  vga 0

* instance B in test mode, G = 7, DAC parked
* VG is held 100 mV below VCM by a fixture source (ammeter), so that a known current flows through
* Szero and one ladder unit.
XB vdda 0 vin vcm vrefp vrefn vgb v1b hi lo lo lo lo lo lo lo hi lo hi ibb afe
Vgb   vgb  0 {vcm - 0.1}

.control
op
* supply and VCM levels of this corner, for the alters below
let vddx = v(vdda)
let vcmx = v(vcm)
let vcmp1 = vcmx + 0.001
let vcmm1 = vcmx - 0.001
let vcmp4 = vcmx + 0.4
let vcmm4 = vcmx - 0.4
set vddv = "$&vddx"
set vcmv = "$&vcmx"
set vp1 = "$&vcmp1"
set vm1 = "$&vcmm1"
set vp4 = "$&vcmp4"
set vm4 = "$&vcmm4"
* measure Szero as (VCM - LT) over the current that flows from VCM through Szero and one unit into VG
let szero = (v(vcm) - v(xb.lt))/abs(i(vgb))
echo "szero_ohm = $&szero"

* measure the DAC1 NMOS with D1N and D1P high (PMOS off), current VG -> R2 -> DN -> VREFN
alter vdn dc=$vddv
op
let rdn = (v(xa.dn) - v(vrefn))/abs(i(vrn))
echo "dac1n_ohm = $&rdn"
* measure the DAC1 PMOS with D1N and D1P low, current VREFP -> DN -> R2 -> VG
alter vdn dc=0
alter vdp dc=0
op
let rdp = (v(vrefp) - v(xa.dn))/abs(i(vrp))
echo "dac1p_ohm = $&rdp"
alter vdp dc=$vddv

* find the worst Stest resistance at G=0 over VIN 0.5..1.3 V
* It is the small-signal (V(VIN) - V(LT)) / I(VIN source) at 10 Hz.
alter vin acmag=1
set rmax = 0
foreach vv 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alter vin dc=$vv
  op
  ac lin 1 10 10
  let rst = abs((v(vin) - v(xa.lt))/i(vin))
  let rold = $rmax
  if rst > rold
    set rmax = "$&rst"
  end
end
echo "stest_ohm = $rmax"

* find the worst gain switch r in % of its R1 = (8-G) R
* With VIN at VCM and AC on VIN, r(G)/R1(G) = (V(tap) - V(VG)) / (V(LT) - V(tap)) at tap = t(8-G),
* because the same current flows through the (8-G) units above the tap and through Sg(G).
alter vin dc=$vcmv
set gmax = 0
* G = 0, Sg0 joins t8 to VG
alter vg0 dc=$vddv
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t8) - v(vga))/(v(xa.lt) - v(xa.xcore.t8)))
echo "gsw_g0_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
* G = 1, Sg1 joins t7 to VG
alter vg0 dc=0
alter vg1 dc=$vddv
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t7) - v(vga))/(v(xa.lt) - v(xa.xcore.t7)))
echo "gsw_g1_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
* G = 2, Sg2 joins t6 to VG
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=$vddv
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t6) - v(vga))/(v(xa.lt) - v(xa.xcore.t6)))
echo "gsw_g2_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
* G = 3, Sg3 joins t5 to VG
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=$vddv
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t5) - v(vga))/(v(xa.lt) - v(xa.xcore.t5)))
echo "gsw_g3_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
* G = 4, Sg4 joins t4 to VG
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=$vddv
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=0
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t4) - v(vga))/(v(xa.lt) - v(xa.xcore.t4)))
echo "gsw_g4_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
* G = 5, Sg5 joins t3 to VG
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=$vddv
alter vg6 dc=0
alter vg7 dc=0
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t3) - v(vga))/(v(xa.lt) - v(xa.xcore.t3)))
echo "gsw_g5_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
* G = 6, Sg6 joins t2 to VG
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=$vddv
alter vg7 dc=0
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t2) - v(vga))/(v(xa.lt) - v(xa.xcore.t2)))
echo "gsw_g6_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
* G = 7, Sg7 joins t1 to VG
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vg5 dc=0
alter vg6 dc=0
alter vg7 dc=$vddv
op
ac lin 1 10 10
let gp = 100*abs((v(xa.xcore.t1) - v(vga))/(v(xa.lt) - v(xa.xcore.t1)))
echo "gsw_g7_pct = $&gp"
let gold = $gmax
if gp > gold
  set gmax = "$&gp"
end
echo "gsw_pct = $gmax"

* measure the leakage into VG at G=0
* Without leakage the VG-node current is linear in (V(VIN source) - V(VG)), because the resistors have
* no voltage coefficient and Sg0 carries <= 2.5 uA. Its conductance g0 is taken from VIN = VCM +-1 mV.
* The error at VIN = VCM +-400 mV is I - g0 (V(vins) - V(VG)), which holds the leakage at VCM and its
* change over the range (only a leakage slope exactly linear in VIN would be taken for gain, not
* error). It is referred to the input as err/g0, in % of FS(0) = 0.4 V.
alter vin acmag=0
alter vg7 dc=0
alter vg0 dc=$vddv
alter vin dc=$vp1
op
let x = i(vama)
set ip1 = "$&x"
let x = v(vins) - v(vga)
set dp1 = "$&x"
alter vin dc=$vm1
op
let x = i(vama)
set im1 = "$&x"
let x = v(vins) - v(vga)
set dm1 = "$&x"
let g0 = ($ip1 - $im1)/($dp1 - $dm1)
set g0v = "$&g0"
alter vin dc=$vp4
op
let g0 = $g0v
let e1 = abs(i(vama) - g0*(v(vins) - v(vga)))
set e1v = "$&e1"
alter vin dc=$vm4
op
let g0 = $g0v
let e1 = $e1v
let e2 = abs(i(vama) - g0*(v(vins) - v(vga)))
let emax = e1
if e2 > e1
  let emax = e2
end
let lk = 100*emax/abs(g0)/0.4
let lkp = 100*e1/abs(g0)/0.4
let lkm = 100*e2/abs(g0)/0.4
echo "leak_pos_pct = $&lkp"
echo "leak_neg_pct = $&lkm"
echo "leak_pct = $&lk"
.endc
.end
