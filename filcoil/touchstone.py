"""Touchstone files of the transistors and the model"""

import pathlib
import sys

import numpy as np
import skrf

from filcoil import rfmeasure

RUN = pathlib.Path("build/signoff/filcoil_lna.sim.model/spec/model")
OUTPUT = pathlib.Path("build/touchstone")
VIEWS = {"extracted": "transistors", "model": "model"}
USAGE = "usage: python3 -m filcoil.touchstone CORNER [RUN_FOLDER]"


def merged(folder):
    """Return the log and band sweeps of a run folder as one Network."""
    frequency, s = rfmeasure.merged_sweeps(folder)
    keep = np.concatenate([[True], np.diff(frequency) > 0])
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency[keep], unit="Hz"), s=s[keep], z0=rfmeasure.Z0)
    return network


def largest_gaps(model, transistors):
    """Return the largest |S| difference in dB of each parameter, over the sweep and in band."""
    gaps = {}
    in_band = (model.f >= rfmeasure.BAND_START_HZ - 1.0) & (model.f <= rfmeasure.BAND_STOP_HZ + 1.0)
    for row, column in ((0, 0), (1, 0), (1, 1)):
        name = f"s{row + 1}{column + 1}"
        gap = np.abs(rfmeasure.db20(model.s[:, row, column]) - rfmeasure.db20(transistors.s[:, row, column]))
        top = int(np.argmax(gap))
        gaps[f"{name}_gap_max_db"] = (float(gap[top]), float(model.f[top]))
        gaps[f"{name}_gap_band_db"] = (float(np.max(gap[in_band])), None)
    return gaps


def main(argv=None):
    """Write the two Touchstone files of one corner and print how far apart they lie."""
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) not in (1, 2):
        print(f"touchstone: {USAGE}", file=sys.stderr)
        return 2
    corner = arguments[0]
    folder = pathlib.Path(arguments[1]) if len(arguments) == 2 else RUN / corner
    try:
        networks = {}
        for view, subfolder in VIEWS.items():
            print(f"touchstone: reading {folder / subfolder}")
            networks[view] = merged(folder / subfolder)
    except rfmeasure.MeasureError as error:
        print(f"touchstone: error: {error}", file=sys.stderr)
        return 1
    if not np.allclose(networks["model"].f, networks["extracted"].f):
        print("touchstone: error: the model and transistor sweeps have different frequency grids", file=sys.stderr)
        return 1

    # write both views
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for view, network in networks.items():
        name = f"filcoil_lna_{corner}_{view}"
        network.comments = f"filcoil-lna at {corner}, {view}, from the model bench's run folder {folder}"
        network.write_touchstone(name, dir=str(OUTPUT))
        print(f"touchstone: wrote {OUTPUT / name}.s2p")

    # compare all but S12, which the model holds at zero
    for name, (gap, frequency) in largest_gaps(networks["model"], networks["extracted"]).items():
        where = f" at {frequency / 1e9:.3f} GHz" if frequency else ""
        print(f"{corner} {name} = {gap:.3f}{where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
