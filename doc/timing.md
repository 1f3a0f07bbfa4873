# Run times

CI runs `signoff run` on `signoff/afe_core.toml` and then `signoff/tutsig.toml`, eight ngspice runs
side by side on an 8-core machine, one thread each. The budget is counted, not timed in seconds,
because the same deck has run 1.9 times slower on one machine than on another. The whole of `.ci/run`
must finish within 90 minutes on 8 cores, and within about 560 CPU-minutes once the model, its
agreement, the logic, the flow and their fault reruns are built.

The CPU time of a run is the time from its deck (run.sp) to the end of its log (run.log). A
frame-equivalent is 13.2 us of the whole modulator's transient (power-up and tail included), the unit
in which the converting benches are counted. `python3 -m tutsig.timing` prints the table below from a
whole run's folders.

## The last whole run

Clean-clone `.ci/run` of commit 88252f4 with an empty HOME, started 2026-12-23 18:16 UTC on an 8-core
machine. It ended at 18:49 (32.5 minutes) with exit 0 and SIGNOFF PASS on both configurations, and
`make test` took 1947 s. The spec group of tutsig.toml took 1677 s and its faults 180 s. The run
counted 230 CPU-minutes for 116.6 frame-equivalents, about 2.0 CPU-minutes a frame against the 3.6
on the machine of the plan's count. The same decks counted 644 CPU-minutes in the run of commit
949389f on the earlier machine, so seconds and CPU-minutes are read here for this machine only.

| Configuration | Bench | Runs | Frame-equivalents | CPU minutes | Longest run, minutes |
|---|---|---|---|---|---|
| tutsig | trim | 3 | 45.2 | 74.3 | 25.8 |
| tutsig | offset | 63 | 36.0 | 59.7 | 1.1 |
| tutsig | ramp | 3 | 30.2 | 50.1 | 18.0 |
| afe_core | dc_gain | 90 | 0.0 | 8.3 | 0.1 |
| tutsig | flow | 1 | 0.0 | 8.3 | 8.3 |
| tutsig | power | 1 | 5.1 | 8.3 | 8.3 |
| tutsig | dac_skew | 3 | 0.0 | 6.4 | 2.3 |
| tutsig | model | 3 | 0.0 | 4.9 | 1.7 |
| tutsig | dc_gain | 90 | 0.0 | 4.7 | 0.1 |
| tutsig | quant | 3 | 0.0 | 3.4 | 1.2 |
| tutsig | switches | 3 | 0.0 | 0.8 | 0.3 |
| afe_core | ota1_loop | 3 | 0.0 | 0.3 | 0.1 |
| tutsig | ota1_vos | 20 | 0.0 | 0.3 | 0.0 |
| tutsig | amp2_loop | 3 | 0.0 | 0.2 | 0.1 |
| tutsig | ota1_loop | 3 | 0.0 | 0.2 | 0.1 |
| tutsig | logic | 1 | 0.0 | 0.0 | 0.0 |
| all | | 293 | 116.6 | 230.0 | |

The run of commit 726bf86 on the same machine earlier that day, with the same circuits, counted 251
CPU-minutes, and its `make test` took 2128 s.

## The schedule

signoff starts the runs in the order of the rows that use them, the locked rows first, and the
locked file lists the longest runs first. The three trim runs (15 frames each) and the three ramp
runs start at once and are the longest, so the trim runs set the length of the whole run (25.8
minutes for the longest). The project's own runs (dac_skew, quant, switches, ota1_vos and the
offset bench's nominal runs) start after the last locked run, and each takes under 3 minutes. The
flow (8.3 minutes, one thread) and the model bench (1.7 minutes a corner) start with the locked rows.

## Changes in this release

- The model, logic and flow benches and the reruns of the model's and the logic's planted faults are
  measured now, not estimated. The three benches took 13.2 CPU-minutes, and the fault check, with
  all three of tutsig.toml's faults, took 180 s. Before they landed they were estimated at 75
  CPU-minutes at the earlier machine's speed.
- The frame count is unchanged at 116.6 frame-equivalents, within the plan's 118.

## On 2 cores

At this machine's speed the same work on 2 cores is at least 230 / 2 = 115 minutes of simulation,
before the Python tests, the layout and the serial parts, so CI would not land there within its 120
minutes with margin. No part of the specification is dropped for it.

## Solver options

`.option klu` made the ramp 8-12% faster but moved residue-corrected frames by up to 0.025% FS
against the 0.005% a solver option must keep, and a trtol of 7 (the simulator's default without
XSPICE devices) moved a 30-clock read by 2.1% FS (design notes), so ngspice's defaults stay.
