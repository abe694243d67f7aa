"""Two-port stability and S-parameter checks"""

from pathlib import Path

import numpy as np
import skrf

from . import MeasurementError
from .waveform import read_table

S_COLUMNS = {"s_1_1": (0, 0), "s_2_1": (1, 0), "s_1_2": (0, 1), "s_2_2": (1, 1)}
EDGE_TOLERANCE = 1e-9


def _two_port(network, source):
    if network.nports != 2:
        raise MeasurementError(f"{source}: {network.nports}-port data, a 2-port is needed")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{source}: S-parameters contain NaN or infinite values")
    return network


def load(touchstone_path):
    path = Path(touchstone_path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: cannot read Touchstone data ({error})") from error
    print(f"read {path.name}: {len(network.f)} points, {network.f[0]:.6g} to {network.f[-1]:.6g} Hz")
    return _two_port(network, path.name)


def from_wrdata(path, z0=50.0):
    """Network from `wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2` after an sp analysis.

    With wr_singlescale ngspice writes the real frequency once and then every
    complex vector as two columns with the same name (real, imaginary).
    """
    table = read_table(path, required=("frequency", *S_COLUMNS))
    frequency = np.real(table["frequency"])
    if frequency.size < 1 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency is not strictly increasing")
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    for name, (row, column) in S_COLUMNS.items():
        if not np.iscomplexobj(table[name]):
            raise MeasurementError(f"{path}: {name} has one column, expected real and imaginary")
        s[:, row, column] = table[name]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)
    network.name = Path(path).stem
    return _two_port(network, path)


def _covers(network, f1, f2):
    f = network.f
    slack = EDGE_TOLERANCE * max(abs(f1), abs(f2), 1.0)
    if not f1 <= f2:
        raise MeasurementError(f"band {f1:.6g} to {f2:.6g} Hz is empty")
    if f1 < f[0] - slack or f2 > f[-1] + slack:
        raise MeasurementError(
            f"band {f1:.6g} to {f2:.6g} Hz is not covered by data from {f[0]:.6g} to {f[-1]:.6g} Hz"
        )


def mu(network):
    """Edwards-Sinsky mu at every frequency point.

    scikit-rf offers only the Rollet factor K, so mu is computed here.
    """
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / denominator, np.inf)


def _band_mu(network, fmin, fmax):
    _covers(network, fmin, fmax)
    inside = (network.f >= fmin * (1 - EDGE_TOLERANCE)) & (network.f <= fmax * (1 + EDGE_TOLERANCE))
    if not inside.any():
        raise MeasurementError(f"no data points between {fmin:.6g} and {fmax:.6g} Hz")
    values = mu(network)[inside]
    if np.any(np.isnan(values)):
        raise MeasurementError("mu is undefined at some frequency")
    return network.f[inside], values


def mu_min(network, fmin=0.1e9, fmax=10e9):
    """Least mu over the data points inside fmin to fmax."""
    return float(_band_mu(network, fmin, fmax)[1].min())


def least_mu_frequency(network, fmin=0.1e9, fmax=10e9):
    """Frequency of the least mu inside fmin to fmax, the lowest one on a tie."""
    frequencies, values = _band_mu(network, fmin, fmax)
    return float(frequencies[np.argmin(values)])


def _db(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def s21_db(network, f):
    """|S21| in dB at f, interpolated linearly in dB."""
    _covers(network, f, f)
    return float(np.interp(f, network.f, _db(network.s[:, 1, 0])))


def s11_max_db(network, f1, f2):
    """Largest |S11| in dB from f1 to f2, including both band edges."""
    _covers(network, f1, f2)
    s11 = _db(network.s[:, 0, 0])
    inside = (network.f > f1) & (network.f < f2)
    edges = np.interp([f1, f2], network.f, s11)
    return float(max(edges.max(), s11[inside].max(initial=-np.inf)))


# passive networks

def winding_q(z):
    """Q of a winding from its impedance between its ends."""
    z = complex(z)
    if not (np.isfinite(z.real) and np.isfinite(z.imag)):
        raise MeasurementError(f"winding impedance {z} is not finite")
    if not z.real > 0:
        raise MeasurementError(f"winding impedance {z:.4g} has no loss, so its Q is undefined")
    return z.imag / z.real


def least_loss_db(z11, z12, z21, z22):
    """Loss of a passive two-port at its maximum available gain, from its Z matrix.

    Both ports are conjugately matched, so no lossless tuning at the ports can
    do better.
    """
    z = np.array([z11, z12, z21, z22], dtype=complex)
    if not np.all(np.isfinite(z)):
        raise MeasurementError("Z matrix contains NaN or infinite values")
    transfer = z[1] * z[2]
    if abs(transfer) == 0:
        raise MeasurementError("the two ports are not coupled")
    rollet = (2.0 * z[0].real * z[3].real - transfer.real) / abs(transfer)
    if rollet < 1.0 - 1e-9 or z[0].real < 0 or z[3].real < 0:
        raise MeasurementError(f"Rollet factor {rollet:.6f} under 1, so the network is not passive")
    rollet = max(rollet, 1.0)
    gain = abs(z[2] / z[1]) * (rollet - np.sqrt(rollet * rollet - 1.0))
    return float(-10.0 * np.log10(gain))


def coupling(z11, z12, z22):
    """Coupling factor of two windings from the reactive parts of their Z matrix."""
    product = complex(z11).imag * complex(z22).imag
    if not product > 0:
        raise MeasurementError("winding reactances must both be inductive")
    return abs(complex(z12).imag) / np.sqrt(product)
