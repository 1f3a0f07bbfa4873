# Run times

Measured on this machine (8 cores, ngspice 45, one thread an ngspice run, eight runs side by side)
in the `signoff run signoff/tutsig.toml` of `.ci/run` on a clean clone of commit 3ad8f4a, started
2026-12-21 22:04 UTC (its circuits and benches are those of b6d54a2); times from the run folders' deck
and log files.

| Bench | Frames a run | Runs | Time a run | Time a transistor frame |
|---|---|---|---|---|
| offset (one frame after the power-up reset) | 1 | 60 (20 samples x 3 corners) | 112-121 s | 103-111 s |
| ramp | 11 | 3 | 1023-1117 s | 93-102 s |
| overrange | 5 | 1 | 512 s | 102 s |
| test_switch | 7 | 1 | 780 s | 111 s |

One transistor frame (13.2 us: 128 conversion and 4 reset clocks of the whole modulator, about 430
MOS devices, with the logic in d_cosim) takes about 100-110 s of ngspice time.

`make test` (the whole `.ci/run`: pytest, the logic's Icarus bench, `signoff run` whole, the pending
list), with an empty HOME on a clean clone: 2692 s (44 min 52 s) for 3ad8f4a, and 2784 s (46 min 24 s)
for b6d54a2, started 2026-12-21 22:51 UTC, while a `make` (the main job, 21.5 min) ran beside it in
the work tree. About 290 CPU-minutes in all; on a 2-core machine this would exceed CI's 120 minutes.
