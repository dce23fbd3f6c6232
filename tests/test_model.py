"""Model fit"""

import math
import re

import numpy as np
import pytest

from filcoil import model

# A network with known parameters: the input resonates at
# 1/(2 pi sqrt(7 nH 0.6 pF)) = 2.4558 GHz and the tank at
# 1/(2 pi sqrt(4 nH 1.0 pF)) = 2.5165 GHz.
KNOWN = {"r_in": 40.0, "l_in": 7.0e-9, "c_in": 0.6e-12, "gm": 0.1,
         "r_tank": 500.0, "l_tank": 4.0e-9, "c_tank": 1.0e-12,
         "a_buffer": 0.6, "r_out": 30.0, "c_out": 7.0e-12,
         "s_u": 1.0e-19, "s_i": 1.0e-23, "r_cor": 20.0, "x_cor": 30.0, "s_out": 1.0e-18}
SOURCES = [(1e-3, 1e-15, 1.0), (50, 1e-15, 1.0), (150, 1e-15, 1.0),
           (1e-3, 3.2616e-9, 1.0), (1e-3, 1e-15, 1.3045e-12), (50, 3.2616e-9, 1.0)]
MIXER = 150e-15
FREQUENCY = np.linspace(2.2e9, 2.8e9, 121)


def write_columns(path, names, columns):
    lines = [" ".join(names)]
    for row in np.stack(columns, axis=1):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def complex_names(*names):
    return [name for name in names for _ in range(2)]


def split(*values):
    return [part for value in values for part in (value.real, value.imag)]


def source_impedance(r, l, c, omega):
    return 50 + r + 1j * (omega * l - 1 / (omega * c))


def write_blocks(folder, known=KNOWN):
    """Write the block runs that a network with the known parameters gives, and return the log."""
    omega = 2 * math.pi * FREQUENCY
    z_in = known["r_in"] + 1j * omega * known["l_in"] + 1 / (1j * omega * known["c_in"])
    i_in = 1 / (50 + z_in)
    y_tank = 1 / known["r_tank"] + 1j * omega * known["c_tank"] + 1 / (1j * omega * known["l_tank"])
    v_tank = known["gm"] * i_in / (1j * omega * known["c_in"]) / (y_tank + 1j * omega * MIXER)
    write_columns(folder / "model_input.txt", ["frequency"] + complex_names("v(p1)", "i(vprobe1)", "v(tank)"),
                  [FREQUENCY] + split(z_in * i_in, i_in, v_tank))

    z_out = known["r_out"] + 1 / (1j * omega * known["c_out"])
    v_loaded = known["a_buffer"] * 50 / (50 + z_out)
    write_columns(folder / "model_tank.txt", ["frequency"] + complex_names("i(vhold)", "v(p2)", "i(vprobe2)"),
                  [FREQUENCY] + split(-y_tank, v_loaded, -v_loaded / 50))
    write_columns(folder / "model_output.txt", ["frequency"] + complex_names("v(p2)", "i(vprobe2)"),
                  [FREQUENCY] + split(z_out / (50 + z_out), 1 / (50 + z_out)))

    center = 2 * math.pi * 2.44e9
    z_out_center = known["r_out"] + 1 / (1j * center * known["c_out"])
    onoise = math.sqrt(known["s_out"]) * 50 / abs(50 + z_out_center)
    write_columns(folder / "model_noise_buffer.txt", ["frequency", "onoise_spectrum"],
                  [np.array([2.44e9]), np.array([onoise])])
    log = [f"cmix = {MIXER:g}"]
    for k, (r, l, c) in enumerate(SOURCES, 1):
        zs = source_impedance(r, l, c, center)
        power = known["s_u"] + known["s_i"] * abs(zs + complex(known["r_cor"], known["x_cor"])) ** 2
        write_columns(folder / f"model_noise_{k}.txt", ["frequency", "inoise_spectrum"],
                      [np.array([2.44e9]), np.array([math.sqrt(power)])])
        log.append(f"source_{k} = {r:g} {l:g} {c:g}")
    return "\n".join(log) + "\n"


def test_fit_returns_known_network(tmp_path):
    log = write_blocks(tmp_path)
    fitted = model.fit_blocks(tmp_path, log)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-30), name
    assert fitted["noise_fit_residual"] < 1e-9


def test_fit_tells_gain_from_tank(tmp_path):
    doubled = dict(KNOWN, gm=0.2, r_tank=250.0)
    fitted = model.fit_blocks(tmp_path, write_blocks(tmp_path, doubled))
    assert fitted["gm"] == pytest.approx(0.2, rel=1e-6)
    assert fitted["r_tank"] == pytest.approx(250.0, rel=1e-6)


def test_noise_fit_sign_of_correlation():
    omega = 2 * math.pi * 2.44e9
    zs = [source_impedance(r, l, c, omega) for r, l, c in SOURCES]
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


def test_deck_without_circuit_include_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not include"):
        model.model_deck("title\n.control\n.endc\n.end\n", tmp_path / "h", tmp_path / "c", tmp_path / "o", tmp_path)


def test_compiled_model_follows_its_equations(tmp_path):
    """Run the compiled model at 2.44 GHz and compare with its equations worked in numpy."""
    import subprocess

    osdi = tmp_path / "filcoil_lna.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "filcoil_lna.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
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
    omega = 2 * math.pi * 2.44e9
    z_in = known["r_in"] + 1j * omega * known["l_in"] + 1 / (1j * omega * known["c_in"])
    i_in = 1 / (50 + z_in)
    y_tank = (1 / known["r_tank"] + 1j * omega * (known["c_tank"] + MIXER) + 1 / (1j * omega * known["l_tank"]))
    z_out = known["r_out"] + 1 / (1j * omega * known["c_out"])
    v_out = known["gm"] * i_in / (1j * omega * known["c_in"]) / y_tank * known["a_buffer"] * 50 / (50 + z_out)
    inoise = known["s_u"] + known["s_i"] * abs(50 + complex(known["r_cor"], known["x_cor"])) ** 2
    inoise += known["s_out"] * (50 / abs(50 + z_out)) ** 2 / abs(v_out) ** 2

    def printed(name):
        match = re.search(rf"^{re.escape(name)} = (\S+),\s*(\S+)$", log, re.M)
        assert match, f"no {name} in the log"
        return complex(float(match.group(1)), float(match.group(2)))

    assert abs(printed("v(p1)") - z_in * i_in) < 1e-6
    assert abs(abs(printed("v(p2)")) / abs(v_out) - 1) < 1e-6
    found = re.search(r"inoise_spectrum\s*=\s*(\S+)", log)
    assert found, "no inoise_spectrum in the log"
    assert float(found.group(1)) == pytest.approx(math.sqrt(inoise), rel=1e-5)
