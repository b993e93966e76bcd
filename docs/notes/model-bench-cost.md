# model bench: the block runs' cost, one tuning run a band

**Seen.** CI runs benches/model/model.sh nine times (the benches `model` and `lane` and the
fault ring_band_bit, each at tt, ss and ff), side by side with the other benches; the last
whole CI run on a loaded machine took it past its 20-minute bound. The script's header gave tt
1107 CPU s and 301 s of wall for the block runs at a load near 3, of which the 40 tuning runs
(8 bands x 5 fine voltages, one 3.5 ns transient and one operating point each) took about 70 %.

**Cause.** Each tuning point paid a whole run: an operating point of the ring with its lane
loads (about 1050 Newton iterations, held by ring_en, dynamic gmin stepping) and 1.5 ns of
start-up before its 2 ns window. And CPU seconds grow with the machine's load: a 3.5 ns tuning
run takes about 19 CPU s at a load near 3 and 33 to 53 CPU s at a load of 11 to 23 (the runs
below), so four jobs in each of nine scripts cost CPU as well as wall.

**Fix.** One tuning run a band: vfine's source (behind R1, the loop filter's rsil, as before)
steps through 0.7, 0.95, vdd, 1.45 and 1.7 V with 50 ps ramps; the first plateau's window is the
old one (1.5 to 3.5 ns after the release at 20 ps), each later window starts 0.5 ns after its
step and is 2 ns long (13.5 ns a band). The frequency is the same measurement as before
(harx-meas freq, rising crossings of I, first to last over their count) over a window of the
same length, so each point keeps its resolution; each window is checked settled (vfine's mean
within 1 mV of its level, its peak-to-peak below 20 mV, f over the window's two halves within
0.1 %). 8 operating points instead of 40, 108 ns of transient instead of 140. NJOBS 2 instead
of 4 (below).

## Settling (tt, band 3, a hand run of the stepping deck with 3.5 ns plateaus)

The schematic deck that the script writes, run by hand at tt (signoff's header and cells of a
model bench run at tt), plateaus of 3.5 ns, every cycle's frequency from I's rising crossings:

| step | vfine 100 / 200 / 300 ps after the ramp | one cycle ending 0.2 / 0.4 / 0.6 ns after the ramp (GHz) | window from 0.5 ns, 2 ns (GHz) |
|---|---|---|---|
| 0.7 to 0.95 V at 3.5 ns | 0.9474 / 0.9490 / 0.9509 V | 4.1933 / 4.3520 / 4.3691 | 4.369108 |
| 0.95 to 1.2 V at 7.0 ns | 1.2003 / 1.1986 / 1.1989 V | 4.6367 / 4.6876 / 4.6891 | 4.688837 |
| 1.2 to 1.45 V at 10.5 ns | 1.4493 / 1.4493 / 1.4488 V | 4.8583 / 5.0694 / 5.0770 | 5.077605 |
| 1.45 to 1.7 V at 14.0 ns | 1.6988 / 1.6983 / 1.7008 V | 5.4022 / 5.5030 / 5.5090 | 5.508672 |

vfine settles within the ring's own ripple on it (about 4.3 mV peak-to-peak, its mean within
10 uV of the source) in 100 to 200 ps; the ring's cycle is within 0.1 % of its plateau from the
second cycle after the ramp (0.4 to 0.6 ns). A 0.3 ns settle let one cycle 0.03 % low (1.4 MHz
at 4.69 GHz) into the 1.2 V window, so the windows start 0.5 ns after the step.

Resolution: in a 12 ns run of band 3 at 1.2 V (hand run, tt), harx-meas freq's figure over
windows slid along 4 to 12 ns scatters by 0.047 MHz rms (10 ppm) over 2 ns windows, 0.059 MHz
over 1.5 ns and 0.085 MHz over 1 ns (a least-squares line through the crossings, blockmeas
freqfit: 0.043, 0.051, 0.067 MHz). So the windows stay at 2 ns.

The ring drifts after its release: in that 12 ns run (one fine voltage, no step) harx-meas
freq gives 4.690457 GHz over 1.5 to 3.5 ns (the committed bench's figure for that point, to the
last digit), 4.689324 over 4 to 6 ns, 4.688945 over 6 to 8, 4.688722 over 8 to 10 and 4.688586
GHz over 10 to 12 ns: -399 ppm, 60 % of it within the first 5 ns (self-heating, presumably: the
held ring's currents differ from the running ring's, and the kit's HBTs settle with about 5 ns;
not run with self-heating off). In the stepping run the later plateaus are measured later
after the release, so they read lower than one run a point by that drift (the tables below);
within a window f falls by up to 200 ppm from its first half to its second on the first
plateau, by up to 130 ppm on the others (the tt run below; 265 ppm at ss).

## Cost at tt

Block runs of benches/model/model.sh at tt (block_cpu_s: every run's user + system CPU;
block_wall_s: the script's start to its last block figure), ngspice-45, the committed
circuits: the new script by `signoff sim signoff/harx.toml model --corner tt`, the committed
one-run-a-point script in a run at tt made at the same time with the same header and cells. The machine (8 cores) carried a load of 15 to 23 from other runs throughout:

| run | runs | jobs | tuning CPU | pushing CPU (5 runs) | other | block CPU | block wall |
|---|---|---|---|---|---|---|---|
| one run a point (the committed script, 3 copies of it at tt / ss / ff side by side) | 51 | 4 | 2096 s (40 x 52.4 s) | 525 s | 74 s | 2695 s | 2869 s |
| one run a band | 20 | 4 | 1242 s (8 x 155 s) | 433 s | 124 s | 1799 s | 777 s |
| one run a band (the same script, rerun) | 20 | 2 | 1182 s (8 x 148 s) | 438 s | 113 s | 1732 s | 942 s |
| one run a band (cf28c52, a third run; the load fell from 19 to 5 during it) | 20 | 2 | 1376 s (8 x 172 s) | 446 s | 119 s | 1941 s | 1034 s |

Tuning -41 to -44 %, the block runs -33 to -36 % of CPU at the same load (the "other" grows by
the new pd run, 42 to 44 s, and cp_dc's 15 more operating points, 4 to 9 s). The figures of the three
runs a band are identical to the last digit (the job count changes nothing but the order). The
third run's CPU, higher at a lower load, shows how far CPU seconds on this machine are from a
fixed cost: compare runs made in the same stretch of load, as the first three rows were
(overlapping in time, 02:26 to 03:21 by the machine's clock).
The wall of the committed script's run is not comparable: two more copies of it (ss, ff) ran
beside it. At a load near 3 the committed script's header gave 1107 CPU s and 301 s of wall;
the new script was not run at a light load (none was to be had).

Where the CPU goes now: the 8 tuning runs 68 %, the 4 pushing runs and the run at the pick
25 % (8 ns each: f over 6.5 ns by a least-squares fit, whose resolution, 1.0 / 1.65 MHz/V, is
what push_res_* print; they were not touched).

## Job count

signoff runs the benches side by side, one process a bench and corner: in CI nine copies of
this script (model, lane, ring_band_bit at three corners) start together with the other
benches. Their wall together is at least their total CPU over the 8 cores whatever the job
count, and the CPU of a run grows with the load (the same 3.5 ns tuning run: about 19 CPU s at
a load near 3, the committed header; 33 to 53 CPU s at 11 to 23, the runs above). At 4 jobs the
nine copies alone are 36 ngspice processes on 8 cores; at 2, 18.

Measured and replayed: the run lengths of each run above, replayed in the script's own order
(the 8 band runs first, the band pick, then the pick's run, pushing and noise at the front),
give a CPU-bound wall of 1799 / 913 / 621 / 490 s at 1 / 2 / 3 / 4 jobs (tt, the 4-job run),
908 / 648 / 510 s at 2 / 3 / 4 (ss). On the loaded machine the 4-job run's wall (777 s) was
1.6 times its replay, the 2-job runs' (942 s at tt, 971 s at ss) 1.03 and 1.07 times theirs:
at a load near 20 two more runs get little more of the machine, while they add to the crowd's
CPU.

Chosen: NJOBS=2. It halves the script's share of CI's crowd (the nine copies at 18 processes),
and a run on a machine with cores to spare still takes about half its CPU of wall. It does not
bring the bench to 10 minutes on a busy machine (942 s at tt, 971 s at ss here; 4 jobs gave
777 s): see Open.

## Figures at tt, before and after

Before: the committed script's run at tt (51 runs, 4 jobs); after: the 4-job run above (the
2-job run printed the same figures). Every figure that the block runs print, and the model's:

tune_b<band>_v<vfine>_ghz, one run a point (before) / one run a band (after), after - before in ppm:

| band | 0.7 V | 0.95 V | 1.2 V | 1.45 V | 1.7 V |
|---|---|---|---|---|---|
| 0 | 3.304813 / 3.304813 (+0) | 3.414267 / 3.414148 (-35) | 3.670215 / 3.670039 (-48) | 3.985418 / 3.985333 (-21) | 4.339671 / 4.339713 (+10) |
| 1 | 3.565382 / 3.565382 (+0) | 3.683037 / 3.682701 (-91) | 3.957487 / 3.957017 (-119) | 4.294283 / 4.293840 (-103) | 4.671104 / 4.670827 (-59) |
| 2 | 3.890912 / 3.890912 (+0) | 4.019398 / 4.018704 (-173) | 4.317965 / 4.316891 (-249) | 4.682737 / 4.681509 (-262) | 5.089516 / 5.088411 (-217) |
| 3 | 4.231641 / 4.231641 (+0) | 4.370107 / 4.369108 (-229) | 4.690457 / 4.688943 (-323) | 5.079454 / 5.077671 (-351) | 5.510520 / 5.508866 (-300) |
| 4 | 4.716676 / 4.716676 (+0) | 4.871808 / 4.870385 (-292) | 5.228468 / 5.226044 (-464) | 5.659325 / 5.655909 (-604) | 6.134928 / 6.130733 (-684) |
| 5 | 5.169853 / 5.169853 (+0) | 5.337352 / 5.335647 (-319) | 5.719416 / 5.716154 (-570) | 6.176122 / 6.171730 (-711) | 6.675406 / 6.670107 (-794) |
| 6 | 5.743399 / 5.743399 (+0) | 5.927180 / 5.924670 (-423) | 6.342641 / 6.338069 (-721) | 6.833509 / 6.827259 (-915) | 7.364323 / 7.356799 (-1022) |
| 7 | 6.295963 / 6.295963 (+0) | 6.492264 / 6.489143 (-481) | 6.930391 / 6.924939 (-787) | 7.440238 / 7.433047 (-967) | 7.983061 / 7.974407 (-1084) |

| figure | before | after | after - before |
|---|---|---|---|
| tune_swing_min_mv | 301.81 | 301.23 | -0.58 (-0.192 %) |
| tune_swing_max_mv | 333.49 | 333.49 | 0 |
| tune_band | 4 | 4 | 0 |
| tune_vfine_v | 1.03986 | 1.04111 | +0.001253 (+0.120 %) |
| tune_band_reaches_5ghz | 1 | 1 | 0 |
| push_f_ghz | 4.98764 | 4.9894 | +0.001756 (+0.035 %) |
| push_dfdvcc_mhz_per_v | 10.3826 | 10.3927 | +0.0101 (+0.097 %) |
| push_dfdvdd_mhz_per_v | -952.42 | -953.861 | -1.4407 (+0.151 %) |
| push_res_vcc_mhz_per_v | 0.9876 | 0.9914 | +0.0038 (+0.385 %) |
| push_res_vdd_mhz_per_v | 1.646 | 1.6523 | +0.0063 (+0.383 %) |
| icp_up_ua | 197.837 | 197.837 | 0 |
| icp_dn_ua | 197.853 | 197.853 | 0 |
| itrim_up_ua | 12.465 | 12.465 | 0 |
| itrim_dn_ua | 12.6288 | 12.6288 | 0 |
| trim_dv_up_mv | 3.6995 | 3.6995 | 0 |
| trim_dv_dn_mv | 3.169 | 3.169 | 0 |
| cp_latency_ps | 192.84 | 192.84 | 0 |
| cp_latency_dn_ps | 209.46 | 209.46 | 0 |
| cp_i_none_ua | 0.938 | 0.938 | 0 |
| r1_ohm | 202.785 | 202.785 | 0 |
| c1_pf | 24.9873 | 24.9873 | 0 |
| c2_pf | 0.1606 | 0.1606 | 0 |
| pulse_v_low_mv | -230.062 | -230.062 | 0 |
| pulse_peak_mv | 514.381 | 514.381 | 0 |
| pulse_peak_ns | 3.4825 | 3.4825 | 0 |
| pulse_tail_mv | 0.0384 | 0.0384 | 0 |
| pulse_sum_ripple_pct | 12.98 | 12.98 | 0 |
| pulse_sum_to_dc | 0.909 | 0.909 | 0 |
| ctle_ac_boost_db | 8.3414 | 8.3414 | 0 |
| ctle_peak_ghz | 5.8174 | 5.8174 | 0 |
| ctle2_boost_db | 7.6314 | 7.6314 | 0 |
| ctle2_peak_ghz | 3.5783 | 3.5783 | 0 |
| stage_delay_ps | 25.0619 | 25.0531 | -0.0088 (-0.035 %) |
| stage_jitter_fs | 75.891 | 75.906 | +0.015 (+0.020 %) |
| stage_noise_uv | 413.774 | 413.932 | +0.158 (+0.038 %) |
| stage_noise_with_inputs_uv | 1348.94 | 1348.97 | +0.027 (+0.002 %) |
| stage_slope_v_per_ns | 5.4522 | 5.4532 | +0.001 (+0.018 %) |
| ctle_boost_db | 8.34141 | 8.34141 | 0 |
| lock_us | 28.3552 | 34.0256 | +5.6704 (+19.998 %) |
| trim_error_ppm | 983.653 | 348.988 | -634.665 (-64.521 %) |
| handover_band | 4 | 4 | 0 |
| handover_vctl_v | 1.05215 | 1.05268 | +0.00053 (+0.050 %) |
| jtol_uipp | 16 | 16 | 0 |
| ring_low_ghz | 3.30481 | 3.30481 | 0 |
| ring_high_ghz | 7.98306 | 7.97441 | -0.00865 (-0.108 %) |
| pushing_mhz_per_v | 10.3826 | 10.3927 | +0.0101 (+0.097 %) |
| pushing_band | 4 | 4 | 0 |
| locked_band | 4 | 4 | 0 |
| model_eye_width_ui | 0.904057 | 0.904057 | 0 |
| model_eye_height_mv | 383.275 | 383.275 | 0 |
| model_clock_wander_uipp | 0.164312 | 0.161144 | -0.003168 (-1.928 %) |
| model_clock_wander_median_uipp | 0.164487 | 0.160373 | -0.004114 (-2.501 %) |
| model_clock_wander_max_uipp | 0.183251 | 0.170053 | -0.013198 (-7.202 %) |

Only the ring's figures move; the charge pump's, the loop filter's, the pulse's and the CTLE's
are the same runs and come out to the last digit. The first plateau (0.7 V) is the old window
of the old deck and gives the old figure exactly. Every later plateau but one reads lower (band
0 at 1.7 V: +10 ppm), by up to 1084 ppm, more at the higher bands and the later plateaus: the ring's drift after its release
(the 12 ns run above: -399 ppm at band 3, 1.2 V, by 10 to 12 ns with no step at all), which the
one-run-a-point figures, all taken 1.5 to 3.5 ns after the release, leave out. At band 3,
1.2 V the stepping run's plateau (6.3 to 8.3 ns after the release) gives 4.688943 GHz and the
12 ns run without steps 4.688945 GHz over 6 to 8 ns: there the steps add nothing (2 ppm) to
the time since the release. At band 7, 1.7 V (the largest change, -1084 ppm) a 13.5 ns run of the same deck without steps (vfine at 1.7 V from
the operating point, hand run at tt) gives 7.982934 GHz over 1.5 to 3.5 ns, 7.979642 over 4 to
6, 7.977529 over 6.5 to 8.5, 7.976284 over 9 to 11 and 7.975498 GHz over 11.5 to 13.5 ns; the
stepping run's plateau over the same 11.5 to 13.5 ns gives 7.974407 GHz, 137 ppm below it: the
earlier plateaus' history (the ring ran slower before, with other currents) adds about an
eighth of the change, the drift after the release the rest (-931 ppm against the run's own
1.5 to 3.5 ns figure).

The model reads the new table differently: trim_error_ppm 983.7 -> 349.0 ppm (its row's limit is
1000 ppm) and lock_us 28.36 -> 34.03 us, ring_high_ghz 7.98306 -> 7.97441; the training's worst
start band moves (before: start band 5, 984 ppm; after: start band 7, 349 ppm). These are the
model on a tuning table whose later points sit nearer the ring's settled frequency; neither
table is the settled ring (after 10 ns the drift is still going on). The pushing figures move by
0.1 to 0.15 % (within their printed resolution of 1.0 and 1.65 MHz/V) because the pick's fine
voltage moves by 1.25 mV with the curve; stage_* follow the pick's run.

## ss

One run each at ss (load 15 to 23): the committed script (51 runs, 4 jobs, two more copies of
it beside it) 3457 CPU s (tuning 2684 s, pushing
690 s) and 3162 s of wall; one run a band (`signoff sim signoff/harx.toml model --corner ss`, 20 runs, 2 jobs) 1800 CPU s (tuning 1226 s, pushing
438 s) and 971 s of wall. Every plateau checked settled (f over a window's halves within 265 ppm,
band 7 at 0.7 V the most; vfine's peak-to-peak at most 4.2 mV). Figures, before / after (the
charge pump's, the filter's, the pulse's and the CTLE's are again the same to the last digit
and are left out):

tune_b<band>_v<vfine>_ghz, one run a point (before) / one run a band (after), after - before in ppm:

| band | 0.7 V | 0.95 V | 1.14 V | 1.45 V | 1.7 V |
|---|---|---|---|---|---|
| 0 | 2.540254 / 2.540254 (+0) | 2.636861 / 2.636584 (-105) | 2.772854 / 2.772553 (-109) | 3.047682 / 3.047537 (-48) | 3.299043 / 3.299140 (+29) |
| 1 | 2.735406 / 2.735406 (+0) | 2.838740 / 2.838214 (-185) | 2.983790 / 2.983158 (-212) | 3.276023 / 3.275551 (-144) | 3.542236 / 3.541887 (-99) |
| 2 | 2.976375 / 2.976375 (+0) | 3.088361 / 3.087659 (-227) | 3.245274 / 3.244136 (-351) | 3.560093 / 3.558865 (-345) | 3.845813 / 3.844679 (-295) |
| 3 | 3.229609 / 3.229609 (+0) | 3.349455 / 3.348358 (-328) | 3.516851 / 3.515166 (-479) | 3.850674 / 3.848872 (-468) | 4.151874 / 4.150134 (-419) |
| 4 | 3.584615 / 3.584615 (+0) | 3.717573 / 3.716369 (-324) | 3.902510 / 3.900335 (-557) | 4.270046 / 4.267001 (-713) | 4.600347 / 4.596731 (-786) |
| 5 | 3.920471 / 3.920471 (+0) | 4.062771 / 4.061025 (-430) | 4.259401 / 4.256490 (-683) | 4.646615 / 4.642712 (-840) | 4.991434 / 4.986702 (-948) |
| 6 | 4.344468 / 4.344468 (+0) | 4.498782 / 4.496624 (-480) | 4.710955 / 4.706892 (-862) | 5.124515 / 5.118927 (-1090) | 5.488957 / 5.482281 (-1216) |
| 7 | 4.759148 / 4.759148 (+0) | 4.922189 / 4.919224 (-602) | 5.143944 / 5.139134 (-935) | 5.571173 / 5.564387 (-1218) | 5.941848 / 5.933971 (-1326) |

| figure | before | after | after - before |
|---|---|---|---|
| tune_swing_min_mv | 292.01 | 291.48 | -0.53 (-0.182 %) |
| tune_swing_max_mv | 314.68 | 314.68 | 0 |
| tune_band | 7 | 7 | 0 |
| tune_vfine_v | 1.01667 | 1.01979 | +0.003121 (+0.307 %) |
| tune_band_reaches_5ghz | 1 | 1 | 0 |
| push_f_ghz | 4.99454 | 4.99811 | +0.003571 (+0.071 %) |
| push_dfdvcc_mhz_per_v | 56.6094 | 56.6984 | +0.089 (+0.157 %) |
| push_dfdvdd_mhz_per_v | -383.776 | -385.756 | -1.9797 (+0.516 %) |
| push_res_vcc_mhz_per_v | 1.9503 | 1.9403 | -0.01 (-0.513 %) |
| push_res_vdd_mhz_per_v | 3.2505 | 3.2339 | -0.0166 (-0.511 %) |
| stage_delay_ps | 25.0273 | 25.0095 | -0.0178 (-0.071 %) |
| stage_jitter_fs | 46.169 | 46.148 | -0.021 (-0.045 %) |
| stage_noise_uv | 277.311 | 278.054 | +0.743 (+0.268 %) |
| stage_noise_with_inputs_uv | 1327.34 | 1327.4 | +0.057 (+0.004 %) |
| stage_slope_v_per_ns | 6.0064 | 6.0253 | +0.0189 (+0.315 %) |
| lock_us | 36.4192 | 22.0704 | -14.3488 (-39.399 %) |
| trim_error_ppm | 375.533 | 343.637 | -31.896 (-8.494 %) |
| handover_band | 7 | 7 | 0 |
| handover_vctl_v | 1.02536 | 1.02847 | +0.00311 (+0.303 %) |
| jtol_uipp | 0 | 0 | 0 |
| ring_low_ghz | 2.54025 | 2.54025 | 0 |
| ring_high_ghz | 5.94185 | 5.93397 | -0.00788 (-0.133 %) |
| pushing_mhz_per_v | 56.6094 | 56.6984 | +0.089 (+0.157 %) |
| pushing_band | 7 | 7 | 0 |
| locked_band | 7 | 7 | 0 |
| model_eye_width_ui | 0.589503 | 0.589503 | 0 |
| model_eye_height_mv | 192.315 | 192.315 | 0 |
| model_clock_wander_uipp | 0.233346 | 0.210889 | -0.022457 (-9.624 %) |
| model_clock_wander_median_uipp | 0.212247 | 0.211069 | -0.001178 (-0.555 %) |
| model_clock_wander_max_uipp | 0.277486 | 0.26508 | -0.012406 (-4.471 %) |

The same pattern as at tt: 0 at the first plateau, then lower by up to 1326 ppm (band 7,
1.7 V); the model's lock_us 36.42 -> 22.07 us and trim_error_ppm 375.5 -> 343.6 ppm.

## Open

- The 10-minute wall on a busy machine is not reached: 942 s (tt) and 971 s (ss) at 2 jobs, 777 s
  at tt with 4, all at a load of 15 to 23. The block runs' CPU at that load is about 1750 to
  1800 s a corner; nine copies at once need at least their total CPU over 8 cores (over half an
  hour), whatever the job count. What is left is the tuning windows (2 ns each to keep their
  resolution, 68 %) and the pushing runs (25 %); shorter windows would cost resolution (above),
  a pushing run stepping its rail would not cancel the drift after the release that separate
  runs from the same start cancel (its dfdvcc step is about 200 ppm, the drift's size).
- The tuning table's later points now sit at 6 to 13 ns after the release and read up to 1084
  ppm (tt) and 1326 ppm (ss) lower than before; the first point (0.7 V) stays at 1.5 to 3.5 ns.
  Whether the model wants the settled ring (as the lane's trained ring, microseconds after its
  release) or the ring 2.5 ns after release is for the model's side; a settled table would need
  a longer run, not a shorter one. The model's trim_error_ppm moved from 983.7 to 349.0 ppm at
  tt with it (its limit 1000 ppm): that move comes from the table, not from the design.
- iq.txt is taken over 1.5 to 3.5 ns after the release (the run at the pick): it carries the
  start's I/Q residue that harx_ring's header reports (89.17 deg at 2.5 ns, about 89.7 at
  9.5 ns): iq_error_deg -0.81 at tt, -0.78 at ss.
- pd.txt loads up and dn with harx_cp's input followers, not the whole pump, whose presence took
  the deck's operating point away (docs/notes/model-bench-block-decks.md).
- ff was not run.

## The ring runs at reltol 1e-3

**Seen.** The tuning and pushing runs ran at reltol 1e-4 with a 2 ps largest step: 960 of the
1,326 CPU seconds of the tt block runs in the whole CI run of commit a6f4fe6 were the eight
tuning runs (104 to 126 s each), 266 the five pushing runs.

**Measured** (copies of that run's decks, build/signoff/harx/spec/lane/C/model_runs, run alone
one ngspice a deck; frequency by harx-meas freq over each plateau's window, as model.sh takes it):

| deck | reltol 1e-4 (CI's) CPU s | reltol 1e-3 CPU s | largest change of f |
|---|---|---|---|
| tt tune_b3 | 123.5 | 96.8 | 0.2 ppm (five plateaus) |
| ss tune_b7 | 107.8 | 99.9 | 0.5 ppm |
| ff tune_b0 | 148.3 | 121.9 | 1.0 ppm |
| ss push_dd_hi | 62.9 | 48.6 | 0.2 ppm |

The largest step does set the result: the same tt deck with 4 ps read 530 to 880 ppm lower
(reltol 1e-4 or 1e-3 alike), so the 2 ps bound stays.

**Fix.** ring_deck (tuning, pushing and the pick's runs) at reltol 1e-3, ngspice's default. The
pump, PD, pulse, CTLE and noise decks keep 1e-4 (not measured at 1e-3).
