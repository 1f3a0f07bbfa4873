# Run times

CI runs `signoff run` on `signoff/afe_core.toml` and then `signoff/tutsig.toml`, eight ngspice runs
side by side on this 8-core machine, one thread each. The CPU time of a run is the time from its
deck (run.sp) to the end of its log (run.log); `python3 -m tutsig.timing` sums it by bench from a
whole run's folders.

## The frame

One transistor frame is 13.2 us of the whole modulator (128 conversion and 4 reset clocks, with the
logic in d_cosim).

| Netlist | Where measured | Time a frame |
|---|---|---|
| Before this work (424 MOS instances) | offset deck, tt, side by side with the one below on a loaded machine | 127-132 s (100-110 s in the previous whole run) |
| Quantizer without its samplers, bias as m=8 units (326 instances) | same | 85-94 s (about 70 s unloaded, estimated from the ratio) |
| Same, with the DAC switches and drivers of the release, under CI's own load of eight runs | the offset bench of a clean-clone run of commit a4ba1b4, 39 of its 60 runs (one frame after the power-up reset each, 1.08 frames) | 109-182 s a run, 138 s mean: about 128 s a frame |
| Same, with the extracted afe_core in the modulator (169 MOS fingers, 505 capacitors) | the same bench of a clean-clone run of commit 1ccc18e, under the same load | 219-293 s a run |

The plan's budget is 40 s a frame at tt with the extracted core in; it is not met.

## The whole run

The clean-clone run of commit a4ba1b4 (started 2026-12-22 06:08 UTC) was stopped after 20 minutes,
with the offset bench two thirds done, to leave time in the session; no whole run of the release was
completed here. The table is therefore an estimate from that run's offset figure (128 s a frame under
CI's load) and from single-bench runs, not a count.

| Configuration | Bench | Runs | Frames a run | Estimated CPU minutes |
|---|---|---|---|---|
| afe_core | drc, lvs, pex, dc_gain (90 runs), ota1_loop (3), the layout fault | | | 12 (a whole run of this configuration took 1 min 45 s on 8 cores) |
| tutsig | offset | 60 | 1.08 | 138 |
| tutsig | ramp | 3 | 10 | 64 |
| tutsig | trim (with the corner's constants deck) | 3 | 13 | 86 |
| tutsig | overrange | 1 | 4 | 9 |
| tutsig | test_switch | 1 | 7 | 15 |
| tutsig | power | 1 | 1 | 2 |
| tutsig | dac_skew | 3 | | 24 (7-8.5 min a run) |
| tutsig | dc_gain (90), ota1_vos (60), ota1_loop, amp2_loop, switches, quant | | | 12 |
| tutsig | fault_circuit_a (switches at three corners) | 3 | | 1 |
| all | | | | about 365 |

About 365 CPU-minutes, against the 180 that CI must keep to land on a 2-core machine; on this 8-core
machine the whole `.ci/run` takes about 50-60 minutes. Frames are 146 of the 365 minutes' worth
(311 minutes), so the frame time is what must come down: the blocks outside the quantizer (the
static gain-select buffers and body ties of afe_core and afe_switches) now carry most of the device
evaluations.

## Solver options

`.option klu` made the ramp 8-12% faster but moved residue-corrected frames by up to 0.025% FS
against the 0.005% a solver option must keep (design notes), so ngspice's defaults stay.
