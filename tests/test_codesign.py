"""Co-design tool and device table tests"""

import json
import math
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from filcoil import characterise
from filcoil.codesign import (
    DEFAULTS,
    DeviceTable,
    closed_form,
    coil_q,
    coil_resistance,
    design_point,
    input_impedance,
    input_network,
    make_inputs,
    noise_factor,
    resonance_frequency,
    s11_minimum,
    second_device,
    solve_match,
    to_db,
)

REPOSITORY = characterise.REPOSITORY
POINT_FOLDER = REPOSITORY / "build" / "codesign_work" / "test_point"


@pytest.fixture(scope="module")
def table():
    return DeviceTable()


@pytest.fixture(scope="module")
def point(table):
    print("\ncodesign: finding the design point")
    return design_point(table, progress=print)


@pytest.fixture(scope="module")
def stage(table, point):
    """Return (m1, m2, lg_h, ls_h) of the design point."""
    width = point["width_um"]
    m1 = table.device(point["vgs_v"], width)
    m2 = second_device(table, point["vgs_v"], width)
    return m1, m2, point["lg_nh"] * 1e-9, point["ls_nh"] * 1e-9


def ideal_comparison(table, vgs, inputs, m1_removed, m2_removed):
    """Return (network F, closed-form F) at one bias with the named parts removed."""
    width = inputs.drain_a / table.current_density(vgs)
    m1 = replace(table.device(vgs, width), **m1_removed)
    m2 = replace(second_device(table, vgs, width), **m2_removed)
    lg_closed, ls_closed, factor_closed = closed_form(m1, inputs)
    lg_h, ls_h = solve_match(m1, m2, inputs, (lg_closed, ls_closed))
    network = input_network(m1, m2, lg_h, ls_h, inputs, with_source=True)
    return noise_factor(network, inputs.f0_hz), factor_closed


LISTED_INPUTS = dict(wire_rf_f=0.0, wire_gate_f=0.0, wire_src_f=0.0, wire_mid_f=0.0,
                     coil_end_f_per_h=0.0, rbias_ohm=math.inf, cin_f=math.inf, tank_load=False)
LISTED_M1 = dict(cgd=0.0, gds=0.0, gmb=0.0, cgb=0.0)
LISTED_M2 = dict(gamma=0.0)


# Coil family


def test_coil_q_is_3_at_10_nh():
    print("coil: Q_L at 10 nH")
    assert coil_q(10e-9) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.xfail(strict=False, reason="(23.8 nH - 3 nH)/4.6 nH is 4.5217, so the 4.5 quoted at 3 nH is a "
                                        "rounded figure and the family cannot meet it exactly")
def test_coil_q_is_4_5_at_3_nh():
    print(f"coil: Q_L at 3 nH is {coil_q(3e-9):.6f}")
    assert coil_q(3e-9) == pytest.approx(4.5, rel=1e-12)


def test_coil_q_rounds_to_4_5_at_3_nh():
    print(f"coil: Q_L at 3 nH is {coil_q(3e-9):.6f}, quoted as 4.5")
    assert round(coil_q(3e-9), 1) == 4.5


def test_coil_resistance_at_5_nh():
    expected = 2 * math.pi * 2.44e9 * 5e-9 / ((23.8 - 5) / 4.6)
    print(f"coil: R at 5 nH is {coil_resistance(5e-9):.6f} ohm, hand value {expected:.6f} ohm")
    assert coil_resistance(5e-9) == pytest.approx(expected, rel=1e-12)


def test_junction_rule_by_hand():
    print("junctions: 10 fingers of 5 um and 3 fingers of 2 um")
    assert characterise.junctions(10, 5.0) == pytest.approx((7.25, 8.7, 2.9, 13.48), rel=1e-12)
    assert characterise.junctions(3, 2.0) == pytest.approx((1.16, 1.16, 3.16, 3.16), rel=1e-12)


# Design point


def test_design_point_input_impedance(stage):
    m1, m2, lg_h, ls_h = stage
    impedance = input_impedance(input_network(m1, m2, lg_h, ls_h), DEFAULTS.f0_hz)
    print(f"match: Zin at 2.44 GHz is {impedance.real:.4f} {impedance.imag:+.4f}j ohm")
    assert abs(impedance.real - 50.0) < 0.5
    assert abs(impedance.imag) < 0.5


def test_design_point_is_realisable(point):
    print(f"layout: {point['fingers']} fingers of {point['wf_um']} um, k = {point['ref_fingers']}")
    assert point["fingers"] == 45 * point["ref_fingers"]
    assert point["ref_fingers"] >= 2
    assert point["wf_um"] <= 5.0
    assert round(point["wf_um"] / 0.05) * 0.05 == pytest.approx(point["wf_um"], abs=1e-9)
    assert point["width_um"] == pytest.approx(point["fingers"] * point["wf_um"], rel=1e-12)


def test_resonance_at_f0(stage):
    m1, m2, lg_h, ls_h = stage
    frequency = resonance_frequency(input_network(m1, m2, lg_h, ls_h), DEFAULTS.f0_hz)
    print(f"match: Im(Zin) crosses zero at {frequency / 1e9:.6f} GHz")
    assert frequency == pytest.approx(2.44e9, abs=1e6)


def test_s11_minimum_near_f0_with_cgd(stage):
    m1, m2, lg_h, ls_h = stage
    assert m1.cgd > 0
    frequency, magnitude = s11_minimum(input_network(m1, m2, lg_h, ls_h), 50.0, DEFAULTS.f0_hz)
    print(f"match: S11 minimum {20 * math.log10(magnitude):.1f} dB at {frequency / 1e9:.6f} GHz")
    assert abs(frequency - 2.44e9) <= 0.05e9


def test_removing_cgd_raises_resonance(stage):
    m1, m2, lg_h, ls_h = stage
    with_cgd = resonance_frequency(input_network(m1, m2, lg_h, ls_h), DEFAULTS.f0_hz)
    without_cgd = resonance_frequency(input_network(replace(m1, cgd=0.0), m2, lg_h, ls_h), DEFAULTS.f0_hz)
    print(f"match: resonance {with_cgd / 1e9:.4f} GHz with Cgd, {without_cgd / 1e9:.4f} GHz without")
    assert without_cgd > with_cgd


def test_noiseless_stage_has_unit_noise_factor(stage):
    m1, m2, lg_h, ls_h = stage
    inputs = make_inputs(coil_zeta_h=1e-18, rgate_ohm=0.0, rbias_ohm=math.inf)
    quiet1, quiet2 = replace(m1, gamma=0.0), replace(m2, gamma=0.0)
    factor = noise_factor(input_network(quiet1, quiet2, lg_h, ls_h, inputs, with_source=True), inputs.f0_hz)
    print(f"noise: F of a stage whose only noise is Rs is {factor:.9f}")
    assert factor == pytest.approx(1.0, abs=1e-6)


# Closed form


@pytest.mark.xfail(strict=False, reason="with only the listed parts removed the network is 0.33 dB above the "
                                        "closed form at its optimum, as Rgate stays in the gate loop (0.15 dB), "
                                        "R_Ls carries the drain current and adds -j*wT/w0*R_Ls to Zin (0.16 dB) "
                                        "and csb stays at the source (0.02 dB)")
def test_closed_form_against_network_with_listed_parts_removed(table, point):
    network, closed = ideal_comparison(table, point["closed_vgs_v"], make_inputs(**LISTED_INPUTS),
                                       LISTED_M1, LISTED_M2)
    gap = to_db(network) - to_db(closed)
    print(f"closed form: network {to_db(network):.4f} dB, closed form {to_db(closed):.4f} dB, gap {gap:+.4f} dB")
    assert abs(gap) < 0.05


def test_closed_form_against_network_under_its_own_assumptions(table, point):
    inputs = make_inputs(rgate_ohm=0.0, ls_loss_in_gate_loop=True, **LISTED_INPUTS)
    network, closed = ideal_comparison(table, point["closed_vgs_v"], inputs,
                                       dict(LISTED_M1, csb=0.0, cdb=0.0), dict(LISTED_M2, cgs=0.0, csb=0.0))
    gap = to_db(network) - to_db(closed)
    print(f"closed form: network {to_db(network):.4f} dB, closed form {to_db(closed):.4f} dB, gap {gap:+.4f} dB")
    assert abs(gap) < 0.05


def test_network_noise_figure_above_closed_form(point):
    gap = point["nf_db"] - point["nf_closed_db"]
    message = (f"network NF {point['nf_db']:.2f} dB at {point['width_um']:g} um against the closed form's "
               f"{point['nf_closed_db']:.2f} dB at {point['closed_width_um']:.0f} um, gap {gap:.2f} dB")
    print(f"closed form: {message}")
    assert gap > 0, message


def test_codesign_json_output():
    print("codesign: running python -m filcoil.codesign --json")
    result = subprocess.run([sys.executable, "-m", "filcoil.codesign", "--json"], cwd=REPOSITORY,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr.strip().splitlines()[-1:]
    point = json.loads(result.stdout)
    for key in ("vov_v", "vgs_v", "wf_um", "fingers", "ref_fingers", "width_um", "lg_nh", "ls_nh", "q_lg",
                "q_ls", "r_lg_ohm", "r_ls_ohm", "c_end_lg_ff", "c_end_ls_ff", "nf_db", "nf_closed_db",
                "f_s11min_ghz", "zin_re_ohm", "zin_im_ohm"):
        assert key in point, f"codesign --json: {key} missing"
        assert math.isfinite(point[key]), f"codesign --json: {key} is not finite"


# Device table


def test_table_is_generated_and_monotonic(table):
    first_line = characterise.TABLE_PATH.read_text().splitlines()[0]
    print(f"table: {first_line}")
    assert first_line.startswith("# Generated by python -m filcoil.characterise")

    columns = table.columns
    steps = np.diff(columns["vgs"])
    assert columns["vgs"][0] <= 0.35 + 1e-9 and columns["vgs"][-1] >= 0.9 - 1e-9
    assert np.all(steps > 0) and np.max(steps) <= 0.010 + 1e-9
    assert np.all(np.diff(columns["id"]) > 0), "id does not rise with vgs"
    assert np.all(np.diff(columns["gm"]) > 0), "gm does not rise with vgs"

    efficiency = columns["gm"] / columns["id"]
    print(f"table: gm/id from {efficiency[0]:.1f} to {efficiency[-1]:.1f} /V")
    assert efficiency[0] > 20 and efficiency[-1] < 10


def test_deck_point_matches_table(table, point):
    """Run the deck at the table row nearest the design bias and compare."""
    vgs = float(table.vgs[np.argmin(np.abs(table.vgs - point["vgs_v"]))])
    print(f"table: running the deck at vgs = {vgs:.3f} V in {POINT_FOLDER.relative_to(REPOSITORY)}")
    points, _, width = characterise.run_deck(POINT_FOLDER, vgs_start=vgs, vgs_stop=vgs)
    assert len(points) == 1
    rerun = characterise.table_rows(points, width)[0]
    row = int(np.argmin(np.abs(table.vgs - vgs)))
    for name in characterise.COLUMNS:
        stored = table.columns[name][row]
        print(f"table: {name} {rerun[name]:.6g} against {stored:.6g}")
        assert rerun[name] == pytest.approx(stored, rel=0.01), f"{name} differs from the table at {vgs:.3f} V"
