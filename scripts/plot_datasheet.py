#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import functools
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import stage  # noqa: E402
from measure.record import RecordError, at, crossings, read  # noqa: E402
from model import params, reference  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FULL_SCALE = 1.6
SIZE = (6, 3.4)


@functools.cache
def stage_record(spec_dir):
    """The stage bench's record at tt, read once for the two curves that draw from it."""
    return read(spec_dir / "stage" / "tt" / "stage.txt", stage.COLUMNS)


def finish(figure, axes, title, picture):
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    print(f"plot_datasheet: wrote {picture}")


def residue_transfer(spec_dir, out_dir, run):
    data = stage_record(spec_dir)
    sample, _, vin, residue = stage.sampled(data, stage.logic_level(data))
    ramp = sample > stage.ramp_begins(data) + 1e-9

    # draw the ideal transfer under the sampled residues
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    line = np.linspace(-0.8, 0.8, 400)
    ideal = 2 * line - np.where(line > 0.2, 0.8, np.where(line < -0.2, -0.8, 0.0))
    axes.plot(line, ideal, color="0.75", linewidth=1, label="2 Vin - m Vref")
    axes.plot(vin[ramp], residue[ramp], "o", markersize=3.5, label="residue")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("differential residue (V)")
    axes.legend(fontsize=8, loc="upper left")
    finish(figure, axes, f"Residue transfer, tt, stage bench ({run})", out_dir / "curve_residue.png")


def wake_up(spec_dir, out_dir, run):
    data = stage_record(spec_dir)
    time = data["time"]
    logic_high = stage.logic_level(data)
    window = time < 1.6e-6
    microseconds = time[window] * 1e6

    # stack the enable, ready, reference and residue
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True, height_ratios=(1, 2))
    logic.plot(microseconds, data["en"][window] / logic_high, label="EN")
    logic.plot(microseconds, data["ready"][window] / logic_high * 0.9, label="READY (x0.9)")
    logic.set_ylabel("logic")
    logic.legend(fontsize=8, loc="center right")
    logic.grid(True, linewidth=0.3)
    vref = data["refp"] - data["refn"]
    residue = data["outp"] - data["outn"]
    analog.plot(microseconds, vref[window], label="REFP - REFN")
    analog.plot(microseconds, residue[window], label="residue", linewidth=0.7)
    analog.set_xlabel("time (us)")
    analog.set_ylabel("V")
    analog.legend(fontsize=8, loc="lower right")
    enable = crossings(time, data["en"], logic_high / 2, rising=True)
    ready = crossings(time, data["ready"], logic_high / 2, rising=True)
    if not len(enable) or not len(ready):
        raise RecordError("stage.txt: EN or READY never rises")
    analog.axvline(ready[0] * 1e6, color="0.5", linewidth=0.8, linestyle="--")
    title = f"Wake-up at tt, READY {1e6 * (ready[0] - enable[0]):.2f} us after EN ({run})"
    finish(figure, analog, title, out_dir / "curve_wake_up.png")


def settling(spec_dir, out_dir, run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        folder = spec_dir / "settling" / corner
        fast = read(folder / "settling_fast.txt", ["vout_d", "phi2"])
        slow = read(folder / "settling_slow.txt", ["vout_d"])
        final = float(at(slow["time"], slow["vout_d"], 1 * 250e-9 + 247.5e-9)[0])

        # error of the full-scale step from the PHI2 rise of the second conversion
        phi2_rises = crossings(fast["time"], fast["phi2"], 0.9, rising=True)
        start = phi2_rises[(phi2_rises > 100e-9) & (phi2_rises < 200e-9)]
        if len(start) != 1:
            raise RecordError(f"{folder}: no PHI2 rise in the second conversion")
        window = (fast["time"] >= start[0]) & (fast["time"] <= start[0] + 47e-9)
        error = np.abs(fast["vout_d"][window] - final) / FULL_SCALE * 100
        axes.semilogy((fast["time"][window] - start[0]) * 1e9, np.maximum(error, 1e-4), label=corner)
    axes.axhline(0.1, color="0.4", linewidth=0.8, linestyle="--", label="0.1% row")
    axes.set_xlabel("time after PHI2 rises (ns)")
    axes.set_ylabel("error (% of full scale)")
    axes.legend(fontsize=8)
    finish(figure, axes, f"Full-scale step settling, settling bench ({run})", out_dir / "curve_settling.png")


def loop_gain(spec_dir, out_dir, run):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for corner in CORNERS:
        data = read(spec_dir / "ota_loop" / corner / "ota_loop_mode1.txt", ["mag", "phs"], axis="frequency")
        magnitude.semilogx(data["frequency"], data["mag"], label=corner)
        phase.semilogx(data["frequency"], data["phs"], label=corner)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=8)
    magnitude.grid(True, linewidth=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(figure, phase, f"Differential loop gain, beta about 1/3, ota_loop bench ({run})", out_dir / "curve_loop_gain.png")


def reference_ramp(spec_dir, out_dir, run):
    try:
        p = params.load(spec_dir / "model" / "tt" / "params.toml")
    except ValueError as error:
        raise RecordError(str(error)) from None
    inputs = np.linspace(-0.75, 0.75, 8)

    # draw REFP - REFN through the same ramp with and without Cc
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for compensated, label in ((False, "without Cc (conventional)"), (True, "with Cc")):
        time, refp, refn = reference.waveform(p, inputs, compensated)
        axes.plot(time * 1e9, (refp - refn - reference.vref(p)) * 1e3, label=label, linewidth=1)
    low = axes.get_ylim()[0]
    for index, vin in enumerate(inputs):
        axes.annotate(f"{vin:+.2f} V", (index * p.timing.period * 1e9 + 8, low * 1.08), fontsize=7)
    axes.set_ylim(low * 1.12, axes.get_ylim()[1])
    axes.set_xlabel("time (ns), one conversion each 100 ns")
    axes.set_ylabel("REFP - REFN, from settled (mV)")
    axes.legend(fontsize=8, loc="center right")
    finish(figure, axes, f"Reference through a ramp, model, tt parameters ({run})", out_dir / "curve_reference.png")


def spread_sweep(spec_dir, out_dir, run):
    path = spec_dir / "model" / "tt" / "spread_sweep.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    names = path.read_text().split("\n")[0].split(",")
    wanted = ["c_dec_pf", "current_scale", "compensated_spread_mv", "conventional_spread_mv"]
    if any(name not in names for name in wanted):
        raise RecordError(f"{path}: the header lacks one of {', '.join(wanted)}")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    columns = {name: data[:, names.index(name)] for name in wanted}

    # draw the conventional spread for each follower current
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for scale in np.unique(columns["current_scale"]):
        rows = columns["current_scale"] == scale
        order = np.argsort(columns["c_dec_pf"][rows])
        axes.semilogy(columns["c_dec_pf"][rows][order], np.maximum(columns["conventional_spread_mv"][rows][order], 1e-4),
                      "o-", markersize=3, linewidth=1, label=f"follower current x{scale:g}")
    axes.axhline(1.0, color="0.4", linewidth=0.8, linestyle=":", label="1 mV row")
    largest = float(np.max(np.abs(columns["compensated_spread_mv"])))
    note = "with Cc the spread is zero at every point" if largest == 0 else f"with Cc at most {largest:.2g} mV"
    axes.text(0.02, 0.04, note, transform=axes.transAxes, fontsize=8)
    axes.set_ylim(1e-3, 100)
    axes.set_xlabel("decoupling on each reference (pF)")
    axes.set_ylabel("spread of REFP - REFN (mV)")
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, f"Spread without Cc, model, tt parameters ({run})", out_dir / "curve_spread_sweep.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec-dir", required=True, help="spec folder of the whole sign-off run")
    parser.add_argument("--run", required=True, help="short name of the run, printed in each title")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    args = parser.parse_args()
    spec_dir = pathlib.Path(args.spec_dir)
    out_dir = pathlib.Path(args.out)

    for curve in (residue_transfer, wake_up, settling, loop_gain, reference_ramp, spread_sweep):
        print(f"plot_datasheet: {curve.__name__}")
        try:
            curve(spec_dir, out_dir, args.run)
        except (RecordError, OSError, KeyError) as error:
            sys.exit(f"plot_datasheet: {curve.__name__}: {error}")


if __name__ == "__main__":
    main()
