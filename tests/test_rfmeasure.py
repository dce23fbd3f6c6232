"""Tests for rfmeasure"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import skrf

from filcoil import rfmeasure
from filcoil.rfmeasure import MeasureError
from clirun import assert_one_error_line, parse_figures, run_module
from damage import delete_file, edit_line, replace_field

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "rfmeasure"

LOG_F = np.geomspace(0.1e9, 10e9, 101)
BAND_F = 2.400e9 + 0.5e6 * np.arange(168)


def run_deck(deck, folder, replace=None):
    """Copy the case decks to folder, edit one line if asked, and run ngspice on deck."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for source in CASES.iterdir():
        shutil.copy(source, folder)
    if replace:
        old, new = replace
        text = (folder / deck).read_text()
        assert text.count(old) == 1, f"{deck}: expected one '{old}' line"
        (folder / deck).write_text(text.replace(old, new))

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice {deck} exited {result.returncode}:\n{log}"
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert not errors, f"ngspice {deck}: {errors}"
    return folder


def run_cli(*arguments, cwd, env=None):
    return run_module("filcoil.rfmeasure", *arguments, cwd=cwd, env=env)


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    folders = {}

    def run(deck):
        if deck not in folders:
            folders[deck] = run_deck(deck, tmp_path_factory.mktemp(Path(deck).stem))
        return folders[deck]

    return run


# Synthetic wrdata files

def flat_s(frequency, s11=0.1, s21=0.5):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 0, 1] = s[:, 1, 0] = s21
    return s


def write_drive(path, frequency, s, drive, incident=None, names=rfmeasure.AC_COLUMNS):
    """Write the port voltages and currents seen when one port is driven by 1 V EMF through 50 ohm."""
    root = np.sqrt(rfmeasure.Z0)
    if incident is None:
        incident = np.zeros((len(frequency), 2), dtype=complex)
        incident[:, drive - 1] = 1 / (2 * root)
    reflected = np.einsum("fij,fj->fi", s, incident)
    voltage = root * (incident + reflected)
    current = (incident - reflected) / root

    columns = [frequency]
    for port in range(2):
        for value in (voltage[:, port], current[:, port]):
            columns += [value.real, value.imag]
    lines = [" " + "".join(f"{name:<16} " for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_noise(path, frequency, inoise):
    lines = [" frequency       inoise_spectrum onoise_spectrum"]
    lines += [f" {f: .8e} {n: .8e} {n / 2: .8e}" for f, n in zip(np.atleast_1d(frequency), np.atleast_1d(inoise))]
    Path(path).write_text("\n".join(lines) + "\n")


def write_run(folder, log_s=None, band_s=None, log_f=LOG_F, band_f=BAND_F, columns=rfmeasure.AC_COLUMNS):
    log_s = flat_s(log_f) if log_s is None else log_s
    band_s = flat_s(band_f) if band_s is None else band_s
    for drive in (1, 2):
        write_drive(folder / f"sparam_drive{drive}_log.txt", log_f, log_s, drive, names=columns)
        write_drive(folder / f"sparam_drive{drive}_band.txt", band_f, band_s, drive, names=columns)
    write_noise(folder / "noise.txt", 2.44e9, 1e-9)
    return folder


def measure(folder):
    return rfmeasure.sparam_figures(*rfmeasure.read_networks(folder))


# Pi pads in ngspice

# Pad with 150 ohm shunts and a 37.5 ohm series arm. Looking in at port 1, 150 || 50 = 37.5,
# plus 37.5 gives 75, and 75 || 150 = 50, so S11 = S22 = 0. The series arm halves V1 = 0.5 V
# to V2 = 0.25 V, so S21 = 2 V2 / EMF = 0.5 (-6.0206 dB) and |delta| = |S12 S21| = 0.25.
# K = (1 + 0.25^2) / (2 * 0.25) = 2.125. A matched pad at 290 K has F = 1 / |S21|^2 = 4 (6.0206 dB).
#
# Pad with 150.48 ohm shunts and a 37.35 ohm series arm. With Y = 1/150.48 and Z = 37.35 the
# ABCD matrix is A = D = 1 + ZY, B = Z, C = Y (2 + ZY), and S21 = 2 / (A + B/50 + 50 C + D)
# = 0.50120 (-5.9998 dB) with |S11| near 2e-6. So |delta| = 0.25120, K = (1 + 0.25120^2) /
# (2 * 0.25120) = 2.1160 and F = 1 / |S21|^2 gives 5.9998 dB.
PADS = [
    ("pi_pad_half.sp", -6.0206, 2.1250, 0.2500, 6.0206),
    ("pi_pad_6db.sp", -5.9998, 2.1160, 0.2512, 5.9998),
]


@pytest.mark.parametrize("deck, s21_db, k, delta, nf_db", PADS)
def test_pi_pad(simulate, deck, s21_db, k, delta, nf_db):
    folder = simulate(deck)
    log, band = rfmeasure.read_networks(folder)
    figures = rfmeasure.sparam_figures(log, band)

    assert figures["s21_db"] == pytest.approx(s21_db, abs=0.01)
    assert figures["s11_max_db"] < -40
    for network in (log, band):
        assert np.max(rfmeasure.db20(network.s[:, 1, 1])) < -40
        assert np.allclose(network.s[:, 0, 1], network.s[:, 1, 0], atol=1e-6)
    assert figures["k_min"] == pytest.approx(k, abs=0.005)
    assert figures["delta_max"] == pytest.approx(delta, abs=0.001)
    assert rfmeasure.noise_figure_db(folder / "noise.txt") == pytest.approx(nf_db, abs=0.02)


def test_k_matches_rollett_formula(simulate):
    log, band = rfmeasure.read_networks(simulate("pi_pad_6db.sp"))

    # Add a network with mismatch and phase at every point
    generator = np.random.default_rng(7)
    s = 0.4 * (generator.standard_normal((50, 2, 2)) + 1j * generator.standard_normal((50, 2, 2)))
    frequency = skrf.Frequency.from_f(np.linspace(1e9, 5e9, 50), unit="Hz")
    random = skrf.Network(frequency=frequency, s=s, z0=50)

    for network in (log, band, random):
        s11, s12, s21, s22 = network.s[:, 0, 0], network.s[:, 0, 1], network.s[:, 1, 0], network.s[:, 1, 1]
        delta = np.abs(s11 * s22 - s12 * s21)
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
        assert np.allclose(network.stability, k, rtol=1e-12)


def test_solves_mixed_excitations(tmp_path):
    # Drive both ports in each file and use an asymmetric S, so that S = B inv(A) differs
    # from inv(A) B and from its transpose
    s = np.array([[0.3 + 0.1j, 0.05 - 0.02j], [2.5 + 1.0j, -0.2 + 0.4j]])
    s_all = np.broadcast_to(s, (len(BAND_F), 2, 2))
    incident = {1: [0.07 + 0.01j, 0.02 - 0.03j], 2: [-0.01 + 0.02j, 0.05 + 0.04j]}
    for drive in (1, 2):
        waves = np.broadcast_to(np.array(incident[drive]), (len(BAND_F), 2))
        write_drive(tmp_path / f"sparam_drive{drive}_band.txt", BAND_F, s_all, drive, incident=waves)

    network = rfmeasure.read_twoport(tmp_path / "sparam_drive1_band.txt", tmp_path / "sparam_drive2_band.txt")
    assert np.allclose(network.s, s, atol=1e-6)


def test_cli_prints_pad_figures(simulate):
    folder = simulate("pi_pad_half.sp")
    expected = measure(folder)

    result = run_cli("sparam", str(folder), cwd=REPO)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["s11_max_db", "s21_db", "k_min", "delta_max", "mu_min"]
    printed = parse_figures(result.stdout)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-6)

    # Take the folder from SIGNOFF_DIR, then from the working folder
    result = run_cli("nf", cwd=REPO, env={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["nf_db"] == pytest.approx(6.0206, abs=0.02)
    result = run_cli("nf", cwd=folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"nf_db = {rfmeasure.noise_figure_db(folder / 'noise.txt'):.6f}"]


# Through connection with a 50 ohm shunt in ngspice

def test_shunt_50(simulate):
    folder = simulate("shunt_50.sp")
    log, band = rfmeasure.read_networks(folder)
    figures = rfmeasure.sparam_figures(log, band)

    # Port 1 sees 50 || 50 = 25 ohm, so S11 = (25 - 50) / (25 + 50) = -1/3 (-9.5424 dB).
    # Both ports sit at V = 1 V * 25 / 75 = 1/3 V, so S21 = 2 V2 / EMF = 2/3 (-3.5218 dB).
    # Symmetry gives S22 = S11 and S12 = S21, so |delta| = |1/9 - 4/9| = 1/3 and
    # K = (1 - 1/9 - 1/9 + 1/9) / (2 * 4/9) = 1.
    for network in (log, band):
        assert np.allclose(network.s[:, 0, 0], -1 / 3, atol=1e-6)
        assert np.allclose(network.s[:, 1, 1], -1 / 3, atol=1e-6)
        assert np.allclose(network.s[:, 1, 0], 2 / 3, atol=1e-6)
        assert np.allclose(network.s[:, 0, 1], 2 / 3, atol=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-9.5424, abs=0.001)
    assert figures["s21_db"] == pytest.approx(-3.5218, abs=0.001)
    assert figures["k_min"] == pytest.approx(1.0, abs=0.001)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=0.001)

    # The shunt noise current 4kT/R flows in Rs || R || RL. Referred back through
    # V2 / EMF = (R || RL) / (Rs + R || RL) it becomes e^2 = 4kT Rs^2 / R at the source,
    # so F = 1 + Rs / R = 2 (3.0103 dB) for R = Rs = 50 ohm.
    assert rfmeasure.noise_figure_db(folder / "noise.txt") == pytest.approx(3.0103, abs=0.005)


# Matched source at three temperatures in ngspice

@pytest.mark.parametrize("celsius", ["-40", "27", "85"])
def test_matched_source_has_no_excess_noise(tmp_path, celsius):
    folder = run_deck("matched_source.sp", tmp_path, replace=(".temp 27\n", f".temp {celsius}\n"))
    assert abs(rfmeasure.noise_figure_db(folder / "noise.txt")) < 0.005


# Worst pick placement

# |S11| at 2.400 and 2.4835 GHz, and the expected worst in dB
S11_EDGES = [
    (0.5, 0.3, -6.0206),
    (0.2, 0.4, -7.9588),
]


@pytest.mark.parametrize("first, last, expected_db", S11_EDGES)
def test_s11_worst_at_band_edge(tmp_path, first, last, expected_db):
    band_s = flat_s(BAND_F)
    band_s[0, 0, 0] = first
    band_s[-1, 0, 0] = last
    figures = measure(write_run(tmp_path, band_s=band_s))
    assert figures["s11_max_db"] == pytest.approx(expected_db, abs=1e-4)


def test_s11_ignores_points_outside_band(tmp_path):
    band_f = 2.3995e9 + 0.5e6 * np.arange(171)
    band_s = flat_s(band_f)
    band_s[0, 0, 0] = band_s[-1, 0, 0] = 0.9
    band_s[np.argmin(np.abs(band_f - 2.44e9)), 0, 0] = 0.3
    figures = measure(write_run(tmp_path, band_s=band_s, band_f=band_f))
    assert band_f[-1] == pytest.approx(2.4845e9)
    assert figures["s11_max_db"] == pytest.approx(-10.4576, abs=1e-4)


# K and |delta| for S11 = S22 = 0.1 and S12 = S21 = 0.7 (extreme) or 0.6 (runner-up):
# |delta| = 0.49 - 0.01 = 0.48, K = (0.98 + 0.48^2) / 0.98 = 1.235102 for the extreme and
# |delta| = 0.35, K = 1.53125 for the runner-up. Every other point has K = 2.0752, |delta| = 0.24.
@pytest.mark.parametrize("sweep", ["log", "band"])
@pytest.mark.parametrize("extreme, runner_up", [(0, -1), (-1, 0)])
def test_stability_worst_at_sweep_ends(tmp_path, sweep, extreme, runner_up):
    log_s, band_s = flat_s(LOG_F), flat_s(BAND_F)
    s = log_s if sweep == "log" else band_s
    s[extreme, 0, 1] = s[extreme, 1, 0] = 0.7
    s[runner_up, 0, 1] = s[runner_up, 1, 0] = 0.6
    figures = measure(write_run(tmp_path, log_s=log_s, band_s=band_s))
    assert figures["k_min"] == pytest.approx(1.235102, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.48, abs=1e-6)


# Edwards and Sinsky's mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|), by hand.
# Stable: S11 = 0.6j, S22 = 0.5, S12 = 0.1, S21 = 2. delta = 0.3j - 0.2, delta conj(S11) =
# (-0.2 + 0.3j)(-0.6j) = 0.18 + 0.12j, |0.5 - 0.18 - 0.12j| = sqrt(0.1024 + 0.0144) = 0.341760,
# so mu = (1 - 0.36) / (0.341760 + 0.2) = 0.64 / 0.541760 = 1.181335.
# Unstable: S11 = 0.5, S22 = 0.6, S12 = 0.2, S21 = 2. delta = 0.3 - 0.4 = -0.1,
# |0.6 + 0.05| = 0.65, so mu = (1 - 0.25) / (0.65 + 0.4) = 0.75 / 1.05 = 0.714286.
MU_STABLE = np.array([[0.6j, 0.1], [2.0, 0.5]])
MU_UNSTABLE = np.array([[0.5, 0.2], [2.0, 0.6]])


def test_mu_by_hand():
    print("rfmeasure: mu of two hand-worked two-ports")
    assert rfmeasure.mu_factor(MU_STABLE) == pytest.approx(1.181335, abs=1e-6)
    assert rfmeasure.mu_factor(MU_UNSTABLE) == pytest.approx(0.714286, abs=1e-6)
    both = rfmeasure.mu_factor(np.stack([MU_STABLE, MU_UNSTABLE]))
    assert both == pytest.approx([1.181335, 0.714286], abs=1e-6)


# Every flat point has S11 = S22 = 0.1 and S12 = S21 = 0.5, so delta = 0.01 - 0.25 = -0.24 and
# mu = 0.99 / (0.1 + 0.024 + 0.25) = 2.647059. One planted unstable point sets mu_min.
@pytest.mark.parametrize("sweep", ["log", "band"])
def test_mu_min_over_both_sweeps(tmp_path, sweep):
    print(f"rfmeasure: mu_min finds the unstable point in the {sweep} sweep")
    log_s, band_s = flat_s(LOG_F), flat_s(BAND_F)
    s = log_s if sweep == "log" else band_s
    s[len(s) // 2] = MU_UNSTABLE
    folder = write_run(tmp_path, log_s=log_s, band_s=band_s)
    assert measure(folder)["mu_min"] == pytest.approx(0.714286, abs=1e-5)
    assert rfmeasure.mu_figures(*rfmeasure.read_networks(folder)) == {
        "mu_min": pytest.approx(0.714286, abs=1e-5)}


def test_mu_of_flat_run(tmp_path):
    print("rfmeasure: mu_min of a flat two-port")
    assert measure(write_run(tmp_path))["mu_min"] == pytest.approx(2.647059, abs=1e-5)


def test_mu_cli_prints_mu_alone(tmp_path):
    print("rfmeasure: the mu mode prints mu_min alone")
    log_s = flat_s(LOG_F)
    log_s[3] = MU_STABLE
    folder = write_run(tmp_path, log_s=log_s)
    result = run_cli("mu", str(folder), cwd=REPO)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["mu_min = 1.181335"]


def test_tank_cli_reads_the_tank_port(tmp_path):
    print("rfmeasure: the tank mode reads port 2 against vss_bias")
    log_s = flat_s(LOG_F)
    log_s[3] = MU_STABLE
    folder = write_run(tmp_path, log_s=log_s, columns=rfmeasure.TANK_COLUMNS)
    result = run_cli("tank", str(folder), cwd=REPO)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["mu_min = 1.181335"]


def test_tank_cli_refuses_a_board_port(tmp_path):
    print("rfmeasure: the tank mode refuses port 2 read against node 0")
    result = run_cli("tank", str(write_run(tmp_path)), cwd=REPO)
    assert result.returncode != 0
    assert "v(ptank,vss_bias)" in result.stderr


def test_mu_cli_missing_sweep_fails(tmp_path):
    print("rfmeasure: the mu mode fails without its sweeps")
    folder = write_run(tmp_path)
    delete_file(folder / "sparam_drive2_band.txt")
    result = run_cli("mu", str(folder), cwd=REPO)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sparam_drive2_band.txt" in result.stderr


# Pad with S21 = 0.5 and S11 = S22 = 0: mu = 1 / (0 + 0.25) = 4
def test_pi_pad_mu(simulate):
    print("rfmeasure: mu of the matched pad in ngspice")
    figures = measure(simulate("pi_pad_half.sp"))
    assert figures["mu_min"] == pytest.approx(4.0, abs=0.01)


def test_s21_reads_center_point(tmp_path):
    band_s = flat_s(BAND_F)
    center = np.argmin(np.abs(BAND_F - 2.44e9))
    band_s[center, 1, 0] = 0.9
    figures = measure(write_run(tmp_path, band_s=band_s))
    assert BAND_F[center] == pytest.approx(2.44e9)
    assert figures["s21_db"] == pytest.approx(-0.9151, abs=1e-4)


def test_s21_interpolates_off_grid(tmp_path):
    band_f = 2.4002e9 + 1e6 * np.arange(85)
    band_s = flat_s(band_f)
    band_s[:, 1, 0] = 10 ** ((-3 + 20 * (band_f - 2.4e9) / 1e9) / 20)
    figures = measure(write_run(tmp_path, band_s=band_s, band_f=band_f))
    assert figures["s21_db"] == pytest.approx(-2.2, abs=1e-5)


# Sweep coverage

BAD_BAND_GRIDS = {
    "misses band": 2.300e9 + 0.5e6 * np.arange(181),
    "late start": 2.401e9 + 0.5e6 * np.arange(166),
    "early stop": 2.400e9 + 0.5e6 * np.arange(165),
    "gap": np.concatenate([2.400e9 + 0.5e6 * np.arange(81), 2.445e9 + 0.5e6 * np.arange(78)]),
    "coarse": 2.400e9 + 2e6 * np.arange(43),
}


@pytest.mark.parametrize("name", BAD_BAND_GRIDS)
def test_band_grid_must_cover_band(tmp_path, name):
    band_f = BAD_BAND_GRIDS[name]
    write_run(tmp_path, band_f=band_f)
    with pytest.raises(MeasureError, match="sparam_drive1_band.txt.*band sweep"):
        measure(tmp_path)


BAD_LOG_GRIDS = {
    "late start": np.geomspace(0.2e9, 10e9, 86),
    "early stop": np.geomspace(0.1e9, 5e9, 86),
    "sparse": np.geomspace(0.1e9, 10e9, 41),
}


@pytest.mark.parametrize("name", BAD_LOG_GRIDS)
def test_log_grid_must_cover_range(tmp_path, name):
    write_run(tmp_path, log_f=BAD_LOG_GRIDS[name])
    with pytest.raises(MeasureError, match="sparam_drive1_log.txt.*log sweep"):
        measure(tmp_path)


def test_excitation_grids_must_match(tmp_path):
    write_run(tmp_path)
    write_drive(tmp_path / "sparam_drive2_band.txt", BAND_F + 0.1e6, flat_s(BAND_F), 2)
    with pytest.raises(MeasureError, match="different frequency grids"):
        measure(tmp_path)
    result = run_cli("sparam", str(tmp_path), cwd=REPO)
    assert result.returncode != 0
    assert "different frequency grids" in result.stderr


def test_noise_needs_point_near_center(tmp_path):
    write_noise(tmp_path / "noise.txt", [2.43e9, 2.4411e9], [1e-9, 1e-9])
    with pytest.raises(MeasureError, match="noise.txt: no point within 1 MHz"):
        rfmeasure.noise_figure_db(tmp_path / "noise.txt")


# Agreement figures

def test_abs_gap_db_both_orders():
    for a_db, b_db in ((4.0, 5.2), (5.2, 4.0)):
        gap = rfmeasure.abs_gap_db(a_db, b_db)
        assert gap == pytest.approx(1.2, abs=1e-12)
        assert gap > 1.0


# Faulty files

def rename_column(old, new):
    return edit_line(0, lambda line: line.replace(old, new))


def keep_lines(count):
    def apply(path):
        lines = path.read_text().splitlines()[:count]
        path.write_text("".join(line + "\n" for line in lines))
    return apply


# (file, change, words the message must hold)
FAULTS = {
    "missing": ("sparam_drive2_band.txt", delete_file, "file not found"),
    "truncated row": ("sparam_drive1_log.txt", edit_line(10, lambda line: line.rsplit(maxsplit=1)[0]), "truncated row"),
    "header only": ("sparam_drive2_log.txt", keep_lines(1), "no data rows"),
    "empty": ("sparam_drive1_band.txt", keep_lines(0), "empty"),
    "nan": ("sparam_drive1_log.txt", edit_line(5, replace_field(3, "NaN")), "not finite"),
    "inf": ("sparam_drive2_band.txt", edit_line(7, replace_field(6, "-inf")), "not finite"),
    "garbled value": ("sparam_drive2_log.txt", edit_line(3, replace_field(2, "1.2e-0q")), "not a number"),
    "garbled line": ("sparam_drive1_band.txt", edit_line(4, lambda line: "Error: singular matrix"), "not a number"),
    "wrong column": ("sparam_drive2_band.txt", rename_column("i(vprobe2)", "i(vprobe3)"), "column names"),
    "missing column": ("sparam_drive1_log.txt", rename_column("i(vprobe2)", ""), "column names"),
    "noise missing": ("noise.txt", delete_file, "file not found"),
    "noise nan": ("noise.txt", edit_line(1, replace_field(1, "nan")), "not finite"),
    "noise garbled": ("noise.txt", edit_line(1, replace_field(1, "1.5e-09x")), "not a number"),
    "noise truncated": ("noise.txt", edit_line(1, lambda line: line.rsplit(maxsplit=1)[0]), "truncated row"),
    "noise column": ("noise.txt", rename_column("inoise_spectrum", "noise_spectrum"), "column names"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_fault_is_reported(tmp_path, name):
    file_name, change, words = FAULTS[name]
    write_run(tmp_path)
    change(tmp_path / file_name)
    command = "nf" if file_name == "noise.txt" else "sparam"

    # Raise from the functions
    with pytest.raises(MeasureError, match=rf"{file_name}.*{words}"):
        if command == "nf":
            rfmeasure.noise_figure_db(tmp_path / file_name)
        else:
            measure(tmp_path)

    # Exit non-zero with one line from the command
    result = run_cli(command, str(tmp_path), cwd=REPO)
    assert_one_error_line(result, "rfmeasure", file_name, words)


def test_bad_command_line(tmp_path):
    for arguments in ([], ["gain"], ["sparam", "a", "b"]):
        result = run_cli(*arguments, cwd=tmp_path)
        assert result.returncode != 0
        assert len(result.stderr.splitlines()) == 1
    result = run_cli("sparam", str(tmp_path / "nofolder"), cwd=tmp_path)
    assert result.returncode != 0
    assert "run folder not found" in result.stderr


# Tank peak

def write_peak(path, frequency, gain):
    lines = [" frequency        v(p2)            v(p2)"]
    lines += [f" {f: .8e} {g.real: .8e} {g.imag: .8e}" for f, g in zip(frequency, gain)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_peak_of_a_parallel_tank(tmp_path):
    print("rfmeasure: the S21 peak of a tank tuned to 2.4513 GHz")
    # A parallel RLC tank peaks where w^2 L C = 1, here at 2.4513 GHz, 11.3 MHz above 2.44 GHz
    frequency = np.linspace(2.2e9, 2.7e9, 501)
    peak_hz, quality = 2.4513e9, 8.0
    gain = 1 / (1 + 1j * quality * (frequency / peak_hz - peak_hz / frequency))
    write_peak(tmp_path / rfmeasure.PEAK_FILE, frequency, gain)
    figures = rfmeasure.peak_figures(tmp_path / rfmeasure.PEAK_FILE)
    assert figures["s21_peak_ghz"] == pytest.approx(2.4513, abs=2e-4)
    assert figures["peak_offset_mhz"] == pytest.approx(11.3, abs=0.2)


def test_peak_at_the_edge_fails(tmp_path):
    print("rfmeasure: a peak at the sweep's edge is refused")
    frequency = np.linspace(2.2e9, 2.7e9, 501)
    write_peak(tmp_path / rfmeasure.PEAK_FILE, frequency, frequency / 1e9)
    with pytest.raises(rfmeasure.MeasureError, match="edge"):
        rfmeasure.peak_figures(tmp_path / rfmeasure.PEAK_FILE)


# Supply to tank gain

def write_supply(path, frequency, tank, drive=1.0, names=rfmeasure.SUPPLY_COLUMNS):
    drive = np.broadcast_to(np.asarray(drive, dtype=complex), np.shape(frequency))
    lines = [" " + "".join(f"{name:<17} " for name in names)]
    lines += [f" {f: .8e} {t.real: .8e} {t.imag: .8e} {d.real: .8e} {d.imag: .8e}"
              for f, t, d in zip(frequency, tank, drive)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


SUPPLY_F = np.geomspace(0.1e9, 10e9, 401)


def test_supply_of_a_series_rlc(simulate):
    print("rfmeasure: supply gain of a series RLC with Q 3 in ngspice")
    # |H| = Q / sqrt(1 - 1/(4 Q^2)) = 3.04256 (9.6648 dB) at f0 sqrt(1 - 1/(2 Q^2)) = 576.42 MHz.
    # At 2.44 GHz the capacitor's share is 1/|1 - x^2 + j x/Q| with x = 4.1137, -24.0725 dB.
    folder = simulate("supply_rlc.sp")
    figures = rfmeasure.supply_figures(folder / rfmeasure.SUPPLY_FILE)
    assert figures["gain_peak_db"] == pytest.approx(9.6648, abs=0.01)
    assert figures["gain_peak_ghz"] == pytest.approx(0.57642, abs=0.002)
    assert figures["gain_db"] == pytest.approx(-24.0725, abs=0.01)


def test_supply_divides_by_the_drive(tmp_path):
    print("rfmeasure: supply gain with a 2 V drive at 30 degrees")
    # The tank at 2 V times a flat 0.25 reads -12.04 dB, not the -6.02 dB of the bare tank
    drive = 2 * np.exp(1j * np.pi / 6)
    write_supply(tmp_path / "supply.txt", SUPPLY_F, 0.25 * drive * np.ones(len(SUPPLY_F)), drive)
    figures = rfmeasure.supply_figures(tmp_path / "supply.txt")
    assert figures["gain_peak_db"] == pytest.approx(-12.0412, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(-12.0412, abs=1e-4)


# One spike of 3 (9.5424 dB) and one of 2 (6.0206 dB) on a flat 0.5, in both orders
@pytest.mark.parametrize("high, low", [(100, 300), (300, 100)])
def test_supply_peak_picks_the_higher_spike(tmp_path, high, low):
    print(f"rfmeasure: supply peak at point {high} over point {low}")
    tank = 0.5 * np.ones(len(SUPPLY_F), dtype=complex)
    tank[high], tank[low] = 3.0j, -2.0
    write_supply(tmp_path / "supply.txt", SUPPLY_F, tank)
    figures = rfmeasure.supply_figures(tmp_path / "supply.txt")
    assert figures["gain_peak_db"] == pytest.approx(9.5424, abs=1e-4)
    assert figures["gain_peak_ghz"] == pytest.approx(SUPPLY_F[high] / 1e9, rel=1e-6)


def test_supply_peak_at_the_edge_stands(tmp_path):
    print("rfmeasure: a supply gain that rises to 10 GHz peaks there")
    write_supply(tmp_path / "supply.txt", SUPPLY_F, SUPPLY_F / 1e9)
    figures = rfmeasure.supply_figures(tmp_path / "supply.txt")
    assert figures["gain_peak_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["gain_peak_ghz"] == pytest.approx(10.0, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2.44), abs=1e-4)


def test_supply_cli_prints_three_figures(simulate):
    print("rfmeasure: the supply mode prints its figures")
    folder = simulate("supply_rlc.sp")
    result = run_cli("supply", str(folder), cwd=REPO)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "gain_peak_db", "gain_peak_ghz", "gain_db"]
    assert parse_figures(result.stdout)["gain_peak_db"] == pytest.approx(9.6648, abs=0.01)


# (change, words the message must hold)
SUPPLY_FAULTS = {
    "missing": (delete_file, "file not found"),
    "board ground": (rename_column("v(tank,vss_bias)", "v(tank)"), "column names"),
    "garbled value": (edit_line(40, replace_field(1, "3.1e-0x")), "not a number"),
    "truncated row": (edit_line(12, lambda line: line.rsplit(maxsplit=1)[0]), "truncated row"),
    "nan": (edit_line(200, replace_field(2, "nan")), "not finite"),
    "short sweep": (keep_lines(300), "below 10 GHz"),
}


@pytest.mark.parametrize("name", SUPPLY_FAULTS)
def test_supply_fault_is_reported(tmp_path, name):
    change, words = SUPPLY_FAULTS[name]
    path = write_supply(tmp_path / "supply.txt", SUPPLY_F, 0.5 * np.ones(len(SUPPLY_F)))
    change(path)
    with pytest.raises(MeasureError, match=rf"supply.txt.*{words}"):
        rfmeasure.supply_figures(path)
    result = run_cli("supply", str(tmp_path), cwd=REPO)
    assert_one_error_line(result, "rfmeasure", "supply.txt", words)


def test_supply_refuses_a_coarse_grid(tmp_path):
    print("rfmeasure: a supply sweep of 50 points a decade is refused")
    frequency = np.geomspace(0.1e9, 10e9, 101)
    path = write_supply(tmp_path / "supply.txt", frequency, 0.5 * np.ones(len(frequency)))
    with pytest.raises(MeasureError, match="fewer than 200 points a decade"):
        rfmeasure.supply_figures(path)


def test_supply_refuses_an_undriven_supply(tmp_path):
    print("rfmeasure: a supply sweep with no drive is refused")
    path = write_supply(tmp_path / "supply.txt", SUPPLY_F, 0.5 * np.ones(len(SUPPLY_F)), drive=0.0)
    with pytest.raises(MeasureError, match="not driven"):
        rfmeasure.supply_figures(path)
