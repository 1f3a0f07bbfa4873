Quantizer and bias block
.csparam vdd={vdd}
.csparam ibias={ibias}
.include ../ip/bias.sp
.include ../ip/quantizer.sp

* DAC switch pair as in afe_core and the top level
* Its R goes to a virtual ground held at VCM, and MIM caps stand for 30 fF of wire on each gate line.
.subckt tb_dac VDDA VSSA GN GP VREFP VREFN VGND
XMsn dn GN VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC switch to VREFN
XMsp dn GP VREFP VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ DAC switch to VREFP
XR1 dn VGND VSSA sky130_fd_pr__res_high_po w=1.41 l=86 $ 20 k unit, one of R2's eight, enough as a load
XCwn GN VSSA sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ ~30 fF wire
XCwp GP VSSA sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ ~30 fF wire
.ends tb_dac

* supplies and references
* VCM here is the fixture holding the DAC virtual ground.
Vq vddq 0 {vdd}
Vb vddb 0 {vdd}
Vl vddl 0 {vdd}
Vcm vcm 0 {vcm}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}

* bias block, with the chip's sink of {ibias} out of IBIAS and a 10 Mohm shunt for its output resistance
Iib ibias 0 {ibias}
Rib ibias 0 10meg
xb vddb 0 ibias ib1 ib2 ib3 bias
* IB1 load, an NMOS diode standing for OTA1's bias input (~0.6 V), with an ammeter
Vm1 ib1 ib1m 0
XMl1 ib1m ib1m 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands for afe_core's diode
* IB2 load, a PMOS diode from VDDA standing for amp2's bias input, with an ammeter
Vm2 ib2m ib2 0
XMl2 ib2m ib2m vddl vddl sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ stands for amp2's diode
* IB3 into the quantizer's own diode, with an ammeter
Vm3 ib3q ib3 0

* clock at 10 MHz through 50 ohm
* CLK rises (50 %) at 10.5 ns + k * 100 ns (edge k) and falls 50 ns later.
Vclk clks 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclk clks clk 50

* logic outputs, 1 ns after a clock edge with 0.3 ns edges as the d_cosim bridges will
* RSTI and AZ change after rising edges and PARK after falling edges. RSTI and PARK are high from the
* start until the frame begins. PARK falls at edge 8.5 and RSTI after edge 9 (PARK 127.5..131.5 and
* RSTI 128..131 of a frame). The quantizer's AZ switches follow AZ while its parked state holds the
* StrongARM in reset.
Vrst rsti 0 PWL(0 {vdd} 911n {vdd} 911.3n 0)
Vpark park 0 PWL(0 {vdd} 861n {vdd} 861.3n 0)
Vaz az 0 PWL(0 {vdd} 211n {vdd} 211.3n 0 511n 0 511.3n {vdd} 811n {vdd} 811.3n 0)

* quantizer input
* IN is V2 through 60 kohm, standing for amp2's output, and steps about VCM 60 ns after an edge (after
* the mid-clock AZ release).
*  edges 0..2   AZ high, VCM + 300 mV (a previous frame's reset, at V2's top)
*  edges 3, 4   VCM + 350 mV (a +1 decision), where Q must be 0 with RSTI and PARK high
*  edges 5..7   AZ high again (clocks 128..130 of a frame) at VCM, the autozeroed threshold reached
*               from 300 mV away in the slow direction
*  edge 9       frame clock 0, +50 mV, where Q must still be the preset 0
*  edges 10..17 +1, -1, +50, -50, +300, -300, +1, -1 mV (the last two for recovery after 300 mV)
Vin ins 0 PWL(0 {vcm+0.3}
+ 270n {vcm+0.3} 270.5n {vcm+0.35}
+ 470n {vcm+0.35} 470.5n {vcm}
+ 870n {vcm} 870.5n {vcm+0.05}
+ 970n {vcm+0.05} 970.5n {vcm+0.001}
+ 1070n {vcm+0.001} 1070.5n {vcm-0.001}
+ 1170n {vcm-0.001} 1170.5n {vcm+0.05}
+ 1270n {vcm+0.05} 1270.5n {vcm-0.05}
+ 1370n {vcm-0.05} 1370.5n {vcm+0.3}
+ 1470n {vcm+0.3} 1470.5n {vcm-0.3}
+ 1570n {vcm-0.3} 1570.5n {vcm+0.001}
+ 1670n {vcm+0.001} 1670.5n {vcm-0.001})
Rin ins in 60k

xq vddq 0 in clk az rsti park ib3q q d1n d1p d2n d2p quantizer
xdac1 vddq 0 d1n d1p vrefp vrefn vcm tb_dac
xdac2 vddq 0 d2n d2p vrefp vrefn vcm tb_dac
* Q port load, an inverter standing for the logic's input bridge
Xlq q qlb vddq 0 qz_inv wn=0.42 wp=0.84

* power-up copy
* VDDA ramps 0 -> vdd in 1 us with the clock running. The chip's bias sink is an NMOS mirror output
* here, because a current source would force IBIAS far below ground while VDDA is 0.
Vpu vddpu 0 PWL(0 0 1u {vdd})
Ipr vddl npr {ibias}
XMpr npr npr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ chip bias mirror diode
XMps ibpu npr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ chip bias sink
xbpu vddpu 0 ibpu ib1pu ib2pu ib3pu bias
XMl1pu ib1pu ib1pu 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands for afe_core's diode
XMl2pu ib2pu ib2pu vddpu vddpu sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ stands for amp2's diode
Vclkpu clkpu 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
* RSTI and PARK high from the logic, on the same ramp (the logic supply comes up with VDDA)
xpu vddpu 0 vcm clkpu 0 vddpu vddpu ib3pu qpu d1npu d1ppu d2npu d2ppu quantizer
xdac1pu vddpu 0 d1npu d1ppu vrefp vrefn vcm tb_dac
xdac2pu vddpu 0 d2npu d2ppu vrefp vrefn vcm tb_dac

.save v(clk) v(q) v(d1n) v(d1p) v(d2n) v(d2p) v(qpu) v(d1npu) v(d1ppu) v(d2npu) v(d2ppu)
.save i(Vq) i(Vb) i(Vm1) i(Vm2) i(Vm3) v(in) v(xq.og) v(xq.or)
.options method=gear reltol=1e-4
.tran 0.05n 1815n

.control
set num_threads=1
run
let hv = vdd/2
let vth = vdd/2
* check the decisions on Q (port) and D1N 60 ns after edges 10..17
let yexp = vector(8)
compose yexp values 1 0 1 0 1 0 1 0
let ok = 1
let k = 0
while k < 8
  let tchk = (10 + k) * 100e-9 + 10.5e-9 + 60e-9
  meas tran qv find v(q) at=$&tchk
  meas tran dv find v(d1n) at=$&tchk
  let qb = 0
  if qv > vth
    let qb = 1
  end
  let db = 0
  if dv > vth
    let db = 1
  end
  if qb <> yexp[k]
    let ok = 0
  end
  if db <> yexp[k]
    let ok = 0
  end
  let k = k + 1
end
echo "resolve_ok = $&ok"
* check the preset Q = 0 after edges 3, 4 (RSTI and PARK high, a +1 decision) and 9 (IN +50 mV)
let pok = 1
meas tran p1 find v(q) at=370.5e-9
meas tran p2 find v(q) at=470.5e-9
meas tran p3 find v(q) at=970.5e-9
if p1 > vth
  let pok = 0
end
if p2 > vth
  let pok = 0
end
if p3 > vth
  let pok = 0
end
echo "preset_ok = $&pok"
* measure tau from CLK 50 % to each DAC gate's 50 % crossing, edges 10..17 (Q toggles at each)
let taumax = 0
let taumin = 1
let k = 10
while k < 18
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
* measure the power from VDDA over edges 10..18 (a transition every clock), and the bias block's
meas tran iq avg i(Vq) from=1010.5n to=1810.5n
meas tran ib avg i(Vb) from=1010.5n to=1810.5n
let pq = -iq * vdd * 1e6
let pb = -ib * vdd * 1e6
echo "power_uw = $&pq"
echo "bias_uw = $&pb"
* measure each bias copy over ibias
meas tran i1 avg i(Vm1) from=1010.5n to=1810.5n
meas tran i2 avg i(Vm2) from=1010.5n to=1810.5n
meas tran i3 avg i(Vm3) from=1010.5n to=1810.5n
let r1 = i1 / ibias
let r2 = i2 / ibias
let r3 = i3 / ibias
echo "ib1_ratio = $&r1"
echo "ib2_ratio = $&r2"
echo "ib3_ratio = $&r3"
* check the power-up state at 1.5 us, Q = 0, D1N = 0, D1P = 1, D2N = 0, D2P = 1
meas tran u0 find v(qpu) at=1.5u
meas tran u1 find v(d1npu) at=1.5u
meas tran u2 find v(d1ppu) at=1.5u
meas tran u3 find v(d2npu) at=1.5u
meas tran u4 find v(d2ppu) at=1.5u
let uok = 1
if u0 > vth
  let uok = 0
end
if u1 > vth
  let uok = 0
end
if u2 < vth
  let uok = 0
end
if u3 > vth
  let uok = 0
end
if u4 < vth
  let uok = 0
end
echo "pwrup_ok = $&uok"
* quit now, because in batch mode ngspice would otherwise run the deck's analysis a second time
quit
.endc
.end
