# Crossed corners at 855deb1

These figures come from commit 855deb1, with mdac_core simulated from its extracted layout and every other block from its schematic, run by `scripts/crossed.py --benches ota_loop settling switches` on 2026-12-20. The run took 11 minutes of wall time on 7 cores and its runs lasted 75 minutes added together, with one ngspice thread a run, and mismatch was off.

The crossings are extra corners in `scripts/crossed.toml`, which includes the project configuration. It lies outside `signoff/`, so CI never runs it. Supply and temperature crossings keep the passives of their process corner (ss with high resistance and capacitance, ff with low, tt nominal). The passive crossings keep the supply and temperature of their own process corner. The trip bench runs its one nominal sample here, so its trip points carry no mismatch.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v89_85c | ss | 1.89 | 85 | high |
| ff_1v71_m40c | ff | 1.71 | -40 | low |
| ff_1v71_85c | ff | 1.71 | 85 | low |
| tt_m40c | tt | 1.8 | -40 | nominal |
| tt_85c | tt | 1.8 | 85 | nominal |
| ss_cold_rc_low | ss | 1.71 | -40 | low |
| ff_hot_rc_high | ff | 1.89 | 85 | high |

Each run's deck and log are in `build/crossed/spec/BENCH/CORNER/`.

## Project rows

Each row of `signoff/fermdac.toml` whose figure comes from one of these benches, at every crossing.

| Row | Figure | Limit | ss_1v89_85c | ff_1v71_m40c | ff_1v71_85c | tt_m40c | tt_85c | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| settling_error | settling.error_pct | at most 0.1 | 0.03454 | 0.05854 | 0.09922 | 0.06037 | 0.02764 | 0.05159 | 0.02715 |
| phase_margin | ota_loop.phase_margin_deg | at least 55 | 86.49 | 83.6 | 84.61 | 85.07 | 85.48 | 87.03 | 85.45 |
| cm_phase_margin | ota_loop.cm_phase_margin_deg | at least 45 | 97.6 | 100.9 | 98.65 | 99.97 | 98.82 | 100.8 | 97.85 |
| ota_gain_low | ota_loop.gain_db_0p5 | at least 62 | 67.16 | 70.38 | 67.53 | 71.48 | 68.17 | 71.76 | 67.72 |
| ota_gain_mid | ota_loop.gain_db_0p9 | at least 62 | 71.44 | 70.14 | 68.38 | 71.77 | 70.18 | 72.37 | 69.55 |
| ota_gain_high | ota_loop.gain_db_1p3 | at least 62 | 67.31 | 63.77 | **49.99** missed | 68.03 | 62.7 | 64.47 | 65.61 |
| switch_time_constant | switches.rc_max_ns | at most 3 | 1.564 | 1.328 | 1.387 | 1.427 | 1.457 | 2.568 | 1.123 |

## Failures

- ota_gain_high at ff_1v71_85c: 49.99 against at least 62

## Every figure

The benches print more figures than the rows judge. They are listed here by bench.

### ota_loop (mdac_core)

| Figure | ss_1v89_85c | ff_1v71_m40c | ff_1v71_85c | tt_m40c | tt_85c | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| phase_margin_deg | 86.49 | 83.6 | 84.61 | 85.07 | 85.48 | 87.03 | 85.45 |
| cm_phase_margin_deg | 97.6 | 100.9 | 98.65 | 99.97 | 98.82 | 100.8 | 97.85 |
| unity_gain_mhz | 32.42 | 48.62 | 37.35 | 45.54 | 34.94 | 50.67 | 32.63 |
| cm_unity_gain_mhz | 22.43 | 15.32 | 21.62 | 17.45 | 20.18 | 19.85 | 21.36 |
| loop_gain_db | 59.46 | 58.06 | 56.27 | 59.8 | 58.15 | 60.07 | 57.84 |
| beta_code0 | 0.2807 | 0.2684 | 0.2683 | 0.2751 | 0.2748 | 0.2692 | 0.281 |
| gain_db_0p5 | 67.16 | 70.38 | 67.53 | 71.48 | 68.17 | 71.76 | 67.72 |
| gain_db_0p9 | 71.44 | 70.14 | 68.38 | 71.77 | 70.18 | 72.37 | 69.55 |
| gain_db_1p3 | 67.31 | 63.77 | 49.99 | 68.03 | 62.7 | 64.47 | 65.61 |

### settling (mdac_core)

| Figure | ss_1v89_85c | ff_1v71_m40c | ff_1v71_85c | tt_m40c | tt_85c | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| error_pct | 0.03454 | 0.05854 | 0.09922 | 0.06037 | 0.02764 | 0.05159 | 0.02715 |
| error_fullscale_pct | 0.03454 | 0.05854 | 0.09922 | 0.06037 | 0.02764 | 0.05159 | 0.02715 |
| error_zero_code_pct | 0.008031 | 0.002875 | 0.002131 | 0.004969 | 0.004006 | 0.001969 | 0.007931 |
| settle_0p05_ns | 31.28 | 24.68 | 116.3 | 25.61 | 27.48 | 24.24 | 32.26 |
| residue_fullscale_v | 0.759 | 0.7588 | 0.7545 | 0.7592 | 0.7583 | 0.7593 | 0.7583 |

### switches (mdac_core)

| Figure | ss_1v89_85c | ff_1v71_m40c | ff_1v71_85c | tt_m40c | tt_85c | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| ron_bottom_max_ohm | 669.4 | 580.3 | 599.7 | 622.2 | 627.5 | 1176 | 480.9 |
| ron_ref_max_ohm | 1016 | 875.6 | 904.6 | 942.8 | 949.5 | 1813 | 724.4 |
| ron_top_max_ohm | 1564 | 1328 | 1387 | 1427 | 1457 | 2568 | 1123 |
| ron_cc_top_max_ohm | 2155 | 1846 | 1891 | 2011 | 1998 | 3911 | 1512 |
| ron_short_max_ohm | 1016 | 875.6 | 904.6 | 942.8 | 949.5 | 1813 | 724.4 |
| ron_feedback_max_ohm | 498.6 | 435.3 | 448.5 | 465.8 | 468.4 | 876.2 | 359.8 |
| ron_cs_short_max_ohm | 669.4 | 580.3 | 599.7 | 622.2 | 627.5 | 1176 | 480.9 |
| ron_cc_short_max_ohm | 1016 | 875.6 | 904.6 | 942.8 | 949.5 | 1813 | 724.4 |
| ron_select_max_ohm | 2155 | 1846 | 1891 | 2011 | 1998 | 3911 | 1512 |
| ron_cmfb_max_ohm | 4580 | 3857 | 3902 | 4270 | 4175 | 8447 | 3116 |
| ron_refn_ohm | 337.2 | 213.1 | 336.3 | 240.2 | 329.2 | 350.6 | 255 |
| ron_pair_max_ohm | 1016 | 875.6 | 904.6 | 942.8 | 949.5 | 1813 | 724.4 |
| rc_max_ns | 1.564 | 1.328 | 1.387 | 1.427 | 1.457 | 2.568 | 1.123 |
