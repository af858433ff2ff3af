Design review
=============

The plan of the stage was reviewed before design by reading and hand calculation, with
concrete cases worked through at the worst corner. A second review of the plan added case 10.
Each row below gives the failing case as found, its severity, the fix that the design carries,
and the bench that covers it. The result column of cases 1 to 10 quotes schematic simulations of
the first cut, from one ``signoff run signoff/fermdac.toml`` of every bench at tt, ss_cold and
ff_hot.

Cases 11 to 18 were found in the first cut by reading its netlists and running one bench at one
corner. Cases 19 to 21 come from a review of the changes that those repairs made to the plan, by
a reviewer who read only the specification and the plan. Cases 22 to 24 were found once the
stage configuration simulated the extracted core. The results of cases 11 to 22 quote the whole
sign-off run of commit 9443623 (``make check`` in a clean clone), with the core extracted, unless
they say otherwise; cases 23 and 24 changed the core after that run, and their results, with
the later figures of cases 17 to 19, quote the whole sign-off run of commit 855deb1. Cases 25
to 27 were found by the model bench, and their results quote the whole sign-off run of commit
db318f8. Cases 28 to 38 come from a review of the signed-off stage, its netlists and a few runs
outside the locked corners, and from a review of the plan that it changed. Cases 39 to 44 come
from a review of the changes that the repairs made, by a reviewer who read only the
specification and the changed plan and worked by hand. The results of cases 28 to 44 quote the
whole sign-off run of commit f94c266 (``make check`` in a clean clone) unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - At ss_cold a decision near -0.2 V arrives after PHI2 rises. With Cc switched from the
       cleared code 00 (m = -1), the residue ends near +0.4 V while D1 D0 say m = 0. A
       metastable latch can close two Cc paths at once.
     - high
     - One-hot Cc enables, each low until the valid flag (XOR of the latch outputs) of its
       decision rises, gated by PHI2, with the minus enable vetoed by the plus decision. A
       decision that never comes leaves Cc off and reports m = 0. D1 D0 registered at the fall
       of PHI2.
     - threshold, phase_gen
     - threshold: worst residue error 0.027%, 0.042% and 0.035% of full scale at tt, ss_cold
       and ff_hot over 0.01 to 5 mV either side of both trip points. phase_gen at all three
       corners: no overlap, no select before its valid flag, no code error.
   * - 2
     - With the Cc tops at VCM for m = 0, the feedback factor is 0.45, the phase margin about
       42 degrees and every m = 0 conversion rings.
     - high
     - Cc split into halves. For m = 0 one half goes straight and one crossed, so every code
       puts two halves on each summing node and the feedback factor is one third.
     - ota_loop, settling
     - ota_loop: feedback factor 0.302, 0.306 and 0.298 and phase margin 84.8, 88.4 and 83.6
       degrees at tt, ss_cold and ff_hot. settling at tt: m = 0 step error 0.0002%.
   * - 3
     - On a ramp every residue has only 2 Vin - m Vref as its reference, which carries the
       allowed static error, so a correct READY fails 0.1%.
     - medium
     - The stage bench holds 0.6 V from before EN until 13 conversions after READY and compares
       each residue after READY with the last one of the dwell. The dwell also gives the
       numerical floor of the reference spread.
     - stage, tests/test_measure_stage.py
     - stage: ready_error_pct 0.060%, 0.006% and 0.005% at tt, ss_cold and ff_hot. The
       measurement tests pass, including a missing READY edge, which must fail.
   * - 4
     - nfet_01v8 transmission gates do not conduct near 0.9 V at ss_cold, so 40% of the
       reference charge never arrives.
     - high
     - Every switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um,
       sized for an RC of at most 3 ns from 0.4 to 1.4 V.
     - switches, mdac
     - switches: worst RC 1.27, 2.51 and 0.98 ns at tt, ss_cold and ff_hot. mdac at ss_cold:
       0.244 pC drawn from REFP a phase, the full Cc (REFP - VCM) at high-corner capacitance.
   * - 5
     - At ss_cold the pfet_01v8 REFP follower and the OTA PMOS cascode bias have no headroom,
       and REFP rises to about 1.4 V.
     - high
     - pfet_01v8_lvt for the REFP follower, its replica and its feedback device, each follower
       and replica in its own n-well, and a level shift of 0.33 V from a bias current. The OTA
       cascode bias uses a strong-inversion diode instead (see failures).
     - ref_loop, powerdown
     - ref_loop: feedback gates 0.56 to 0.79 V from their rail and at least 216 mV of
       Vds - Vdsat at every corner. powerdown at ff_hot: 5.57 uA from VDD, REFP parked at
       1.3 mV and REFN at 1.888 V.
   * - 6
     - A plain folded cascode gives about 50 dB at a 1.3 V output at ss_cold, short of the
       loop gain of 370 that a 0.3% gain error needs.
     - high
     - Long-channel sources and sinks (2 um), cascodes at 0.5 um, and a gain row of 62 dB at
       each output level in the project's configuration.
     - ota_loop, mdac
     - ota_loop at 1.3 V: 65.9 dB at tt, 64.3 dB at ss_cold, 65.9 dB at ff_hot. mdac with
       10 mismatch samples: worst gain error 0.131%, 0.133% and 0.149%.
   * - 7
     - At exactly 55 degrees the loop rings and settling to 0.2% takes about 47 ns at the slow
       bandwidth.
     - medium
     - Phase margin designed well above 65 degrees at every corner. The settling bench prints
       the time to 0.05% of the step.
     - ota_loop, settling
     - ota_loop: 84.8, 88.4 and 83.5 degrees at tt, ss_cold and ff_hot. settling at tt:
       0.013% error after 47 ns, 0.05% reached 22.5 ns into PHI2. The model's tests check
       its two-pole settling time against hand values at 55 and 65 degrees (47.4 and 28.9 ns).
   * - 8
     - With an unloaded drain node the REFP follower has about 38 degrees of phase margin at
       ss_cold with 20 pF.
     - medium
     - The drain node is loaded by a resistor into a diode pair, for a loop gain of 7 (REFP) and
       11 (REFN).
     - ref_loop, stage
     - ref_loop phase margins: 64.3 and 68.6 degrees at tt, 77.8 and 65.8 at ss_cold, 64.2 and
       66.8 at ff_hot. stage: reference spread across codes 0.002, 0.045 and 0.001 mV.
   * - 9
     - An nfet_01v8 input pair leaves the tail in triode at ss_cold.
     - medium
     - nfet_01v8_lvt input pair and a tail of 320/2.
     - ota_loop
     - Tail margin 131 mV at tt and 104 mV at ss_cold, loop crossover 53 MHz at ss_cold.
   * - 10
     - The follower's drain load carries current that a plain diode replica does not, so REFP
       and REFN move by tens of millivolts while every row still passes against the measured
       Vref.
     - medium
     - Each replica carries a copy of its follower's drain load at the same drain voltage, fed
       through a slow filter so that the copy does not cancel the load inside the loop. The
       stage bench reports REFP and REFN against their set levels, with a 5 mV row at every
       corner.
     - ref_loop, stage
     - stage: REFP at most 2.8, 4.3 and 2.6 mV and REFN at most 1.3, 3.7 and 1.8 mV from
       their set levels at tt, ss_cold and ff_hot.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 11
     - When the Cc selects open, each Cc half keeps the voltage of the summing node that it sat
       on, so the next PHI1 draws 2 x 0.25 pF x (V(SUMP) - V(SUMN)) more or less from REFP by
       code. OTA offset enters directly: 1.59%, 1.40% and 1.87% worst over 10 mismatch samples
       at tt, ss_cold and ff_hot.
     - high
     - After the selects open, PS shorts each pair of Cc tops while PHI2I still shorts the
       four bottoms. PS closes only with every select sensed open, the selects wait for PS to
       open, and PHI2I falls two delay gates after PS closes. The remaining part came from the
       shared PHI1D edge, whose shape followed the input, so the reference switches have their
       own PHI1R. The bench reads the draw from charge meters, because a trapezoidal integral
       of the ammeter current missed up to 2 fC.
     - mdac with 10 samples at every corner, phase_gen rows pair_short_clash,
       pair_short_before_release and pair_short_width, fault pair_short_trimmed
     - Worst draw spread over 10 samples 0.11%, 0.50% and 0.10% at tt, ss_cold and ff_hot,
       extracted core. Pair-short rows met at every corner, and the fault is caught.
   * - 12
     - With EN low, PHI1D and PHI1E sat high, so the Cc bottoms joined REFP (parked at 0 V)
       and REFN (parked at VDD) through lvt switches, and refbuf_p held VDD across its lvt
       level-shift switch: 4.2 uA of 5.6 uA at ff_hot.
     - medium
     - Every switch phase is low in power-down. The summing nodes, Cc tops and Cc bottoms
       park at VSS with REFP and VCM, the REFN-side reference switches are regular-threshold
       NMOS, and so is every device that holds the supply in the followers and the divider.
     - powerdown at ff_hot, which reads every block's supply and every net between blocks,
       and the leakage of copies of each device that holds the supply
     - 1.43 uA from VDD at ff_hot, 1.41 uA of it the sequencer's cells. The core draws 0.008
       uA.
   * - 13
     - The ladder across the supply put the trip points at +-125 mV at ss_cold and +-255 mV at
       ff_hot, and the 2/0.15 inputs gave 26 mV of offset (1 sigma) over 10 samples.
     - medium
     - Ladder from REFP_SET to REFN_SET, taps at 1.0 V and 0.8 V, about 5 uA and off in
       power-down. Comparator inputs of 6/0.35. Comparator bench at an input common mode of
       0.9 V.
     - trip with 10 samples at every corner (row trip_points), comparator, threshold
     - Worst trip point 17.1 mV from +-200 mV over 10 samples at every corner. Comparator delay
       0.53 to 0.89 ns for 5 mV. The ladder draws 4.3 to 5.3 uA.
   * - 14
     - ota_loop instantiated ota_fc, cmfb_sc and cap_array, so its rows would have stayed on
       the schematic once the core was drawn.
     - medium
     - mdac_core brings out the OTA outputs (OTAP, OTAN) beside its output pins, which mdac
       joins, and the summing nodes and CMCTRL for the bench's DC paths. ota_loop breaks the
       loop between them. The operating margins, which need device probes, moved to
       ota_bias on the OTA's schematic.
     - ota_loop on the extracted core in both configurations
     - Phase margin 85.6, 88.9 and 84.3 degrees at tt, ss_cold and ff_hot, extracted, in both
       configurations.
   * - 15
     - The replica's load-copy filter (0.2 us) left Vref 0.7 mV high after READY, and the
       residue drifted by 0.06% of full scale.
     - medium
     - The copy filter is about 20 ns and is bypassed while HOLD is high. The stage bench
       prints REFP - REFN at READY against the end of the dwell.
     - stage (rows ready_settled, and figure ready_vref_error_mv)
     - Residue after READY within 0.008%, 0.021% and 0.009% of full scale at tt, ss_cold and
       ff_hot.
   * - 16
     - Each replica's source sat on its set pin, 50 uA out of REFP_SET and 15 uA into
       REFN_SET, and the level rows compared REFP and REFN with the pins.
     - high
     - Replicas of one fortieth (REFP) and one twentieth (REFN) of the follower at the same
       current density, each unit array one instance of the unit with m. The level rows
       compare with the bench sources.
     - stage (rows refp_set_current, refn_set_current, refp_level, refn_level)
     - REFP_SET carries 7.1, 5.7 and 9.1 uA with the ladder, REFN_SET 6.3, 5.1 and 7.8 uA. REFP
       is 0.7 to 4.1 mV and REFN 1.6 to 4.0 mV from its source.
   * - 17
     - The stage bench took 10 to 24 minutes a corner and gave no value under a double load.
     - medium
     - Dwell ends 10 conversions after READY, ramp of 16 conversions, KLU, a 5 ns step
       between edges, follower units repeated with m, and a 70-minute allowance. Not met: the
       run is still longer than the 10-minute budget.
     - whole sign-off run, run-time table in the README
     - Not met: stage runs of 24 to 34 minutes and 378 minutes of processor time in the run of
       9443623; 18.5 to 20.5 minutes and 276 minutes in the run of 855deb1.
   * - 18
     - No wire load sat on the summing nodes or the outputs in the schematic.
     - medium
     - The core is drawn and simulated from its extracted netlist. Its wiring lowers the
       feedback factor to 0.276 to 0.288, below the plan's 0.30.
     - ota_loop and every bench that uses mdac_core
     - Feedback factor 0.269 to 0.282, gain error at most 0.22% with mismatch, settling error
       at most 0.087%. The residue error at ff_hot, 0.615%, missed its row until case 23.
       Run of 855deb1: feedback factor 0.268 to 0.282, gain error at most 0.21%, settling
       error at most 0.061%.
   * - 19
     - With the comparators clocked from PHI1D, valid came 2.9 to 3.1 ns after the PHI1 fall
       for a 5 mV overdrive at ss_cold, past the 2.5 ns budget and the 3 ns gap.
     - medium
     - The comparators are clocked from PHI1E. The top plates hold the sampled charge once
       PHI1E opens, so later kickback cannot move it.
     - phase_gen, threshold, settling
     - Comparator delay and every phase_gen row met at every corner. The threshold bench's
       residue error at ff_hot (0.535%) missed from the static offset of case 23, not from a
       late decision; 0.050%, 0.105% and 0.184% at tt, ss_cold and ff_hot in the run of
       855deb1.
   * - 20
     - If PS tested a later copy of PHI2 than the one that sets PHI2I, PS could pulse at the
       start of PHI2.
     - low
     - None needed: PS is gated by phi2_low, the first gate of PHI2, three gates ahead of the
       PHI2I rise.
     - phase_gen (rows pair_short_clash, pair_short_before_release)
     - No clash and no missing pair short at any corner.
   * - 21
     - If the early PHI2 were not gated by HOLD and EN, PHI2I could set during wake-up.
     - low
     - None needed: the early PHI2 is the NAND of PHI2 with the running signal (EN and not
       HOLD).
     - phase_gen (cycles under HOLD and with EN low), stage
     - READY at 1.171 us at every corner, and the powerdown bench draws 1.43 uA.
   * - 22
     - The drawn core coupled 14 to 34 fF from each Cc bottom to the Cs and Cf bottoms, the
       outputs and CMCTRL, which draws an input-dependent charge from REFP: 7.2% draw spread
       and 0.5% gain error extracted at tt, against 0.05% and 0.12% on the schematic.
     - high
     - VSS tracks, strips and plates fence every Cc bottom and top from the moving nets, and
       the Cs bottoms leave the array under the dummy ring. Each Cc bottom couples less than
       1 fF to signal nets, each Cc top 3.5 to 4.7 fF, mostly to the summing nodes.
     - mdac on the extracted core, coupling table from the extraction
     - Draw spread 0.11% and gain error 0.18% at tt over 10 samples, extracted.
   * - 23
     - With the core extracted, the residue carried an offset of 5.5 to 5.9 mV at tt and 5.1 to
       8.2 mV at ff_hot, so function (0.615%) and decision_residue (0.535%) missed at ff_hot.
       Above the top-plate switches the SUMN track ran between the PHI1E and PHI1EB tracks,
       whose couplings cancel, and the SUMP track beside PHI1E alone (1.9 fF), so the fall of
       PHI1E put about 3 fC on SUMP alone.
     - high
     - Both summing-node tracks run over the same span, each between two VSS tracks. Each
       couples 0.15 to 0.28 fF to PHI1E and PHI1EB.
     - stage (function), threshold (decision_residue), the coupling table of the extraction
     - Run of 855deb1: function 0.147%, 0.270% and 0.367% and decision_residue
       0.050%, 0.105% and 0.184% at tt, ss_cold and ff_hot.
   * - 24
     - With the tracks balanced, the extracted gain at ff_hot rose to 2.0056 in the zero region
       without mismatch (0.36% error with it), against 1.998 on the schematic. The 3/6
       top-plate switches release more holes than electrons when PHI1E opens them, and the
       rest splits between VCM and the path to the bottom-plate switches, whose resistance
       follows the input level. Slower PHI1E edges made it worse (2.039).
     - high
     - Top-plate switches of equal width, 5/5, whose channel charges nearly cancel. 4/4 gave
       gain errors under 0.07% but a switch time constant of 3.29 ns at ss_cold.
     - mdac with 10 samples at every corner, switches
     - Run of 855deb1: gain error at most 0.185%, 0.209% and 0.196% at tt, ss_cold and
       ff_hot over 10 samples, switch time constant 2.57 ns at ss_cold.
   * - 25
     - At the high-capacitance corner the kit's edge growth adds about 6% to the 7.76 um Cc
       plates and about 1% to the 49.85 um decoupling plates, so Cc grows against the
       decoupling. With 20 pF a reference the model's peak droop of REFP - REFN was 20.07 mV at
       ss_cold, against the plan's 10 mV a reference.
     - low
     - Four 51.1 um plates, 21 pF, on each reference.
     - model (model_droop), ref_loop
     - Run of db318f8: model droop 18.66, 19.13 and 18.13 mV at tt, ss_cold and ff_hot. The
       transistor droop is 21.3, 19.7 and 22.0 mV, listed in ``signoff/pending``.
   * - 26
     - The model recovered each reference through the follower's low-frequency output resistance
       (about 47 ohm), in about 1 ns with 20 pF, while the output impedance peaks at 220 to 350
       ohm near 30 MHz and ref_loop recovers to 0.1 mV in 26 to 30 ns. The conventional MDAC's
       spread read zero, and less decoupling recovered faster.
     - medium
     - The follower's loop crossover, which ref_loop prints, adds its own time constant, in the
       part that the paper's tau gives to beta GBW.
     - model tests (hand values of tau and SR_min, the sweep's trend), model
     - Run of db318f8: loop crossovers of 27 and 29 MHz at tt. Without Cc the model's spread
       at tt misses 1 mV at a quarter of the follower current with any decoupling from 2 to
       20 pF (2.5 to 16 mV), passes at half the current from about 5 pF, and passes at the full
       current with any decoupling (the curve of doc/curve_spread_sweep.png from that run).
   * - 27
     - In PHI1 the OTA outputs, which PHI1E joins to VCM, pull the 40 kohm divider. At the end
       of PHI1, VCM reads 0.821 V at ss_cold and 0.998 V at ff_hot against 0.899 V.
     - low
     - None yet. The residue rows are met, because the residue is differential, and no row
       bounds VCM. It is listed in ``signoff/pending``.
     - model (vcm_v of its transistor sequence)
     - Run of db318f8: VCM 0.911, 0.821 and 0.998 V at tt, ss_cold and ff_hot.
   * - 28
     - In every PHI1E, cmfb_sc tied OUTP and OUTN to VCM and CMCTRL to the bias gate, so the
       OTA's static imbalance current flowed into the 20 kohm divider. Over the stage ramp the
       output common mode averaged 0.829 V at ss_cold (one output down to 0.42 V) and 1.018 V
       at ff_hot (one output up to 1.56 V), and VCM read 0.821 and 0.998 V.
     - high
     - Tried and not kept: a loop closed in both phases, with the refresh on PHI1C and PHI2C
       (which follow PHI1E and PHI2I, and the input clocks while HOLD is high) and the preset
       on the sequencer's PRESET alone, let the outputs collapse at wake-up (the OTA's PMOS
       sources come up after its tail and sinks) and failed ready_settled at ss_cold. The preset
       acts in every PHI1E again, with the refresh kept running through HOLD.
     - stage (vcm_level, output_common_mode), phase_gen (cmfb_clock_overlap, cmfb_preset),
       logic
     - Run of f94c266: VCM 101, 220 and 44 mV off (REFP + REFN)/2 and the output common
       mode 61, 84 and 47 mV off VCM at tt, ss_cold and ff_hot, both rows in
       ``signoff/pending``. With the loop closed, the clean-clone CI run of 167e377 failed
       ready_settled at ss_cold (1.12%).
   * - 29
     - At ff, 1.71 V and 85 C the mdac bench gave a gain error of 0.245% without mismatch, and
       the OTA 50.0 dB at a 1.3 V output, with no CI run at that crossing.
     - medium
     - The short benches' rows have crossed copies at every supply and temperature, and the
       gain error and settling error run at ff_hot with 1.71 V as project rows. The OTA's PMOS
       cascodes are gain-boosted with replica biases (case 39 shows why sizing fell short).
     - ota_loop, ref_loop, switches, bias_start (rows ending _crossed), mdac
       (gain_error_low_supply), settling (settling_error_low_supply), make crossed
     - Run of f94c266: every crossed row met at all twelve combinations, with the OTA at
       68.6 dB or more at 1.3 V and 69.1 dB or more at 0.5 V, and the follower 110.8 mV or
       more above saturation. At ff, 1.71 V, 85 C: gain error 0.187%, settling error
       0.0049%.
   * - 30
     - In refbuf_p the feedback device's source is on VDD while its gate follows the drain node
       through a fixed I R shift, so a supply step lands whole on its Vsg. ref_loop's new
       supply-rejection run reads 11.5 to 12.4 dB for REFP - REFN at every corner and
       combination (REFP alone about 15 dB, REFN 20 to 24 dB), worst at 10 MHz.
     - medium
     - None that holds every other row. Four attempts are in doc/failures.md (the best reached
       15.7 dB), and the row stands in ``signoff/pending``.
     - ref_loop (reference_supply_rejection and its crossed copy)
     - Run of f94c266: 11.5 to 12.1 dB at the three corners and 11.5 to 12.2 dB at the
       combinations. In ``signoff/pending``.
   * - 31
     - The set pins draw 6 to 9 uA from EN on, so a source resistance moves each level by that
       current times R, and the datasheet named only the bench's 50 ohm.
     - low
     - The datasheet states the largest source resistance, with and without a bypass, from a
       run of the stage bench at ff_hot that it names.
     - stage with r_set and c_set
     - Stage at ff_hot on commit ea880c4: 350 ohm keeps REFP within 4.83 mV and REFN within
       3.91 mV of their sources, with or without 100 pF of bypass, and 500 ohm misses
       (6.14 mV).
   * - 32
     - The datasheet said that a conventional MDAC passes 1 mV at a quarter of the follower
       current with any decoupling, and case 26 repeated it, while the curve shows 2.5 to 16 mV
       there. doc/failures.md said the comparators are clocked from PHI1D, while the netlist
       clocks them from PHI1E.
     - low
     - Both texts are read from their sources again.
     - reading of doc/curve_spread_sweep.png and circuits/phase_gen.spice
     - Corrected in the datasheet, case 26 and doc/failures.md.
   * - 33
     - A clean-clone CI run of 7b74f02 spent 227 minutes of processor time, and its runs added
       up to 273 minutes, about two hours on a CI machine of two cores.
     - high
     - The phase generator is built of hand-sized static CMOS gates (about 180 transistors in
       place of 380), and the drawn core is extracted with its fingers merged (134 devices in
       place of 304).
     - the whole sign-off run (README run-time table)
     - Run of f94c266: 62.7 minutes of runs, 13.0 minutes on 8 cores and 70.2 minutes of
       processor time, the stage at most 5.1 minutes a corner.
   * - 34
     - A preset held through HOLD pulls VCM for the whole count, and a 0.6 V dwell does not show
       the largest residue at READY.
     - high
     - The preset ends with the synchroniser, and the stage bench dwells at 0.75 V.
     - stage (ready_settled, output_common_mode)
     - Run of f94c266: ready_settled 0.0042, 0.0069 and 0.0068% at tt, ss_cold and ff_hot
       with the 0.75 V dwell. The preset stays in every PHI1E (case 28).
   * - 35
     - Lean followers cannot meet 34 dB of supply rejection with the present topology.
     - high
     - The rejection row is open (case 30), so the lean cut waits for a topology that meets
       it.
     - ref_loop
     - See case 30.
   * - 36
     - ota_loop measured the common-mode margin only in the PHI2 network.
     - medium
     - ota_loop holds a second core in the PHI1 network (outputs shorted, no next stage) and
       prints cm_phase_margin_phi1_deg.
     - ota_loop (cm_phase_margin_sampling and its crossed copy)
     - Run of f94c266: 88.5, 88.0 and 89.7 degrees at tt, ss_cold and ff_hot, 86.7 degrees
       or more at the combinations.
   * - 37
     - No row saw a droop that is alike in every code, which a back end taking its full scale at
       the end of PHI2 sees as a DAC error.
     - medium
     - The stage bench prints droop_left_mv (at most 1.5 mV), and the model's back end takes
       REFP - REFN at the end of each PHI2.
     - stage (droop_left), model tests (test_droop_left_costs_bits), model
     - Run of f94c266: 0.52, 1.00 and 0.41 mV at tt, ss_cold and ff_hot. Model ENOB 9.66 to
       9.78 with the back end on the end-of-PHI2 level.
   * - 38
     - 150 minutes of runs cannot hold the stage at every crossing and the 30-minute aim on two
       cores.
     - low
     - Only the short benches carry crossed rows. `make crossed` runs the comparator, trip,
       phase generator and settling benches at the crossings, and the mdac bench's 10 samples
       and the stage at ff, 1.71 V, 85 C, and records them under doc/crossed/.
     - make crossed
     - Records of ea880c4: the block benches meet every row at every crossing; at ff, 1.71 V,
       85 C the mdac bench's 10 samples give a gain error of 0.201% and a draw spread of
       0.139%, and the stage misses refp_level (8.4 mV, 18.9 mV in the worst sample),
       vcm_level, output_common_mode and, with mismatch only, function (up to 1.085%, 0.175%
       without).
   * - 39
     - Each PMOS source carries 145 uA against a 195 uA tail, so a full-scale input cuts off one
       cascode, its fold node falls and its booster moves the wrong way. By hand, slewing and
       recovery take about 10 ns at ss_cold against the plan's 8 ns.
     - medium
     - None: the settling rows keep a wide margin on the extracted core.
     - settling (settling_error, settling_error_low_supply)
     - Run of f94c266: settling error 0.0081, 0.0098 and 0.0026% at tt, ss_cold and ff_hot,
       0.0049% at ff, 1.71 V, 85 C.
   * - 40
     - The OTA and CMFB draw about 0.68 mW at tt, which leaves the plan's 0.8 mW aim for a stage
       with lean references out of reach (about 1 mW).
     - low
     - None here: the active_power row (6 mW) is met, and the lean cut of the references sets
       the final figure.
     - stage (active_power)
     - Run of f94c266: active power 1.18 mW at tt.
   * - 41
     - The drawn core is 149.65 um by 164.49 um against the plan's 150 um by 150 um.
     - low
     - None yet; listed in ``signoff/pending`` as a finding.
     - make layout
     - Core 149.65 um by 164.49 um.
   * - 42
     - With SETTLE = 9, READY rises 1.1 to 1.2 us after EN, so the plan's 0.8 us aim needs a
       shorter count, which leaves the CMFB fewer refreshes after the references settle.
     - low
     - None here: the ready_time row (1.5 us) is met, and the count is set when the references
       are cut.
     - stage (ready_time)
     - Run of f94c266: READY 1.171 us after EN at every corner.
   * - 43
     - ota_loop is a small-signal run from one operating point, where PRESET either ties the
       outputs and CMCTRL to fixed levels or leaves CMCTRL with no DC path.
     - low
     - None needed: the bench holds PRE low and gives CMCTRL its DC level through a 10 Gohm
       servo that is open above 10 Hz, so the AC runs see the loop closed through the sense
       capacitors.
     - ota_loop
     - Both common-mode margins are printed at every corner and combination.
   * - 44
     - A merged 496 um device is wider than the widest model bin, and finds a model only if the
       simulator bins by the width of one finger.
     - low
     - None needed: the schematic already gives these devices their whole width with nf, and
       every bench that simulates the merged netlist runs.
     - every bench through mdac_core
     - Run of f94c266: every bench through mdac_core ran on the merged netlist.
   * - 45
     - With EN tied high while VDD ramps, the sequencer (no power-on reset) raises READY before
       the references and residue settle.
     - medium
     - Datasheet: hold EN low until VDD reaches 1.71 V.
     - none
     - No bench ramps the supply.
