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
 DAC2 --R4=10R-+    (autozeroes X against V1 in reset)                           |
 V2 --- quantizer: autozeroed inverter gain stage -> StrongARM -> SR latch -> flip-flop on a
        delayed clock -> Q, and the DAC drivers D1N/D1P, D2N/D2P (parked, preset)
 bias: IBIAS (10 uA sunk by the chip) -> OTA1, amp2, quantizer
 tutsig_ctrl (SystemVerilog, in ngspice by d_cosim): 132-clock frame, RSTI, PRESET, AZ, PARK,
        one-hot GSEL[7:0], TSEL, VALID with the frame's G and TEST, BS in test mode
 decimator (Python now): RES = (S2 + w S1)/8192, w = 19/8; DOUT[11:0], OVR; tester trim per range
```

## Results

Every row of the specification and of the project's own configuration, as signoff judged it. Only
`SIGNOFF PASS` is signed off; this table is of an open run (see the pending list below).

<!-- results -->
No whole run has been recorded yet.
<!-- /results -->

## Commands

- `make` — the main job: the five-point conversions at G=0 and G=7 at the typical corner on
  transistors, printing each input, code and error.
- `make test` — the test command, which `.ci/run` calls: the Python tests, the control logic's own
  Icarus bench, `signoff run signoff/tutsig.toml` whole, then the pending list. It fails when a test
  fails or signoff says FAIL.

Other targets: `make decks` rewrites the converting benches from their frame plans
(`tutsig/plans.py`), `make rtl` compiles the logic for d_cosim, `make results` rewrites the table
above from the last whole run.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
  (`signoff/pending`), which `make test` prints; `SIGNOFF FAIL` fails the test command.
- ngspice 45 with XSPICE d_cosim and Icarus Verilog's ivlng library; Icarus Verilog (iverilog, vvp).
- The SKY130 kit (sky130A) under `PDK_ROOT`.
- Python 3.11 with pytest (installed by `.ci/run`), GNU make.

## Layout of the repository

- `ip/` — one block a file: `afe_core.sp` (ladder, switches, R2 and DAC1, with `ota1.sp`), `amp2.sp`,
  `quantizer.sp`, `bias.sp`; `tutsig.sp` is the level above (C1, C2, R3, R4, DAC2, reset switch,
  reference decoupling) and `wires/` its estimated wire loads.
- `benches/` — plain ngspice decks; the converting ones are written by `benches/gen_decks.py`.
- `rtl/` — `tutsig_ctrl.sv` and its self-checking Icarus bench.
- `tutsig/` — the Python measurement package: full scale, the decimator, the tester's trim, the
  benches' post-processing and the results table.
- `tests/` — Python tests; `tests/cases/` holds inputs the project writes (with their generators).
- `signoff/` — the configuration, the copy of the specification's locked limits, the pending list.
- `docs/` — design notes, the review table, timings.
