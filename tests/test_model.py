"""Model fit"""

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from filcoil import model, rfmeasure

# A network with known parameters: the input's series branch resonates at
# 1/(2 pi sqrt(7 nH 0.6 pF)) = 2.4558 GHz and the tank's coil with
# c_tank at 1/(2 pi sqrt(4 nH 1.0 pF)) = 2.5165 GHz.
KNOWN = {"c_pad": 0.3e-12, "r_in": 40.0, "l_in": 7.0e-9, "c_in": 0.6e-12, "gm": 0.1,
         "r_tank": 2000.0, "l_tank": 4.0e-9, "r_coil": 12.0, "c_tank": 1.0e-12,
         "a_buffer": 0.6, "r_out": 30.0, "c_out": 7.0e-12,
         "s_u": 1.0e-19, "s_i": 1.0e-23, "r_cor": 20.0, "x_cor": 30.0, "s_out": 1.0e-18}
SOURCES = [(1e-3, 1e-15, 1.0), (50, 1e-15, 1.0), (150, 1e-15, 1.0),
           (1e-3, 3.2616e-9, 1.0), (1e-3, 1e-15, 1.3045e-12), (50, 3.2616e-9, 1.0)]
MIXER = 150e-15
FREQUENCY = np.linspace(2.2e9, 2.8e9, 121)
CENTER = 2 * math.pi * 2.44e9
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def write_columns(path, names, columns):
    lines = [" ".join(names)]
    for row in np.stack(columns, axis=1):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def complex_names(*names):
    return [name for name in names for _ in range(2)]


def split(*values):
    return [part for value in values for part in (value.real, value.imag)]


def source_impedance(r, l, c, omega):
    return 50 + r + 1j * (omega * l - 1 / (omega * c))


def network(known, omega, mixer=MIXER):
    """Return the model's input impedance, tank voltage and loaded output voltage, worked by hand."""
    series = known["r_in"] + 1j * omega * known["l_in"] + 1 / (1j * omega * known["c_in"])
    z_in = 1 / (1j * omega * known["c_pad"] + 1 / series)
    v_port = z_in / (50 + z_in)
    v_gate = v_port / series / (1j * omega * known["c_in"])
    y_tank = (1 / known["r_tank"] + 1j * omega * known["c_tank"]
              + 1 / (known["r_coil"] + 1j * omega * known["l_tank"]))
    v_tank = known["gm"] * v_gate / (y_tank + 1j * omega * mixer)
    z_out = known["r_out"] + 1 / (1j * omega * known["c_out"])
    v_out = known["a_buffer"] * v_tank * 50 / (50 + z_out)
    return z_in, y_tank, v_tank, v_out, z_out


def write_blocks(folder, known=KNOWN):
    """Write the block runs that a network with the known parameters gives, and return the log."""
    omega = 2 * math.pi * FREQUENCY
    z_in, y_tank, v_tank, _, z_out = network(known, omega)
    i_in = 1 / (50 + z_in)
    write_columns(folder / "model_input.txt", ["frequency"] + complex_names("v(rfin)", "i(vprobe1)", "v(tank)"),
                  [FREQUENCY] + split(z_in * i_in, i_in, v_tank))

    v_loaded = known["a_buffer"] * 50 / (50 + z_out)
    write_columns(folder / "model_tank.txt", ["frequency"] + complex_names("i(vhold)", "v(p2)", "i(vprobe2)"),
                  [FREQUENCY] + split(-y_tank, v_loaded, -v_loaded / 50))
    write_columns(folder / "model_output.txt", ["frequency"] + complex_names("v(p2)", "i(vprobe2)"),
                  [FREQUENCY] + split(z_out / (50 + z_out), 1 / (50 + z_out)))

    z_out_center = known["r_out"] + 1 / (1j * CENTER * known["c_out"])
    onoise = math.sqrt(known["s_out"]) * 50 / abs(50 + z_out_center)
    write_columns(folder / "model_noise_buffer.txt", ["frequency", "onoise_spectrum"],
                  [np.array([2.44e9]), np.array([onoise])])
    log = [f"cmix = {MIXER:g}"]
    for k, (r, l, c) in enumerate(SOURCES, 1):
        zs = source_impedance(r, l, c, CENTER)
        power = known["s_u"] + known["s_i"] * abs(zs + complex(known["r_cor"], known["x_cor"])) ** 2
        write_columns(folder / f"model_noise_{k}.txt", ["frequency", "inoise_spectrum"],
                      [np.array([2.44e9]), np.array([math.sqrt(power)])])
        log.append(f"source_{k} = {r:g} {l:g} {c:g}")
    return "\n".join(log) + "\n"


def test_fit_returns_known_network(tmp_path):
    log = write_blocks(tmp_path)
    fitted = model.fit_blocks(tmp_path, log)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-5, abs=1e-30), name
    assert fitted["input_fit_residual"] < 1e-6
    assert fitted["tank_fit_residual"] < 1e-6
    assert fitted["noise_fit_residual"] < 1e-9


def test_fit_tells_gain_from_tank(tmp_path):
    doubled = dict(KNOWN, gm=0.2, r_tank=1000.0)
    fitted = model.fit_blocks(tmp_path, write_blocks(tmp_path, doubled))
    assert fitted["gm"] == pytest.approx(0.2, rel=1e-5)
    assert fitted["r_tank"] == pytest.approx(1000.0, rel=1e-5)


@pytest.mark.parametrize("r_coil, r_tank", [(24.0, 2000.0), (12.0, 4000.0)])
def test_fit_tells_coil_loss_from_parallel_loss(tmp_path, r_coil, r_tank):
    known = dict(KNOWN, r_coil=r_coil, r_tank=r_tank)
    fitted = model.fit_blocks(tmp_path, write_blocks(tmp_path, known))
    assert fitted["r_coil"] == pytest.approx(r_coil, rel=1e-5)
    assert fitted["r_tank"] == pytest.approx(r_tank, rel=1e-5)


def test_fit_finds_pad_capacitance(tmp_path):
    known = dict(KNOWN, c_pad=0.6e-12)
    fitted = model.fit_blocks(tmp_path, write_blocks(tmp_path, known))
    assert fitted["c_pad"] == pytest.approx(0.6e-12, rel=1e-5)
    assert fitted["r_in"] == pytest.approx(40.0, rel=1e-5)


def test_noise_fit_sign_of_correlation():
    zs = [source_impedance(r, l, c, CENTER) for r, l, c in SOURCES]
    for x_cor in (30.0, -30.0):
        power = [1e-19 + 1e-23 * abs(z + complex(-20.0, x_cor)) ** 2 for z in zs]
        fitted = model.fit_noise(zs, np.sqrt(power))
        assert fitted["r_cor"] == pytest.approx(-20.0, rel=1e-6)
        assert fitted["x_cor"] == pytest.approx(x_cor, rel=1e-6)


def test_missing_block_output_fails(tmp_path):
    log = write_blocks(tmp_path)
    (tmp_path / "model_noise_3.txt").unlink()
    with pytest.raises(model.ModelError, match="model_noise_3.txt"):
        model.fit_blocks(tmp_path, log)


def test_garbled_block_output_fails(tmp_path):
    log = write_blocks(tmp_path)
    path = tmp_path / "model_tank.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="line 6"):
        model.fit_blocks(tmp_path, log)


def test_missing_source_echo_fails(tmp_path):
    log = write_blocks(tmp_path)
    with pytest.raises(model.ModelError, match="source cases"):
        model.fit_blocks(tmp_path, log.replace("source_4", "source_x"))


def test_missing_mixer_echo_fails(tmp_path):
    log = write_blocks(tmp_path)
    with pytest.raises(model.ModelError, match="mixer"):
        model.fit_blocks(tmp_path, log.replace("cmix =", "cmix:"))


def test_input_that_is_no_resonator_fails():
    with pytest.raises(model.ModelError, match="series RLC"):
        model.fit_input(FREQUENCY, np.full(len(FREQUENCY), 50 + 0j))


# Band error

BAND = 2.400e9 + 0.5e6 * np.arange(168)


def two_port(frequency, s21_db):
    """Return a matched two-port with the given S21 in dB."""
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 1] = 1e-3
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


@pytest.mark.parametrize("pivot, edge", [(2.4835e9, 2.400e9), (2.400e9, 2.4835e9)])
@pytest.mark.parametrize("model_first", [True, False])
def test_band_error_is_worst_distance(pivot, edge, model_first):
    flat = two_port(BAND, np.full(len(BAND), 18.0))
    tilt = two_port(BAND, 18.0 + 5.0 * (BAND - pivot) / 1e9)
    pair = (tilt, flat) if model_first else (flat, tilt)
    figures = model.band_figures(*pair)

    # 5 dB a GHz over the 83.5 MHz from the pivot to the other edge
    last = BAND[BAND <= 2.4835e9 + 1][-1]
    span = last - BAND[0]
    assert figures["s21_band_error_db"] == pytest.approx(5.0 * span / 1e9, rel=1e-6)
    assert figures["s21_band_error_ghz"] == pytest.approx(edge / 1e9, abs=6e-4)


@pytest.mark.parametrize("offset", [1.2, -1.2])
def test_band_error_is_absolute(offset):
    transistors = two_port(BAND, np.full(len(BAND), 18.0))
    shifted = two_port(BAND, np.full(len(BAND), 18.0 + offset))
    assert model.band_figures(shifted, transistors)["s21_band_error_db"] == pytest.approx(1.2, rel=1e-6)


def test_band_error_outside_the_band_is_not_counted():
    frequency = np.concatenate([[2.3e9], BAND, [2.6e9]])
    s21 = np.full(len(frequency), 18.0)
    wild = s21.copy()
    wild[0] = wild[-1] = 30.0
    wild[1:-1] += 0.1
    figures = model.band_figures(two_port(frequency, wild), two_port(frequency, s21))
    assert figures["s21_band_error_db"] == pytest.approx(0.1, rel=1e-6)


def test_band_error_on_a_grid_that_misses_the_band_fails():
    grid = np.linspace(2.2e9, 2.39e9, 50)
    with pytest.raises(rfmeasure.MeasureError, match="band sweep"):
        model.band_figures(two_port(grid, np.zeros(50)), two_port(grid, np.zeros(50)))


def test_band_error_on_different_grids_fails():
    other = BAND + 0.25e6
    with pytest.raises(model.ModelError, match="different frequency grids"):
        model.band_figures(two_port(BAND, np.zeros(168)), two_port(other, np.zeros(168)))


def write_run(folder, s21_db_at):
    """Write the sparam, nf and tank_peak files of a matched two-port whose S21 in dB is s21_db_at(f)."""
    folder.mkdir()
    z0 = math.sqrt(50)
    incident = 1 / (2 * z0)
    for kind, frequency in (("log", np.geomspace(0.1e9, 10e9, 101)), ("band", BAND)):
        s21 = 10 ** (s21_db_at(frequency) / 20)
        zero = np.zeros(len(frequency))
        one = np.ones(len(frequency))
        drives = (
            # drive 1: port 1 matched, b2 = S21 a1
            (one * incident * z0, one * incident / z0, s21 * incident * z0, -s21 * incident / z0),
            # drive 2: a small reverse transmission keeps the two drives independent
            (1e-3 * incident * z0 * one, -1e-3 * incident / z0 * one, incident * z0 * one, incident / z0 * one),
        )
        for number, (v1, i1, v2, i2) in enumerate(drives, 1):
            write_columns(folder / f"sparam_drive{number}_{kind}.txt",
                          ["frequency"] + complex_names("v(p1)", "i(vprobe1)", "v(p2)", "i(vprobe2)"),
                          [frequency, v1, zero, i1, zero, v2, zero, i2, zero])
    write_columns(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                  [np.array([2.44e9]), np.array([1e-9]), np.array([1e-8])])
    peak = np.linspace(2.2e9, 2.7e9, 501)
    write_columns(folder / "tank_peak.txt", ["frequency", "v(p2)", "v(p2)"],
                  [peak, 10 ** (s21_db_at(peak) / 20) / 2, np.zeros(len(peak))])
    return folder


def bell(center_hz):
    return lambda frequency: 18.0 - 40.0 * ((frequency - center_hz) / 1e9) ** 2


def test_compare_reads_band_error_and_peaks(tmp_path):
    transistors = write_run(tmp_path / "transistors", bell(2.441e9))
    shifted = write_run(tmp_path / "model", bell(2.391e9))
    figures = model.compare(shifted, transistors)

    # The two bells differ by 40 (2 f - 4.832 GHz)(0.05 GHz), 0.1 dB a 50 MHz step at 2.4835 GHz
    worst = 40.0 * 0.05 * abs(2 * 2.4835 - 4.832)
    assert figures["s21_band_error_db"] == pytest.approx(worst, rel=1e-3)
    assert figures["s21_peak_model_ghz"] == pytest.approx(2.391, abs=1e-4)
    assert figures["s21_peak_transistors_ghz"] == pytest.approx(2.441, abs=1e-4)
    assert figures["s21_error_db"] == pytest.approx(40.0 * 0.05 * abs(2 * 2.44 - 4.832), rel=1e-3)


def test_compare_leaves_out_a_peak_at_the_sweeps_edge(tmp_path, capsys):
    transistors = write_run(tmp_path / "transistors", bell(2.441e9))
    shifted = write_run(tmp_path / "model", bell(3.0e9))
    figures = model.compare(shifted, transistors)
    assert "s21_peak_model_ghz" not in figures
    assert figures["s21_peak_transistors_ghz"] == pytest.approx(2.441, abs=1e-4)
    assert figures["s21_band_error_db"] > 1.0
    assert "model's S21 peaks at the sweep's edge (2.7000 GHz)" in capsys.readouterr().err


def test_compare_without_a_peak_run_fails(tmp_path):
    transistors = write_run(tmp_path / "transistors", bell(2.441e9))
    shifted = write_run(tmp_path / "model", bell(2.391e9))
    (shifted / "tank_peak.txt").unlink()
    with pytest.raises(rfmeasure.MeasureError, match="tank_peak.txt"):
        model.compare(shifted, transistors)


# Model decks and cards

DECK = """bench
.include ../circuit/filcoil_lna.spice
.include conditions.inc
xlna p1 p2 tank iref vdd vss_input vss_buffer vss_bias filcoil_lna
.control
ac lin 1 2.44g 2.44g
.endc
.end
"""


def test_deck_without_circuit_include_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not include"):
        model.model_deck("title\n.control\n.endc\n.end\n", tmp_path / "h", tmp_path / "c", tmp_path / "o", tmp_path)


def test_model_deck_ties_the_ground_pins(tmp_path):
    deck = model.model_deck(DECK, tmp_path / "h", tmp_path / "c", tmp_path / "o", tmp_path)
    for node in ("vss_input", "vss_buffer", "vss_bias"):
        assert re.search(rf"^vtie_{node} {node} 0 0$", deck, re.M), node
    assert not re.search(r"^vtie_\w+ (p1|p2|tank|iref|vdd) ", deck, re.M)
    assert f"pre_osdi {tmp_path / 'o'}" in deck


def test_model_deck_leaves_ground_alone(tmp_path):
    deck = model.model_deck(DECK.replace("vss_input vss_buffer vss_bias", "0 0 vss_bias"),
                            tmp_path / "h", tmp_path / "c", tmp_path / "o", tmp_path)
    assert re.findall(r"^vtie_\S+", deck, re.M) == ["vtie_vss_bias"]


def test_model_deck_with_wrong_pinout_fails(tmp_path):
    with pytest.raises(model.ModelError, match="7 nodes"):
        model.model_deck(DECK.replace(" vss_bias filcoil_lna", " filcoil_lna"),
                         tmp_path / "h", tmp_path / "c", tmp_path / "o", tmp_path)


def test_block_deck_reads_the_pins_of_filcoil_lna():
    model.check_block_pins(model.BLOCKS_DECK.read_text())


@pytest.mark.parametrize("line", [
    "xlna rfin_chip p2 tank iref vdd vss_input vss_buffer vss_bias filcoil_lna",
    "xlna rfin rfout_chip tank iref vdd vss_input vss_buffer vss_bias filcoil_lna",
    "xlna rfin p2 tank_chip iref vdd vss_input vss_buffer vss_bias filcoil_lna",
])
def test_block_deck_that_reads_behind_a_wire_fails(line):
    deck = re.sub(r"^xlna .*$", line, model.BLOCKS_DECK.read_text(), flags=re.M)
    with pytest.raises(model.ModelError, match="where the fit reads them"):
        model.check_block_pins(deck)


def fitted_card(corner="tt", commit="0123456789ab", parameters=None):
    parameters = dict(KNOWN, f_cor=2.44e9) if parameters is None else parameters
    return model.model_card(parameters, corner, commit)


def write_fitted(run, corner, text):
    (run / corner).mkdir(parents=True)
    (run / corner / model.CARD_FILE).write_text(text)


def test_saved_card_names_its_generator(tmp_path):
    write_fitted(tmp_path / "run", "ss_hot", fitted_card("ss_hot"))
    target = model.save_card("ss_hot", tmp_path / "run", tmp_path)
    lines = target.read_text().splitlines()
    assert target.name == "filcoil_lna_ss_hot.inc"
    assert lines[0].startswith("* Generated by make model-cards (signoff sim signoff/filcoil_lna.toml model "
                               "--corner ss_hot --samples 0) from commit 0123456789ab")
    assert model.card_values(target.read_text(), target)["gm"] == pytest.approx(0.1)


@pytest.mark.parametrize("text, message", [
    (fitted_card("tt"), "not ss_hot"),
    (fitted_card("ss_hot", "0123456789ab with uncommitted changes"), "clean commit"),
    (fitted_card("ss_hot", "an unknown commit"), "clean commit"),
    (fitted_card("ss_hot").replace("gm=", "gain="), "lacks"),
    (fitted_card("ss_hot").replace("gm=0.1", "gm=0.1x"), "unreadable"),
    (fitted_card("ss_hot") + fitted_card("ss_hot").splitlines()[1] + "\n", "not one"),
    ("* some other file\n", "not a card"),
])
def test_bad_fitted_card_is_refused(tmp_path, text, message):
    write_fitted(tmp_path / "run", "ss_hot", text)
    with pytest.raises(model.ModelError, match=message):
        model.save_card("ss_hot", tmp_path / "run", tmp_path)
    assert not (tmp_path / "filcoil_lna_ss_hot.inc").exists()


def test_missing_fitted_card_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.save_card("tt", tmp_path / "run", tmp_path)


def committed_card(corner):
    path = model.ROOT / "model" / f"filcoil_lna_{corner}.inc"
    assert path.is_file(), f"{path} is missing; make model-cards writes it"
    return path


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_card_names_its_run(corner):
    path = committed_card(corner)
    first = path.read_text().splitlines()[0]
    assert re.match(rf"\* Generated by make model-cards \(signoff sim signoff/filcoil_lna\.toml model "
                    rf"--corner {corner} --samples 0\) from commit [0-9a-f]{{12}}; do not edit$", first), first
    values = model.card_values(path.read_text(), path)
    assert values["f_cor"] == 2.44e9


def test_defaults_are_the_typical_card():
    """The Verilog-A defaults must follow model/filcoil_lna_tt.inc to 1 %, so a bare instance is this amplifier."""
    source = (model.ROOT / "model" / "filcoil_lna.va").read_text()
    defaults = {name: float(value) for name, value in
                re.findall(r"^\s*parameter real (\w+) = (\S+?)[;\s]", source, re.M)}
    card = model.card_values(committed_card("tt").read_text(), "tt card")
    assert sorted(defaults) == sorted(card)
    for name, value in card.items():
        assert defaults[name] == pytest.approx(value, rel=0.01), f"{name}: copy the tt card's value into the default"


# Compiled model

def compile_model(folder):
    osdi = folder / "filcoil_lna.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "filcoil_lna.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    return osdi


def test_compiled_model_follows_its_equations(tmp_path):
    """Run the compiled model at 2.44 GHz and compare with its equations worked in numpy."""
    osdi = compile_model(tmp_path)
    known = dict(KNOWN, f_cor=2.44e9)
    values = " ".join(f"{key}={known[key]:g}" for key in model.MODEL_KEYS)
    deck = f"""model equations
.model lna filcoil_lna {values}
vport1 emf1 0 dc 0 ac 1
rport1 emf1 p1 50 noisy=0
rport2 p2 0 50 noisy=0
cmix tank 0 {MIXER}
nlna p1 p2 tank 0 lna
.control
pre_osdi {osdi}
ac lin 1 2.44g 2.44g
print v(p1) v(p2)
noise v(p2) vport1 lin 1 2.44g 2.44g
print inoise_spectrum
.endc
.end
"""
    (tmp_path / "equations.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "equations.sp"], cwd=tmp_path, capture_output=True, text=True).stdout

    # the same network by hand
    z_in, _, _, v_out, z_out = network(known, CENTER)
    inoise = known["s_u"] + known["s_i"] * abs(50 + complex(known["r_cor"], known["x_cor"])) ** 2
    inoise += known["s_out"] * (50 / abs(50 + z_out)) ** 2 / abs(v_out) ** 2

    def printed(name):
        match = re.search(rf"^{re.escape(name)} = (\S+),\s*(\S+)$", log, re.M)
        assert match, f"no {name} in the log"
        return complex(float(match.group(1)), float(match.group(2)))

    assert abs(printed("v(p1)") - z_in / (50 + z_in)) < 1e-6
    assert abs(abs(printed("v(p2)")) / abs(v_out) - 1) < 1e-6
    found = re.search(r"inoise_spectrum\s*=\s*(\S+)", log)
    assert found, "no inoise_spectrum in the log"
    assert float(found.group(1)) == pytest.approx(math.sqrt(inoise), rel=1e-5)


def test_example_deck_prints_the_cards_gain(tmp_path):
    """Run model/example.sp as a user would, without the kit's start-up lines, and check S21 by hand."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert model.OSDI.is_file(), f"{model.OSDI} is missing; make model builds it"
    environment = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "model/example.sp"], cwd=model.ROOT, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*(error|warning)", log, re.M | re.I), log
    assert "Compatibility modes selected" not in log, "a .spiceinit was read"

    card = model.card_values(committed_card("tt").read_text(), "tt card")
    _, _, v_tank, v_out, _ = network(card, CENTER)
    for name, expected in (("s21_db", 20 * math.log10(2 * abs(v_out))), ("tank_db", 20 * math.log10(abs(v_tank)))):
        found = re.search(rf"^{name} = (\S+)$", log, re.M)
        assert found, f"no {name} in the log:\n{log}"
        assert float(found.group(1)) == pytest.approx(expected, abs=1e-3), name
