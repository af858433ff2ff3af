# fermdac

fermdac is the front stage of a 10-bit, 10 MS/s pipelined ADC on SKY130 at 1.8 V. It is a 1.5-bit fully differential MDAC with flip-around feedback, two StrongARM comparators, flipped-voltage-follower reference buffers, a constant-gm bias and a SystemVerilog wake-up sequencer. A compensation capacitor Cc, split into two halves a side, carries the whole reference charge, so REFP and REFN give the same charge in every sampling phase whatever the code. This is the constant-charging capacitor compensation of Mok et al., "Model, Characterization and Solutions of Unstable Reference Voltage for Very-High-Speed Pipelined A/D Converters", Section IV-B, Method 1.

The MDAC core (OTA, common-mode feedback, capacitor array and its switches) is drawn in Magic and simulated from its extracted netlist. Its capacitor array is common centroid inside a ring of dummies, and VSS tracks, strips and plates fence every Cc plate from the nets that move with the input, because any such coupling draws an input-dependent charge from the references. Every other block is simulated as its schematic. The Python model in `model/` takes the OTA, follower and capacitor figures from its own block runs at each corner, and a short transistor run of the references and MDAC checks it. The sequencer has a self-checking testbench and a reset test in Icarus, and goes through the kit's OpenROAD flow. `signoff/pending` lists every figure that is not met. The datasheet (`doc/datasheet.md`) is the user guide.

```
 INP,INN --+--> cap_array (Cs, Cf, Cc halves, TG switches) --> ota_fc + cmfb_sc --> OUTP,OUTN
           |         ^ REFP, REFN, VCM               ^ Cc selects SA XA SB XB, pair short PS
           +--> comparator x2 <-- threshold_ladder <-- REFP_SET, REFN_SET
           |         | decision, valid               |
 PHI1,PHI2 +--> phase_gen -------------------------------------------------------> D1,D0
                     ^ HOLD, clock gating
 EN --> wake_sequencer --> READY           REFP_SET --> refbuf_p --> REFP --+
              | BIAS_EN --> bias_cgm       REFN_SET --> refbuf_n --> REFN --+--> vcm_divider --> VCM
```

## Blocks

| Cell | File | Simulated as | Benches | Rows |
|---|---|---|---|---|
| fermdac | circuits/fermdac.spice | parent | stage, powerdown | ref_spread, ready_time, active_power, function, ready_settled, refp_level, refn_level, set-pin currents, vcm_level, output_common_mode, droop_left, powerdown_current |
| mdac | circuits/mdac.spice | parent | mdac, settling, threshold | gain_error, gain_error_low_supply, reference_draw, settling_error, settling_error_low_supply, decision_residue |
| mdac_core | circuits/mdac_core.spice, ota_fc, cmfb_sc, cap_array | extracted layout (layout/mdac_core.tcl, extracted with merged fingers by layout/extract.tcl) | ota_loop, ota_bias (schematic of ota_fc) | phase_margin, cm_phase_margin, cm_phase_margin_sampling, ota_gain_*, and their crossed copies |
| comparator, threshold_ladder | circuits/comparator.spice, circuits/threshold_ladder.spice | schematic | comparator, trip | comparator_delay, ladder_current, ladder_off_current, trip_points |
| phase_gen | circuits/phase_gen.spice | schematic | phase_gen | select_overlap, select_before_valid, pair_short_*, phase_code, cmfb_clock_overlap, cmfb_preset |
| refbuf_p, refbuf_n, vcm_divider | circuits/refbuf_p.spice, refbuf_n.spice, vcm_divider.spice | schematic | ref_loop | refp_phase_margin, refn_phase_margin, follower_gate_room, follower_saturation, reference_supply_rejection, and their crossed copies |
| bias_cgm | circuits/bias_cgm.spice | schematic | bias_start | bias_startup, bias_startup_crossed |
| wake_sequencer | rtl/wake_sequencer.sv, tb/, flow/ | RTL and gate netlist in Icarus, synthesised to sky130_fd_sc_hd for the stage, routed by OpenROAD | logic, flow, stage | logic_bench, logic_reset, flow_setup_slack, flow_hold_slack, flow_violations, ready_time |
| model | model/, model/bench.py, benches/model/ | Python model, parameters from block runs on the extracted core and the schematics | model | model_agreement, model_droop, model_droop_agreement, model_enob |
| switches | the core's switch sizes with their drivers | schematic | switches | switch_time_constant, switch_time_constant_crossed |

## Results

<!-- results table: written by scripts/results_table.py -->

Every figure below is the worst value of its row in the whole sign-off run of commit b521e57 (`make check` in a clean clone, 2026-12-21), judged at each corner as the row states (over every mismatch sample where the row has samples). A figure that its bench can resolve only to a numerical floor is followed by that floor. The last column says whether the bench simulated the schematic or the extracted layout.

| Row | Figure | Unit | tt | ss_cold | ff_hot | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| settling_error | settling.error_pct | % | 0.008337 | 0.009794 | 0.002625 | at most 0.1 | extracted core, other blocks schematic |
| ref_spread | stage.ref_spread_mv | mV | 0.05217 (floor 0.011) | 0.06636 (floor 0.0095) | 0.02126 (floor 0.00092) | at most 1 | extracted core, other blocks schematic |
| gain_error | mdac.gain_error_pct | % | 0.1703 | 0.1612 | 0.1757 | at most 0.3 | extracted core, other blocks schematic |
| phase_margin | ota_loop.phase_margin_deg | deg | 86.06 | 88.17 | 84.33 | at least 55 | extracted core, other blocks schematic |
| ready_time | stage.ready_us | us | 1.171 | 1.171 | 1.171 | at most 1.5 | extracted core, other blocks schematic |
| active_power | stage.active_mw | mW | 1.18 |  |  | at most 6 | extracted core, other blocks schematic |
| powerdown_current | powerdown.supply_ua | uA |  |  | 1.626 | at most 10 | extracted core, other blocks schematic |
| ref_spread_slow (stretch) | stage.ref_spread_mv | mV |  | 0.06636 (floor 0.0095) |  | at most 0.5 | extracted core, other blocks schematic |
| model_enob (stretch) | model.enob | bit |  | 9.776 |  | at least 9 | model, block runs on the extracted core, other blocks schematic |
| function_typical | stage.residue_error_pct | % | 0.1582 |  |  | at most 0.5 | extracted core, other blocks schematic |
| function | stage.residue_error_pct | % | 0.1582 | 0.2263 | 0.1123 | at most 0.5 | extracted core, other blocks schematic |
| ready_settled | stage.ready_error_pct | % | 0.004124 | 0.00686 | 0.006815 | at most 0.1 | extracted core, other blocks schematic |
| reference_draw | mdac.draw_spread_pct | % | 0.2027 | 0.271 | 0.2033 | at most 1 | extracted core, other blocks schematic |
| cm_phase_margin | ota_loop.cm_phase_margin_deg | deg | 102.7 | 103.2 | 99.57 | at least 45 | extracted core, other blocks schematic |
| refp_phase_margin | ref_loop.refp_phase_margin_deg | deg | 77.05 | 75.47 | 78.52 | at least 45 | schematic |
| refn_phase_margin | ref_loop.refn_phase_margin_deg | deg | 64.67 | 68.43 | 62.23 | at least 45 | schematic |
| bias_startup | bias_start.start_us | us | 0.1697 | 0.1896 | 0.1621 | at most 0.5 | schematic |
| model_agreement | model.spread_error_mv | mV | 0.04692 | 0.09787 | 0.02196 | at most 0.3 | model, block runs on the extracted core, other blocks schematic |
| logic_bench | logic.failures |  | 0 |  |  | at most 0 | RTL in Icarus |
| logic_reset | logic.unknown_outputs |  | 0 |  |  | at most 0 | RTL in Icarus |
| flow_setup_slack | flow.setup_slack_ns | ns | 44.9 |  |  | at least 0 | routed sequencer, OpenROAD |
| flow_hold_slack | flow.hold_slack_ns | ns | 0.1061 |  |  | at least 0 | routed sequencer, OpenROAD |
| flow_violations | flow.violations |  | 0 |  |  | at most 0 | routed sequencer, OpenROAD |
| refp_level | stage.refp_error_mv | mV | 1.506 | 2.728 | 2.197 | at most 5 | extracted core, other blocks schematic |
| refn_level | stage.refn_error_mv | mV | 1.681 | 4.36 | 1.629 | at most 5 | extracted core, other blocks schematic |
| refp_set_current | stage.refp_pin_ua | uA | 7.18 | 5.672 | 9.208 | at most 10 | extracted core, other blocks schematic |
| refn_set_current | stage.refn_pin_ua | uA | 6.319 | 5.147 | 7.84 | at most 10 | extracted core, other blocks schematic |
| follower_gate_room | ref_loop.refp_gate_v | V | 0.6376 | 0.7802 | 0.5299 | at least 0.25 | schematic |
| follower_gate_room_n | ref_loop.refn_gate_v | V | 0.6666 | 0.6826 | 0.6638 | at least 0.25 | schematic |
| follower_saturation | ref_loop.min_sat_margin_mv | mV | 284 | 276.2 | 215.1 | at least 100 | schematic |
| ota_gain_low | ota_loop.gain_db_0p5 | dB | 76.54 | 77.37 | 69.06 | at least 62 | extracted core, other blocks schematic |
| ota_gain_mid | ota_loop.gain_db_0p9 | dB | 79.76 | 77.89 | 78.68 | at least 62 | extracted core, other blocks schematic |
| ota_gain_high | ota_loop.gain_db_1p3 | dB | 78.61 | 75.33 | 78.3 | at least 62 | extracted core, other blocks schematic |
| switch_time_constant | switches.rc_max_ns | ns | 1.431 | 2.568 | 1.123 | at most 3 | schematic |
| comparator_delay | comparator.delay_5mv_ns | ns | 0.6733 | 0.8872 | 0.5321 | at most 2.5 | schematic |
| ladder_current | comparator.ladder_ua | uA | 4.746 | 4.322 | 5.347 | at most 6 | schematic |
| ladder_off_current | comparator.ladder_off_ua | uA | 1.039e-06 | 9.29e-07 | 1.646e-05 | at most 0.01 | schematic |
| select_overlap | phase_gen.overlap_count |  | 0 | 0 | 0 | at most 0 | schematic |
| select_before_valid | phase_gen.early_select_count |  | 0 | 0 | 0 | at most 0 | schematic |
| pair_short_clash | phase_gen.pair_clash_count |  | 0 | 0 | 0 | at most 0 | schematic |
| pair_short_before_release | phase_gen.pair_missing_count |  | 0 | 0 | 0 | at most 0 | schematic |
| pair_short_width | phase_gen.pair_width_ns | ns | 1.096 | 1.31 | 0.9457 | at least 0.6 | schematic |
| phase_code | phase_gen.code_errors |  | 0 | 0 | 0 | at most 0 | schematic |
| cmfb_clock_overlap | phase_gen.cmfb_overlap_count |  | 0 | 0 | 0 | at most 0 | schematic |
| cmfb_preset | phase_gen.preset_errors |  | 0 | 0 | 0 | at most 0 | schematic |
| decision_residue | threshold.residue_error_pct | % | 0.0706 | 0.0955 | 0.06336 | at most 0.5 | extracted core, other blocks schematic |
| trip_points | trip.trip_error_mv | mV | 16.92 | 17.11 | 16.87 | at most 50 | schematic |
| model_droop | model.model_droop_mv | mV | 18.45 | 18.47 | 18.44 | at most 20 | model, block runs on the extracted core, other blocks schematic |
| model_droop_agreement | model.droop_error_pct | % | 0.9193 | 6.969 | 2.557 | at most 20 | model, block runs on the extracted core, other blocks schematic |
| cm_phase_margin_sampling | ota_loop.cm_phase_margin_phi1_deg | deg | 88.47 | 88.04 | 89.74 | at least 45 | extracted core, other blocks schematic |
| reference_supply_rejection | ref_loop.psr_db | dB | 11.93 | 11.48 | 12.1 | at least 34 | schematic |
| vcm_level | stage.vcm_error_mv | mV | 100.6 | 220.1 | 43.94 | at most 10 | extracted core, other blocks schematic |
| output_common_mode | stage.output_cm_error_mv | mV | 60.81 | 83.6 | 47.06 | at most 30 | extracted core, other blocks schematic |
| droop_left | stage.droop_left_mv | mV | 0.5213 | 1.003 | 0.4053 | at most 1.5 | extracted core, other blocks schematic |
| gain_error_low_supply | mdac.gain_error_pct | % |  |  | 0.1866 | at most 0.25 | extracted core, other blocks schematic |
| settling_error_low_supply | settling.error_pct | % |  |  | 0.004856 | at most 0.1 | extracted core, other blocks schematic |
| phase_margin_crossed | ota_loop.phase_margin_deg | deg | 85.42 | 86.62 | 84.33 | at least 55 | extracted core, other blocks schematic |
| cm_phase_margin_crossed | ota_loop.cm_phase_margin_deg | deg | 102.1 | 101.8 | 98.96 | at least 45 | extracted core, other blocks schematic |
| cm_phase_margin_sampling_crossed | ota_loop.cm_phase_margin_phi1_deg | deg | 88.15 | 86.72 | 89.74 | at least 45 | extracted core, other blocks schematic |
| ota_gain_low_crossed | ota_loop.gain_db_0p5 | dB | 73.02 | 74.67 | 69.06 | at least 62 | extracted core, other blocks schematic |
| ota_gain_mid_crossed | ota_loop.gain_db_0p9 | dB | 78.55 | 77.89 | 78.29 | at least 62 | extracted core, other blocks schematic |
| ota_gain_high_crossed | ota_loop.gain_db_1p3 | dB | 73.29 | 74.85 | 68.57 | at least 62 | extracted core, other blocks schematic |
| refp_phase_margin_crossed | ref_loop.refp_phase_margin_deg | deg | 75.95 | 75.47 | 75.92 | at least 45 | schematic |
| refn_phase_margin_crossed | ref_loop.refn_phase_margin_deg | deg | 62.22 | 65.82 | 58.75 | at least 45 | schematic |
| follower_gate_room_crossed | ref_loop.refp_gate_v | V | 0.5659 | 0.6206 | 0.5238 | at least 0.25 | schematic |
| follower_gate_room_n_crossed | ref_loop.refn_gate_v | V | 0.65 | 0.6568 | 0.647 | at least 0.25 | schematic |
| follower_saturation_crossed | ref_loop.min_sat_margin_mv | mV | 153.2 | 186.6 | 110.8 | at least 100 | schematic |
| reference_supply_rejection_crossed | ref_loop.psr_db | dB | 11.61 | 11.48 | 11.87 | at least 34 | schematic |
| switch_time_constant_crossed | switches.rc_max_ns | ns | 1.741 | 2.568 | 1.387 | at most 3 | schematic |
| bias_startup_crossed | bias_start.start_us | us | 0.1867 | 0.1996 | 0.1745 | at most 0.5 | schematic |

<!-- end of results table -->

The reference-draw row reads the charge from charge meters on the reference pins of the mdac bench, over 10 fixed-seed mismatch samples at each corner. The stage bench's spread carries its own numerical floor, taken from the last five conversions of the input dwell. The model rows come from the model bench, which runs its own block decks and a short transistor sequence at each corner and then the Python model. The rows that end in _crossed hold at every combination of 1.71 and 1.89 V with -40 and 85 C at each corner, and their figure is the worst of the combinations and the corner. The verdict of that run is SIGNOFF OPEN for `signoff/fermdac.toml`, because four project rows stand in `signoff/pending` and fail there: vcm_level and output_common_mode, since the CMFB preset still ties the outputs to VCM in every PHI1E, and reference_supply_rejection with its crossed copy. Every locked row is met at every corner. `signoff/mdac_core.toml` gives SIGNOFF PASS with DRC, LVS and the extracted core. The four planted faults are caught: a pair-short delay cut out of the phase generator (pair_short_trimmed), a sequencer that clears only on the next clock (logic_clear_on_clock), REFP decoupling left at one plate (refp_decoupling_one_plate) and Cc top plates left open in the drawn core (cc_top_open).

### Run times

<!-- run times: written by scripts/results_table.py -->

Wall time of each bench's runs in the whole sign-off run of commit b521e57 (`make check` in a clean clone, 2026-12-21), one ngspice thread a run, from each run folder's deck or command line and its log. The sum is what a machine with one core would spend.

| Bench | Runs | Longest run, min | Sum, min |
|---|---|---|---|
| mdac | 31 | 2.1 | 61.0 |
| stage | 3 | 12.6 | 36.2 |
| threshold | 3 | 8.0 | 23.3 |
| trip | 30 | 0.4 | 11.7 |
| settling | 4 | 2.8 | 10.4 |
| model | 3 | 3.2 | 9.5 |
| ota_loop | 18 | 0.4 | 5.6 |
| powerdown | 1 | 4.0 | 4.0 |
| comparator | 3 | 1.2 | 3.3 |
| phase_gen | 3 | 1.1 | 3.3 |
| ref_loop | 15 | 0.2 | 2.6 |
| flow | 1 | 2.6 | 2.6 |
| switches | 15 | 0.1 | 0.7 |
| bias_start | 15 | 0.0 | 0.3 |
| logic | 1 | 0.1 | 0.1 |
| all | 146 | | 174.4 |

<!-- end of run times -->

That run took 33.8 minutes on 8 cores of a 2.0 GHz Xeon, with 190.4 minutes of processor time (188.7 user and 1.7 system, from `time` of `.ci/run`), over the 150 minutes of the budget, so it stands in `signoff/pending`. Its runs add up to 174.4 minutes, and the stage bench takes at most 12.6 minutes a corner. Its decks are those of the run of f94c266, whose runs added up to 62.7 minutes, with 70.2 minutes of processor time, on the machine of that run; each bench took 2.2 to 3.2 times as long in this run. A CI machine of two cores of this speed would need about 95 minutes or more, an estimate that was not run. Against the run of 7b74f02 (227 minutes of processor time), the phase generator is now built of about 180 hand-sized transistors in place of 380 in standard cells, and the drawn core is simulated from an extraction with its parallel fingers merged (134 devices in place of 304).

![MDAC core layout](doc/mdac_core_layout.png)

## Running it

The project needs the sign-off tool `signoff`, ngspice 45, Yosys with `read_slang`, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, the SKY130 PDK under `$PDK_ROOT` and Python 3 with venv. The Python packages are pinned in `requirements.txt` to the versions that CI installs. `signoff` judges every figure against the specification, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The decks run through `signoff`, which supplies the models and the standard cells, so no deck names a path of the kit. On a fresh clone, this runs the whole stage at the typical corner (about 5 minutes on one core), prints its figures and draws its residue into `build/stage-tt/residue.png`:

```
make stage
```

This runs the tests of the measurement scripts and of the model, then `signoff run` on every configuration in `signoff/`, as CI does:

```
make check
```

`make stage CORNER=ss_cold` runs another corner. `signoff sim signoff/fermdac.toml BENCH --corner tt` runs one bench while you design. `build/venv/bin/python -m model PARAMS.toml` prints the model's figures for a parameter file, such as the `params.toml` that the model bench leaves in its run folder. After a whole run, `make results RUN="..."` writes the tables of this README and the datasheet, and `make datasheet RUN="..."` draws the datasheet's curves.

## Documents

- `doc/datasheet.md`: the user guide of the stage, with its pins, operating conditions, characteristics over the corners, curves, wake-up sequence and the changes from the published method.
- `doc/blocks.md`: ports, switch phases and code logic.
- `doc/design_review.rst`: the review of the plan, with the run that covers each case.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/crossed/`: records of `make crossed`: the comparator, trip, phase generator and settling benches at the crossed corners of process, supply, temperature and passives, and the mdac bench with its 10 samples and the stage at ff, 1.71 V, 85 C. The short benches hold their crossed rows in the sign-off itself.
- `layout/`: the Magic scripts of the drawn core. `make layout` builds it into `build/layout/`, and `signoff/mdac_core.toml` checks its DRC, LVS and extraction.
- `signoff/fermdac.toml`: cells, benches and the project's own rows. `signoff/fermdac.limits.toml` is an exact copy of the locked limits.
