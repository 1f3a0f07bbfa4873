# Tutsig datasheet

Tutsig converts the received-power monitor voltage of an optical transceiver into a 12-bit word. It
is an incremental second-order continuous-time sigma-delta converter on SKY130 with 1.8 V devices,
for a supply of 1.62 to 1.98 V and -20 to 85 C. The input resistor is a tapped ladder, so eight gain
ranges cost no extra power, and a test mode lets the tester derive an offset and gain trim for each
range.

![The drawn core: the input ladder, its gain switches, R2 and OTA1](afe_core.png)

## How it converts

You apply the monitor voltage VIN about the chip's zero VCM (0.9 V). Each conversion, a frame, is
128 clocks of the 10 MHz CLK followed by 4 reset clocks, 13.2 us in all, so a result arrives at
75.76 kS/s. In the reset clocks both integrators are cleared and the second integrator's amplifier
autozeroes, so every frame starts from the same state and the first frame after any change is as
good as the next.

Full scale depends on the range G:

| G | Full scale FS | Input span | R1 | LSB of DOUT |
|---|---|---|---|---|
| 0 | 400 mV | 0.5 to 1.3 V | 160 kohm | 195.4 uV |
| 1 | 350 mV | 0.55 to 1.25 V | 140 kohm | 171.0 uV |
| 2 | 300 mV | 0.6 to 1.2 V | 120 kohm | 146.6 uV |
| 3 | 250 mV | 0.65 to 1.15 V | 100 kohm | 122.1 uV |
| 4 | 200 mV | 0.7 to 1.1 V | 80 kohm | 97.7 uV |
| 5 | 150 mV | 0.75 to 1.05 V | 60 kohm | 73.3 uV |
| 6 | 100 mV | 0.8 to 1.0 V | 40 kohm | 48.9 uV |
| 7 | 50 mV | 0.85 to 0.95 V | 20 kohm | 24.4 uV |

FS(G) = 400 (8-G)/8 mV. DOUT reads +2047 at VCM + FS and -2047 at VCM - FS. An input beyond full
scale gives the clamped code with OVR set, and the next frame in range reads normally.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62-1.98 V | analog blocks, quantizer and switch drivers |
| VDDD, VSSD | supply | 1.62-1.98 V | logic |
| VIN | input | 0.5-1.3 V | monitor voltage, from a buffer of at most 20 ohm |
| VCM | input | 0.9 V | the zero, from the chip's reference through about 100 ohm |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC references, from the chip's reference through about 100 ohm |
| IBIAS | input | 10 uA sunk | from the chip's bias block (+-20% over corners) |
| CLK | input | 10 MHz | 1 ns edges |
| RST_N | input | | asserts asynchronously, releases synchronously |
| G[2:0] | input | | gain range, synchronised and taken at a frame boundary |
| TEST | input | | test mode, synchronised and taken at a frame boundary |
| cfg_we, cfg_addr[3:0], cfg_wdata[15:0] | input | | trim register writes, on CLK rising |
| DOUT[11:0] | output | | trimmed result, two's complement, +-FS = +-2047 |
| RES[15:0] | output | | untrimmed full-precision result for the tester, 1/16384 of the DAC level |
| OVR | output | | the frame's input lay beyond full scale |
| VALID | output | | one clock when DOUT, RES and OVR change |
| BS | output | | the raw bitstream, in test mode only |

VCM, VREFP and VREFN must come from the same reference that the monitor front end uses, because the
converter's zero is VCM itself and it has no divider of its own.

## Frame timing

| Clock of the frame | Converter | Logic |
|---|---|---|
| 0 to 127 | converts, one decision a clock (the first is the quantizer's preset) | accumulates the decisions, and applies the previous frame's trim over clocks 0 to 27 |
| 28 | | VALID is high for this clock, with DOUT, RES and OVR of the previous frame |
| 128 | C1 shorted, both DACs parked, amp2 clears C2 and starts its autozero | takes G and TEST for the next frame, and the frame's sums and trim words |
| 129, 130 | autozero | |
| 131 | autozero released, C1 still shorted | |

A frame's result therefore arrives at clock 28 of the frame after it, 3.1 us after its last
decision. The trim words are taken at clock 128, so a write while a frame converts applies to that
frame's result.

G and TEST may change at any time. Each bit passes a two-stage synchroniser, and a new word is taken
only when two successive samples agree, at the next frame boundary. The frame that starts there
converts with it, and its result carries it, so you can tell which range every result belongs to by
counting frames from the change. After RST_N is released the first frame starts five clocks later.

## Test mode and trim

With TEST high, the input switch opens VIN from the ladder and the ladder's top is tied to VCM, so
the converter reads its own zero. BS then carries the raw decisions. The tester derives the trim of
each range in four steps:

1. Convert the zero in test mode and read RES.
2. Convert a tester voltage at VCM + 75% FS, as two voltages 1/2 LSB apart, and average their RES.
3. Compute the offset word from the zero (in 1/16 LSB) and the gain word from the +75% point (in
   2^-14), and write both.
4. Convert VCM - 75% FS the same way and check the trimmed result.

Take every point from RES, not from DOUT, because RES carries the conversion's full precision.
Refer the tester voltages to VCM as the converter sees it. The zero may be the first frame after
power-up or after a change of range, since those frames start from the same state as the next. A
single RES reading, first or not, still carries the decoder's quantization, so two readings of the
same input can differ by a step of the decoder (4 RES) or more.

A pass takes its zero from a single frame, so the decoder's quantization moves the third-point error
from pass to pass. The trim rows give one pass at each corner, not a bound.

You write the trim registers with cfg_we high on a CLK rising edge:

| cfg_addr | Word | Unit | Range |
|---|---|---|---|
| 2G | offset of range G | 1/16 LSB | +-6550 (+-20% FS) |
| 2G + 1 | gain of range G, less 1 | 2^-14 | +-3277 (+-20%) |

Writes beyond a word's range saturate at its limit, and reset clears every word. The trimmed result
is DOUT = (RES_LSB - offset/16) (1 + gain/2^14), rounded half up and clamped, where RES_LSB is RES
in LSB (RES x 10235/2^16).

## Decode

A frame's 128 decisions y_k in {-1, +1} give S1 = sum y_k and S2 = sum y_k (127 - k). RES is
2 (S2 + 19/8 S1) rounded half up, that is floor((8 S2 + 19 S1 + 2)/4). The weight 19/8 is the
loop's a2/(b1 c2) + 1/2 - tau/T at its nominal constants. At the slow and fast corners the loop's
time constants move by about +25% and -22%, which shows as a gain error of up to about 0.9% of
reading before trim, and the trim removes it.

## Results

Every row below is a figure that the sign-off run judged, with its worst value over the corners tt
(1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The
modulator benches simulate the drawn afe_core from its extracted netlist and the other blocks from
their schematics, with wire loads. Rows from the model use parameters that block simulations of the
same netlists measured at the same corner. Noise comes from ngspice's `.noise` for OTA1, with the
resistors' 4kT/R added by hand. The kit's poly resistors do make noise in this ngspice, so the OTA1
figure sums only OTA1's own devices, to avoid counting the resistors twice. ngspice has no periodic
noise analysis, so the SNDR rows are estimates. The SNDR rows are of the modulator's bitstream with
the loop running continuously, as OSR 100 over 50 kHz implies, and not of the frame results, which
reach a lower SNDR.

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

![Transfer error and INL at G=0 and G=7](transfer.png)

![The model's output spectrum at -3 dBFS, G=0, tt](spectrum.png)

![The model's SNDR against input level, and its noise and dynamic range by range](model_sndr.png)

![Analog power by block](power.png)
