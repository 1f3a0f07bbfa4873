# Run times

CI runs `signoff run` on `signoff/afe_core.toml` and then `signoff/tutsig.toml`, eight ngspice runs
side by side on an 8-core machine, one thread each. The CPU time of a run is the time from its deck
(run.sp) to the end of its log (run.log); `python3 -m tutsig.timing` sums it by bench from a whole
run's folders.

## The frame

One transistor frame is 13.2 us of the whole modulator (128 conversion and 4 reset clocks, with the
logic in d_cosim). The modulator has 326 device instances; afe_core is the extracted netlist with its
fingers merged (73 instances and 505 capacitors).

| Netlist | Where measured | Time a frame |
|---|---|---|
| Before the quantizer rework (424 MOS instances) | offset deck, tt, on an earlier machine, side by side with the one below | 127-132 s (100-110 s in that whole run) |
| Quantizer without its samplers, bias as m=8 units (326 instances) | same | 85-94 s (about 70 s unloaded) |
| The same with the extracted afe_core, fingers merged | power deck at tt alone on this session's machine (2026-12-22): 186 s for the power-up clocks and one frame | about 170 s |
| The same, under CI's own load of eight runs | the clean-clone run of commit a702b06: ramp 235 s a frame, trim 195 s (with its constants deck), offset 160 s a run of 0.57 frame | 195-300 s |

The plan's budget is 40 s a frame at tt with the extracted core in; it is not met (the pending list,
frame_time). The machine of this session ran the same deck about 1.9 times slower than the earlier
one, so the two rows above it are on another scale.

## The whole run

Clean-clone run of commit 947cd1d (2026-12-22, started 19:05 UTC, `.ci/run` with an empty HOME; exit
0, `make test` 4523 s on 8 cores), by signoff's run folders:

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| afe_core | dc_gain | 90 | 18.3 |
| afe_core | ota1_loop | 3 | 0.4 |
| tutsig | trim | 3 | 115.2 |
| tutsig | ramp | 3 | 112.9 |
| tutsig | offset | 63 | 153.1 |
| tutsig | test_switch | 1 | 19.7 |
| tutsig | overrange | 1 | 11.3 |
| tutsig | dac_skew | 3 | 15.9 |
| tutsig | quant | 3 | 8.5 |
| tutsig | dc_gain | 90 | 5.7 |
| tutsig | power | 1 | 3.6 |
| tutsig | switches | 3 | 1.6 |
| tutsig | ota1_vos | 20 | 0.4 |
| tutsig | ota1_loop, amp2_loop | 6 | 0.4 |
| all | | 290 | 467.0 |

The layout, extraction, Python tests and faults add a few minutes. That is 467 CPU-minutes against the
180 that CI must keep to land on a 2-core machine (the run of commit a702b06 before it counted 507).
On this 8-core machine `signoff run` of tutsig.toml took 72 minutes, most of it waiting for the trim
decks, which started after the offset samples (in both whole runs of 2026-12-22 signoff started the
runs in the order of the rows that use them, the locked rows first, whatever the order of the benches).

## Savings in this release

- The offset bench reads its frame at edge 64 with the residue: 50 CPU-minutes instead of 94 for the
  21 runs at tt (design notes).
- dac_skew's windows are 16 clocks: 3.3 minutes a corner instead of 7.6.

## Solver options

`.option klu` made the ramp 8-12% faster but moved residue-corrected frames by up to 0.025% FS
against the 0.005% a solver option must keep, and a trtol of 7 (the simulator's default without
XSPICE devices) moved a 30-clock read by 2.1% FS (design notes), so ngspice's defaults stay.
