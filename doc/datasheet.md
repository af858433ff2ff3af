# fermdac datasheet

fermdac is the front stage of a 10-bit, 10 MS/s pipelined ADC on SKY130 at 1.8 V. It samples a 1.6 V peak-to-peak differential input, resolves it to a 1.5-bit code and gives the residue 2 Vin - m Vref to the next stage. The stage contains a fully differential flip-around MDAC with a folded-cascode OTA, two StrongARM comparators, flipped-voltage-follower reference buffers with on-chip decoupling, a constant-gm bias and a wake-up sequencer.

A compensation capacitor Cc carries the whole reference charge. Every sampling phase therefore draws the same charge from REFP and REFN whatever the code, and the reference error does not depend on the input. This is the constant-charging capacitor compensation of Mok et al., "Model, Characterization and Solutions of Unstable Reference Voltage for Very-High-Speed Pipelined A/D Converters", Section IV-B, Method 1.

## Block diagram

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

Cs, Cf and Cc are 0.5 pF a side, built from 125 fF units of cap_mim_m3_1 in a common-centroid array with dummies. Each Cc is split into two halves. The OTA, its switched-capacitor common-mode feedback and the capacitor array with its switches form the drawn core, mdac_core.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | input | 1.6 V peak-to-peak differential around 0.9 V |
| PHI1, PHI2 | input | non-overlapping phases, 10 MHz, 47 ns high, 3 ns gaps |
| EN | input | high to run, low for power-down. Hold EN low until VDD is within its range. |
| REFP_SET, REFN_SET | input | reference levels, 1.3 V and 0.5 V |
| OUTP, OUTN | output | differential residue, valid at the fall of PHI2 |
| D1, D0 | output | code, 00 for m = -1, 01 for m = 0, 10 for m = +1, registered at the fall of PHI2 |
| READY | output | high once the residue is settled after EN |
| REFP, REFN | output | buffered references, each decoupled by 26 pF on chip |

The residue is OUTP - OUTN = 2 (INP - INN) - m (REFP - REFN), and the comparators switch at plus and minus Vref/4 (200 mV). The ports of every block are listed in the block interfaces document.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode | | 0.9 | | V |
| Differential input | -0.8 | | 0.8 | V |
| REFP_SET | | 1.3 | | V |
| REFN_SET | | 0.5 | | V |
| Set-pin source resistance | | 50 | 350 | ohm |
| Clock rate | | 10 | | MHz |
| Phase high time | | 47 | | ns |
| Non-overlap gap | | 3 | | ns |
| Load on OUTP and OUTN | | 0.5 pF a side, sampled in PHI2 | | |

The benches drive every input through 50 ohm with 1 ns edges, and each set pin through 50 ohm and 5 nH.

Each set pin draws a steady current from EN on (about 9.2 uA out of REFP_SET and 7.8 uA into REFN_SET at ff_hot, the replica and the comparator ladder together), so a source resistance moves each reference by that current times the resistance. Without mismatch, and up to 350 ohm at each pin, REFP and REFN stay within 5 mV of their sources and every residue after READY within 0.1% of the settled one, with or without 100 pF of bypass at the pin. With mismatch the replica's offset reaches REFP, and the 5 mV is missed at tt and ss_cold as well.

| Source at each set pin | REFP against its source | REFN against its source | Residue after READY |
|---|---|---|---|
| 200 ohm | 3.52 mV | 2.77 mV | 0.0070% |
| 350 ohm | 4.83 mV | 3.91 mV | 0.0071% |
| 350 ohm and 100 pF | 4.82 mV | 3.92 mV | 0.0067% |
| 500 ohm | 6.14 mV | 5.05 mV | 0.0071% |

These come from the stage bench at ff_hot, where the pins draw the most, with the core extracted and every other block as its schematic: `signoff sim signoff/fermdac.toml stage --corner ff_hot --at r_set=200,350,500` and `--at r_set=350 --at c_set=100p`, run on commit ea880c4. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, high resistance and capacitance) and ff_hot (1.89 V, 85 C, low resistance and capacitance).

## Electrical characteristics

<!-- characteristics: written by scripts/results_table.py -->

Values from the whole sign-off run of commit b521e57 (`make check` in a clean clone, 2026-12-21). Minimum and maximum are taken over the corners at which the row is judged and over every mismatch sample, and the typical value is the tt figure (the median of its samples where the row has samples). The last column says what was simulated.

| Parameter | Figure | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| settling_error | settling.error_pct | 0.002625 | 0.008337 | 0.009794 | % | at most 0.1 | extracted core, other blocks schematic |
| ref_spread | stage.ref_spread_mv | 0.02126 | 0.05217 | 0.06636 | mV | at most 1 | extracted core, other blocks schematic |
| gain_error | mdac.gain_error_pct | 0.1253 | 0.152 | 0.1757 | % | at most 0.3 | extracted core, other blocks schematic |
| phase_margin | ota_loop.phase_margin_deg | 84.33 | 86.06 | 88.17 | deg | at least 55 | extracted core, other blocks schematic |
| ready_time | stage.ready_us | 1.171 | 1.171 | 1.171 | us | at most 1.5 | extracted core, other blocks schematic |
| active_power | stage.active_mw |  | 1.18 |  | mW | at most 6 | extracted core, other blocks schematic |
| powerdown_current | powerdown.supply_ua | 1.626 |  | 1.626 | uA | at most 10 | extracted core, other blocks schematic |
| ref_spread_slow (stretch) | stage.ref_spread_mv | 0.06636 |  | 0.06636 | mV | at most 0.5 | extracted core, other blocks schematic |
| model_enob (stretch) | model.enob | 9.776 |  | 9.776 | bit | at least 9 | model, block runs on the extracted core, other blocks schematic |
| function_typical | stage.residue_error_pct |  | 0.1582 |  | % | at most 0.5 | extracted core, other blocks schematic |
| function | stage.residue_error_pct | 0.1123 | 0.1582 | 0.2263 | % | at most 0.5 | extracted core, other blocks schematic |
| ready_settled | stage.ready_error_pct | 0.004124 | 0.004124 | 0.00686 | % | at most 0.1 | extracted core, other blocks schematic |
| reference_draw | mdac.draw_spread_pct | 0.1468 | 0.1735 | 0.271 | % | at most 1 | extracted core, other blocks schematic |
| cm_phase_margin | ota_loop.cm_phase_margin_deg | 99.57 | 102.7 | 103.2 | deg | at least 45 | extracted core, other blocks schematic |
| refp_phase_margin | ref_loop.refp_phase_margin_deg | 75.47 | 77.05 | 78.52 | deg | at least 45 | schematic |
| refn_phase_margin | ref_loop.refn_phase_margin_deg | 62.23 | 64.67 | 68.43 | deg | at least 45 | schematic |
| bias_startup | bias_start.start_us | 0.1621 | 0.1697 | 0.1896 | us | at most 0.5 | schematic |
| model_agreement | model.spread_error_mv | 0.02196 | 0.04692 | 0.09787 | mV | at most 0.3 | model, block runs on the extracted core, other blocks schematic |
| logic_bench | logic.failures |  | 0 |  |  | at most 0 | RTL in Icarus |
| logic_reset | logic.unknown_outputs |  | 0 |  |  | at most 0 | RTL in Icarus |
| flow_setup_slack | flow.setup_slack_ns |  | 44.9 |  | ns | at least 0 | routed sequencer, OpenROAD |
| flow_hold_slack | flow.hold_slack_ns |  | 0.1061 |  | ns | at least 0 | routed sequencer, OpenROAD |
| flow_violations | flow.violations |  | 0 |  |  | at most 0 | routed sequencer, OpenROAD |
| refp_level | stage.refp_error_mv | 1.506 | 1.506 | 2.728 | mV | at most 5 | extracted core, other blocks schematic |
| refn_level | stage.refn_error_mv | 1.629 | 1.681 | 4.36 | mV | at most 5 | extracted core, other blocks schematic |
| refp_set_current | stage.refp_pin_ua | 5.672 | 7.18 | 9.208 | uA | at most 10 | extracted core, other blocks schematic |
| refn_set_current | stage.refn_pin_ua | 5.147 | 6.319 | 7.84 | uA | at most 10 | extracted core, other blocks schematic |
| ota_gain_low | ota_loop.gain_db_0p5 | 69.06 | 76.54 | 77.37 | dB | at least 62 | extracted core, other blocks schematic |
| ota_gain_mid | ota_loop.gain_db_0p9 | 77.89 | 79.76 | 79.76 | dB | at least 62 | extracted core, other blocks schematic |
| ota_gain_high | ota_loop.gain_db_1p3 | 75.33 | 78.61 | 78.61 | dB | at least 62 | extracted core, other blocks schematic |
| switch_time_constant | switches.rc_max_ns | 1.123 | 1.431 | 2.568 | ns | at most 3 | schematic |
| comparator_delay | comparator.delay_5mv_ns | 0.5321 | 0.6733 | 0.8872 | ns | at most 2.5 | schematic |
| trip_points | trip.trip_error_mv | 2.173 | 6.763 | 17.11 | mV | at most 50 | schematic |
| model_droop | model.model_droop_mv | 18.44 | 18.45 | 18.47 | mV | at most 20 | model, block runs on the extracted core, other blocks schematic |
| model_droop_agreement | model.droop_error_pct | 0.9193 | 0.9193 | 6.969 | % | at most 20 | model, block runs on the extracted core, other blocks schematic |

The benches also print these figures, which no row judges.

| Figure | Words | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| model.tran_droop_mv | peak droop of REFP - REFN at the start of sampling | 17.27 | 18.28 | 18.93 | mV | extracted core, other blocks schematic |
| model.noise_uv_rms | input-referred noise, kT/C, OTA and references, a .noise estimate | 236.4 | 277.5 | 324.3 | uV rms | model, block runs on the extracted core, other blocks schematic |
| model.enob | ENOB of a 10-bit pipeline led by the stage | 9.66 | 9.743 | 9.776 | bit | model, block runs on the extracted core, other blocks schematic |

<!-- end of characteristics -->

Rows marked stretch are goals that gate nothing. The stage bench resolves the reference spread only down to its own numerical floor, which the README quotes beside each corner's figure. The model rows come from the Python model in `model/`, which takes its parameters from block runs at the same corner. Its noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The README lists every row of the sign-off with its worst value at each corner.

## Typical curves

The pictures are drawn by `scripts/plot_datasheet.py` from the run folders of the sign-off run named in each title, except the layout, which `scripts/render_layout.py` draws from the built core.

![Residue transfer](curve_residue.png)

The residue of the stage bench's ramp at tt, against 2 Vin - m Vref. The core is the extracted layout.

![REFP - REFN through a ramp](curve_reference.png)

REFP - REFN through a ramp of eight conversions, from the model with the parameters of the model bench at tt, with and without Cc. With Cc every sampling phase draws the same charge, so the droop is larger but the same in every conversion, and so is the level left at the end of each phase. Without Cc the charge drawn in each amplification phase follows the code and the input, and the level left at the end of the phase follows them too.

![Spread against decoupling](curve_spread_sweep.png)

The reference spread of a conventional MDAC (Cc removed), from the model, against the decoupling on each reference and the follower current, scaled from the design's followers. With Cc the model's spread is zero at every point. You can read from it what the technique saves. With the tt parameters of the run of f94c266, a conventional MDAC misses the 1 mV row at a quarter of the follower current with any decoupling from 2 to 20 pF (3 to 22 mV). At half the current it passes from about 10 pF of decoupling upwards, and at the full current it passes with any decoupling (0.03 to 0.11 mV). The curves for twice and four times the current lie below the plotted range.

![Settling of a full-scale step](curve_settling.png)

The residue error of a full-scale step during a 47 ns PHI2 at each corner, against the value settled in a 197 ns PHI2, on the extracted core.

![OTA loop gain](curve_loop_gain.png)

The differential loop gain of the OTA in the amplification network for code 0, with the next-stage load, at each corner, on the extracted core.

![Wake-up](curve_wake_up.png)

EN, READY, REFP - REFN and the residue from EN to the first conversions at tt. The input is held at 0.75 V.

![Core layout](mdac_core_layout.png)

The drawn core, 149.65 um by 164.49 um as `make layout` builds it.

## Wake-up and power-down

With EN low every block is off. The bias, the ladder and the VCM divider carry no current, every switch phase is open, the internal clocks are gated ahead of their buffers, and REFP is parked at VSS and REFN at VDD. The summing nodes, the Cc plates and VCM are parked at VSS. The clocks may keep running.

Hold EN low until VDD has reached 1.71 V. The sequencer is cleared only by EN low and has no power-on reset, so with EN tied high while the supply ramps, READY rises before the references and the residue have settled.

When EN rises, the sequencer releases the bias at once. It synchronises EN to PHI1 in two flip-flops and then holds the MDAC in its sampling state (HOLD high) for SETTLE = 9 PHI1 cycles, while the followers charge their decoupling with their strong devices and the replicas' load-copy filters are precharged. Until the synchroniser has passed EN, PRESET sets the OTA outputs to VCM and the CMFB's control node to the bias gate, and so does every PHI1E after it. The CMFB's refresh capacitors keep running on PHI1 and PHI2 through the count. HOLD falls at a PHI1 edge, and READY rises at the PHI1 edge after the first complete PHI2. Every residue after READY is settled, so you can use the first code and residue that follow it. EN low clears the sequencer at once, without waiting for a clock.

| Signal | After EN rises | After EN falls |
|---|---|---|
| BIAS_EN (internal) | at once | at once |
| HOLD (internal) | falls after the two synchroniser cycles and SETTLE cycles of PHI1 | rises at once |
| READY | rises one PHI1 cycle after HOLD falls | falls at once |
| PRESET (internal) | rises at once, falls at the second PHI1 rise | falls at once |

## Changes from the published method and their costs

Cc lowers the feedback factor from one half to one third, so the OTA needs 1.5 times the bandwidth and a higher loop gain for the same settling and gain error. The ota_loop bench prints the factor as beta_code0. The wiring on each summing node and the shields of the Cc tops put it below the plan's 0.30 on the extracted core, and the loop gain still leaves twice the margin that the 0.3% gain error needs. Cc makes up a third of the capacitor array, and the noise gain of the OTA rises from 2 to 3.

Cc is split into two halves a side. For m = 0 one half goes straight and one crossed, so the injected charge is zero while every code loads the summing nodes alike. In the published method Cc is reset for m = 0, which would leave that code at a feedback factor of one half and a different settling.

In PHI2 the four Cc bottom plates are shorted together with no source, so they return to about VCM in every code, and the next PHI1 recharges them from REFP and REFN by the same amount.

At the end of PHI2 the Cc selects open first, while the loop still holds the summing nodes. The two tops of each Cc pair are then shorted (PS) while the four bottoms are still shorted, and only then does PHI2I open the bottoms. Each pair's total charge is the same in every code, so the short leaves every half with the same charge whatever the code and the OTA offset. Both orders are held by logic and not by a race of gate delays. PS closes only when every select is sensed open and PHI2I is still high, and PHI2I falls only two delay gates after PS has closed.

The Cc selects are three one-hot enables that stay low until the comparator decision that selects them is valid. A late decision costs settling time only, and a decision that never comes leaves Cc off and reports m = 0, which the redundancy absorbs.

The reference switches have their own phase, PHI1R, from their own buffers. On a shared PHI1D line the input switches' channel charge, which follows the input, bent the edge, and the share of the reference switches' injection that went back into REFP followed the input. The comparators are clocked from PHI1E, so their kickback reaches the inputs only after the top plates hold the sampled charge. The top-plate switches have equal NMOS and PMOS widths, because a net channel charge that splits with the input level would add a gain error.

The OTA's PMOS cascodes are gain-boosted. The constant-gm bias gives 6.6 uA at ss_cold and 16.3 uA at ff_hot for 10 uA at tt, and at 1.71 V and 85 C the two PMOS devices above a 1.3 V output share only 0.41 V at 1.6 times the nominal current, where sizing alone gave about 55 dB. Each cascode's gate is driven by a small NMOS-pair amplifier that holds its source on a replica of the source's own saturation voltage, and the cascode and sink biases come from replica stacks that track the current. The plan names boosting as the fallback for this case. The OTA and its CMFB draw about 0.68 mW at tt.

The common-mode feedback's refresh capacitors run on their own clocks, PHI1C and PHI2C, which follow PHI1E and PHI2I in conversions and the input clocks while HOLD is high. Its preset still sets the outputs to VCM and the control node to the bias gate in every PHI1E, so the OTA's static imbalance current flows into the VCM divider there. A loop closed in both phases was built and run: the OTA's PMOS sources come up after its tail and sinks at wake-up, the outputs then collapse to a rail, and the loop, whose control node carries far more gate capacitance than its sense capacitors, recovers too slowly for the first conversions at ss_cold. The known limits below give the figures.

The comparator thresholds come from a resistor ladder between REFP_SET and REFN_SET, never from the decoupled REFP and REFN, so comparator kickback cannot reach the references, and the tap common mode equals the input common mode at every supply.

Each reference follower takes its gate from a replica at the same current density, a fortieth (REFP) or a twentieth (REFN) of its size, so each set pin carries a few microamperes. A servo amplifier in its place would add about 10 mV of untrimmed offset. The paper's buffer is an op-amp, and its equations model it with one pole at the feedback factor of the buffer. The model here adds the time constant of the follower's output resistance with the decoupling to that of the follower's own loop.

In the layout, VSS tracks, strips and plates fence every Cc plate from the nets that move with the input, because any coupling to them draws an input-dependent charge from the references.

## Known limits

These are listed in `signoff/pending`. The first three fail project rows of the sign-off, which gives SIGNOFF OPEN for `signoff/fermdac.toml`. The figures come from the whole sign-off run of commit f94c266 (`make check` in a clean clone, 2026-12-21), with the core extracted.

- The CMFB preset ties the OTA outputs to VCM in every PHI1E, so the OTA's static imbalance current flows into the VCM divider. VCM sits up to 220 mV off (REFP + REFN)/2 at ss_cold (44 mV at ff_hot, 101 mV at tt), and the output common mode up to 84 mV off VCM at the residue instant. The residue is differential, and every residue row is met.
- REFP - REFN rejects a supply step by only 11.5 to 12.4 dB from 1 kHz to 10 MHz, against the 34 dB of the project row, at every corner and combination of supply and temperature. A 100 mV step on VDD moves Vref by about 25 mV.
- At 1.89 V and -40 C and at ff, 1.71 V, 85 C, REFP sits 6.1 to 8.2 mV from its set pin in the follower bench. The stage's level rows (5 mV) are met at the three corners of the specification without mismatch, which is how the stage bench judges them. With mismatch REFP misses its row at tt and ss_cold. At ff, 1.71 V, 85 C REFP misses it even without mismatch (8.4 mV, and 18.9 mV in the worst of 10 mismatch samples) and REFN with mismatch (11.7 mV in the worst sample), in the crossed record of commit ea880c4. There, with mismatch, the residue error reaches 1.085% against 0.175% without. With mismatch the residue error also exceeds 0.5% at ss_cold. An input offset of about 6 mV times the noise gain of three would give the crossing's figure; the cause was not traced.
- The input-referred noise estimate (kT/C, OTA and references) is 236 to 324 uV rms, above the plan's 150 uV rms. The estimate integrates the OTA's .noise over a wide band, so it is pessimistic. The model's ENOB is 9.66 to 9.78.
- The drawn core is 149.65 um by 164.49 um, over the plan's 150 um by 150 um.
- The model's settling error is far smaller than the settling bench's, because the model has no slow tail (common-mode feedback, reference recovery and charge injection). The ENOB estimate leaves that part of the error out.

## Model

The model in `model/` applies the paper's equations 1 to 5 to this stage: the charge drawn in each phase for each code from the capacitor sums, the peak droop of REFP - REFN, the minimum slew rate, and the recovery. The recovery time constant is the follower's output resistance times the decoupling plus the time constant of the follower's own loop crossover, which takes the part that the paper gives to beta GBW. It also gives the OTA's slewing and two-pole settling at the feedback factor, the static gain error from loop gain and capacitor mismatch, the offset and the input-referred noise, and simulates a 10-bit pipeline led by this stage, with ideal later stages, for ENOB. The later stages take their full scale from REFP - REFN at the end of each PHI2, while this stage's DAC uses the level held on Cc at the end of PHI1, so what is left of the droop between the two enters the ENOB as a DAC error. The model bench compares it with its own short transistor run through codes -1, 0 and +1, on the reference spread and on the peak droop. With Cc removed the model prints the spread of a conventional MDAC, which gates nothing.
