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

Clean-clone `.ci/run` of commit 949389f with an empty HOME, started 2026-12-23 09:35 UTC on this
session's 8-core machine: it ended at 11:05 (90.2 minutes) with exit 2, because signoff said FAIL on
one row (dr17_power_up at ss, 0.507 LSB, with the DAC switch cells that a later commit took back).
The spec group of tutsig.toml took 4748 s. The run counted 644 CPU-minutes against the plan's 560:
every bench took about 1.3 times its CPU time of the run before on the same decks (trim 210 against
161.5 minutes, offset 190 against 146), and the model, flow and logic benches added 31 minutes.
The commits after it (the DAC switch cells taken back, documents) were not run as a whole.

| Configuration | Bench | Runs | Frame-equivalents | CPU minutes | Longest run, minutes |
|---|---|---|---|---|---|
| tutsig | trim | 3 | 45.2 | 210.3 | 72.3 |
| tutsig | offset | 63 | 36.0 | 189.7 | 3.5 |
| tutsig | ramp | 3 | 30.2 | 132.2 | 45.9 |
| tutsig | power | 1 | 5.1 | 22.2 | 22.2 |
| afe_core | dc_gain | 90 | 0.0 | 19.8 | 0.3 |
| tutsig | flow | 1 | 0.0 | 19.1 | 19.1 |
| tutsig | dac_skew | 3 | 0.0 | 17.7 | 6.0 |
| tutsig | model | 3 | 0.0 | 12.2 | 4.3 |
| tutsig | dc_gain | 90 | 0.0 | 9.2 | 0.1 |
| tutsig | quant | 3 | 0.0 | 7.6 | 2.6 |
| tutsig | switches | 3 | 0.0 | 2.7 | 1.0 |
| afe_core | ota1_loop | 3 | 0.0 | 0.5 | 0.2 |
| tutsig | ota1_vos | 20 | 0.0 | 0.4 | 0.0 |
| tutsig | ota1_loop | 3 | 0.0 | 0.4 | 0.1 |
| tutsig | amp2_loop | 3 | 0.0 | 0.4 | 0.1 |
| tutsig | logic | 1 | 0.0 | 0.0 | 0.0 |
| all | | 293 | 116.6 | 644.3 | |

The earlier run (commit 36d8280) counted 463 CPU-minutes in 67 minutes.

## The schedule

signoff starts the runs in the order of the rows that use them, the locked rows first, and the
locked file lists the longest runs first. The three trim runs (15 frames each) and the three ramp
runs started at once and were the longest, so the trim runs set the length of the whole run: the
last of them ended 55 minutes after the first run started. The power run carries the four bad-input
frames, so it also starts early. The project's own runs (dac_skew, quant, switches, ota1_vos and the
offset bench's nominal runs) started after the last locked run, 52 to 56 minutes in, and each takes
under 5 minutes; the last ended 57 minutes in.

## Changes in this release

- The trim bench converts 15 frames a corner instead of 13: the tester's G=0 zero is the first frame
  after power-up, and a second test-mode zero at each range and a second normal zero at G=7 show the
  first frames within 1/4 LSB (design review DR-16, DR-17).
- The test_switch bench (7 frames at tt, 19.7 CPU-minutes, the tail of the run before) is gone: the
  trim bench's rows cover the change out of test mode at every corner.
- The overrange bench (4 frames at tt, 11.3 CPU-minutes, started after every locked run) is gone:
  its frames follow the power bench's frame.
- The run before this one (commit 947cd1d, 2026-12-22) counted 467 CPU-minutes, and its `make test`
  took 4523 s with test_switch as the tail.

## The model's work, expected

The model issue adds no transistor frames: the ramp bench compares its own five G=0 frames at each
corner with the model. It adds the model bench at three corners with the block simulations that give
its parameters (OTA1 gain, bandwidth and offset, amp2's gain, the quantizer's tau, the loop's time
constants, the DAC asymmetry, `.noise`), the logic bench and the flow at one corner, and the reruns of
two more planted faults. As an estimate, not a measurement: about 15 CPU-minutes a corner for the
model bench, 10 for the flow, 2 for the logic bench and 20 for the fault reruns, about 75
CPU-minutes, so about 540 in all. The model rows are locked rows listed before the power row, so
their runs start early, beside the trim and ramp runs, and the 55-minute trim runs stay the tail.

## On 2 cores

The same work on a 2-core machine is at least 463 / 2 = 232 minutes, before the model's work, so CI
cannot land there within its 120 minutes. No part of the specification is dropped for it.

## Solver options

`.option klu` made the ramp 8-12% faster but moved residue-corrected frames by up to 0.025% FS
against the 0.005% a solver option must keep, and a trtol of 7 (the simulator's default without
XSPICE devices) moved a 30-clock read by 2.1% FS (design notes), so ngspice's defaults stay.
