DAC charge per transition pair (DR-7)

.csparam vdd={vdd}
.include ../ip/afe.sp
.include ../ip/quantizer.sp
.include ../ip/wires/tutsig_wires.sp

* DAC2 switches and R4, copied from the top level
.subckt dac2_fixture VDDA VSSA D2N D2P VREFP VREFN X
xr4a D2O r4a VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4b r4a r4b VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4c r4b r4c VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4d r4c r4d VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4e r4d r4e VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4f r4e r4f VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4g r4f r4g VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4h r4g r4h VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4i r4h r4i VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4j r4i X VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xmdn D2O D2N VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, as DAC1's (DR-7)
xmdp D2O D2P VREFP VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as DAC1's
.ends dac2_fixture

* supplies, and the references through 100 ohm each as in the converter
Vq vddq 0 {vdd}
Vcms vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vrps vrefp_src 0 {vrefp}
Rrp vrefp_src vrefp 100
Vrns vrefn_src 0 {vrefn}
Rrn vrefn_src vrefn 100
* reference decoupling, as in the top level
xcdm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
xcdp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
xcdn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
* bias block outputs, IB3 sinking {ibias} and IB1 sourcing it into OTA1, with 10 Mohm shunts for
* their output resistances
Iib3 ib3 0 {ibias}
Rib3 ib3 0 10meg
Iib1 vddq ib1 {ibias}
Rib1 ib1 0 10meg

* clock at 10 MHz through 50 ohm
* Edge k is where CLK rises (50 %) at 10.5 ns + k * 100 ns.
Vclk clks 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclk clks clk 50
* logic outputs, 1 ns after the clock edge (PARK after the falling edge), 0.3 ns edges
* Reset runs as at a frame's end, with AZ high for edges 1..3, PARK until edge 4.5 (the falling edge)
* and RSTI until edge 5 (frame clock 0, the preset -1).
Vrst rsti 0 PWL(0 {vdd} 511n {vdd} 511.3n 0)
Vpark park 0 PWL(0 {vdd} 461n {vdd} 461.3n 0)
Vaz az 0 PWL(0 0 111n 0 111.3n {vdd} 411n {vdd} 411.3n 0)
* G = 0 and test mode off
Vg0 gsel0 0 {vdd}
Vgz gz 0 0
Vts tsel 0 0

* quantizer input patterns
* IN is V2 through 60 kohm (amp2's output), +-50 mV about VCM, set 60 ns after the edge before its
* decision, VCM + Voff (-50 mV during the patterns) + Vpa (A, +100 mV every other clock) + Vpb (B).
* Q then follows A = +1,-1,+1,-1,... at edges 6..29 (1/2 transition pair a clock) and
* B = +1,+1,+1,+1,-1,-1,-1,-1 at edges 30..61 (1/8 pair a clock).
Vinc ins0 0 {vcm}
Voff ins1 ins0 PWL(0 0 570.5n 0 571n -0.05 6170n -0.05 6170.5n 0)
Vpa ins2 ins1 PULSE(0 0.1 570.5n 0.5n 0.5n 99.5n 200n 12)
Vpb ins ins2 PULSE(0 0.1 2970.5n 0.5n 0.5n 399.5n 800n 4)
Rin ins in 60k
* VIN at VCM through 20 ohm, so the ladder and Stest carry no current
Vvin vins 0 {vcm}
Rvin vins vin 20

xq vddq 0 in clk az rsti park ib3 q d1n d1p d2n d2p quantizer
* Q port load, an inverter standing for the logic's input bridge
Xlq q qlb vddq 0 qz_inv wn=0.42 wp=0.84

* DAC1 path, the real front end with VG held at VCM by a measured fixture
* OTA1 stays powered (IB1 from a 10 uA source) so that its input devices sit at VG as in the
* converter. With VG held it sets nothing the measurement sees, and its output V1 runs to a rail.
xafe vddq 0 vin vcm vrefp vrefn vg1 v1 tsel gsel0 gz gz gz gz gz gz gz d1n d1p ib1 afe
Vvg1 vg1 0 {vcm}
* DAC2 path with X held at VCM by a measured fixture
xdac2 vddq 0 d2n d2p vrefp vrefn vg2 dac2_fixture
Vvg2 vg2 0 {vcm}
* wire loads as in the top level (VG and X held, V2's on IN, the reset switch's tied off)
xw 0 vg1 v1 vg2 in q d1n d1p d2n d2p vcm vrefp vrefn 0 0 tutsig_wires

.save v(clk) v(q) v(d1n) v(d1p) v(d2n) v(d2p) i(Vvg1) i(Vvg2)
* reltol 1e-5 and a 0.25 ns step limit, because reltol 1e-4 moved asym_ps by ~5 ps
.options method=gear reltol=1e-5 abstol=1e-14
.tran 0.05n 6220n 0 0.25n

.control
set num_threads=1
run
let hv = vdd/2
* measure the charge per transition pair
* Both patterns have density 1/2, so their mean DAC currents differ only by the charge the
* transitions add, mean = I0 + (pairs per clock) q / T, and q = (I_A - I_B) T / (1/2 - 1/8).
* Each window spans 16 whole clocks between mid-clock points in like states of its pattern, A from
* edge 8 + 50 ns to edge 24 + 50 ns and B from edge 32 + 50 ns to edge 48 + 50 ns.
* y = +1 current, DAC1 draws from its virtual ground (to VREFN), DAC2 feeds it (from VREFP)
let ip1 = -i(Vvg1)
let ip2 = i(Vvg2)
meas tran ia1 avg ip1 from=860.5n to=2460.5n
meas tran ib1 avg ip1 from=3260.5n to=4860.5n
meas tran ia2 avg ip2 from=860.5n to=2460.5n
meas tran ib2 avg ip2 from=3260.5n to=4860.5n
* DAC levels from B's runs, half the +1 to -1 current step in uA (3 clocks of +1 from edge 30 + 50 ns, 3 of -1 from edge 34 + 50 ns)
meas tran h1 avg ip1 from=3060.5n to=3360.5n
meas tran l1 avg ip1 from=3460.5n to=3760.5n
meas tran h2 avg ip2 from=3060.5n to=3360.5n
meas tran l2 avg ip2 from=3460.5n to=3760.5n
* convert to ps by which the y = +1 state outlasts its ideal length per pair, positive when +1 is
* longer (DAC1 2 x 3.125 uA from 0.5 V / 160 k, DAC2 2 x 2.5 uA from 0.5 V / 200 k)
let q1 = (ia1 - ib1) * 100e-9 / (0.5 - 0.125)
let q2 = (ia2 - ib2) * 100e-9 / (0.5 - 0.125)
let a1 = q1 / (2 * 3.125e-6) * 1e12
let a2 = q2 / (2 * 2.5e-6) * 1e12
let lev1 = (h1 - l1) / 2 * 1e6
let lev2 = (h2 - l2) / 2 * 1e6
echo "asym_ps = $&a1"
echo "dac2_asym_ps = $&a2"
echo "dac1_level_ua = $&lev1"
echo "dac2_level_ua = $&lev2"
* check the pattern
* Q 60 ns after each edge 6..61 must be A's, then B's y (1 = +1), and pattern_ok = 1 if all are.
let pok = 1
let k = 6
while k < 62
  let tchk = k * 100e-9 + 10.5e-9 + 60e-9
  meas tran qv find v(q) at=$&tchk
  let want = 0
  if k < 30
    if k - 2 * floor(k / 2) = 0
      let want = 1
    end
  else
    let m = k - 30
    if m - 8 * floor(m / 8) < 4
      let want = 1
    end
  end
  let got = 0
  if qv > hv
    let got = 1
  end
  if got <> want
    let pok = 0
  end
  let k = k + 1
end
echo "pattern_ok = $&pok"
* measure tau from CLK 50 % to each DAC gate's 50 % crossing at edges 10 (Q rises) and 11 (Q falls)
let taumax = 0
let taumin = 1
let k = 10
while k < 12
  let tclk = k * 100e-9 + 10e-9
  let tend = tclk + 30e-9
  meas tran tc when v(clk)=$&hv rise=1 from=$&tclk to=$&tend
  meas tran t1 when v(d1n)=$&hv cross=1 from=$&tclk to=$&tend
  meas tran t2 when v(d1p)=$&hv cross=1 from=$&tclk to=$&tend
  meas tran t3 when v(d2n)=$&hv cross=1 from=$&tclk to=$&tend
  meas tran t4 when v(d2p)=$&hv cross=1 from=$&tclk to=$&tend
  let d = vector(4)
  let d[0] = t1 - tc
  let d[1] = t2 - tc
  let d[2] = t3 - tc
  let d[3] = t4 - tc
  let taumax = max(taumax, vecmax(d))
  let taumin = min(taumin, vecmin(d))
  let k = k + 1
end
let tau = taumax * 1e9
let spread = (taumax - taumin) * 1e9
echo "tau_ns = $&tau"
echo "tau_spread_ns = $&spread"
* quit now, because in batch mode ngspice would otherwise run the deck's analysis a second time
quit
.endc
.end
