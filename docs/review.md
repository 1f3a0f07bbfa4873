# The project's review table

Each finding of the design review of the plan (DR-1 to DR-10), and each case of the second review of
the plan (its cases 1-4, entered in `doc/design_review.rst`), with the test or run that covers it and
its status. A status names the run that gave it; "open" rows stand in `signoff/pending`.

| Finding | Covered by | Status |
|---|---|---|
| DR-1 Stest in series with every range | `switches` bench, row dr1_stest (Stest <= 25 ohm over VIN 0.5-1.3 V, every corner); `dc_gain` drives VIN through 20 ohm and Stest (rows gain_ratio_g1..g7) | see the results table |
| DR-2 precision switches at 0.9 V | `switches` bench: dr1_stest, dr2_gain_switch (r <= 1% of R1), and szero_ohm, dac1n_ohm, dac1p_ohm printed at every corner; amp2's autozero switch in `amp2_loop` (amp2_autozero) | see the results table |
| DR-3 amp2 headroom at ss | `amp2_loop` at every corner with IBIAS at the corner value (8 uA at ss): dr3_amp2_gain (>= 40 dB), dr3_amp2_current (current over its share of IBIAS, 0.8-1.25), amp2_pm, amp2_power | see the results table |
| DR-4 autozero and DAC charge into VCM | amp2 autozeroes against V1 (ip/amp2.sp); DACs parked through the quantizer's retimed PARK; rows dr4_vcm (offset bench), dr4_vcm_test (trim bench, test mode), dr4_first_frame (test_switch bench: first frame after a TEST change within 1/4 LSB) | see the results table |
| DR-5 internal zero is not the tester's zero | VCM is an input port (no divider); the trim bench feeds VCM, VREFP and VREFN through 100 ohm each (benches/converter.sp) and refers its points to VCM (tutsig/trim.py) | structural; trim rows in the results table |
| DR-6 decode normaliser and NRZ/delay terms | tests/test_decim.py: the decoder against an independent ideal-loop simulation (tests/gen_idealloop.py) to the loop identity u K = S2 + w S1 + x2[N]/(b1 c2), known streams, sign, factor of 2, order, garbled input | pytest, passing |
| DR-7 DAC edge skew | `dac_skew` bench: dr7_dac1_asym, dr7_dac2_asym (-30..30 ps a transition pair, every corner) | see the results table |
| DR-8 after-trim budget | tests/test_trim.py (known bow counts twice, sub-LSB averaging, word ranges); trim bench prints the bow (dr8_bow_g0, dr8_bow_g7 <= 0.05% FS) and works from RES | pytest passing; bench rows in the results table |
| DR-9 model_agree compares residues | the agree bench is not built (no model yet) | open: signoff/pending |
| DR-10 full-scale formula | tests/test_decim.py::test_full_scale_definition (FS(0) = 400, FS(4) = 200, FS(7) = 50 mV) | pytest, passing |
| Second review, case 1: the previous frame's last bit | the logic's PRESET and the quantizer's preset and retimed PARK; overrange bench rows last_bit (same input after frames ending in either bit) and last_bit_cases | see the results table |
| Second review, case 2: body diodes of off gain switches | switched body ties in afe_core (ip/afe_core.sp, afe_tgb); switches bench row body_leak at +-100% FS, every corner | see the results table |
| Second review, case 3: G captured half-changed | rtl/tutsig_ctrl.sv accepts G and TEST only when two synchronised samples agree, and gives each result its G and TEST (gout, tout); rtl/tb_tutsig_ctrl.sv changes G bit by bit across the boundary at eight phases | Icarus bench, passing |
| Second review, case 4: linearity only to 75% FS | the ramp bench's INL points are -100, -50, 0, 50, 100% FS (rows inl_g0, inl_g7); the decode residue at up to 0.865 of the DAC level in tests/test_decim.py::test_residue_bound; G=7 with a 3-sigma OTA1 offset of each sign needs the model | partly open: signoff/pending |
