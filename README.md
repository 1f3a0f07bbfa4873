# Tutsig

Tutsig is the received-power monitor ADC of an optical-transceiver chip. It converts the photodiode
monitor voltage VIN, taken about the chip's 0.9 V zero VCM, into a 12-bit two's-complement word over
eight gain ranges. Full scale is FS(G) = 400 (8-G)/8 mV, from +-400 mV at G=0 to +-50 mV at G=7. A
production test mode lets the tester derive a per-range offset and gain trim. The converter is an
incremental second-order continuous-time sigma-delta converter with resistive input on SKY130. It uses
1.8 V devices only and works from VDD 1.62-1.98 V over -20 to 85 C. Each frame is 128 decisions at
10 MHz followed by 4 reset clocks, which gives 75.8 kS/s.

Two techniques set it apart. The programmable input resistor R1 = (8-G) R is a front-end gain that
costs no power and leaves the loop's dynamics the same at every G. The second integrator's amplifier
is an autozeroed class-AB inverter. Its PMOS gate bias is stored from a mirror of IBIAS and its NMOS
gate is autozeroed on a capacitor, so its current follows IBIAS at every supply with no device
stacked on it.

```
          20 ohm    afe_core                                        C1 4 pF (reset by RSTI)
 VIN ----/\/\--- Stest -+- R - t1 - R - t2 ... - R - t8        +------||-------+
 VCM ------------ Szero-+     |Sg7     |Sg6          |Sg0       |               |
                              +--------+-------------+--- VG ---+--|-\ OTA1 ----+--- V1
                 R2 = 8R --- DAC1 (VREFP/VREFN, parked) -- VG  VCM--|+/ (2-stage Miller)
                                                                                 |
 V1 --R3 = 3R--+--- amp2: autozeroed class-AB inverter, C2 4 pF feedback --- V2  |
 DAC2 --R4=10R-+    (autozeroes X against V1 in reset, C2 cleared first by CLR)  |
 V2 --- quantizer: autozeroed inverter gain stage -> StrongARM -> SR latch -> flip-flop on a
        delayed clock -> Q, and the DAC drivers D1N/D1P, D2N/D2P (parked, preset)
 bias: IBIAS (10 uA sunk by the chip) -> OTA1, amp2, quantizer
 tutsig_ctrl (SystemVerilog, in ngspice by d_cosim): 132-clock frame, RSTI, AZ, CLR, PARK,
        one-hot GSEL[7:0], TSEL, VALID with the frame's G and TEST, BS in test mode
 tutsig_decim, tutsig_trim (SystemVerilog, with tutsig_ctrl in tutsig_top, through OpenROAD):
        RES = 2 (S2 + 19/8 S1) rounded half up; DOUT[11:0] trimmed per range, OVR
 model/tutsig_model.sv: the real-number model, parameters from block simulations at the corner
```

## Drawn core

afe_core is drawn by `layout/afe_core.py`. Its own configuration, `signoff/afe_core.toml`, checks the
layout with DRC (KLayout's deck and Magic's full rules), LVS (Magic and Netgen) and capacitance
extraction. It also holds the extracted core's gain ratios to +-1% over 30 mismatch samples, and
OTA1's loop (unity-gain frequency and phase margin) at every corner.

![afe_core as drawn](doc/afe_core.png)

## Commands

| Command | What it does |
|---|---|
| `make` | Runs the main job, the five-point conversions at G=0 and G=7 at the typical corner on transistors (with the extracted core), and prints each input, code and error. |
| `make test` | The test command, which `.ci/run` calls. It runs the Python tests, the control logic's own Icarus bench, the layout, and `signoff run` whole on each configuration in `signoff/` (the drawn core's `afe_core.toml`, then `tutsig.toml`, whose benches include the model, the logic bench and the OpenROAD flow). It then prints the pending list. It fails when a test fails or signoff says FAIL. |
| `make layout` | Draws afe_core into `build/gds/afe_core.gds`. |
| `make extracted` | Extracts afe_core and merges its parallel fingers into `build/extracted/afe_core.merged.spice`, the netlist that the modulator benches simulate. |
| `make picture` | Renders the drawn core into `doc/afe_core.png`. |
| `make decks` | Rewrites the converting benches from their frame plans (`tutsig/plans.py`). |
| `make rtl` | Compiles the logic for d_cosim. |
| `make results` | Rewrites the results table below, and the datasheet's, from the last whole run. |
| `make plots` | Draws the datasheet's plots from the last whole run. |
| `make logic`, `make flow` | Run the logic bench and the flow alone. |
| `make crossings` | Runs each block's shortest bench at the crossings of the specification's ranges (`corners/crossings.toml`). CI does not run it. Its last results are in *Crossings of the specification's ranges*. |

## Tools the project needs

You need the following tools:

- `signoff`, the project's sign-off command (`signoff help`). The last line it prints is the verdict,
  and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
  pending list (`signoff/pending`), which `make test` prints. `SIGNOFF FAIL` fails the test command.
- ngspice 45 with XSPICE d_cosim and Icarus Verilog's ivlng library.
- Icarus Verilog (iverilog, vvp), which also runs the real-number model and the logic bench.
- OpenROAD-flow-scripts under `FLOW_HOME` with the sky130hd platform, OpenROAD and Yosys, for the
  logic's flow (`flow/run.sh`).
- The SKY130 kit (sky130A) under `PDK_ROOT`.
- KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, for the drawn core's checks.
- Python 3.11 with pytest and NumPy (installed by `.ci/run`), and GNU make.
- matplotlib, for `make plots`.

## Results

The table below gives every row of the specification and of the project's own configuration as
signoff judged it. Each row shows its worst value over the corners (and mismatch samples) and where
the figure came from.

- The benches of `signoff/tutsig.toml` simulate the drawn afe_core from its extracted netlist and the
  other blocks from their SPICE netlists in `ip/`, with junction areas and estimated wire loads
  between blocks. The extraction is capacitance only, and `make extracted` merges its parallel
  fingers.
- The model's rows come from the real-number model (`model/tutsig_model.sv`). Its parameters are
  measured at each corner by block simulations of the same netlists. The model is held to the
  transistors on the ramp's five G=0 frames (row model_agree). The SNDR rows are of the modulator's
  bitstream with the loop running continuously, as OSR 100 over 50 kHz implies, and not of the frame
  results, which reach a lower SNDR.
- The logic rows come from the self-checking Icarus bench and the OpenROAD flow.

Rows that are still open are listed with their reasons in `signoff/pending`, and `make test` prints
that list. Only `SIGNOFF PASS` is signed off. The *Tutsig datasheet* describes how you use the
converter, with the same table and its plots.

The tester takes each range's zero from the first frame after power-up or after a change of range.
The first frames are therefore held to 1/4 LSB of the next like frame in residue-corrected estimates
(rows dr17_power_up, dr16_range_change and dr4_first_frame). The trim benches show them at tt, ss
and ff, one bench a range (trim_g0 from power-up, trim_g7 after a G=0 frame). The `first_frames`
bench, which runs the same first frames alone, ran at the crossings of supply and process
(*Crossings of the specification's ranges*).

The table below comes from the clean-clone `.ci/run` of commit 016fffe with an empty HOME on
2026-12-24, which ended with SIGNOFF PASS on both configurations. Every binding row of the specification
is met. The stretch row for the dynamic-range gain from G=0 to G=7 is not met and gates nothing
(11.6 to 12.9 dB over the three corners against 15 dB, from the model). The DAC charge asymmetry at two crossings of supply and process, outside CI, stays in
`signoff/pending` (dr7_crossings) after four attempts, as *Crossings of the specification's ranges*
explains.

<!-- results -->
From `signoff run signoff/tutsig.toml` of 2026-12-24 06:42 UTC, on the tree of commit 016fffe (verdict: SIGNOFF PASS). Written by `python3 -m tutsig.report` from signoff's report.json and spec/values.csv; not edited by hand.

| Row | What | Worst value | Limit | Worst at | Corners run | From | Status |
|---|---|---|---|---|---|---|---|
| trim_g0 | Third-point (-75% FS) error after trim at G=0, transistors | 0.032623 % FS | >= -0.2 and <= 0.2 % FS | tt | ff, ss, tt | schematic, extracted afe_core | pass |
| trim_g7 | Third-point (-75% FS) error after trim at G=7, transistors | -0.0371625 % FS | >= -0.2 and <= 0.2 % FS | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| function_tt | Untrimmed conversion error, five points at G=0, typical | 0.376129 % FS | <= 2 % FS | tt | tt | schematic, extracted afe_core | pass |
| function | Untrimmed conversion error, five points at G=0 | 0.925446 % FS | <= 2 % FS | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| inl_g0 | INL over five points at G=0, extracted core in the modulator | 0.0289917 % FS | <= 0.2 % FS | tt | ff, ss, tt | schematic, extracted afe_core | pass |
| inl_g7 | INL over five points at G=7, extracted core in the modulator | 0.0782013 % FS | <= 0.2 % FS | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| model_agree | Model against transistors, five-point ramp at G=0, worst difference | 0.0330348 % FS | <= 0.1 % FS | ss | ff, ss, tt | model against the extracted core | pass |
| sndr | SNDR, 10 kHz at -3 dBFS, 50 kHz band, OSR 100, G=0, model with noise from .noise | 75.4036 dB | >= 62 dB | ff | ff, ss, tt | model | pass |
| trim_model | Third-point error after trim, worst of the eight ranges, model | 0.0626266 % FS | >= -0.2 and <= 0.2 % FS | ss | ff, ss, tt | model | pass |
| sndr_stretch | SNDR at the typical corner, model (stretch) | 77.4502 dB | >= 66 (stretch) dB | tt | tt | model | stretch |
| dr_gain_stretch | Dynamic-range gain from G=0 to G=7, model (stretch) | 11.5674 dB | >= 15 (stretch) dB | ss | ff, ss, tt | model | stretch |
| logic_failures | Self-checking logic bench around the model: failures | 0 | <= 0  | tt | tt | schematic | pass |
| logic_unknowns | Reset test in Icarus: unknown outputs after reset | 0 | <= 0  | tt | tt | schematic | pass |
| flow_violations | OpenROAD flow: routing violations | 0 | <= 0  | tt | tt | schematic | pass |
| flow_setup | OpenROAD flow: worst setup slack, slow and fast corners, 5% derate | 41.176 ns | >= 0 ns | tt | tt | schematic | pass |
| flow_hold | OpenROAD flow: worst hold slack, slow and fast corners, 5% derate | 0.1321 ns | >= 0 ns | tt | tt | schematic | pass |
| power | Analog power while converting, transistors | 236.63 uW | <= 600 uW | tt | tt | schematic, extracted afe_core | pass |
| ota1_pm | First-integrator OTA phase margin in the integrator | 70.0285 deg | >= 60 deg | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| amp2_pm | Second-integrator amplifier phase margin in the integrator | 89.667 deg | >= 60 deg | ff | ff, ss, tt | schematic | pass |
| gain_ratio_g1 | Gain ratio G=1 to G=0, error from 8/7, before trim, extracted core | -0.0818993 % | >= -1 and <= 1 (every sample, 30 samples) % | ss sample 17 | ff, ss, tt | schematic, extracted afe_core | pass |
| gain_ratio_g2 | Gain ratio G=2 to G=0, error from 8/6, before trim, extracted core | -0.0720664 % | >= -1 and <= 1 (every sample, 30 samples) % | ss sample 8 | ff, ss, tt | schematic, extracted afe_core | pass |
| gain_ratio_g3 | Gain ratio G=3 to G=0, error from 8/5, before trim, extracted core | -0.0976978 % | >= -1 and <= 1 (every sample, 30 samples) % | ss sample 2 | ff, ss, tt | schematic, extracted afe_core | pass |
| gain_ratio_g4 | Gain ratio G=4 to G=0, error from 8/4, before trim, extracted core | -0.0908353 % | >= -1 and <= 1 (every sample, 30 samples) % | ss sample 14 | ff, ss, tt | schematic, extracted afe_core | pass |
| gain_ratio_g5 | Gain ratio G=5 to G=0, error from 8/3, before trim, extracted core | -0.119954 % | >= -1 and <= 1 (every sample, 30 samples) % | ss sample 23 | ff, ss, tt | schematic, extracted afe_core | pass |
| gain_ratio_g6 | Gain ratio G=6 to G=0, error from 8/2, before trim, extracted core | -0.176768 % | >= -1 and <= 1 (every sample, 30 samples) % | ff sample 18 | ff, ss, tt | schematic, extracted afe_core | pass |
| gain_ratio_g7 | Gain ratio G=7 to G=0, error from 8/1, before trim, extracted core | -0.366839 % | >= -1 and <= 1 (every sample, 30 samples) % | ss sample 15 | ff, ss, tt | schematic, extracted afe_core | pass |
| offset_g0 | Input-referred offset at G=0 before trim, mean +-3 sigma over mismatch | -5.806116 mV | >= -12 and <= 12 (3sigma, 20 samples) mV | ss, 3sigma of 20 samples | ff, ss, tt | schematic, extracted afe_core | pass |
| g7_offset | G=7 third-point error after trim with OTA1's offset moved by 3 sigma either way, worst, model | 0.078734 % FS | >= -0.2 and <= 0.2 % FS | tt | ff, ss, tt | model | pass |
| overrange_clamp | +-150% FS give the clamped code with OVR; the frames after read in range (1 = yes) | 1 | >= 1  | tt | tt | schematic, extracted afe_core | pass |
| overrange_next | Untrimmed error of the +37.5% FS frame after an overranged frame (the function row's limit) | 0.112915 % FS | <= 2 % FS | tt | tt | schematic, extracted afe_core | pass |
| last_bit | The same input after frames that end in either decision: difference | 0.00515164 % FS | <= 0.05 % FS | tt | tt | schematic, extracted afe_core | pass |
| last_bit_cases | The frames before the two equal inputs ended in both decisions (2 = both seen) | 2 | >= 2  | tt | tt | schematic, extracted afe_core | pass |
| dr4_vcm_test | DR-4: VCM's mean deviation over test-mode frames, G=0 | 3.19322 uV | <= 10 uV | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| dr4_vcm_test_g7 | DR-4: VCM's mean deviation over test-mode frames, G=7 | 3.21511 uV | <= 10 uV | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| dr17_power_up | DR-17: the tester's G=0 zero, the first frame after power-up, against the second, residue-corrected | 0.13938 LSB | <= 0.25 LSB | ss | ff, ss, tt | schematic, extracted afe_core | pass |
| dr16_range_change | DR-16: the tester's G=7 zero, the first frame after the change from G=0, against the second, residue-corrected | 0.0810336 LSB | <= 0.25 LSB | ss | ff, ss, tt | schematic, extracted afe_core | pass |
| dr4_first_frame | DR-4, DR-16: the first normal frame after leaving test mode at G=7 against the second, residue-corrected | 0.0365502 LSB | <= 0.25 LSB | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| dr8_bow_g0 | DR-8, DR-13: even-order bow at G=0, (e(+75) + e(-75) - 2 e(0))/2, residue-corrected | 0.00429708 % FS | <= 0.02 % FS | tt | ff, ss, tt | schematic, extracted afe_core | pass |
| dr8_bow_g7 | DR-8, DR-13: even-order bow at G=7, residue-corrected | 0.00273149 % FS | <= 0.02 % FS | tt | ff, ss, tt | schematic, extracted afe_core | pass |
| dr7_dac1_asym | DR-7: DAC1 net charge per transition pair, in ps of full DAC current | -8.26223 ps | >= -30 and <= 30 ps | ss | ff, ss, tt | schematic, extracted afe_core | pass |
| dr7_dac2_asym | DR-7: DAC2 net charge per transition pair, in ps of full DAC current | 13.1386 ps | >= -30 and <= 30 ps | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| dac_skew_patterns | The DAC asymmetry bench's decisions followed both of its patterns (1 = yes) | 1 | >= 1  | tt | ff, ss, tt | schematic, extracted afe_core | pass |
| quant_tau | Quantizer: clock edge to DAC switch gate edge, worst | 6.797 ns | <= 10 ns | ss | ff, ss, tt | schematic | pass |
| quant_resolve | Quantizer resolves +-1 mV after autozero (1 = every decision right) | 1 | >= 1  | tt | ff, ss, tt | schematic | pass |
| quant_power | Quantizer power with the clock running | 36.0278 uW | <= 50 uW | tt | tt | schematic | pass |
| bias_power | Bias block power, IBIAS branch included | 38.8709 uW | <= 40 uW | tt | tt | schematic | pass |
| quant_powerup | Quantizer defined at power-up: Q = 0, DACs parked (1 = yes) | 1 | >= 1  | tt | ff, ss, tt | schematic | pass |
| quant_preset | Quantizer decision preset to y = -1 at the first edge of every frame, whatever V2 (1 = yes) | 1 | >= 1  | tt | ff, ss, tt | schematic | pass |
| dr1_stest | DR-1, DR-2: Stest on-resistance, worst over VIN 0.5-1.3 V | 18.6176 ohm | <= 25 ohm | ss | ff, ss, tt | schematic, extracted afe_core | pass |
| dr2_gain_switch | DR-2: gain switch resistance as a share of its R1, worst range | 0.503036 % | <= 1 % | ss | ff, ss, tt | schematic, extracted afe_core | pass |
| body_leak | Off gain switches and their body ties: error from leakage into VG at +-100% FS, G=0 | 0.0101317 % FS | <= 0.02 % FS | ss | ff, ss, tt | schematic, extracted afe_core | pass |
| ota1_a0 | OTA1 open-loop gain, worst over V1 = VCM +-0.25 V | 82.6411 dB | >= 75 dB | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| ota1_ugf | OTA1 unity-gain frequency in the integrator | 26.9936 MHz | >= 20 MHz | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| ota1_power | OTA1 power | 182.553 uW | <= 200 uW | ff | ff, ss, tt | schematic, extracted afe_core | pass |
| ota1_vos | OTA1 input offset, sigma over mismatch (the offset budget's share) | 0.8249956 mV | <= 1.2 (sigma, 20 samples) mV | tt, sigma of 20 samples | tt | schematic, extracted afe_core | pass |
| dr3_amp2_gain | DR-3: amp2 gain after autozero, IBIAS at its corner value | 45.1674 dB | >= 40 dB | ff | ff, ss, tt | schematic | pass |
| dr3_amp2_current | DR-3: amp2 quiescent current over its design share of IBIAS | 0.995811 | >= 0.8 and <= 1.25  | ss | ff, ss, tt | schematic | pass |
| amp2_power | amp2 power | 54.3603 uW | <= 60 uW | ff | ff, ss, tt | schematic | pass |
| amp2_autozero | amp2 autozero settling error at the end of the autozero clocks | 0.1613 mV | <= 1 mV | ss | ff, ss, tt | schematic | pass |
| dr4_vcm | DR-4: VCM's mean deviation over a converting frame | 3.20123 uV | <= 10 uV | ff | ff, ss, tt | schematic, extracted afe_core | pass |
<!-- /results -->

## Run times

The CPU time of the whole CI run, counted by bench, and the run that produced it are given in *Run
times*.

## Repository layout

| Folder | Contents |
|---|---|
| `ip/` | The circuits, one block a file. `afe_core.sp` is the drawn core (the ladder, gain switches, R2, and OTA1 from `ota1.sp`). `afe_switches.sp` holds the test and DAC1 switches and the switch drivers, and `afe.sp` joins the two. `amp2.sp`, `quantizer.sp` and `bias.sp` are the other blocks. `tutsig.sp` is the level above (C1, C2, R3, R4, DAC2, the reset switch and the reference decoupling), and `wires/` holds the estimated routes between blocks. |
| `layout/` | The klayout.db script that draws afe_core, and its renderer. |
| `benches/` | Plain ngspice decks. The converting ones are written by `benches/gen_decks.py`. |
| `rtl/` | The logic and its self-checking Icarus benches. `tutsig_ctrl.sv` holds the frame and is also run beside the transistors by d_cosim. The others are `tutsig_decim.sv`, `tutsig_trim.sv` and `tutsig_top.sv`. |
| `model/` | The real-number model of the modulator and its two Icarus benches (frames, tone). |
| `flow/` | The logic's OpenROAD flow, with its configuration, constraints and script. |
| `tutsig/` | The Python measurement package. It covers full scale, the decimator, the residue correction and the loop constants of a corner, the tester's trim, the benches' post-processing, the model's parameters from block simulations, its runs and the model bench, the spectrum, and the results, plots and run-time tables. |
| `tests/` | Python tests. `tests/cases/` holds inputs that the project writes (with their generators), and `tests/faults/` the planted faults' patches. |
| `signoff/` | The configurations, the copies of the specification's locked limits, and the pending list. |
| `corners/` | The crossings configuration, outside CI. |
| `doc/` | The datasheet (`datasheet.md`) and its plots, the review table of the design reviews (`design_review.rst`), the design notes (`design-notes.md`), the run times (`timing.md`), the crossings (`crossings.md`) and the drawn core's picture. |
