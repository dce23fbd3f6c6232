"""RF figures from ngspice data"""

import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy import constants

from filcoil import report, wrdata

Z0 = 50.0
T0 = 290.0
CENTER_HZ = 2.44e9
BAND_START_HZ = 2.400e9
BAND_STOP_HZ = 2.4835e9
BAND_FIRST_LIMIT_HZ = 2.4005e9
BAND_LAST_LIMIT_HZ = 2.4830e9
BAND_MAX_STEP_HZ = 1e6
LOG_START_HZ = 0.1e9
LOG_STOP_HZ = 10e9
LOG_POINTS_PER_DECADE = 50
NOISE_WINDOW_HZ = 1e6

# Allow for the 9 significant digits that wrdata prints (10 Hz at 2.4 GHz)
EDGE_SLOP_HZ = 10.0
RELATIVE_SLOP = 1e-6

AC_COLUMNS = (
    "frequency",
    "v(p1)", "v(p1)",
    "i(vprobe1)", "i(vprobe1)",
    "v(p2)", "v(p2)",
    "i(vprobe2)", "i(vprobe2)",
)
# Port 2 at the tank returns to the mixer's ground, vss_bias, not to node 0
TANK_COLUMNS = AC_COLUMNS[:5] + (
    "v(ptank,vss_bias)", "v(ptank,vss_bias)",
    "i(vprobetank)", "i(vprobetank)",
)
NOISE_COLUMNS = ("frequency", "inoise_spectrum", "onoise_spectrum")
PEAK_COLUMNS = ("frequency", "v(p2)", "v(p2)")
PEAK_FILE = "tank_peak.txt"
# The mixer returns to vss_bias, so the tank is read against it; the drive
# is the board's supply at the board end of the vdd wire
SUPPLY_COLUMNS = ("frequency", "v(tank,vss_bias)", "v(tank,vss_bias)", "v(vdd_pad)", "v(vdd_pad)")
SUPPLY_FILE = "supply.txt"
SUPPLY_POINTS_PER_DECADE = 200

SWEEP_FILES = {
    "log": ("sparam_drive1_log.txt", "sparam_drive2_log.txt"),
    "band": ("sparam_drive1_band.txt", "sparam_drive2_band.txt"),
}
NOISE_FILE = "noise.txt"
NOISE_BAND_FILE = "noise_band.txt"


class MeasureError(Exception):
    """A data file is missing or unusable, or a figure cannot be formed."""


def read_wrdata(path, columns):
    """Return the rows of an ngspice wrdata file as a float array."""
    path = Path(path)
    data = wrdata.read_table(path, columns, MeasureError)

    # Check the frequency scale
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: first frequency {frequency[0]:g} Hz is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise strictly from row to row")
    return data


def _port_waves(data):
    voltage = np.stack([data[:, 1] + 1j * data[:, 2], data[:, 5] + 1j * data[:, 6]], axis=1)
    current = np.stack([data[:, 3] + 1j * data[:, 4], data[:, 7] + 1j * data[:, 8]], axis=1)
    incident = (voltage + Z0 * current) / (2 * math.sqrt(Z0))
    reflected = (voltage - Z0 * current) / (2 * math.sqrt(Z0))
    return incident, reflected


def read_twoport(drive1_path, drive2_path, columns=AC_COLUMNS):
    """Return the 50 ohm S-parameter Network from the port 1 and port 2 drive files."""
    drive1 = read_wrdata(drive1_path, columns)
    drive2 = read_wrdata(drive2_path, columns)
    source = f"{drive1_path} and {drive2_path}"

    # Match the two frequency grids
    if len(drive1) != len(drive2) or not np.allclose(drive1[:, 0], drive2[:, 0], rtol=1e-9, atol=0):
        raise MeasureError(f"{source}: the two excitations have different frequency grids")
    frequency = drive1[:, 0]

    # Stack the excitations as matrix columns
    incident1, reflected1 = _port_waves(drive1)
    incident2, reflected2 = _port_waves(drive2)
    incident = np.stack([incident1, incident2], axis=2)
    reflected = np.stack([reflected1, reflected2], axis=2)

    # Solve S = B inv(A) per frequency
    condition = np.linalg.cond(incident)
    if not np.all(np.isfinite(condition)) or np.max(condition) > 1e6:
        raise MeasureError(f"{source}: the two excitations are not independent (is each port driven once?)")
    s = reflected @ np.linalg.inv(incident)

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)
    network.name = source
    return network


def read_networks(directory, columns=AC_COLUMNS):
    """Return the log-sweep and band-sweep Networks held in a run folder."""
    directory = Path(directory)
    if not directory.is_dir():
        raise MeasureError(f"{directory}: run folder not found")
    networks = []
    for kind in ("log", "band"):
        drive1, drive2 = SWEEP_FILES[kind]
        networks.append(read_twoport(directory / drive1, directory / drive2, columns))
    return tuple(networks)


def merged_sweeps(directory, columns=AC_COLUMNS):
    """Return frequency and S-parameters of a run folder, log and band sweeps merged in order."""
    log, band = read_networks(directory, columns)
    frequency = np.concatenate([log.f, band.f])
    order = np.argsort(frequency, kind="stable")
    return frequency[order], np.concatenate([log.s, band.s])[order]


def check_log_grid(frequency, source, points_per_decade=LOG_POINTS_PER_DECADE):
    if frequency[0] > LOG_START_HZ * (1 + RELATIVE_SLOP):
        raise MeasureError(f"{source}: log sweep starts at {frequency[0]:.6g} Hz, above 0.1 GHz")
    if frequency[-1] < LOG_STOP_HZ * (1 - RELATIVE_SLOP):
        raise MeasureError(f"{source}: log sweep stops at {frequency[-1]:.6g} Hz, below 10 GHz")
    if len(frequency) > 1:
        ratio = np.max(frequency[1:] / frequency[:-1])
        if ratio > 10 ** (1 / points_per_decade) * (1 + RELATIVE_SLOP):
            raise MeasureError(
                f"{source}: log sweep has fewer than {points_per_decade} points a decade "
                f"(largest step ratio {ratio:.6f})"
            )


def parabola_vertex(left, middle, right):
    """Return the offset, in steps from the middle point, and the value of the vertex through three points."""
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    return shift, middle - 0.25 * (left - right) * shift


def check_band_grid(network):
    frequency = network.f
    if frequency[0] > BAND_FIRST_LIMIT_HZ + EDGE_SLOP_HZ:
        raise MeasureError(f"{network.name}: band sweep starts at {frequency[0]:.6g} Hz, above 2.4005 GHz")
    if frequency[-1] < BAND_LAST_LIMIT_HZ - EDGE_SLOP_HZ:
        raise MeasureError(f"{network.name}: band sweep stops at {frequency[-1]:.6g} Hz, below 2.4830 GHz")

    # Check every step that overlaps the band
    overlaps = (frequency[1:] > BAND_START_HZ) & (frequency[:-1] < BAND_STOP_HZ)
    if not np.any(overlaps):
        raise MeasureError(f"{network.name}: band sweep has no step inside 2.400 to 2.4835 GHz")
    step = float(np.max(np.diff(frequency)[overlaps]))
    if step > BAND_MAX_STEP_HZ + EDGE_SLOP_HZ:
        raise MeasureError(f"{network.name}: band sweep has a step of {step:.6g} Hz, over 1 MHz")


def db20(value):
    # Floor at -240 dB so an exact match (ideal resistors) still prints a number
    return 20 * np.log10(np.maximum(np.abs(value), 1e-12))


def mu_factor(s):
    """Return Edwards and Sinsky's mu for S-parameter matrices of shape (..., 2, 2).

    mu is the distance from the centre of the Smith chart to the nearest load
    that makes the input unstable, so mu > 1 alone means unconditional stability.
    """
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def stability_figures(log_network, band_network):
    """Return k_min, delta_max and mu_min over both sweeps from 0.1 to 10 GHz."""
    k_values = []
    delta_values = []
    mu_values = []
    for network in (log_network, band_network):
        inside = (network.f >= LOG_START_HZ * (1 - RELATIVE_SLOP)) & (network.f <= LOG_STOP_HZ * (1 + RELATIVE_SLOP))
        s = network.s[inside]
        k_values.append(network.stability[inside])
        delta_values.append(np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]))
        mu_values.append(mu_factor(s))
    return {"k_min": float(np.min(np.concatenate(k_values))),
            "delta_max": float(np.max(np.concatenate(delta_values))),
            "mu_min": float(np.min(np.concatenate(mu_values)))}


def check_finite(figures, source):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is not finite ({value})")
    return figures


def sparam_figures(log_network, band_network):
    """Return s11_max_db, s21_db, k_min, delta_max and mu_min from the two sweeps."""
    check_log_grid(log_network.f, log_network.name)
    check_band_grid(band_network)
    source = f"{log_network.name}; {band_network.name}"

    # Pick the worst input match in band
    band_f = band_network.f
    in_band = (band_f >= BAND_START_HZ - EDGE_SLOP_HZ) & (band_f <= BAND_STOP_HZ + EDGE_SLOP_HZ)
    s11_max_db = float(np.max(db20(band_network.s[in_band, 0, 0])))

    # Read gain at the center frequency
    s21_band_db = db20(band_network.s[:, 1, 0])
    nearest = int(np.argmin(np.abs(band_f - CENTER_HZ)))
    if abs(band_f[nearest] - CENTER_HZ) <= EDGE_SLOP_HZ:
        s21_db = float(s21_band_db[nearest])
    else:
        s21_db = float(np.interp(CENTER_HZ, band_f, s21_band_db))

    figures = {"s11_max_db": s11_max_db, "s21_db": s21_db}
    figures.update(stability_figures(log_network, band_network))
    return check_finite(figures, source)


def mu_figures(log_network, band_network):
    """Return mu_min alone, for a port 2 that is not the amplifier's output."""
    check_log_grid(log_network.f, log_network.name)
    check_band_grid(band_network)
    mu_min = stability_figures(log_network, band_network)["mu_min"]
    return check_finite({"mu_min": mu_min}, f"{log_network.name}; {band_network.name}")


def noise_figure_db(path):
    """Return the noise figure in dB at 2.44 GHz from an ngspice noise file."""
    data = read_wrdata(path, NOISE_COLUMNS)
    frequency = data[:, 0]
    nearest = int(np.argmin(np.abs(frequency - CENTER_HZ)))
    if abs(frequency[nearest] - CENTER_HZ) > NOISE_WINDOW_HZ:
        raise MeasureError(
            f"{path}: no point within 1 MHz of 2.44 GHz (nearest {frequency[nearest]:.6g} Hz)"
        )
    inoise = data[nearest, 1]
    if inoise < 0:
        raise MeasureError(f"{path}: negative inoise_spectrum {inoise:g} V/sqrt(Hz)")

    # Compare with the source noise at T0. The deck keeps its source resistor noiseless,
    # so inoise holds only the circuit's own noise.
    factor = 1 + inoise**2 / (4 * constants.k * T0 * Z0)
    return float(10 * math.log10(factor))


def noise_figure_curve(path):
    """Return the frequencies and noise figures in dB of every point in an ngspice noise file."""
    data = read_wrdata(path, NOISE_COLUMNS)
    inoise = data[:, 1]
    if np.any(inoise < 0):
        row = int(np.argmax(inoise < 0))
        raise MeasureError(f"{path}: negative inoise_spectrum {inoise[row]:g} V/sqrt(Hz) at {data[row, 0]:.6g} Hz")
    factor = 1 + inoise**2 / (4 * constants.k * T0 * Z0)
    return data[:, 0], 10 * np.log10(factor)


def s21_curve(path):
    """Return the frequencies and S21 in dB of a sweep of v(p2) driven by 1 V EMF into 50 ohm."""
    data = read_wrdata(path, PEAK_COLUMNS)
    return data[:, 0], db20(2 * (data[:, 1] + 1j * data[:, 2]))


def peak_figures(path):
    """Return the frequency of the largest S21 and its distance from 2.44 GHz."""
    frequency, s21_db = s21_curve(path)
    top = int(np.argmax(s21_db))
    if top in (0, len(frequency) - 1):
        raise MeasureError(f"{path}: S21 peaks at the sweep's edge ({frequency[top] / 1e9:.4f} GHz)")

    # Fit a parabola through the top three points
    shift, _ = parabola_vertex(*s21_db[top - 1:top + 2])
    step = frequency[top + 1] - frequency[top]
    peak_hz = frequency[top] + shift * step
    return {"s21_peak_ghz": peak_hz / 1e9, "peak_offset_mhz": abs(peak_hz - CENTER_HZ) / 1e6}


def supply_figures(path):
    """Return the greatest supply-to-tank gain from 0.1 to 10 GHz, its frequency, and the gain at 2.44 GHz."""
    data = read_wrdata(path, SUPPLY_COLUMNS)
    frequency = data[:, 0]

    check_log_grid(frequency, path, SUPPLY_POINTS_PER_DECADE)

    # Divide by the drive, which must be there at every point
    tank = np.abs(data[:, 1] + 1j * data[:, 2])
    drive = np.abs(data[:, 3] + 1j * data[:, 4])
    if np.any(drive < 1e-6):
        row = int(np.argmin(drive))
        raise MeasureError(f"{path}: the supply is not driven at {frequency[row]:.6g} Hz (v(vdd_pad) {drive[row]:g} V)")
    inside = (frequency >= LOG_START_HZ * (1 - RELATIVE_SLOP)) & (frequency <= LOG_STOP_HZ * (1 + RELATIVE_SLOP))
    frequency = frequency[inside]
    gain_db = db20(tank[inside] / drive[inside])
    log_f = np.log10(frequency)

    # Refine an inner peak by a parabola in log frequency; an edge stands as it is
    top = int(np.argmax(gain_db))
    peak_db, peak_log_f = float(gain_db[top]), float(log_f[top])
    if 0 < top < len(frequency) - 1:
        left, middle, right = gain_db[top - 1:top + 2]
        if left - 2 * middle + right < 0:
            shift, peak_db = parabola_vertex(left, middle, right)
            peak_db = float(peak_db)
            peak_log_f += shift * (log_f[top + 1] - log_f[top - 1]) / 2

    gain_db_center = float(np.interp(math.log10(CENTER_HZ), log_f, gain_db))
    figures = {"gain_peak_db": peak_db, "gain_peak_ghz": 10**peak_log_f / 1e9, "gain_db": gain_db_center}
    return check_finite(figures, str(path))


def abs_gap_db(a_db, b_db):
    """Return the magnitude of the difference between two dB figures."""
    return abs(a_db - b_db)


USAGE = "usage: python -m filcoil.rfmeasure {sparam|mu|tank|peak|supply|nf} [DIR]"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if not arguments or arguments[0] not in ("sparam", "mu", "tank", "peak", "supply", "nf") or len(arguments) > 2:
        print(f"rfmeasure: {USAGE}", file=sys.stderr)
        return 2
    command = arguments[0]
    directory = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR") or ".")

    def compute():
        if command == "sparam":
            return sparam_figures(*read_networks(directory))
        if command == "mu":
            return mu_figures(*read_networks(directory))
        if command == "tank":
            return mu_figures(*read_networks(directory, TANK_COLUMNS))
        if not directory.is_dir():
            raise MeasureError(f"{directory}: run folder not found")
        if command == "peak":
            return peak_figures(directory / PEAK_FILE)
        if command == "supply":
            return supply_figures(directory / SUPPLY_FILE)
        return {"nf_db": noise_figure_db(directory / NOISE_FILE)}

    return report.run("rfmeasure", compute, MeasureError)


if __name__ == "__main__":
    sys.exit(main())
