"""Gain and noise figure across 2.3 to 2.6 GHz"""

import argparse
import sys
from pathlib import Path

import numpy as np

from filcoil import rfmeasure
from filcoil.runs import CORNERS, RunError, Runs

SWEEP_RUN = Path("build/sweep")
POINTS_HZ = (2.30e9, 2.40e9, 2.44e9, 2.4835e9, 2.60e9)
BAND_HZ = (rfmeasure.BAND_START_HZ, rfmeasure.BAND_STOP_HZ)


def value_at(frequency, values, point, source):
    """Return values interpolated at point, which must lie inside the sweep."""
    slop = rfmeasure.EDGE_SLOP_HZ
    if point < frequency[0] - slop or point > frequency[-1] + slop:
        raise rfmeasure.MeasureError(
            f"{source}: sweep from {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz misses {point / 1e9:.4f} GHz"
        )
    return float(np.interp(point, frequency, values))


def band_values(frequency, values, source):
    """Return the values at the band edges and at every sweep point between them."""
    low, high = BAND_HZ
    inside = (frequency > low) & (frequency < high)
    edges = [value_at(frequency, values, edge, source) for edge in BAND_HZ]
    return np.concatenate([edges, values[inside]])


def corner_figures(runs, corner):
    """Return S21 and NF at each point and their worst in band for one corner."""
    gain_path = runs.folder("tank_peak", corner) / rfmeasure.PEAK_FILE
    noise_path = runs.folder("nf", corner) / rfmeasure.NOISE_BAND_FILE
    gain_f, gain_db = rfmeasure.s21_curve(gain_path)
    noise_f, nf_db = rfmeasure.noise_figure_curve(noise_path)

    # S21 at 2.44 GHz from the full two-port, as signoff's gain row reads it
    sparam_folder = runs.folder("sparam", corner)
    band = rfmeasure.read_networks(sparam_folder)[1]
    sparam_db = value_at(band.f, rfmeasure.db20(band.s[:, 1, 0]), rfmeasure.CENTER_HZ, sparam_folder)
    return {
        "gain": [value_at(gain_f, gain_db, point, gain_path) for point in POINTS_HZ],
        "gain_worst": float(np.min(band_values(gain_f, gain_db, gain_path))),
        "gain_sparam": sparam_db,
        "nf": [value_at(noise_f, nf_db, point, noise_path) for point in POINTS_HZ],
        "nf_worst": float(np.max(band_values(noise_f, nf_db, noise_path))),
    }


def table(rows, heading, key, worst_name):
    points = " ".join(f"{point / 1e9:>8.4f}" for point in POINTS_HZ)
    lines = [heading, f"{'corner':<8} {points} {worst_name:>14}"]
    for corner, figures in rows.items():
        values = " ".join(f"{value:>8.2f}" for value in figures[key])
        lines.append(f"{corner:<8} {values} {figures[key + '_worst']:>14.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m filcoil.sweep",
                                     description="Print S21 and NF across 2.3 to 2.6 GHz at every corner.")
    parser.add_argument("run", nargs="?", type=Path, default=SWEEP_RUN,
                        help=f"folder holding spec/BENCH/CORNER of the nf, sparam and tank_peak runs (default {SWEEP_RUN})")
    arguments = parser.parse_args(argv)

    rows = {}
    try:
        runs = Runs([arguments.run], f"signoff sim, one bench and corner at a time, collected in {arguments.run} by make sweep")
        for corner in CORNERS:
            print(f"sweep: reading {corner}")
            rows[corner] = corner_figures(runs, corner)
        sources = [runs.describe(bench) for bench in ("tank_peak", "nf", "sparam")]
    except (RunError, rfmeasure.MeasureError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1

    print()
    print(table(rows, "S21 (dB) at GHz, tank_peak bench", "gain", "least in band"))
    print()
    print(table(rows, "Noise figure (dB) at GHz, nf bench", "nf", "most in band"))
    print()
    print("S21 at 2.44 GHz from the sparam bench (dB): "
          + ", ".join(f"{corner} {figures['gain_sparam']:.2f}" for corner, figures in rows.items()))
    print()
    for source in sources:
        print(f"from the {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
