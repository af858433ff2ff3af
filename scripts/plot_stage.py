"""Plot the stage residue"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import stage
from measure.record import RecordError, read


def main(record, picture, title):
    print(f"reading {record}")
    data = read(record, stage.COLUMNS)
    sample, _, vin, residue = stage.sampled(data, stage.logic_level(data))
    ramp = sample > stage.ramp_begins(data) + 1e-9
    vin, residue = vin[ramp], residue[ramp]

    # Draw the transfer and the ideal lines
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    line = np.linspace(-0.8, 0.8, 400)
    ideal = 2 * line - np.where(line > 0.2, 0.8, np.where(line < -0.2, -0.8, 0.0))
    axes.plot(line, ideal, color="0.75", linewidth=1, label="2 Vin - m Vref")
    axes.plot(vin, residue, "o", markersize=3.5, label="residue")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("differential residue (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_stage.py RECORD PICTURE TITLE", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
