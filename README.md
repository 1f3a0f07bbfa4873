# Tutsig

Tutsig is the received-power monitor ADC of an optical-transceiver chip. It converts the photodiode
monitor voltage VIN, about the chip's 0.9 V zero VCM, into a 12-bit two's-complement word over eight
gain ranges (full scale FS(G) = 400 (8-G)/8 mV: +-400 mV at G=0 to +-50 mV at G=7), and has a
production test mode from which the tester derives a per-range offset and gain trim. It is an
incremental second-order continuous-time sigma-delta converter with resistive input on SKY130, 1.8 V
devices only (VDD 1.62-1.98 V, -20 to 85 C): 128 decisions at 10 MHz and 4 reset clocks a frame,
75.8 kS/s.

The two techniques that set it apart: the programmable input resistor R1 = (8-G) R, a front-end gain
that costs no power and leaves the loop's dynamics the same at every G; and the second integrator's
autozeroed class-AB inverter, whose PMOS gate bias is stored from a mirror of IBIAS and whose NMOS gate
is autozeroed on a capacitor, so its current follows IBIAS at every supply with no device stacked on it.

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
 decimator (Python now): RES = (S2 + w S1)/8192, w = 19/8; DOUT[11:0], OVR; tester trim per range
```

## Results

Every row of the specification and of the project's own configuration, as signoff judged it, with its
worst value over the corners (and mismatch samples) and where it came from. The benches of
`signoff/tutsig.toml` simulate the schematic (the SPICE netlists of `ip/`, with junction areas and
estimated wire loads between blocks), afe_core included: its extracted netlist made a frame too slow
for CI (see the pending list). The model is not built. Rows still open stand in `signoff/pending`
with their reasons; `make test` prints that list. Only `SIGNOFF PASS` is signed off, and this run is
not.

afe_core is drawn (`layout/afe_core.py`). Its own configuration, `signoff/afe_core.toml`, checks the
layout (DRC with KLayout's deck and Magic's full rules, LVS with Magic and Netgen, capacitance
extraction) and holds the extracted core's gain ratios to +-1% over 30 mismatch samples and OTA1's
loop (unity-gain frequency and phase margin) at every corner.

![afe_core as drawn](doc/afe_core.png)

<!-- results -->
No whole `signoff run signoff/tutsig.toml` of this release was completed in the session that made it
(the clean-clone run of commit a4ba1b4 was stopped after 20 minutes, doc/timing.md). The figures
below come from the runs named beside them on 2026-12-22, each a `signoff sim` of one bench on the
netlist of the commit named; `make results` replaces this table with signoff's own table after a whole
run. Rows not listed here were last judged in the previous whole run (commit b6d54a2) on circuits that
have changed since.

| Row | Worst value | Limit | Corners | Run | From |
|---|---|---|---|---|---|
| gain_ratio (afe_core.toml) | -0.417% (ff, sample 11) | +-1% every sample, 30 samples | tt, ss, ff | `signoff run signoff/afe_core.toml`, a4ba1b4: SIGNOFF PASS | extracted layout |
| ota1_ugf (afe_core.toml) | 26.8 MHz (ff) | >= 20 MHz | tt, ss, ff | same | extracted layout |
| ota1_pm (afe_core.toml) | 69.6 deg (ff) | >= 60 deg | tt, ss, ff | same | extracted layout |
| fault_layout (afe_core.toml) | caught by ota1_ugf | | tt, ss, ff | same | extracted layout |
| trim_g0 | -0.067% FS (ss) | +-0.2% FS | tt, ss, ff | trim, a4ba1b4 | schematic |
| trim_g7 | +0.197% FS (ss) | +-0.2% FS | tt, ss, ff | same | schematic |
| dr8_bow_g0, dr8_bow_g7 (residue-corrected) | 0.0070% FS (G=0, ss); 0.0019% (G=7, ff) | <= 0.02% FS | tt, ss, ff | same | schematic |
| dr4_vcm_test | 0.74 uV (ss) | <= 10 uV | tt, ss, ff | same | schematic |
| overrange_clamp, overrange_next | 1; 0.113% FS | >= 1; <= 2% FS | tt | overrange, a4ba1b4 | schematic |
| last_bit | 0.042% FS | <= 0.05% FS | tt | overrange, a4ba1b4 | schematic |
| dr4_first_frame | 0.62 LSB (open) | <= 0.25 LSB | tt | test_switch, a4ba1b4 | schematic |
| ota1_vos | 1.332 mV sigma (ss, open) | <= 1.2 mV | tt, ss, ff | ota1_vos, a4ba1b4 | schematic |
| inl_g7 | 0.012% FS (ss) | <= 0.2% FS | ss | ramp, commit 731f92e (before the quantizer and DAC changes) | schematic |
| inl_g0 | 0.021% FS (ss) | <= 0.2% FS | ss | same | schematic |
| dr7_dac1_asym | -10.2 ps (ss) | +-30 ps | tt, ss, ff | dac_skew on the real DAC paths, 7f65051 | schematic, extracted afe_core |
| dr7_dac2_asym | +14.4 ps (ff) | +-30 ps | tt, ss, ff | same | schematic, extracted afe_core |
| quant_tau | 6.8 ns (ss) | <= 10 ns | tt, ss, ff | quant, 7f65051 | schematic |
| quant_power | 36.0 uW | <= 50 uW | tt | same | schematic |
| power | 236 uW | <= 600 uW | tt | power, 4db2365 | schematic |
| dr1_stest, dr2_gain_switch, body_leak | 18.6 ohm; 0.45%; 0.011% FS (ss) | 25 ohm; 1%; 0.02% FS | tt, ss, ff | switches, c19aa71 and later | schematic |
| amp2 rows | 89.8 deg, 45.8 dB, 1.007, 40.8 uW, 0.082 mV (tt) | | tt, ss | amp2_loop, with CLR | schematic |

The crossings are in `doc/crossings.md`.
<!-- /results -->

## Commands

- `make` runs the main job: the five-point conversions at G=0 and G=7 at the typical corner on
  transistors (with the extracted core), printing each input, code and error.
- `make test` is the test command, which `.ci/run` calls: the Python tests, the control logic's own
  Icarus bench, the layout, `signoff run` whole on each configuration in `signoff/` (the drawn core's
  `afe_core.toml`, then `tutsig.toml`), then the pending list. It fails when a test fails or signoff
  says FAIL.

Other targets: `make layout` draws afe_core into `build/gds/afe_core.gds`, `make picture` renders it
into `doc/afe_core.png`, `make decks` rewrites the converting benches from their frame plans
(`tutsig/plans.py`), `make rtl` compiles the logic for d_cosim, `make results` rewrites the table above
from the last whole run, and `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (`corners/crossings.toml`, outside CI; its last results are in
`doc/crossings.md`).

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
  (`signoff/pending`), which `make test` prints; `SIGNOFF FAIL` fails the test command.
- ngspice 45 with XSPICE d_cosim and Icarus Verilog's ivlng library; Icarus Verilog (iverilog, vvp).
- The SKY130 kit (sky130A) under `PDK_ROOT`; KLayout's Python module (`$PYTHON_EXE`), Magic and
  Netgen for the drawn core's checks.
- Python 3.11 with pytest (installed by `.ci/run`), GNU make.

## Run times

The CPU time of the whole CI run, counted by bench, and the run that made it are in `doc/timing.md`.

## Layout of the repository

- `ip/`: one block a file. `afe_core.sp` is the drawn core (ladder, gain switches, R2, and OTA1 from
  `ota1.sp`); `afe_switches.sp` holds the test and DAC1 switches and the switch drivers; `afe.sp` joins
  the two; `amp2.sp`, `quantizer.sp`, `bias.sp`. `tutsig.sp` is the level above (C1, C2, R3, R4, DAC2,
  reset switch, reference decoupling) and `wires/` the estimated routes between blocks.
- `layout/`: the klayout.db script that draws afe_core, and its renderer.
- `benches/`: plain ngspice decks; the converting ones are written by `benches/gen_decks.py`.
- `rtl/`: `tutsig_ctrl.sv` and its self-checking Icarus bench.
- `tutsig/`: the Python measurement package (full scale, the decimator, the residue correction and the
  loop constants of a corner, the tester's trim, the benches' post-processing, the results and
  run-time tables).
- `tests/`: Python tests; `tests/cases/` holds inputs the project writes (with their generators),
  `tests/faults/` the planted faults' patches.
- `signoff/`: the configurations, the copies of the specification's locked limits, the pending list.
- `corners/`: the crossings configuration, outside CI.
- `doc/`: the review table of the design reviews (`design_review.rst`), design notes
  (`design-notes.md`), run times (`timing.md`), the crossings (`crossings.md`) and the drawn core's
  picture.
