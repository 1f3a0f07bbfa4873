# Run times

CI runs `signoff run` on `signoff/afe_core.toml` and then `signoff/tutsig.toml`, eight ngspice runs
side by side on an 8-core machine, one thread each. The budget is counted, not timed in seconds,
because the same deck has run 1.9 times slower on one machine than on another. The whole of `.ci/run`
must finish within 90 minutes on 8 cores, and within about 560 CPU-minutes once the model, its
agreement, the logic, the flow and their fault reruns are built. The 560 were counted at 3.6
CPU-minutes a frame, on the machine of the plan's count.

The CPU time of a run is the time from its deck (run.sp) to the end of its log (run.log). A
frame-equivalent is 13.2 us of the whole modulator's transient (power-up and tail included), the unit
in which the converting benches are counted. `python3 -m tutsig.timing` prints the table below from a
whole run's folders.

## The last whole run

Clean-clone `.ci/run` of commit 016fffe with an empty HOME, started 2026-12-24 05:00 UTC on an 8-core
machine. It ended at 06:42 (101.7 minutes) with exit 0 and SIGNOFF PASS on both configurations, and
`make test` took 6100 s. The spec group of tutsig.toml took 5408 s and its faults 465 s. The run
counted 734 CPU-minutes for 119.8 frame-equivalents, about 5.2 CPU-minutes a frame on the trim and
ramp benches against 1.65 in the release run of commit 88252f4 (230 CPU-minutes, 32.5 minutes) on the
last session's machine. This machine is therefore about 3.2 times slower than that one, slower than
the 2.8 times of the plan's worst case.

| Configuration | Bench | Runs | Frame-equivalents | CPU minutes | Longest run, minutes |
|---|---|---|---|---|---|
| tutsig | offset | 63 | 36.0 | 195.6 | 4.2 |
| tutsig | ramp | 3 | 30.2 | 151.9 | 53.1 |
| tutsig | trim_g7 | 3 | 27.2 | 142.1 | 49.2 |
| tutsig | trim_g0 | 3 | 21.2 | 114.8 | 39.8 |
| tutsig | dac_skew | 3 | 0.0 | 26.0 | 9.1 |
| afe_core | dc_gain | 90 | 0.0 | 24.4 | 0.4 |
| tutsig | power | 1 | 5.1 | 23.3 | 23.3 |
| tutsig | flow | 1 | 0.0 | 17.3 | 17.3 |
| tutsig | quant | 3 | 0.0 | 12.9 | 4.4 |
| tutsig | model | 3 | 0.0 | 11.9 | 4.1 |
| tutsig | dc_gain | 90 | 0.0 | 9.2 | 0.2 |
| tutsig | switches | 3 | 0.0 | 3.0 | 1.1 |
| tutsig | ota1_vos | 20 | 0.0 | 0.7 | 0.0 |
| afe_core | ota1_loop | 3 | 0.0 | 0.5 | 0.2 |
| tutsig | amp2_loop | 3 | 0.0 | 0.4 | 0.2 |
| tutsig | ota1_loop | 3 | 0.0 | 0.3 | 0.1 |
| tutsig | logic | 1 | 0.0 | 0.0 | 0.0 |
| all | | 296 | 119.8 | 734.3 | |

## The schedule

signoff starts the runs in the order of the rows that use them, the locked rows first, and the
locked file lists the longest runs first. The three trim_g0 runs (7.1 frame-equivalents each), the
three trim_g7 runs (9.1) and two of the ramp runs (10.1) take the eight cores at once. The third ramp
run (ff) starts when the first trim_g0 run ends, 37 minutes in, and ends the spec group at 90
minutes. The flow, the power bench, the offset bench's 63 short runs, the model and the project's
own runs take each core as it comes free. All eight cores stay busy until 86 minutes, so the spec
group's length is set by its CPU-minutes (734 / 8 = 92), not by the order of its runs.

`python3 -m tutsig.timing build/signoff SCALE` also replays each configuration's spec runs on 8 cores
in their recorded order, each run SCALE times as long. At SCALE 1 it gives 90.1 minutes for
tutsig.toml, the spec group's recorded 5408 s. This machine is already slower than the plan's 2.8
times, so the record is not scaled further here.

## Changes in this release

- The trim bench is split into trim_g0 (7 frames, from power-up) and trim_g7 (9 frames). trim_g7
  opens with the last frame of the G=0 procedure, so that its G=7 zero still follows a change of
  range. The two benches hold 48.4 frame-equivalents against the single bench's 45.2, and their two
  constants runs a corner replace one. The whole run holds 119.8 frame-equivalents against the release
  run's 116.6 (2.7% more).
- The release commit was not run on this machine. Scaled by the frame cost of the two runs (3.2
  times), the release's 230 CPU-minutes are about 725 here, against this run's 734. The change is
  within the ratio's own uncertainty and well inside the plan's quarter.
- The longest run is the ramp at ff, 53.1 minutes here, a bench that this release leaves as it was.
  The longest trim run is trim_g7 at ff, 49.2 minutes here, about 16 minutes at the release
  machine's speed against the single trim bench's 25.8 there.
- The whole of `.ci/run` took 101.7 minutes here, over the 90 minutes that the plan sets on 8 cores
  and within CI's 120. The release run would take about as long on this machine, because its work is
  the same to within 3% and the cores are busy throughout. The plan's savings that buy no accuracy
  (for example the offset bench's read edge) are not taken yet.

## On 2 cores

At this machine's speed the same work on 2 cores is at least 734 / 2 = 367 minutes of simulation,
and at the release machine's speed about 115 minutes, so CI would not land on 2 cores. No part of the
specification is dropped for it.

## Solver options

`.option klu` made the ramp 8-12% faster but moved residue-corrected frames by up to 0.025% FS
against the 0.005% a solver option must keep, and a trtol of 7 (the simulator's default without
XSPICE devices) moved a 30-clock read by 2.1% FS (design notes), so ngspice's defaults stay.
