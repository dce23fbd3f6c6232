"""Tests for plots and sweep"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from filcoil import plots, rfmeasure, sweep
from filcoil.runs import CORNERS, RunError, Runs
from clirun import run_module
from damage import delete_file, edit_line, replace_field

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "plots"


def copy_run(root, benches=("sparam", "sparam_tank", "nf", "model")):
    """Copy the one-corner case of each bench to every corner under root/spec.

    The model bench's run holds the sparam case twice, as the transistors and as the model.
    """
    for bench in benches:
        for corner in CORNERS:
            folder = root / "spec" / bench / corner
            if bench == "model":
                for view in ("transistors", "model"):
                    shutil.copytree(CASES / "sparam", folder / view)
                shutil.copy(CASES / "sparam" / "cells.spice", folder)
            else:
                shutil.copytree(CASES / bench, folder)
    return root


def assert_error(result, program, *words):
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{program}: error:")
    for word in words:
        assert word in lines[0]


# Known answers

# The sparam case is a matched pad with S21 = 0.5, so S21 = -6.0206 dB and mu = 1 / |S21|^2 = 4.
# The tank case has S11 = 0.6j, S12 = 0.1, S21 = 2 and S22 = 0.5, whose mu is 1.181335
# (worked in tests/test_rfmeasure.py).
def test_case_curves():
    print("plots: curves of the hand-written case")
    frequency, s = plots.sparam_curves(CASES / "sparam")
    assert np.all(np.diff(frequency) > 0)
    assert len(frequency) == 6
    assert rfmeasure.db20(s[:, 1, 0]) == pytest.approx(-6.0206, abs=1e-4)
    assert np.max(rfmeasure.db20(s[:, 0, 0])) < -100
    assert plots.mu_curve(CASES / "sparam")[1] == pytest.approx(4.0, abs=1e-9)
    _, mu = plots.mu_curve(CASES / "sparam_tank", rfmeasure.TANK_COLUMNS)
    assert mu == pytest.approx(1.181335, abs=1e-6)


# inoise^2 of 4 k 290 K 50 ohm gives F = 2 (3.0103 dB), and twice that F = 3 (4.7712 dB)
def test_case_noise_figure():
    print("plots: noise figure of the hand-written case")
    frequency, nf_db = plots.noise_curve(CASES / "nf")
    assert frequency == pytest.approx([2.3e9, 2.44e9, 2.6e9])
    assert nf_db == pytest.approx([3.0103, 3.0103, 4.7712], abs=1e-4)


def test_describe_names_run_and_netlists(tmp_path):
    print("plots: footnote of a single-bench and of a sign-off run")
    root = copy_run(tmp_path / "filcoil_lna")
    runs = Runs([root])
    assert runs.describe("nf") == (f"nf bench of runs in {root}, not a sign-off run "
                                   "(lna_core extracted; lna_buffer schematic)")
    (root / "report.json").write_text("{}")
    assert runs.describe("sparam").startswith("sparam bench of signoff run signoff/filcoil_lna.toml (")
    assert Runs([root], "signoff sim {bench} at tt").source("nf") == "signoff sim nf at tt"


def test_cli_draws_every_plot(tmp_path):
    print("plots: make plots on the case")
    root = copy_run(tmp_path / "run")
    output = tmp_path / "doc"
    output.mkdir()
    result = run_module("filcoil.plots", "--run", str(root), "--output", str(output), cwd=REPO)
    assert result.returncode == 0, result.stderr
    for name in plots.PLOTS:
        size = (output / name).stat().st_size
        assert 5_000 < size < 100_000, f"{name}: {size} bytes"


# Missing and damaged runs

def test_default_run_missing(tmp_path):
    print("plots: no sign-off run in the working folder")
    result = run_module("filcoil.plots", "--output", str(tmp_path), cwd=tmp_path)
    assert_error(result, "plots", "build/signoff/filcoil_lna", "run folder not found")
    assert not list(tmp_path.glob("*.png"))


DAMAGE = {
    "corner folder": ("nf/ss_cold", lambda path: shutil.rmtree(path), "nf/ss_cold: run folder not found"),
    "bench": ("sparam_tank", lambda path: shutil.rmtree(path), "no sparam_tank runs"),
    "noise file": ("nf/ff_cold/noise_band.txt", delete_file, "noise_band.txt: file not found"),
    "number": ("sparam/tt/sparam_drive2_log.txt", edit_line(2, replace_field(5, "0.75x")),
               "sparam_drive2_log.txt: line 3: '0.75x' is not a number"),
    "truncated row": ("sparam_tank/ss_hot/sparam_drive1_band.txt", edit_line(3, lambda line: line[:40]),
                      "sparam_drive1_band.txt: line 4: truncated row"),
    "header": ("nf/tt/noise_band.txt", edit_line(0, lambda line: line.replace("inoise", "onoise")),
               "noise_band.txt: line 1: column names"),
    "cells": ("sparam/ss_cold/cells.spice", edit_line(1, lambda line: "* lna_core, drawn"),
              "cells.spice: line 3: cannot tell whether lna_core is extracted"),
}


@pytest.mark.parametrize("name", DAMAGE)
def test_damaged_run_fails(tmp_path, name):
    print(f"plots: a damaged run ({name}) must fail")
    root = copy_run(tmp_path / "run")
    target, damage, message = DAMAGE[name]
    damage(root / "spec" / target)
    output = tmp_path / "doc"
    output.mkdir()
    result = run_module("filcoil.plots", "--run", str(root), "--output", str(output), cwd=REPO)
    assert_error(result, "plots", message)
    assert not list(output.glob("*.png"))


def test_runs_refuse_a_bench_in_two_folders(tmp_path):
    print("plots: one bench found under two run folders")
    first = copy_run(tmp_path / "first", ("nf",))
    second = copy_run(tmp_path / "second", ("nf",))
    with pytest.raises(RunError, match="nf runs under both"):
        Runs([first, second]).folder("nf", "tt")


# Sweep table

def write_peak(path, frequency, s21_db):
    # S21 = 2 v(p2), so v(p2) is half of S21, placed on the real axis
    lines = [" frequency         v(p2)             v(p2)            "]
    lines += [f" {f:.10e}  {10 ** (g / 20) / 2:.10e}  0.0000000000e+00 " for f, g in zip(frequency, s21_db)]
    path.write_text("\n".join(lines) + "\n")


def sweep_run(root):
    copy_run(root, ("sparam", "nf"))
    frequency = 2.2e9 + 1e6 * np.arange(501)
    for number, corner in enumerate(CORNERS):
        # S21 falls 10 dB a GHz from 20 dB at 2.2 GHz, less 1 dB a corner
        folder = root / "spec" / "tank_peak" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "nf" / "cells.spice", folder)
        write_peak(folder / rfmeasure.PEAK_FILE, frequency, 20 - number - 10 * (frequency - 2.2e9) / 1e9)
    return root


def test_sweep_figures(tmp_path):
    print("sweep: figures of a sloped S21 and the noise case")
    runs = Runs([sweep_run(tmp_path / "sweep")])
    figures = sweep.corner_figures(runs, "ss_hot")
    assert figures["gain"] == pytest.approx([18.0, 17.0, 16.6, 16.165, 15.0], abs=1e-6)
    assert figures["gain_worst"] == pytest.approx(16.165, abs=1e-6)
    assert figures["gain_sparam"] == pytest.approx(-6.0206, abs=1e-4)

    # The case's NF goes from F = 2 at 2.44 GHz to F = 3 at 2.6 GHz, read linearly in dB
    low, high = 10 * np.log10(2), 10 * np.log10(3)
    edge = low + (high - low) * (2.4835 - 2.44) / 0.16
    assert figures["nf"] == pytest.approx([low, low, low, edge, high], abs=1e-6)
    assert figures["nf_worst"] == pytest.approx(edge, abs=1e-6)


def test_sweep_cli(tmp_path):
    print("sweep: table from the command line")
    root = sweep_run(tmp_path / "sweep")
    result = run_module("filcoil.sweep", str(root), cwd=REPO)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("ff_cold ")]
    assert len(rows) == 2
    assert [float(value) for value in rows[0][1:]] == pytest.approx([16, 15, 14.6, 14.165, 13, 14.165], abs=0.006)
    assert [float(value) for value in rows[1][1:]] == pytest.approx([3.01, 3.01, 3.01, 3.49, 4.77, 3.49], abs=0.006)


def test_sweep_fails_on_short_sweep(tmp_path):
    print("sweep: a sweep that misses 2.6 GHz must fail")
    root = sweep_run(tmp_path / "sweep")
    frequency = 2.2e9 + 1e6 * np.arange(301)
    write_peak(root / "spec" / "tank_peak" / "tt" / rfmeasure.PEAK_FILE, frequency, 0 * frequency)
    result = run_module("filcoil.sweep", str(root), cwd=REPO)
    assert_error(result, "sweep", "tank_peak.txt", "misses 2.6000 GHz")
