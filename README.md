# fermdac

fermdac is the front stage of a 10-bit, 10 MS/s pipelined ADC on SKY130 at 1.8 V. It is a 1.5-bit fully differential MDAC with flip-around feedback, two StrongARM comparators, flipped-voltage-follower reference buffers, a constant-gm bias and a SystemVerilog wake-up sequencer. A compensation capacitor Cc, split into two halves a side, carries the whole reference charge, so REFP and REFN give the same charge in every sampling phase whatever the code. This is the constant-charging capacitor compensation of Mok et al., "Model, Characterization and Solutions of Unstable Reference Voltage for Very-High-Speed Pipelined A/D Converters", Section IV-B, Method 1.

This is a first cut. Every block is transistors and the whole stage converts at the typical corner. The core layout, the Python model, the sequencer's own testbench and flow, and the planted faults are not built yet. `signoff/pending` lists them with every row that is not met.

```
 INP,INN --+--> cap_array (Cs, Cf, Cc halves, TG switches) --> ota_fc + cmfb_sc --> OUTP,OUTN
           |         ^ REFP, REFN, VCM               ^ Cc selects SA XA SB XB
           +--> comparator x2 <-- threshold_ladder   |
           |         | decision, valid               |
 PHI1,PHI2 +--> phase_gen -------------------------------------------------------> D1,D0
                     ^ HOLD, clock gating
 EN --> wake_sequencer --> READY           REFP_SET --> refbuf_p --> REFP --+
              | BIAS_EN --> bias_cgm       REFN_SET --> refbuf_n --> REFN --+--> vcm_divider --> VCM
```

## Results

Every figure below comes from a schematic simulation (no layout is extracted yet) of the bench named, in `signoff run signoff/fermdac.toml` or `signoff sim signoff/fermdac.toml BENCH --corner CORNER`. The limit is the specification's unless the row is marked as a project row.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Residue error on a ramp, % of full scale | stage | 0.133 | 0.223 | 0.177 | 0.5 |
| Residue after READY against the settled residue, % | stage | 0.060 | 0.006 | 0.005 | 0.1 |
| Reference spread across codes, mV | stage | 0.0024 | 0.045 | 0.0009 | 1 |
| Enable to READY, us | stage | 1.171 | 1.171 | 1.171 | 1.5 |
| Active power, mW | stage | 1.170 | 0.675 | 1.910 | 6 (tt) |
| REFP against REFP_SET, mV (project row) | stage | 2.81 | 4.32 | 2.56 | 5 |
| REFN against REFN_SET, mV (project row) | stage | 1.28 | 3.70 | 1.84 | 5 |
| Power-down supply current, uA | powerdown | | | 5.57 | 10 (ff_hot) |
| Settling error at the end of PHI2, % of full scale | settling | 0.014 | 0.024 | 0.007 | 0.1 |
| Time to 0.05% of a full-scale step, ns | settling | 22.7 | 28.8 | 17.7 | |
| Static gain error, worst of 10 mismatch samples, % | mdac | 0.131 | 0.133 | 0.149 | 0.3 |
| Reference draw spread across codes, % | mdac | 0.94 | 0.76 | **1.11** | 1 |
| OTA loop phase margin at a feedback factor of 0.30, degrees | ota_loop | 84.8 | 88.4 | 83.6 | 55 |
| CMFB loop phase margin, degrees | ota_loop | 96.2 | 95.2 | 96.8 | 45 |
| OTA DC gain at a 1.3 V output, dB (project row) | ota_loop | 65.9 | 64.3 | 65.9 | 62 |
| REFP follower phase margin, degrees | ref_loop | 64.3 | 77.8 | 64.2 | 45 |
| REFN follower phase margin, degrees | ref_loop | 68.6 | 65.8 | 66.8 | 45 |
| Bias start-up, us | bias_start | 0.170 | 0.190 | 0.162 | 0.5 |
| Comparator trip points, mV | threshold | +-196 | +-125 | +-255 | |
| Residue error at 0.01 to 5 mV from each trip point, % (project row) | threshold | 0.027 | 0.042 | 0.035 | 0.5 |

Every column comes from one `signoff run signoff/fermdac.toml` of this revision. The reference draw at ff_hot misses its row and stands in `signoff/pending`, with the comparator trip-point shift described in `doc/failures.md`. The ss_cold corner is ss transistors with high resistance and capacitance at 1.71 V and -40 C, and ff_hot is ff with low resistance and capacitance at 1.89 V and 85 C.

The residue of the tt stage run is plotted in `doc/stage_residue_tt.png`, made by `scripts/plot_stage.py` from that run's record.

![Residue on a ramp, schematic, tt](doc/stage_residue_tt.png)

## Running it

The project needs the sign-off tool `signoff`, ngspice 45, Yosys with `read_slang`, the SKY130 PDK under `$PDK_ROOT` and Python 3 with venv. `signoff` judges every figure against the specification, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh clone, this runs the whole stage at the typical corner (about 11 minutes on one core), prints its figures and draws its residue into `build/stage-tt/residue.png`:

```
make stage
```

This runs the tests of the measurement and netlist scripts, then `signoff run` on every configuration in `signoff/`, as CI does:

```
make check
```

`make stage CORNER=ss_cold` runs another corner. `signoff sim signoff/fermdac.toml BENCH --corner tt` runs one bench while you design.

## Interface

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | input | 1.6 V peak-to-peak differential around 0.9 V |
| PHI1, PHI2 | input | non-overlapping phases, 10 MHz, 47 ns high, 3 ns gaps |
| EN | input | high to run, low for power-down |
| REFP_SET, REFN_SET | input | reference levels, 1.3 V and 0.5 V |
| OUTP, OUTN | output | differential residue, taken at the fall of PHI2 |
| D1, D0 | output | code, 00 for m = -1, 01 for m = 0, 10 for m = +1, registered at the fall of PHI2 |
| READY | output | high once the residue is settled after EN |
| REFP, REFN | output | buffered references, decoupled by 20 pF each |

The residue is OUTP - OUTN = 2 (INP - INN) - m (REFP - REFN). Block ports are listed in `doc/blocks.md`.

## Costs and changes from the published method

Cc lowers the feedback factor from one half to one third, so the OTA needs 1.5 times the bandwidth and a higher loop gain for the same settling and gain error. With parasitics the factor is 0.302 at tt (ota_loop bench, schematic, in the same sign-off run).

Cc is split into two halves a side. For m = 0 one half goes straight and one crossed, so the injected charge is zero while every code loads the summing nodes alike. In the published method Cc is reset for m = 0, which would leave that code at a feedback factor of one half.

The Cc selects open ahead of the Cf and bottom-plate switches at the end of PHI2, so that the charge that Cc carries into the next sampling phase does not follow the residue.

## Documents

- `doc/blocks.md`: ports, switch phases and code logic.
- `doc/design_review.rst`: the review of the plan, with the run that covers each case.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `signoff/fermdac.toml`: cells, benches and the project's own rows. `signoff/fermdac.limits.toml` is an exact copy of the locked limits.
