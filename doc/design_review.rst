Design review
=============

The plan was reviewed four times, by reading only. The first review came before any circuit was
drawn (DR-1 to DR-10), and the second worked the plan's concrete cases (cases 1 to 4). The third came
after the first landing and covered the remaining work (DR-11 to DR-15). The fourth came after the
third landing, with the drawn core in the modulator (DR-16, DR-17, and a revision of DR-14). Each
finding is listed with its failing case, its severity, the fix (or why there is none) and the test or
run that covers it. The rows named here are those of ``signoff/tutsig.toml`` and
``signoff/afe_core.toml``. Their figures are in the results table of the Tutsig README (Results), and
rows not yet met stand in ``signoff/pending``.

A *high* finding breaks a binding row of the specification, a *medium* one eats most of a budget, and
a *low* one is a margin or bookkeeping fault.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - dc_gain at tt, G=7 against G=0, with VIN through 50 ohm and a 300 ohm Stest. The shared series
       resistance gives -1.5% of ratio error against +-1.0%.
     - high
     - The shared series resistance is held to 50 ohm at every corner, with a 20 ohm source and Stest
       under 25 ohm (250/500 um low-threshold gate). Unit mismatch is 0.12% (2.2/134 um units).
     - Rows dr1_stest (switches bench, VIN 0.5-1.3 V) and gain_ratio_g1..g7 (dc_gain drives VIN
       through the source and Stest, 30 samples), and the extracted core's own row in afe_core.toml.
   * - DR-2
     - Gain switches, Stest, Szero, C1 reset and autozero switches at ss/1.62 V/-20 C. Standard
       devices are off near 0.9 V, at tens of kohm.
     - high
     - Low-threshold transmission gates with switched body ties, tied near the switch's own level
       when on and at the rails when off.
     - Rows dr1_stest, dr2_gain_switch and body_leak (switches bench), amp2_autozero (amp2_loop).
   * - DR-3
     - amp2 as a current-starved inverter at ss/1.62 V/-20 C. The thresholds add to 1.5 V and the
       gain collapses.
     - high
     - A class-AB inverter with capacitive level shift. Its PMOS bias is stored from a mirror of
       IBIAS, and its NMOS gate is autozeroed to the output.
     - Rows dr3_amp2_gain, dr3_amp2_current, amp2_pm, amp2_power (amp2_loop, IBIAS at the corner
       value).
   * - DR-4
     - amp2's autozero and the DACs dumped about 2 pC a frame into VCM, a zero shift of 1.7 mV that
       test mode does not see.
     - high
     - amp2 autozeroes against V1, and both DACs are parked in reset. VCM is an input loaded only by
       gates and its decoupling. Stest and Szero are break-before-make.
     - Rows dr4_vcm (offset bench), dr4_vcm_test and dr4_vcm_test_g7 (trim_g0 and trim_g7 benches)
       and dr4_first_frame (trim_g7 bench, the first normal frame after leaving test mode at G=7
       against the second, every corner).
   * - DR-5
     - VCM from an internal divider differs from the tester's zero by 1.4-2.8% FS at the G=7 third
       point.
     - high
     - VCM is an input port from the chip's reference, and the tester refers its points to VCM.
     - Trim bench with VCM, VREFP and VREFN through their source impedances (rows trim_g0, trim_g7).
   * - DR-6
     - Any DC conversion. The decode's normaliser gave -2.3 to -3.0% gain error, shared by every
       decoder so that no agreement test could see it.
     - high
     - RES = (S2 + w S1)/8192 with w = 19/8 for the NRZ DAC and its delay, with the residue bound
       stated.
     - tests/test_decim.py against an independent ideal-loop simulation (tests/cases), with known
       streams, sign and factor-of-two cases, and garbled input.
   * - DR-7
     - A DAC whose rise and fall differ by 0.3 ns bows the transfer curve by 0.225% FS.
     - high
     - DAC charge asymmetry is held to 30 ps a transition pair at every corner by strong final
       drivers and a flip-flop whose slave is written on both sides at once.
     - Rows dr7_dac1_asym, dr7_dac2_asym, dac_skew_patterns (dac_skew bench).
   * - DR-8
     - The third point counts an even-order bow twice, plus the quantization of three points, which
       gives up to 0.2% FS with no analog error.
     - high
     - A budget of twice the bow, quantization from RES averaged over two tester steps, and word
       resolution. The bow is held at 0.05% FS.
     - tests/test_trim.py, and rows dr8_bow_g0, dr8_bow_g7 (trim_g0 and trim_g7 benches,
       residue-corrected).
   * - DR-9
     - Two good estimates of one input differ by their frames' residues, up to 0.09% FS against the
       0.1% agreement row.
     - medium
     - Both sides compare residue-corrected estimates.
     - Row model_agree (ramp bench). Its own five G=0 frames at every corner are compared with the
       model on the same inputs, both corrected with the corner's measured constants, and the raw
       difference is printed beside it as agree_raw_pct. Also the shared correction
       (tutsig/residue.py) and its tests.
   * - DR-10
     - FS = 400/(8-G) mV scales every % FS figure by 8 the wrong way.
     - high
     - One definition, FS(G) = 400 (8-G)/8 mV.
     - tests/test_decim.py (FS(0) = 400, FS(4) = 200, FS(7) = 50 mV).
   * - Case 1
     - The previous frame's last decision drove DAC1 for tau at the start of the next frame, up to
       0.4% FS between two frames of one input.
     - high
     - The quantizer presets its decision (y = -1) at the frame's first edge and releases the DACs
       with it.
     - Rows last_bit, last_bit_cases, overrange_next (the power bench's bad-input frames, tt).
   * - Case 2
     - Body diodes of off gain switches conduct into the virtual ground at full scale, and a few nA
       is 0.2% FS.
     - high
     - Switched body ties put the off bodies at the rails.
     - Row body_leak (switches bench at +-100% FS, every corner).
   * - Case 3
     - A G word changing from 3 to 4 near a boundary could be taken as 0 and trimmed as range 0.
     - high
     - G and TEST are accepted only when two synchronised samples agree, and each result carries its
       own G and TEST.
     - The logic's Icarus bench (rtl/tb_tutsig_ctrl.sv) changes G bit by bit across the boundary at
       eight phases.
   * - Case 4
     - Linearity was tested only to 75% FS, where the residue and the loop's limits are smaller.
     - medium
     - INL points at -100, -50, 0, 50 and 100% FS, the residue bound tested to 0.865 of the DAC
       level, and the G=7 trim with OTA1's offset moved by 3 sigma (3.6 mV) either way, on the
       model.
     - Rows inl_g0, inl_g7 (ramp bench), tests/test_decim.py, and row g7_offset (model bench, every
       corner).
   * - DR-11
     - w rests on R2 C1 and R3 C2, which move by +25% and -22% at ss and ff. A model built from
       resistor ratios alone disagrees with the transistors by 0.65-0.71% FS.
     - high
     - The corner's loop constants are measured on the netlist under test in the same bench run (a
       short auxiliary deck of the converting benches' post-processing) and used by the correction,
       and later by the model.
     - Tests of the correction at a2/(b1 c2) = 1.50 and 2.40 (tests/test_residue.py,
       tests/test_corner.py). The model reproduces the ideal loop bit for bit at 1.92, 1.50 and 2.40
       (tests/test_model.py). The model bench and the ramp's agreement take the constants measured
       at their own corner (rows model_agree, sndr, trim_model).
   * - DR-12
     - Corrected with nominal constants, up to 0.06% FS a point is left at ff. V1 and V2 sampled
       mid-clock miss up to 0.039% FS.
     - medium
     - One correction function with the corner's constants, and V1 and V2 read 0.2 ns before edge
       128.
     - Ideal-loop cases at tau/T = 0.04 and 0.07, and a case that must fail with nominal constants
       (tests/test_residue.py). The offset bench reads its frame at edge 64 with the nominal
       constants, where the inputs are near zero and the error is about 1% of the offset (ideal-loop
       cases read to edge 64, the same tests). The constants deck reads each DAC's levels settled, in
       runs of two decisions. DAC1's level a clock after a step is 0.2% above the settled one, which
       cost the model's agreement 0.18% of reading (tests/test_corner.py, a record with a tail).
   * - DR-13
     - The test-mode zero can't be dithered and counts twice. About 0.11% FS of quantization plus
       twice a 0.05% bow is 0.21% against 0.2%.
     - high
     - The bow is held under 0.02% FS. A test of the tester procedure over a grid of offsets, gains
       and corner constants prints the worst quantization term.
     - tests/test_trim_grid.py (worst quantization term 0.12% FS), and rows dr8_bow_g0, dr8_bow_g7
       at 0.02% FS.
   * - DR-14
     - About 160 transistor frames at 50 s and the other work exceed CI's time on a 2-core machine.
     - high
     - One frame at most 40 s at tt with the extracted core, no frame that no figure needs, and the
       whole CI at most 180 CPU-minutes.
     - Revised at the review of the third landing. Seconds differ 1.9 times between machines and
       every option that saved time moved the frames, so the budget is counted instead. The whole
       of ``.ci/run`` must finish within 90 minutes on 8 cores and about 560 CPU-minutes with the
       model's work, with no own run over about 5 minutes after the locked runs, and the agreement
       on the ramp's own frames. The run-time document (Run times) counts the frames and
       CPU-minutes by bench and run of the last clean-clone run, and what 2 cores would take.
   * - DR-15
     - A halved OTA1 gain moves no model figure enough to fail a row, so it cannot serve as the
       model's planted fault.
     - low
     - The model's fault is a slip whose figure the model turns into a failed row (a DAC-driver slip
       of about 0.3 ns of charge asymmetry).
     - Planted fault fault_circuit_model. DAC1's D1N driver with its pfet at the minimum width
       (0.5-0.9 ns of asymmetry) fails trim_model on the model bench. The model showed that 0.3 ns
       bows the curve by about 0.04% FS, not the 0.2% of the estimate, so the slip is larger.
   * - DR-16
     - Frames at VCM on the extracted core. The first G=7 frame after a change from G=0 read 0.096%
       FS (about 2 LSB) below the next at tt, and the trim takes its G=7 zero from such a frame
       (trim_g7 0.230% FS).
     - high
     - The gain switches' n-well ties are at l = 0.5 um and the p-well tie is an lvt device, so a
       newly selected switch's bodies reach VCM within the reset clocks. The ties still go to VCM,
       so no leakage reaches VG. Both are redrawn in the layout.
     - Rows dr16_range_change and dr4_first_frame (trim_g7 bench, every corner, with the tester still
       using the first frame), the first_frames bench at the two crossings of supply and process
       (Crossings of the specification's ranges, Results), and trim_g7.
   * - DR-17
     - The trim bench's first frame after power-up was a settling frame that no figure read, while a
       tester meets it on every part. At ss it read 0.03-0.12% FS off the next.
     - medium
     - The tester takes its G=0 zero from that frame, and a row holds it against the second. No
       circuit change beyond DR-16's was made for it.
     - Row dr17_power_up (trim_g0 bench, the first G=0 test-mode zero against the second, every
       corner), and the first_frames bench at the crossings.
   * - Documents
     - Single first-frame RES readings were said to agree within 1/4 LSB, one trim pass read as a
       bound, and the SNDR rows' source went unsaid.
     - low
     - Stated as measured.
     - Datasheet (Test mode and trim, Results) and README (Results).
