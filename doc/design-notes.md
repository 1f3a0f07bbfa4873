# Design notes

Each note below describes a failure met in the design, with its cause and fix, and names the bench or
run that showed it.

## The frame's first decision and the DAC park missed their clock (logic and quantizer timing)
- Seen: It first showed on a behavioural stand-in of the modulator run through the ramp deck and the
  real control logic, a check of the bench chain that was not committed. The first decision of every
  frame read 1, and the decoder refused the frames as misaligned. It then showed on the transistors,
  with an early cut of the quantizer, in an offset deck at tt run by hand. V1 stood 16 mV off VCM just
  before the frame while C1 was still shorted, and the first frame after power-up read 1% FS away from
  the next.
- Cause: The quantizer's decision and park flip-flops run on a clock delayed a few ns after CLK, so
  that the DAC edge does not depend on the latch's regeneration time. Sampled on that clock, RSTI and
  PARK had already changed at the same edge. The preset was missed at the frame's first edge, and the
  DACs parked one clock early (dropping the last decision) and were released one clock early, which
  drove the preset into the shorted C1.
- Fix: The quantizer first takes RSTI, PARK and AZ on the falling clock edge, so its delayed-clock
  flip-flops see count n's value at edge n+1 whatever the logic's delay. The DACs park from 128 + tau
  to 0 + tau, and the preset holds from 129 + tau to 1 + tau. The frame's first decision is therefore
  always y = -1 whatever the previous frame ended in (the review case on the previous frame's last
  bit).

## amp2 gate hold for the loop-gain run (amp2_loop bench)
- Seen: With the stored gate voltages held through 1e12 ohm, the AC run put OUT at the 1.8 V rail.
- Cause: The off autozero switches leak nA, which moved the weakly held gates by volts.
- Fix: Each gate is held by a source through a 1e9 H choke (exact at DC, open in AC), switched to
  1 ohm only in the AC run.

## amp2 gain of 41.9 dB at ff with 0.5 pF coupling capacitors (amp2_loop, ff)
- Cause: MN's gate-drain overlap (about 2.6 fF) feeds OUT back to GN. Through CN it acts as a
  conductance of about 0.8 uS at OUT, against an output conductance of 1.3 uS, so only 37% of the
  swing at X reached GN.
- Fix: CN is 2 pF, which gives 45.2 dB at ff. CP is 1 pF, because the PMOS overlap is a fifth of the
  NMOS's.

## amp2 autozero error of 3.4 mV at ss from OUT = 0.4 V (amp2_loop, ss)
- Cause: The X-to-VREF switch, an nfet_01v8_lvt 1/0.15, is 45 kohm at ss/-20 C (the short lvt
  device's threshold is much higher), so X stayed 3.7 mV from VREF. In addition, the class-A pull-up
  in autozero (8 uA) recharges C2 by 0.3 V in about 170 ns.
- Fix: The switch is a 4/0.3 NMOS with a 4/0.35 PMOS (about 1.6 kohm), and the gain branch runs at
  1.25 x IB2. The error is now 0.16 mV.

## The large-L, large-C loop break misreads amp2's phase margin (amp2_loop)
- Seen: The break read 364 MHz and 77 deg at tt, against 162 MHz and 94.6 deg from Middlebrook's
  double injection, which the 1 ns step response of X supports.
- Cause: The break drops C2's loading on OUT.
- Fix: The loop gain comes from Middlebrook's voltage and current injections at OUT->C2, with
  T = (Tv Ti - 1)/(Tv + Ti + 2).

## OTA1 A0 of 62-68 dB with a plain two-stage OTA (ota1_loop)
- Cause: R3 (60 k) loads the second stage and caps its gain at about 21-25 dB. A simple first stage
  (LVT pair, pfet mirror) did not make up the rest.
- Fix: A telescopic first stage (LVT nfet pair with LVT nfet cascodes and a low-voltage-cascode LVT
  pfet load) is placed before the Miller stage.

## OTA1 had no headroom for standard pfet loads at ss (ota1_loop, ss)
- Cause: pfet_01v8 needs 1.26-1.33 V of gate drive at 10 uA, which put the first-stage node near
  0.3 V.
- Fix: The loads are pfet_01v8_lvt.

## OTA1 cascode bias from a small pfet diode did not track (ota1_loop, ff)
- Cause: The pfet cascode went into triode at ff, with 0.09 V across it.
- Fix: The cascode is self-biased, with its gate set by the diode current through a 14 k resistor.

## OTA1 A0 of 64-68 dB at ff after the telescopic stage (ota1_loop, ff)
- Cause: The LVT pfet's output resistance collapses below about 0.45 V across it, and the first-stage
  node sat too high at ff.
- Fix: A narrower second-stage device, 64/2 pfet cascodes and a lower cascode gate voltage give
  82.6 dB.

## OTA1 phase margin of 51-59 deg after that change (ota1_loop)
- Cause: The lower second-stage gm moved the second pole down.
- Fix: The nulling resistor went from 3.3 k to 9.5 k (a left-half-plane zero), which gives
  66.5-80.9 deg.

## OTA1 sigma(Vos) of 2.0 mV with a 20 um^2 input pair (scratch runs of 20 seeds at tt)
- Fix: A 48/1.5 um pair and a 24/3 um mirror give 1.07 mV. That lowered the unity-gain frequency to
  19.2 MHz at ss, so Cc went from 0.8 to 0.66 pF.

## Stest read 39/47/34 ohm (tt/ss/ff) with 100/200 um devices (switches)
- Fix: 250/500 um devices with 4/8 um gate drivers give 15.8/18.6/13.7 ohm.

## Gain switches with a 24/48 um Sg7 had r of 1.02% of R1 at ss (switches, ss)
- Fix: The widths were doubled (Sg7 48/96 um, each Sg(G) 1/(8-G) of it), which gives 0.45% worst.

## Body ties leaked into VG at ff (switches, ff)
- Cause: The pfet well tie, one LVT 0.42/4 um device, leaked 0.2 nA into VG per off switch at 85 C,
  and leak_pct read 0.049% FS.
- Fix: Two 0.42/10 um devices in series bring it to 0.0058% FS.

## A quantizer flip-flop node was named like a port (quant, tt)
- Seen: The clock stuck at 0.69 V.
- Cause: An internal node `c` merged with the port `C` (SPICE names ignore case), so a feedback
  inverter fought the clock. The internal `q` had also merged with the Q port.
- Fix: The internal nodes were renamed.

## The quantizer's autozero opened during a StrongARM kick (quant, tt)
- Seen: The dummy gain stage's threshold shifted by 123 mV.
- Cause: AZ opened just after CLK rose, while the StrongARM regenerated, and its one-sided kick was
  frozen into the stored threshold.
- Fix: AZ is taken on CLK falling (mid-clock).

## The StrongARM's reset kick reached V2 (quant, tt)
- Seen: 330 mV spikes appeared at IN through the bench's 60 k source.
- Cause: With the autozero switch closed, the reset kick passed into the floating input node and out.
- Fix: The StrongARM is held in reset while the autozero switches are closed.

## The quantizer's main and dummy stages answered the kick differently (quant, tt)
- Seen: Inputs of 17 mV were decided the wrong way.
- Cause: Through the gain stage's Cgd, the main stage (its input soft through 60 k) and the dummy
  (input capacitor to VSSA) took the evaluation kick differently.
- Fix: The StrongARM's input pair was shrunk to w = 0.5, and 50 fF was added from each stage input to
  VSSA.

## The StrongARM repeated its last decision (quant, tt)
- Cause: A NOR SR latch directly on the StrongARM's outputs loaded them according to its state (a
  series PMOS on or off), which was worth up to about 15 mV of input.
- Fix: Equal inverters buffer both outputs, and a NAND SR latch follows them.

## Bias mirror ratio of 1.77 and no headroom for the IBIAS sink (quant, ss)
- Cause: A w = 1 PMOS against w = 8 gave a ratio of 1.77, not 1 (narrow-width effect). Long
  pfet_01v8 devices (|Vt| 1.0-1.2 V at long L) left the chip's IBIAS sink 0.19 V at ss.
- Fix: The unit devices are pfet_01v8_lvt, and every ratio is set by a count of equal units.

## DR-7 asymmetry of the DAC drivers moved with corner, -84 to +83 ps (dac_skew)
- Cause: After a tune at tt alone, odd numbers of stages and slow driver edges left the VREFN switch
  (which needs its gate near 75% of VDD) turning on late at ss.
- Fix: The final drivers are strong (about 50 ps edges), and a flip-flop whose slave is written on
  both sides at once makes each DAC state start and end through paths with equal numbers of NMOS- and
  PMOS-driven edges. DAC1 then reads +14.8/-17.5/+14.5 ps (tt/ss/ff).

## The quantizer bench missed +-1 mV at ss (quant, ss)
- Cause: The bench's first autozero started far from its final point and had not settled, because
  the slow direction runs on about 1 uA.
- Fix: The bench autozeroes once before the test, as a previous frame would, and its second autozero
  starts 300 mV away in the slow direction.

## Converting decks ran their transient twice (every converting bench)
- Seen: The logs showed "This VVP simulation has already run", and the runs took twice as long as
  their step count.
- Cause: In batch mode ngspice runs a deck's dot analyses again after its .control block, whose own
  `run` had already done them.
- Fix: Each .control block ends with `quit`.

## C1's reset switch was too weak at ss, with 0.45% FS of INL (ramp, ss)
- Seen: INL read 0.45% FS at G=0 and 0.70% at G=7 at ss (0.02-0.04% at tt and ff), with an
  even-order bow. In reset, V1 stood 52 mV below VG at +FS.
- Cause: The input current (2.5 uA at full scale) keeps flowing into VG through C1's reset switch in
  the reset clocks, so the switch's resistance sets the frame's starting point, and x1(0) grows with
  the input. The first cut was a small LVT pair with its bodies on the rails. With body effect it was
  about 21 kohm and weakly on at ss/1.62 V/-20 C, so the start was large and nonlinear in the input.
- Fix: The switch is a 20 um / 20 um LVT transmission gate with switched bodies (at VG when on, at
  the rails when off), the same rule as the other precision switches. It leaves 0.6 mV in reset at
  +FS at ss.

## The frame after a -150% FS frame read 4.1% FS off (overrange, tt)
- Seen: +37.5% FS read +41.6% after a -150% FS frame. After +150% FS it read within 0.08%.
- Cause: At -150% FS amp2 saturates (V2 at 0 V) and R3 pulls its summing node X to 1.44 V. Its
  3-clock autozero, whose pull-up is the class-A PMOS alone (12.5 uA into C2 and CN, 6 pF), brought V2
  only to 0.39 V of its 0.68 V. In the next frame X stood 80-160 mV from V1, which drove a large error
  current into the second integrator.
- Fix: A new logic output, CLR, is high in the first reset clock. It holds X off V1 and shorts it to
  V2 through a small transmission gate, so C2 and CN are shorted and V2, X and GN settle at MN's diode
  level in tens of ns. The last two autozero clocks then store C2 as before, and from an OUT 0.25 V
  high the class-AB pull-down settles fast. The same frame now reads -0.14% FS (scratch deck of three
  frames at tt, with settling, -150% and +37.5%).

## INL of 0.225% FS at G=7 at ss (ramp, ss)
- Seen: The G=7 zero point read 0.22% FS above the line through the other four at ss. G=0 at ss and
  both ranges at tt and ff were within 0.07%. The trim third point (0.215%) and the bow (0.063%) at
  G=7 at ss showed the same.
- Ruled out: Short benches at ss ruled out the following.
  - OTA1's static input error over V1's swing is linear within 2 uV.
  - The mean of VG over a frame differs by 0.5 uV between zero and +-75% FS, an even-order part of
    0.001% FS at G=7.
  - The charge that the newly selected switch's well gives up after a change of range costs at most
    0.006% FS over the first frame.
- Cause: A/B runs on the ramp at ss with the earlier netlist showed it. The selected gain switch's
  body ties hung its p-well and n-well on VG. The earlier netlist read 0.225% FS, and the same netlist
  with only the ties moved to VCM read 0.023%. A mechanism that fits, though it was not shown node by
  node, is the following. At ss/1.62 V/-20 C the tie devices are deep in subthreshold and act as
  nonlinear resistors into the bodies' junction capacitance. VG's edge at every DAC transition then
  pumps a net charge through them, which grows with the transition rate (highest at zero input) and
  with the switch's size (8 times larger at G=7, 48/96 um, than at G=0).
- Fix: The gain switches' ties go to VCM, a decoupled reference within millivolts of VG. The ramp at
  ss on today's netlist reads 0.012% FS at G=7 (0.032% without the C2 clear of the overrange fix).

## dc_gain operating points fell back to a transient op (dc_gain, ss, mismatch samples)
- Seen: In 10 of 30 samples at ss, most operating points failed Newton, gmin and source stepping, and
  ngspice finished them as transient ops. Sample 30 read G=7 at -0.0004% against -0.259% once
  converged, so the gain-ratio rows rested on unsettled points.
- Cause: The deck asked for reltol = 1e-7, abstol = 1e-15 and vntol = 1e-10, tighter than Newton can
  reach on the nodes between the off body-tie devices.
- Fix: The deck uses reltol = 1e-6, abstol = 1e-14 and vntol = 1e-9. Every point converges as an
  operating point, and the ratios of that sample are the same to all printed digits at reltol 1e-5,
  1e-6 and 3e-7.

## Blocks that could rest at zero current
No block is self-biased. Every bias current comes from IBIAS, which the chip's bias block sinks. The
bias block mirrors it from a diode (no loop), OTA1's reference and cascode branches hang from IB1,
amp2's gain branch copies IB2 through a diode, and the quantizer's gain stages copy IB3. With IBIAS
present none of them has a zero-current state, so no start-up circuit or start-up bench is needed.
The quantizer's latches and flip-flops have their own power-up state, shown by the row quant_powerup.
amp2's class-AB gain branch could rest at zero only if its stored gate levels did. They are written in
every autozero, and from power-up the logic holds AZ high until the first frame, as the rows
amp2_autozero and dr3_amp2_current show.

## A transistor frame took 100-110 s of ngspice time against the 40 s budget (offset bench, tt)
- Seen: The offset deck (power-up and one frame, 14.25 us) ran 185 s of transient time at tt with
  signoff's start-up settings on this loaded machine. It took 17,367 accepted and 6,651 rejected time
  points and 111,907 solver iterations, with three quarters of the time in device evaluation
  (ngspice's `rusage all` in a copy of the run folder's deck).
- Cause: Every MOS is evaluated at every iteration whether it switches or not, so the time goes with
  the device count. The quantizer held 212 of the modulator's 424 devices, 54 of them in three
  mid-clock samplers, and the bias block held 34 unit devices that never move. Each burst of edges
  costs 10 to 40 time points, so a burst of its own (the StrongARM's reset at CLK falling) costs more
  than the devices in it.
- Fix: PARK comes from a falling-edge register of the logic. The preset, the StrongARM hold and the
  AZ switch window (AZ & PARKq) come from the park flip-flop, so the quantizer needs no sampler (212
  to 142 devices). The bias groups are m=8 kit devices (34 to 6 instances), and the StrongARM resets
  at CKD instead of CLK falling. The modulator has 326 device instances instead of 424, and the same
  deck takes 105,184 iterations instead of 111,907 (6% fewer) at a quarter less time each. With
  signoff's start-up settings it took 125 s against 185 s and 90 s against 138 s of transient time,
  each pair run side by side on the same loaded machine (32-35% less). Three more pairs without those
  settings gave 29-35%. That puts a frame at about 65-75 s where the old deck took 100-110 s. Single
  runs on this shared machine moved by up to 40% with its load, so only side-by-side pairs count.
  That is still nearly twice the budget. The blocks outside the quantizer and bias (afe_core,
  afe_switches, amp2 and the top level, 178 instances, many of them static switch bodies and
  gain-select buffers) now carry most of the device evaluations.
- Tried without gain: Three further changes were tried on the first 31 clocks. A pair that snaps the
  RC node to the rail once CKD has switched removed its 4 ns exponential tail but took 7-10% more
  iterations. One gate level fewer in the DAC drivers took 1% more, and the RC stage reset at CLK
  falling made no change. A frame's time points follow the DAC transitions and the analog settling
  after them (about 35 more points in a clock with a transition than in one without) more than the
  number of logic stages.

## Without the SR latch the decoded result hung on the solver's rounding (offset bench, tt and ff)
- Seen: With the SR latch removed (the StrongARM holding its decision until the flip-flop had taken
  it, its reset following ckdb2), quant and dac_skew passed at every corner. The offset frame,
  however, read +9.3% FS (code +190) at ff through signoff, and -0.29% FS (code -6, as with the
  latch) when the same deck ran outside signoff's start-up settings (ngbehavior=hsa, one thread). At
  tt it read -0.31% and +0.68%. With the latch the frame reads the same under both settings.
- Cause: It was not pinned down. The likely cause is a race at CKD. ckdb2 both closes the flip-flop
  master's NMOS pass and starts the StrongARM's reset, so dd moves while the master closes, and where
  it lands depends on rounding. A rerun at ff with the decision nodes saved showed no short DAC pulse
  and Q equal to the DAC state at every edge, but it was one of the runs that read right.
- Fix: The SR latch was restored. It holds the decision through the reset, so dd does not move at
  CKD. The latch-free path would have saved 8 devices and 2% of the iterations, about 5% of a frame.
- Note: The profiling copies (no start-up file, block files included as they are) also moved the
  decode of a circuit without this race by 4 residue units (0.03% FS), so one frame without its
  residue is no A/B test at 0.005% FS.

## DRC faults while drawing afe_core (afe_core, drc)
- Contact arrays centred off the 5 nm grid shrank their cuts when snapped (licon and mcon rules). The
  array origin is snapped instead.
- A contact centred on a 0.15 um gate stuck out of its bar (li.5, licon.8). The gate bars start
  0.15 um before the first finger.
- Guard-ring mcons lacked met1 enclosure on one side (m1.4). The fill is inset.
- The 16-finger switch pfets and their long ties were more than 15 um from an n-tap (LU.3). Taps are
  placed between them.
- A deep n-well sat 3.5 um from the next switch's VDDA well (nwell.7). The switches are 5 um apart.

## afe_core LVS mismatch after the switches' body ties moved to VCM (afe_core, lvs)
- Cause: The schematic's ties went to the new terminal B (VCM) while the layout still drew them to VG.
- Fix: The ties' sources are drawn to VCM, on met3 trunks on the far side of VCM from VG's trunk.

## OTA1 read 17.4-19.5 MHz, and 59.2 deg at ff, on the extracted core (ota1_loop)
- Cause: The drawn wiring puts about 185 fF on VG, which V1 sees through C1, and 28 fF of plate
  fringe across Cc. The drawn fingers also fall in other model bins than the single schematic devices
  (32.1 against 28.7 MHz with the same wiring). Near its crossing the loop falls at only 12-20 dB a
  decade, so small loads move the crossing far. A shorter M6 put n1 at 1.53 V at ff (A0 63 dB), and a
  larger stage-2 sink reached 195 uW at ff.
- Fix: Cc is 17 x 17 um (0.58 pF) and Rz about 14 k (its left-half-plane zero near the lowered output
  pole). The tail runs at 2.25 x IB with the two cascode-gate branches halved to 1.25 uA, so the total
  current is unchanged. The extracted OTA1 reads 26.8-28.8 MHz and 69.6-83.0 deg, and 182.5 uW at ff.
  sigma(Vos) fell from 1.18 to 1.01 mV with it.

## The loop's delay tau is not the gate-edge time (trim bench, every corner)
- Seen: The corner constants measured on the netlist under test give tau of 11.4 ns (tt), 16.0 ns (ss)
  and 8.1 ns (ff) as the charge-equivalent step time of DAC1's current, against 4.4-7 ns from clock
  edge to switch gate edge (quant_tau).
- Cause: R2's own distributed capacitance delays the current that reaches VG by about 7 ns.
- Consequence: w_true is 1.92-2.71 over the corners, not 1.96-2.83. The decimator keeps 19/8 and the
  trim takes the gain error. The residue correction uses the measured tau.

## KLU does not keep the converter's results (ramp, tt, ss, ff, A/B)
- Seen: With `.option klu` in the converter harness the ramp ran 8-12% faster, but its frames'
  residue-corrected values moved by up to 0.017% FS at tt, 0.025% at ss and 0.021% at ff against the
  same netlist without it. A solver option must keep them within 0.005% FS.
- Kept: ngspice's default solver and tolerances stay. Paired frames half an LSB apart already scatter
  by 0.005-0.01% FS after correction, so a solver change can hardly be shown to keep 0.005%.

## DR-7 asymmetry of +76 ps at tt on the real DAC1 path (dac_skew, every corner)
- Seen: The DAC asymmetry bench, which drove a stand-in R2 of 1.41/86 um units, read -17..+15 ps.
  Driving the real afe (extracted core) and the top level's own DAC2 devices, DAC1's +1 state
  outlasted its -1 state by 76 ps a pair at tt, about 68 at ff and 44 at ss.
- Cause: R2's 2.2 um units put several times the stand-in's capacitance on DN, which the 4 um pfet
  (1.37 k) slewed much more slowly than the 2 um nfet (0.58 k). Widening the pfet alone overshot at ss
  (9 um gave -33 ps at tt and -108 ps at ss), which fits the standard VREFN nfet's overdrive shrinking
  with the supply. The sweeps support this, but the switch edges were not measured one by one.
- Fix: The VREFN switch is an lvt nfet and the VREFP switch a 7.5 um pfet, the drivers are twice as
  wide, and DAC2 has the same sizes. DAC1 reads -10.2/+6.8/+2.4 ps and DAC2 +10.8/+8.3/+14.4 ps
  (ss/tt/ff), with quant_tau 6.8 ns worst and quant_power 36.0 uW at tt.

## DAC asymmetry at two crossings of supply and process (crossings, dac_skew)
- Seen: DAC1 read +70.9 ps a pair with slow devices at 1.98 V and -20 C, and -48.0 ps with fast
  devices at 1.62 V and 85 C (DAC2 +35.6 ps there), against +-30 ps. It was within the limit at the
  three signed-off corners and with passives low or high (attempt 1, seen but not mended).
- Cause: The charge per pair follows the difference of the two switches' effective resistances over
  the 1 V swing, times the DAC node's capacitance (about 80 fF on DN and 35 fF on DAC2's node, fitted
  to those runs). The VREFN nfet's gate swung to VDDA, so it grew stronger with the supply. The VREFP
  pfet's well sat on VDDA, so its body effect weakened it as the supply rose. The two terms cancelled
  only where process and supply move together.
- Attempt 2: The nfet's last inverter on VREFP (nfet 5 um) and the pfet's well on VREFP gave DAC1
  -33.5 ps at ff and -48.2 ps at ss, 1.98 V, and DAC2 +44 to +77 ps at every corner. The first stage
  still ran from VDDA, so the VREFP inverter's pfet saw a gate swinging to VDDA and the nfet turned on
  late at high supply.
- Attempt 3: Each DAC switch became a cell with two local inverters, with the VREFN nfet (5 um lvt)
  and both its inverters on VREFP and the VREFP pfet 9 um with its well on VREFP. DAC1 read +2.3, 0.0,
  +4.8, +15.2 and -8.8 ps at tt, ss, ff and the two crossings, and DAC2 +2.0, +2.8, -1.3, -7.0 and
  +8.5 ps (signoff sim of dac_skew, 2026-12-23). In the clean-clone run of commit 949389f, however,
  the first frame after power-up at ss read 0.507 LSB off the second (dr17_power_up, limit 0.25,
  0.138 before), so the change was taken back. The likely cause, not shown, is that the VREFP-powered
  drivers settle from VREFP through its 100 ohm after power-up.
- Attempt 4: Both DACs' switches are four times wider (VREFN lvt nfet 8 um, VREFP pfet 28 um with its
  well on VREFP), and every driver stays on VDDA, scaled with its load. The supply-dependent part of
  the charge follows the switches' resistance, so the spread between the two crossings of DAC1 fell
  from about 119 ps to about 31 ps. The 28 um pfet with Xoq's pfet at 3 um left DAC1 at -16.8 ps and
  DAC2 at +14.9 ps at tt, equal and opposite, which is a timing offset between Q and !Q, not a
  resistance difference. Xoq and Xoqb at wp = 4 um centre it (3, 4.5 and 6 um were run). DAC1 then
  reads +4.5, -1.7 and +9.9 ps at tt, ss and ff, +20.7 and -10.0 ps at the two crossings of supply
  and process and +1.9 and +8.0 ps with passives crossed, and DAC2 -4.6, -10.3, -2.6, -17.5, +6.1, -9.1
  and -1.7 ps (signoff sim of dac_skew, 2026-12-23). quant_tau moved by under 0.02 ns and quant_power
  at tt rose from 36.0 to 38.7 uW. The first_frames bench read dr17_power_up 0.149, dr16_range_change
  0.165 and dr4_first_frame 0.244 LSB at ss, against 0.139, 0.003 and 0.013 on the earlier circuit
  in the same session, and 0.001, 0.006 and 0.006 at tt. The rise at ss is within the correction's
  scatter there (see the open question below) and is not shown to be a real shift. The dac_skew bench
  did not run at tt_cold and tt_hot.
- Result: In the clean-clone run of commit 9ff55e6 every row held except dr4_first_frame at ss,
  which read 0.321 LSB against 0.25 (the trim bench's first G=7 normal frame against the next). So
  attempt 4 was taken back as well. That run's ss reads lie near the correction's scatter at ss, but
  a row that misses is not waived on that ground.
- Open: dr7_crossings stays in the pending list after four attempts. A fifth attempt would need the
  first-frame rows at ss read on more frames a point, to tell a settling error from the scatter.

## The extracted core in the modulator, fingers merged (attempt 2)
- Seen: With Magic's extracted afe_core (169 fingers), a frame took about 230 s under CI's load.
- Fix tried: `make extracted` writes build/extracted/afe_core.merged.spice (tutsig/merge_extracted.py),
  with parallel fingers as one instance with m and mult (the kit's mismatch term scales as
  1/sqrt(l w mult)). A frame then costs 7% over the schematic (power bench at tt, 98.5 s against 92 s
  side by side).
- Still open: With it, trim_g7 read 0.230% FS at tt (limit 0.2, and 0.137 on the schematic) and power
  read 245.5 uW against 236.2 (signoff sim at tt, 2026-12-22, configuration not committed). The drawn
  OTA1 (fingers of w = 6 against one w = 48 device) is the first suspect, which is not yet shown.
- Profile: One frame of the power deck (ngspice rusage, 2026-12-22) took 16,611 accepted and 5,696
  rejected time points and 4.7 Newton iterations a point, with 65% of the time in device load.

## CI's CPU time with whole frames in the offset bench and long windows in the DAC asymmetry bench
- Seen: On the later machine one frame takes about 170 s alone and about 280 s with eight runs side
  by side (power deck at tt, 186 s for the power-up and one frame). The offset bench's 63 runs (20
  samples and the nominal at each corner) were half of all frames, and dac_skew took 7.6 min a corner
  for two 64-clock windows.
- Fix: The offset bench stops its frame at edge 64 and reads it with its residue and the nominal loop
  constants, with a gain error of 2 (w - 19/8)/64, about 1% of the offset itself
  (tests/test_residue.py). At tt over the same 20 mismatch samples it read within 0.45 mV of the whole
  frame's DOUT (mean +0.08 mV, sd 0.19 mV), and 3 sigma was 7.97 mV against 8.10 mV, in 50 CPU-minutes
  instead of 94 (signoff sim offset at tt with 8 runs side by side, 2026-12-22, commit a702b06 against
  its parent's deck). dac_skew's windows are 16 clocks each (8 and 2 transition pairs). They take
  3.3 min instead of 7.6 at tt, and read DAC1 -0.17 ps against +0.68 ps and DAC2 7.10 ps against
  7.97 ps of the 64-clock windows.

## A transistor frame still takes twice its budget (power deck, first 30 clocks, tt)
- Seen: The deck took 4.6 Newton iterations a time point and about 120 time points a clock, 100 of
  them in the four bursts of edges (CLK rising, CKD rising, CLK falling, CKD falling).
- Tried: Each change below ran on a copy of the deck against the same deck run beside it, with the
  result read by the residue at edge 30.
  - ngspice's trtol of 7, with the logic's outputs replayed as sources (no XSPICE device, so trtol is
    not forced to 1), ran 2.8 times faster, but the result moved by 2.1% FS. The circuit needs the
    tight step control on its own, not only because of the XSPICE devices.
  - The same replay with trtol = 1 took the same iterations at 25% less time each. The bridges and
    d_cosim cost a fifth of every iteration. Fewer bridge ports (the static GSEL and TSEL lines as
    sources, or the G and TEST inputs as XSPICE pull-downs) saved nothing, so the cost is the
    instances', not the ports'.
  - A clock with smooth edges (no breakpoints) gave 17% fewer time points and the same iterations.
  - Sources in place of the 32 gain-select buffer devices saved 8% of the time, so the time follows
    the device count, static devices included.
- Not met: A frame takes about 170 s alone on the later machine (about 70 s on the earlier one), and
  frame_time stood in the pending list at the time.

## The first frame after a test-mode change compared raw codes (test_switch, tt)
- Seen: The first and the next frame after a change read 0.62 LSB apart, from RES codes that differ
  by one residue flip (4 RES units), so the figure could not tell a flipped decision from a
  first-frame error.
- Fix: The figure compares the two frames' residue-corrected estimates, with the corner's constants
  measured on the run's own netlist, as the trim bench's bow does.

## The extracted core in the modulator read a G=7 third point of 0.230% FS (trim, tt and ff)
- Seen: With the merged extracted afe_core in every modulator bench (clean-clone run of commit
  a702b06), every row held except trim_g7, which read 0.230% FS at tt, 0.217% at ff and 0.089% at ss
  against +-0.2% (0.137% at tt on the schematic).
- Cause, as far as shown: The G=7 test-mode zero reads about 0.1% FS (50 uV at the input) below the
  normal zero at every corner, residue-corrected, while the two agree within 0.003% FS at G=0 and the
  bows stay under 0.006% FS. The tester takes the offset from the test-mode zero, so the third point
  carries the difference. Which path carries it (Szero and the VCM node against Stest and the input
  source, at the ladder's lowest resistance) is not yet shown.
- Open at the time: trim_g7 stood in the pending list (attempt 1). The note on the first frame after a
  change into G=7, below, gives the cause that was found later.

## ota1_vos read 0.79 to 1.32 mV over 20 samples for one design (ota1_vos, tt)
- Seen: sigma(Vos) read 1.316 mV on the schematic, 1.306 mV on signoff's own extraction and 0.788 mV
  on the merged extraction, 20 samples each at tt. With 120 samples the merged netlist read 0.984 mV
  and signoff's own extraction 1.119 mV (signoff sim --samples 120, 2026-12-22).
- Cause: A sigma from 20 samples carries about 16% of sampling error, so the row's reading moves with
  the netlist's order of random draws. A check of the merge itself (200 instances each of a 48 um
  device, a merged 6 x 8 um device and six separate 8 um fingers, tt) gave a current spread of 1.25%,
  1.16% and 1.17%, so the merged instance scatters like its separate fingers.
- Result: The row is met on the extracted core (0.79 mV at 20 samples, 0.98 mV at 120), under the
  1.2 mV budget at both counts.

## The first frame after a change into G=7 read 2 LSB low (first_frames, tt and ss)
- Seen: On the extracted core, the first_frames bench, which repeats the trim bench's first frames,
  converted frames at VCM after power-up into G=0 test mode, two G=0 test-mode frames, two G=7
  test-mode frames and two G=7 normal frames. Residue-corrected, the first G=7 frame read -0.1705% FS
  against -0.0748% for the second at tt (1.96 LSB), and the two were 1.81 LSB apart at ss. The trim
  bench takes its G=7 zero from such a frame, so trim_g7 carried the error about twice (0.230% FS at
  tt).
- Cause: A newly selected gain switch's bodies settled long after the reset clocks. Its n-well was
  tied to VCM through two 0.42/10 um lvt pfets in series, sized against leakage while the ties hung on
  VG. Its p-well was tied through a standard 0.42/2 um nfet, which has only 0.72 V of gate drive at
  ss/1.62 V. The switch's junctions then charge VG through the next frame.
- Fix: It took two steps (signoff sim first_frames at tt and ss, 2026-12-23, the circuit of commit
  c7e25c8 for the second). The n-well ties at l = 0.5 um brought the G=7 pairs to 0.009 and 0.015 LSB
  at tt, but at ss the G=7 frames still fell by about 0.009% FS a frame over four frames (0.17 and
  0.18 LSB between the pairs). The Sg7 well nodes, saved in a copy of that run's deck at ss, stood
  within 0.1 mV of VCM 200 ns after the change, so the slow part was not shown node by node. An lvt
  0.42/0.5 um nfet as the p-well tie removed it. The G=7 pairs then read 0.026 and 0.008 LSB apart at
  tt and 0.003 and 0.013 LSB at ss. The ties still go to VCM, so body_leak did not move (0.0101% FS at
  ss, 0.0028% at ff). Both ties are redrawn in the layout (DRC and LVS clean), and each gain switch is
  about 20 um narrower.

## The trim bench's first frames, and the frames that no row read (trim, power, CI's time)
The trim bench's first frame after power-up was a settling frame that no figure read, although the
tester would meet such a frame on every part. The tester now takes its G=0 zero from it, and the
bench converts a second test-mode zero at G=0 and at G=7 and a second normal zero at G=7. The rows
dr17_power_up, dr16_range_change and dr4_first_frame therefore compare each first frame with a like
one straight after it. These rows cover the change of mode that the test_switch bench showed at G=0
and tt only, so its seven frames were removed.

The four bad-input frames ran in a run of their own, which signoff started after every locked run, so
that run was CI's tail. They now follow the power bench's frame, in the one typical-only run that
signoff starts early.

## last_bit compared raw codes (power, tt)
- Seen: With the bad-input frames after the power frame, the +37.5% FS frames after +150% and after
  -150% FS read RES 4920 and 4930, 0.072% FS apart against 0.05% (signoff sim power at tt, 2026-12-23,
  commit c7e25c8). Residue-corrected with the run's own constants they read +0.0121% and +0.0173% FS
  off the input, 0.005% FS apart.
- Cause: Two frames of one input end with their own residues (up to about 0.045% FS each), so a small
  difference in the start of a frame flips decisions and moves the raw code by more than the row's
  limit. The last whole run had read 0 only because both frames took the same bitstream.
- Fix: The figure compares the two frames' residue-corrected estimates, as the first-frame rows do.

## Open question: the first-frame rows at ss read near the correction's own scatter (trim, ss)
- Seen: In the clean-clone run of commit 36d8280 the trim bench at ss read dr16_range_change 0.20 LSB
  and dr4_first_frame 0.20 LSB (limit 0.25), where the first_frames bench at ss had read 0.003 and
  0.013 LSB on the same circuit. The G=7 frames of the two benches share their first frame's bits
  exactly and part from bit 42 of the second.
- Checked: A copy of that run's ss deck held its input at VCM after frame 10, so that frames 9 to 14
  are six settled G=7 normal zeros (ngspice with signoff's start-up file, 2026-12-23, not committed).
  Their corrected estimates read -0.4575, -0.4671, -0.4532, -0.4668, -0.4510 and -0.4514% FS, with no
  trend. At ss, like frames therefore scatter by up to 0.016% FS (0.33 LSB) after correction with the
  corner's constants, and the first-frame rows there are read near that floor. At tt the same frames
  agree within 0.001% FS.
- Not resolved: The correction's error at ss (where w is 2.70 against the decimator's 2.375 and tau
  16 ns) is not shown term by term. A row at ss that misses by less than that scatter would need more
  frames a point before it could be taken as a settling error.
- Seen again: After the trim bench was split by range, the clean-clone run of commit 016fffe read
  dr16_range_change 0.081 LSB and dr4_first_frame 0.002 LSB at ss (0.037 at ff), where the single
  bench had read 0.20 and 0.20. The circuit is the same. Only the frames before the G=7 zeros differ
  (one G=0 frame from power-up instead of seven), which fits the same scatter.

## The model read the converter's gain 0.18% low (ramp, model agreement, tt)
- Seen: The first cut of the model, with the loop constants of the trim bench's post-processing, read
  the ramp's five G=0 inputs up to 0.25% FS away from the transistors' residue-corrected estimates at
  tt (limit 0.1%). The transistors showed a gain of +0.18% of reading and the model none (the CI run
  of commit 36d8280's ramp records, corrected again by hand, 2026-12-23).
- Cause: DAC1's current settles over about a clock after each step. The constants deck stepped the
  decision every clock, so it read the levels 40-90 ns after a step, which are 0.2% above the level
  that a run of like decisions holds (3.1174 against 3.1113 uA at tt in a copy of the deck with runs
  of three). In a conversion most clocks hold the decision, so the DAC was 0.2% weaker than measured.
  DAC2 shows no such tail.
- Fix: The constants deck steps the decision in runs of two, reads each level in a run's second clock,
  and takes each step's charge-equivalent time against the level that follows it over two clocks. R2
  at tt is 160.604 k (160.290 k before), and tau is 11.568 ns (11.625 ns). The model also takes each
  DAC state's own resistance (DAC1 160.705 k to VREFP and 160.503 k to VREFN at tt), which gives the
  converter's offset of -0.05% FS, and C1's reset switch (126 ohm, 1.9 fC as it opens). With these,
  the ramp's post-processing read agree_pct 0.026, 0.033 and 0.022% FS at tt, ss and ff on the same
  records. The trim bench's figures moved by under 0.003 LSB and 0.0004% FS.

## The kit's poly resistors do make noise in ngspice 45 (model bench, .noise)
- Seen: In `.noise` of integrator 1 in place, each ladder unit (res_high_po) gives 18.1 nV/rtHz at
  tt, and the eight give 51.4 nV/rtHz at OTA1's input, which is sqrt(4kT x 160 k). The resistors'
  noise is therefore not missing in ngspice 45 with this kit, and counting it from `.noise` and again
  by hand would count R1 twice.
- Fix: The OTA1 noise EN1 sums the `.noise` contributions of OTA1's own devices only, leaving out the
  ladder, R2 and R3. The model adds 4kT/R of R1 (with the source) and R2 by hand. The figure is an
  estimate, because ngspice has no periodic noise analysis, and OTA1's 1/f noise is folded into a
  white equivalent over 100 Hz to 50 kHz (20.5 nV/rtHz at tt, 18.8 at 10 kHz).

## The model ran at 3 ms a clock in Icarus (model bench, tt)
- Seen: The first cut of the model took 17 s for 45 frames with OTA1's bandwidth finite, so a
  32768-clock tone would have taken over 90 s a corner.
- Cause: Its slope and node functions were automatic tasks with many real arguments, which Icarus
  allocates at every call, and the reference nodes were solved at every slope.
- Fix: The integration works on the module's own variables, and the reference nodes (which move the
  DAC currents by 1e-6 of the reference as VG and X move) are solved at each DAC event. The step is
  0.15/UGF (0.94 rad of OTA1's pole, where fourth-order Runge-Kutta is 0.3% off its decay). 45 frames
  now take 5.8 s, and a tone 55 s.

## A 0.3 ns DAC-driver slip does not fail a model row (model bench, fault_circuit_model)
- Seen: D1N's driver with a 1.2 um pfet for 12 um (a misplaced decimal point) gave DAC1 +318 ps of
  skew at tt, and the model read trim_model -0.137% FS and SNDR 62.1 dB. Both rows were still met
  (signoff sim of the model bench on a patched copy, 2026-12-23).
- Cause: In the model a 0.3 ns skew bows the curve by about 0.04% FS (third point -0.076% FS with
  SKEW1 = 300 ps, -0.32% with 600 ps), not the 0.2% of the review's estimate, because the transition
  density at zero input is lower than one pair in two clocks.
- Fix: The planted slip is the pfet at the minimum width, 0.42 um. It gives +921 ps at tt and +535 ps
  at ff, trim_model -0.78% and -0.42% FS, and SNDR 53.3 and 58.7 dB. The design is unchanged.

## The logic bench missed three slips at first (logic bench, mutants on copies)
- Seen: With the first cut of the logic bench, copies of the RTL with the clamp off by one either way,
  or with no saturation of the trim words, still read failures = 0. tests/test_rtl_decim.py missed a
  wrong rounding of an exact half in the trimmed DOUT.
- Cause: No frame landed exactly on +-2047 or +-2048, no write went beyond a word's range, and no case
  gave a half.
- Fix: The bench has frames whose gain words put the result exactly on the clamp's edges, writes
  beyond the range and an unclamped G=3 frame, and the RTL test has exact-half cases. The bench then
  caught each of those slips, as well as q left unknown, the trim taken from the G pin, a wrong gain
  sign, a stray or missing VALID, results changing without VALID and words not reset. An
  unsynchronised G in the control is not visible to a functional bench, and the control's own bench
  covers the boundary.
- Also: Yosys's read_slang rejected implicit .name connections between signed and unsigned ports in
  tutsig_top, so the instances connect by name explicitly.

## The leakage figure read 205% FS at ss, 1.98 V, -20 C (switches, a crossing)
- Seen: At that crossing the switches bench read body_leak as 205% FS, against 0.0026-0.0101% FS at
  tt, ss and ff. The two operating points at VCM +-1 mV failed Newton, gmin and source stepping and
  fell back to a transient op.
- Cause: The transient op stops with the capacitors' currents not yet settled. It read the VG-node
  current as +2.2 nA and +6.4 nA where the resistor's voltage gave -6.2 nA and +6.2 nA, so the
  conductance that the figure divides by was wrong in sign and size. The circuit was not at fault.
- Fix: The bench runs at reltol 1e-6 instead of 1e-7, as the DC gain bench already did. Every point
  then converges as an operating point, the crossing reads 0.0029% FS, and ss and ff read the same
  figures as before to all printed digits (signoff sim of the switches bench at the six crossings and
  at tt, ss and ff, 2026-12-23). The worst crossing is now ss at 1.62 V with low passives, at 0.0149%
  FS.
