# The project's review table

Each finding of the design review of the plan (DR-1 to DR-10), and each case of the second review of
the plan (its cases 1-4, entered in `doc/design_review.rst`), with the test or run that covers it and
its status. Figures are from the `signoff run` of `.ci/run` on a clean clone of commit b6d54a2, 2026-12-21 22:51-23:38 UTC, on the
schematic; "open" rows stand in `signoff/pending`.

| Finding | Covered by | Status |
|---|---|---|
| DR-1 Stest in series with every range | `switches` bench, row dr1_stest (Stest <= 25 ohm over VIN 0.5-1.3 V, every corner); `dc_gain` drives VIN through 20 ohm and Stest (rows gain_ratio_g1..g7) | met: Stest 18.6 ohm worst (ss); gain ratios within -0.41..+0.08% over 30 samples at every corner |
| DR-2 precision switches at 0.9 V | `switches` bench: dr1_stest, dr2_gain_switch (r <= 1% of R1), and szero_ohm, dac1n_ohm, dac1p_ohm printed at every corner; amp2's autozero switch in `amp2_loop` (amp2_autozero) | met: gain switch r 0.45% of R1 worst (ss); amp2 autozero 0.16 mV worst (ss) |
| DR-3 amp2 headroom at ss | `amp2_loop` at every corner with IBIAS at the corner value (8 uA at ss): dr3_amp2_gain (>= 40 dB), dr3_amp2_current (current over its share of IBIAS, 0.8-1.25), amp2_pm, amp2_power | met: 45.2 dB worst (ff), current ratio 0.996-1.02, PM 94 deg, 54 uW at ff |
| DR-4 autozero and DAC charge into VCM | amp2 autozeroes against V1 (ip/amp2.sp); DACs parked through the quantizer's retimed PARK; rows dr4_vcm (offset bench), dr4_vcm_test (trim bench, test mode), dr4_first_frame (test_switch bench: first frame after a TEST change within 1/4 LSB) | met: VCM deviation 0.03 uV (converting), 0.27 uV (test mode); first frame after a TEST change 0 LSB from the next |
| DR-5 internal zero is not the tester's zero | VCM is an input port (no divider); the trim bench feeds VCM, VREFP and VREFN through 100 ohm each (benches/converter.sp) and refers its points to VCM (tutsig/trim.py) | structural; trim_g0 met (0.146% FS worst, ff), trim_g7 open (0.215% FS at ss, pending) |
| DR-6 decode normaliser and NRZ/delay terms | tests/test_decim.py: the decoder against an independent ideal-loop simulation (tests/gen_idealloop.py) to the loop identity u K = S2 + w S1 + x2[N]/(b1 c2), known streams, sign, factor of 2, order, garbled input | pytest, passing |
| DR-7 DAC edge skew | `dac_skew` bench: dr7_dac1_asym, dr7_dac2_asym (-30..30 ps a transition pair, every corner) | met: DAC1 -17.5..+14.8 ps, DAC2 -21.7..+6.6 ps |
| DR-8 after-trim budget | tests/test_trim.py (known bow counts twice, sub-LSB averaging, word ranges); trim bench prints the bow (dr8_bow_g0, dr8_bow_g7 <= 0.05% FS) and works from RES | pytest passing; bow open: 0.072% FS at G=0 ff and 0.063% at G=7 ss against 0.05% (pending) |
| DR-9 model_agree compares residues | the agree bench is not built (no model yet) | open: signoff/pending |
| DR-10 full-scale formula | tests/test_decim.py::test_full_scale_definition (FS(0) = 400, FS(4) = 200, FS(7) = 50 mV) | pytest, passing |
| Second review, case 1: the previous frame's last bit | the logic's PRESET and the quantizer's preset and retimed PARK; overrange bench rows last_bit (same input after frames ending in either bit) and last_bit_cases | fixed in the circuit; its row last_bit is open (4.19% FS), masked by the slow recovery from -150% FS (overrange_next, pending) |
| Second review, case 2: body diodes of off gain switches | switched body ties in afe_core (ip/afe_core.sp, afe_tgb); switches bench row body_leak at +-100% FS, every corner | fixed: leakage error 0.011% FS worst (ss) against 0.02% |
| Second review, case 3: G captured half-changed | rtl/tutsig_ctrl.sv accepts G and TEST only when two synchronised samples agree, and gives each result its G and TEST (gout, tout); rtl/tb_tutsig_ctrl.sv changes G bit by bit across the boundary at eight phases | Icarus bench, passing |
| Second review, case 4: linearity only to 75% FS | the ramp bench's INL points are -100, -50, 0, 50, 100% FS (rows inl_g0, inl_g7); the decode residue at up to 0.865 of the DAC level in tests/test_decim.py::test_residue_bound; G=7 with a 3-sigma OTA1 offset of each sign needs the model | partly open: signoff/pending |
