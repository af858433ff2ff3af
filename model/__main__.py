"""Stage model figures"""

import argparse
import sys

import numpy as np

from . import noise, params, pipeline, reference, settling, static, sweep

SWEEP_C_DEC = np.linspace(2e-12, 20e-12, 10)
SWEEP_CURRENT = np.array([0.25, 0.5, 1.0, 2.0])


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"model: {text}", flush=True)


def write_sweep(p, path):
    """Write the spread grid as CSV, one row a point, for the datasheet plot."""
    grid = sweep.spreads(p, SWEEP_C_DEC, SWEEP_CURRENT)
    lines = ["c_dec_pf,current_scale,spread_mv,conventional_spread_mv"]
    for row, c_dec in enumerate(grid["c_dec"]):
        for column, scale in enumerate(grid["current_scale"]):
            lines.append(f"{c_dec * 1e12:.4g},{scale:.4g},{grid['compensated'][row, column] * 1e3:.6g},"
                         f"{grid['conventional'][row, column] * 1e3:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description="Print the stage model's figures.")
    parser.add_argument("params", help="TOML parameter file")
    parser.add_argument("--samples", type=int, default=4096, help="samples of the ENOB record")
    parser.add_argument("--sweep", metavar="CSV", help="also write the spread against decoupling and follower current")
    args = parser.parse_args(argv)

    # Read the parameters
    progress(f"reading {args.params}")
    try:
        p = params.load(args.params)
    except ValueError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    capacitors = p.capacitors
    from_capacitors = capacitors.cf / (capacitors.cs + capacitors.cf + capacitors.cc + capacitors.c_sum)
    progress(f"feedback factor {p.ota.beta:.3f} from the run, {from_capacitors:.3f} from the capacitors and c_sum")

    # Reference droop and spread
    progress("reference droop at the start of sampling and spread over a ramp, with and without Cc")
    step_refp, step_refn = reference.droops(p, 0, "sample")
    for name, step in (("REFP", step_refp), ("REFN", step_refn)):
        follower = getattr(p, name.lower())
        tau = reference.time_constant(follower, p.capacitors.cc)
        needed = reference.min_slew_rate(step, tau)
        kind = "exponential" if reference.slew_rate(follower, p.capacitors.cc) >= needed else "slewing first"
        progress(f"{name} moves {step * 1e3:+.3g} mV, tau {tau * 1e9:.3g} ns, SR_min {needed / 1e6:.3g} V/us, "
                 f"recovery {kind}")
    figure("peak_droop_mv", reference.peak_droop(p) * 1e3)
    figure("spread_mv", reference.spread(p) * 1e3)
    figure("conventional_spread_mv", reference.spread(p, compensated=False) * 1e3)

    # Settling of the largest residue step
    progress(f"settling of a {reference.vref(p):.3g} V residue step in {settling.settling_window(p) * 1e9:.3g} ns")
    figure("settling_error_pct", abs(settling.error(p, reference.vref(p))) * 100)

    # Gain error and offset
    progress(f"static gain error and offset, capacitor mismatch seed {p.mismatch.seed}")
    figure("gain_error_pct", static.gain_error(p) * 100)
    figure("offset_mv", static.offset(p) * 1e3)

    # Noise
    parts = noise.input_referred(p)
    progress("input-referred noise (kT/C, OTA and reference) below is an estimate from .noise, "
             "since ngspice has no periodic noise analysis")
    figure("noise_uv_rms", parts["total"] * 1e6)

    # Pipeline
    progress(f"ENOB of the 10-bit pipeline, {args.samples} samples, noise estimate included")
    figure("enob", pipeline.enob(p, args.samples)["enob"])

    if args.sweep:
        progress(f"writing the spread sweep to {args.sweep}")
        write_sweep(p, args.sweep)
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
