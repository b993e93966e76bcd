# Design-failure notes, by block

Each note in this folder says what failed, its cause and its fix (or that it is open). One line
a note, under the block it concerns; ctest `docs.notes_index` checks that every note is listed here
once and that every line names a note that exists.

## Ring: harx_ring, harx_ring_stage and the drawn ring

- [layout: harx_cml_buf's first floor plan put 9 fF on each collector node](layout-buffer-collector-runs.md)
- [layout: harx_cml_buf's estimated wire caps stop signoff's LVS](layout-buffer-wire-estimate-lvs.md)
- [layout: the kit's DRC printed zero while its first table had violations](layout-drc-main-table.md)
- [layout: four stages in a row cannot give the ring equal, small wire loads](layout-ring-row-wire.md)
- [layout: a via stack's Metal1 pad under an HBT's base pin made a Metal1 notch](layout-stage-base-stack-notch.md)
- [layout: the ring stage's first DRC failures](layout-stage-first-drc.md)
- [layout: the hold cascode's drain came off o_n](layout-stage-hold-drain-open.md)
- [layout: the ring nodes' p and n sides differ by the stage's input lines](layout-stage-input-lines-unequal.md)
- [layout: the band switches' nodes carry wire the schematic does not estimate](layout-stage-switch-node-wire.md)
- [layout: xh's keeper at the band's left edge touched the fine pair's gate pad](layout-stage-xkh-beside-fine-pair.md)
- [layout: the ring's control buses cannot be joined without crossing a clock net](layout-top-control-crossing.md)
- [layout: the ring's link stubs cannot all run on one metal](layout-top-link-stubs.md)
- [layout: harx_ring's netlist cannot be the drawn ring's LVS schematic as it stands](layout-top-netlist-ideal-caps.md)
- [layout: the top's first DRC run: M2.b at the stage's input pins](layout-top-pin-notch.md)
- [layout: the channel's second vss shield was drawn on top of the first](layout-top-shield-drawn-twice.md)
- [layout: the stage's vss rail carries only its Metal1 past the control pins](layout-top-vss-rail-gaps.md)
- [layout: Via1 arrays at the least spacing fail V1.b1](layout-via1-array-spacing.md)
- [ring: larger band steps at the top, and lock_time at ss rose to 43.3 us](ring-band-step-lock-time.md)
- [ring: frequency spread over the corners](ring-corner-spread.md)
- [ring enable: the hold devices slowed the ring by 4 %](ring-enable-output-cap.md)
- [ring enable: the hold sink's cascode (gate level and the floating source)](ring-enable-sink-cascode.md)
- [KLU's operating point on the extracted ring at tt: rshunt](ring-extracted-klu-rshunt.md)
- [The model's tuning runs on the extracted ring: a longer window, and vfine coupled into vref](ring-extracted-tuning-window.md)
- [Ring bench: a held-and-released ring read its top band high for several nanoseconds](ring-extraction-bench-release.md)
- [Drawn ring: the extraction drops the HBTs' static rises (what the ring bench sees)](ring-extraction-self-heating.md)
- [The drawn ring's first extraction: the top band at ss 5.25 GHz, under ring_top's 5.5](ring-layout-first-extraction.md)
- [ring: operating point lost in the large ring bench (harx_bias's on state)](ring-op-convergence.md)
- [ring_powerup bench: the ring's leaves defined twice, harx-meas hbt-list stops](ring-powerup-leaves-twice.md)
- [ring: the hold sink and the band switches at power-up; harx_bias's XQH above its BVCEO](ring-powerup-stress.md)
- [ring: the top band had no room for the extraction](ring-top-band-room.md)
- [ring_top by layout: the second attempt (5.48 GHz at ss, missed) and the third (5.65 GHz, met)](ring-top-layout-attempts.md)
- [layout: the ring's half turn cannot carry every link, and crossing stage 3 inverted Q](layout-ring-half-turn-crossing.md)
- [layout: widening the ring's hold path loaded every link node by 2.5 fF](layout-ring-hold-path-width.md)

## Reference: harx_ring_ref

- [layout: harx_ring_ref's PMOS too far from their NWell tie (LU.a)](layout-ring-ref-nwell-tie.md)
- [layout: harx_ring_ref's 191 um rppd drawn in segments adds heads](layout-ring-ref-xrv-heads.md)
- [ring: the fine pair's reference and the band inverters on vdd moved the ring by -1 GHz/V](ring-vdd-reference.md)
- [harx_ring_ref: vref followed the rails at the ripple's frequency](ring-ref-ripple-rejection.md)

## Bias: harx_bias

- [bias: the startup bench stopped on "timestep too small" with steps above 2 ns](bias-startup-bench-step.md)
- [bias: a 10 ns vdd ramp lifted the start-up node s above vdd](bias-startup-s-overshoot.md)
- [startup bench: a 1 ns step bound for ramps of up to 100 us](bias-startup-step-bound.md)
- [bias: harx_bias stayed in its off state at slow MOS and cold](bias-startup-stuck-core.md)
- [bias: the unit current follows vdd at 10 MHz to 1 GHz far more than at DC](bias-vdd-ac-sensitivity.md)
- [cp (bias): ac analysis does not give harx_bias's supply sensitivity](cp-bias-ac-selfheating.md)

## CTLE and front end

- [frontend: the CTLE's rsil degeneration left no jitter tolerance at ss (a fix tried, not kept yet)](frontend-ctle-degeneration-spread.md)
- [frontend: a CTLE stage driven without the channel swings beyond the L1 plan](frontend-ctle-no-channel-swing.md)
- [frontend: ngspice `linearize` hides the vectors made before it](frontend-linearize-plot.md)
- [frontend: rsil moves by -32 % / +49 % over the corners](frontend-rsil-corner-spread.md)
- [frontend: the CTLE's gain steps by 0.4 dB near 30 MHz (HBT self-heating)](frontend-self-heating-dc-gain.md)

## Supplies and package

- [decap: the die's vdd rang at 0.6 to 6 GHz behind the package; 300 pF on vdd](decap-die-rails.md)

## Channel

- [channel: taking the delay out of the ladder](channel-delay-extraction.md)
- [channel: the pulse check and its bound](channel-pulse-check.md)

## CDR and loop: CML latch and PD, charge pump, loop filter, the recovered clock

- [cml: the latch bench's operating point fails with harx_bias's XNSU start-up](cml-latch-bench-bias-startup-op.md)
- [cml: output glitch of the CML latch at every clock edge](cml-latch-clock-glitch.md)
- [cml: latch bench's operating point failed at ff](cml-latch-ff-op.md)
- [cml: latch operating point lands on the metastable state at ff](cml-latch-metastable-op.md)
- [cml: ngspice control-language traps met in the CML benches](cml-ngspice-control-traps.md)
- [cml: the phase-detector bench took 25 minutes a corner](cml-pd-bench-length.md)
- [cml: bench replica of a demux12 input saturated its own load devices](cml-replica-load-saturation.md)
- [cml: setup/hold criteria and what a noiseless sweep measures](cml-window-criteria.md)
- [cp: ngspice traps met in benches/blocks/cp.sp](cp-bench-ngspice-traps.md)
- [cp: Icp 4 % low from the folding node's excursion](cp-icp-source-ro.md)
- [cp: switching the output cascode's gate for pd_en overstressed the pairs and kicked vctl](cp-mode-switch-glitch.md)
- [cp: vctl had no DC path; the preset switch and two bench traps met adding it](cp-preset-vctl.md)
- [cp: the up trim was 18 % low at ss (switch gate left half on)](cp-trim-switch-level.md)
- [The recovered clock's wander at ss on the extracted ring: 0.2007 UIpp, past 0.2](lane-clock-wander-extracted-ss.md)
- [Lane: the recovered clock wandered 0.33 UIpp at tt](lane-clock-wander.md)

## CMOS deserialiser: converter, dividers, 1:4 stages

- [cmos: the converter's two-Vbe level shift starved its NMOS pair at ss and -40 C (fixed)](cmos-c2c-slow-cold-level-shift.md)
- [cmos: the divider's delay put ck2's sampling edges late in the bits](cmos-demux14-sample-phase.md)
- [cmos: the 1:4 stage's word changed on the edge the lane reads it on](cmos-demux14-word-edge.md)
- [cmos: harx_cmos_div2 has no reset, so the word's phase is set at power-up](cmos-div2-start-up.md)
- [cmos: `>` in an ngspice control line is a redirect, even inside `if`](cmos-ngspice-redirect.md)
- [cmos: with the clocks static, the dividers and the 1:4 stages had no defined state](cmos-reset-divider-state.md)
- [cmos: a wide MOS of many fingers is not that many cells' MOS in parallel](cmos-reset-load-stand-in.md)
- [cmos: the word bench ran past signoff's 30-minute limit](cmos-word-bench-runtime.md)

## Logic: harx_ctrl and its registers

- [logic: a stopped clk_ref, a dead ring in hold, a host that rewrites CTRL, the unnamed cause](logic-bad-inputs.md)
- [Logic: lock took 40.1 us at ss with a 128-cycle band window](logic-band-window-lock-time.md)
- [logic bench: "the ring follows the data" failed on a count of one edge](logic-bench-follow-resolution.md)
- [logic bench: the first band count's expected value taken at vdd after the preset moved to vref](logic-bench-preset-target.md)
- [logic: three Icarus bench traps met writing the sequencer's tests](logic-bench-traps.md)
- [logic: the fine trim dithered between e = +1 and e = -1 and never handed over](logic-fine-trim-dither.md)
- [logic: after a restart the gearbox read its holding registers 0.2 ns after their write](logic-gearbox-restart.md)
- [logic: the fine trim handed over up to one pulse step off, past 1,000 ppm](logic-handover-one-step.md)
- [logic: the checker and the sequencer had paths of 15 and 9 ns at the slow corner](logic-long-paths.md)
- [logic: the count in a two-pulse bracket's middle pushed the lock past 40 us](logic-middle-count-lock-time.md)
- [harx_seq: a restart inside the coarse trim's last CALC kept its hand-on to the fine trim](logic-restart-to-fine.md)
- [logic: the sequencer could retry for ever without cal_fail](logic-training-time-out.md)
- [logic: the coarse trim learned its gain from the band's reading](logic-trim-band-reading-learned.md)
- [logic: the trim's bound at ff's steps, and the further halving that 2,000 ppm needs](logic-trim-further-halving.md)
- [logic: with fixed trim gains the lock took up to 60 us](logic-trim-lock-time.md)
- [Logic: the trim's pulse steps at the corners reach 483 to 1,582 ppm, past the range the sweep held](logic-trim-step-range.md)
- [harx_regs: ERRORS and BITS from two moments](regs-errors-bits-pair.md)

## Flow: the logic through the stock OpenROAD flow

- [Flow: tup and tdn missed setup with the clk_ref outputs' 2.0 ns budget](flow-trim-output-budget.md)
- [Flow: tup and tdn timed from clk_word flops against clk_ref](flow-trim-watchdog-output-paths.md)

## Model: the link model and its bench

- [model bench: the PD deck's operating point and the charge pump's .dc over vctl](model-bench-block-decks.md)
- [model bench: the block runs' cost, one tuning run a band](model-bench-cost.md)
- [Model bench: one set of block runs a corner, and shorter tuning and pushing windows](model-bench-shared-runs.md)
- [model blocks: the ring stage's noise deck](model-blocks-noise-deck.md)
- [model blocks: the CTLE pair's pulse response is not linear at the lane's level](model-blocks-pulse.md)
- [model blocks: the ring's frequency moves with the transient's largest step](model-blocks-tuning-step.md)
- [Model: no jitter tolerance at ss and ff](model-jitter-tolerance.md)
- [model: the jitter tolerance's bit lookup ignored the SJ](model-jtol-bit-index.md)
- [model: a bang-bang limit cycle without an integral path creeps](model-limit-cycle-creep.md)
- [model: the fine trim hands over up to one pulse step from 5 GHz, and one step is 1060 ppm](model-trim-error-margin.md)
- [model: one lane start's clock wander is one draw of a spread](model-wander-one-sample.md)
- [Model bench: the ring's pushing at the ripple's frequency (pushing_ripple)](model-bench-pushing-ripple.md)
- [Model bench: the ring's runs start from its running state, not from a held ring](model-bench-running-start.md)
- [The jitter tolerance plot: its 0.4 MHz run did not end in 80 CPU minutes](jtol-plot-slow-sj-cost.md)

## Lane: the transistor lane

- [Behavioural lane: the loop locked with its data samplers on the edges](lane-behavioural-xor-polarity.md)
- [Lane: the CML dividers sat at their balanced point and the 1.25 GHz clock never came](lane-divider-metastable-start.md)
- [Lane: the driver's raised-cosine edges cost a fifth of the time points](lane-driver-edges.md)
- [Lane at ff: "timestep too small" in harx_bias's core diode](lane-ff-bias-timestep.md)
- [Lane at ff: the run ended and the bench still failed](lane-ff-log-check.md)
- [Lane: the Sparse operating-point run failed its first time point at ss](lane-op-run-first-step.md)
- [Lane: the whole deck's operating point failed](lane-operating-point.md)
- [Perturbed lanes: the five that `make lane-perturb` did not finish, run from their decks](lane-perturb-direct-runs.md)
- [Lane: perturbed lanes at tt, ss and ff (results table)](lane-perturb-results.md)
- [Lane: the clock's wander at ss with a 4 ps largest step](lane-perturb-wander-ss.md)
- [Lane: a KLU transient started from the Sparse operating point](lane-runtime-klu-start.md)
- [Lane: CPU seconds move with the machine's load; counts do not](lane-runtime-measuring.md)
- [Lane: with ramp driver edges the tt lane stopped at 65.46 ns in harx_bias (first bias)](lane-runtime-ramp-bias-stop.md)
- [Lane: Gear integration and a 10 ps step bound stop the transient within a nanosecond](lane-runtime-step-limits.md)
- [Lane: the transistor lane costs about seven CPU seconds a bit](lane-runtime.md)
- [Lane at ss, attempt-2 CTLE: the stop at 62.015 ns naming harx_bias's XQS](lane-ss-att2-bias-stop.md)
- [Lane at ss on the rsil + rppd + rsil CTLE: clock wander and model agreement near their rows](lane-ss-ctle-att2-margins.md)
- [Lane: a time column that stops rising at 9 digits](lane-table-digits.md)
- [lane at ss: the recovered clock wandered past half a UI: the lane's preset pulled the reference (its vb now behind a capacitor)](lane-ss-clock-wander-reference-filter.md)

## Benches, measurements, CI and tools

- [Bench log check: a stdout note read as the note after a singular matrix](bench-log-check-stdout-order.md)
- [The benches' one ngspice runner](bench-ngspice-runner.md)
- [CI: the model benches' 20-minute bound beside the lanes' own block runs](ci-bench-schedule.md)
- [CI's cost, second attempt: the ring runs under KLU, shorter windows for the fast bands, and no oversubscribed cores](ci-cost-ring-runs.md)
- [CI's cost without the store of block runs](ci-cost-without-store.md)
- [CI: the runner's test logs were never committed](ci-test-logs-ignored.md)
- [Faults: the logic fault's build failed in signoff's copy](faults-copied-cmake-cache.md)
- [HBTs: self-heating as a static rise (selft=0 dtemp=X on every cell's HBT)](hbt-static-rise.md)
- [The iq bench under KLU on the extracted ring: a sample whose operating point KLU reached only by true gmin stepping](iq-klu-fallback.md)
- [iq: the ring deck's operating point failed under mismatch](iq-mismatch-operating-point.md)
- [meas: an eye height classified by the threshold is never negative](meas-eye-height-sign.md)
- [meas: an inverted PRBS7 stream under a phase search errs in half its bits, not all](meas-inverted-prbs-phase-search.md)
- [meas: ngspice 45 control lines for the worst Vce of every HBT](meas-ngspice-control-lines.md)
- [ngspice runner: a "No. of Data Rows" line split by stderr failed a finished run](ngspice-log-split-line.md)
- [CI: the fault phase's model benches in three tuning waves, and the lane's model run](ci-cost-fault-waves.md)
- [CI: idle cores in the fault phase, the flow beside the lanes' model runs, the serial ends](ci-cost-idle-cores.md)
- [The datasheet generator never compared the input hashes of a commit given with --commit](datasheet-given-commit-unchecked.md)
