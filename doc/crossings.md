# Crossings of the specification's ranges

The signed-off corners are typical, slow (1.62 V, -20 C, resistors and capacitors high) and fast
(1.98 V, 85 C, resistors and capacitors low). The crossings below combine the same ranges the other
way round: slow devices cold at the top of the supply range, fast devices hot at the bottom,
passives against transistors, and typical devices at both ends of the temperature range. They are
defined in `corners/crossings.toml`, which CI does not run. You run the whole configuration with
`make crossings`.

| Crossing | Process | VDD | Temperature | Resistors, capacitors | IBIAS |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -20 C | typical | 8 uA |
| ff_hot_lv | ff | 1.62 V | 85 C | low | 12 uA |
| ss_rclow | ss | 1.62 V | -20 C | low | 8 uA |
| ff_rchigh | ff | 1.98 V | 85 C | high | 12 uA |
| tt_cold | tt | 1.8 V | -20 C | typical | 10 uA |
| tt_hot | tt | 1.8 V | 85 C | typical | 10 uA |

## Results

Each block's shortest bench was run once at each crossing on the extracted afe_core on 2026-12-22,
with `signoff sim corners/crossings.toml BENCH --corner CROSSING` (nominal, no mismatch samples). The
switches, dc_gain, ota1_loop and amp2_loop benches ran on the tree of commit b0b7e5e. The quant and
dac_skew benches ran on the tree of commit 4db2365 (the DAC switch and driver sizes of the release).
The switches bench ran again on the tree of commit c57b7c8 on 2026-12-23, after its tolerance change
(design notes, the leakage figure at ss, 1.98 V, -20 C). Its figures in the table are from that run.
Each figure is held to the same limit as its row in `signoff/tutsig.toml`. The DAC asymmetry bench
was not run at the two typical-process crossings (tt_cold, tt_hot) for lack of time.

The first_frames bench repeats the trim benches' first frames at VCM. These are the frame after
power-up, the frame after a change from G=0 to G=7 and the frame after the change out of test mode,
each compared with the like frame after it in LSB of residue-corrected estimates (limit 0.25). It ran
on the tree of commit c7e25c8 on 2026-12-23, at the two crossings of supply and process. There the
well ties of the gain switches are weakest (slow and cold at 1.98 V) and leakiest (fast and hot at
1.62 V). The other benches above ran before the tie change of that commit, which moved no switch
figure at tt, ss or ff.

| Bench | Row | ss_cold_hv | ff_hot_lv | ss_rclow | ff_rchigh | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| switches | dr1_stest | 17.02 | 14.59 | 18.63 | 13.69 | 16.43 | 15.19 |
| switches | dr2_gain_switch | 0.1294 | 0.2953 | 0.6715 | 0.09954 | 0.1652 | 0.1838 |
| switches | body_leak | 0.00286 | 0.008202 | 0.01491 | 0.002642 | 0.002378 | 0.00444 |
| dc_gain | gain_ratio_g7 | -0.1121 | -0.1604 | -0.2144 | -0.09482 | -0.121 | -0.1209 |
| dc_gain | gain_ratio_g1 | -0.009915 | -0.007324 | -0.06784 | 0.004005 | -0.01793 | -0.003006 |
| ota1_loop | ota1_pm | 74.64 | 68.93 | 65.65 | 80.13 | 79.84 | 73.39 |
| ota1_loop | ota1_a0 | 89.09 | 80.16 | 81.36 | 85.96 | 91.09 | 85.7 |
| ota1_loop | ota1_ugf | 25.79 | 26.04 | 24.16 | 39.46 | 36.14 | 23.02 |
| ota1_loop | ota1_power | 119.9 | 148 | 97.45 | 182.5 | 136 | 136.7 |
| amp2_loop | amp2_pm | 90.2 | 89.75 | 90.49 | 89.56 | 89.33 | 90.36 |
| amp2_loop | dr3_amp2_gain | 46.6 | 44.64 | 46.06 | 45.4 | 46.01 | 45.5 |
| amp2_loop | dr3_amp2_current | 1.012 | 1.007 | 0.998 | 1.024 | 1.004 | 1.011 |
| amp2_loop | amp2_power | 36.05 | 44.02 | 29.21 | 54.37 | 40.7 | 40.9 |
| amp2_loop | amp2_autozero | 0.0775 | 0.0449 | 0.0196 | 0.1311 | 0.0556 | 0.1023 |
| quant | quant_tau | 4.545 | 3.38 | 4.525 | 5.003 | 4.563 | 4.339 |
| quant | quant_resolve | 1 | 1 | 1 | 1 | 1 | 1 |
| quant | quant_powerup | 1 | 1 | 1 | 1 | 1 | 1 |
| quant | quant_preset | 1 | 1 | 1 | 1 | 1 | 1 |
| dac_skew | dr7_dac1_asym | +70.87 (missed) | -48.03 (missed) | -14.59 | +5.52 | not run | not run |
| dac_skew | dr7_dac2_asym | -15.71 | +35.62 (missed) | +19.59 | +9.93 | not run | not run |
| first_frames | dr17_power_up | 0.1064 | 0.0303 | not run | not run | not run | not run |
| first_frames | dr16_range_change | 0.0045 | 0.0542 | not run | not run | not run | not run |
| first_frames | dr4_first_frame | 0.0253 | 0.0323 | not run | not run | not run | not run |

## Misses

The DAC charge asymmetry (DR-7) misses its +-30 ps at two crossings: DAC1 reads +70.9 ps with slow
devices at 1.98 V and -48.0 ps with fast devices at 1.62 V, where DAC2 reads +35.6 ps. The DAC
switches and their drivers were balanced at the three signed-off corners, where the switches'
overdrives move together with the supply. At these crossings they move apart. The miss is listed in
`signoff/pending` (dr7_crossings) after four attempts. The fourth, with switches four times wider,
read at most +20.7 ps at these crossings but failed a first-frame row at ss in the whole run, so it
was taken back (design notes, DAC asymmetry at two crossings of supply and process). Every other row is met at every crossing where
its bench ran.
