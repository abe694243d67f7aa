"""Behavioural model of the amplifier"""

import math
from pathlib import Path

import numpy as np

from . import MeasurementError
from .power import available_power_dbm, dbm, source_amplitude, watts
from .sweep import Sweep

R_SOURCE = 50.0
R_LOAD = 50.0
COLUMNS = ("input_v", "output_v", "phase_deg", "supply_a")
ELEMENTS = ("input_balun", "driver", "interstage", "stage", "output_balun")
RELATIVE_TOP = 1e-9


class Table:
    """AM-AM and AM-PM of one block against its input amplitude, with its supply current.

    Amplitudes are peak volts of the differential fundamental and the phase
    is that of the output against the input. Below the first row the block
    is linear with the first row's gain. Above the last row the table has no
    answer, so asking there raises MeasurementError.
    """

    def __init__(self, input_v, output_v, phase_deg, supply_a, name="block"):
        self.name = name
        columns = [np.asarray(column, dtype=float) for column in (input_v, output_v, phase_deg, supply_a)]
        shape = columns[0].shape
        if len(shape) != 1 or any(column.shape != shape for column in columns):
            raise MeasurementError(f"{name}: table columns differ in shape")
        if shape[0] < 2:
            raise MeasurementError(f"{name}: table has {shape[0]} rows, at least 2 are needed")
        if not all(np.all(np.isfinite(column)) for column in columns):
            raise MeasurementError(f"{name}: table holds NaN or infinite values")
        if np.any(columns[0] <= 0) or np.any(columns[1] <= 0):
            raise MeasurementError(f"{name}: table amplitudes must be positive")

        # sort by input amplitude
        order = np.argsort(columns[0], kind="stable")
        self.input_v, self.output_v, phase_deg, self.supply_a = (column[order] for column in columns)
        repeated = self.input_v[1:][np.diff(self.input_v) <= 0]
        if repeated.size:
            raise MeasurementError(f"{name}: input amplitude {repeated[0]:.6g} V appears more than once")
        self.phase_rad = np.unwrap(np.radians(phase_deg))
        self.gain_db = 20.0 * np.log10(self.output_v / self.input_v)
        self.level_db = 20.0 * np.log10(self.input_v)

    @property
    def top_v(self):
        return float(self.input_v[-1])

    def _amplitude(self, amplitude):
        amplitude = np.abs(np.asarray(amplitude, dtype=complex))
        if np.any(amplitude > self.top_v * (1.0 + RELATIVE_TOP)):
            raise MeasurementError(f"{self.name}: input amplitude {amplitude.max():.4g} V is above "
                                   f"the table's top, {self.top_v:.4g} V")
        return amplitude

    def gain(self, amplitude):
        """Complex gain at a peak input amplitude, interpolated in dB of input level."""
        amplitude = self._amplitude(amplitude)
        level = 20.0 * np.log10(np.maximum(amplitude, self.input_v[0]))
        gain_db = np.interp(level, self.level_db, self.gain_db)
        phase = np.interp(level, self.level_db, self.phase_rad)
        return 10.0 ** (gain_db / 20.0) * np.exp(1j * phase)

    def __call__(self, envelope):
        envelope = np.asarray(envelope, dtype=complex)
        return self.gain(envelope) * envelope

    def supply(self, amplitude):
        """Supply current at a peak input amplitude, the first row's below the table."""
        return np.interp(self._amplitude(amplitude), self.input_v, self.supply_a)

    def write(self, path):
        rows = [",".join(COLUMNS)]
        for values in zip(self.input_v, self.output_v, np.degrees(self.phase_rad), self.supply_a):
            rows.append(",".join(f"{value:.9g}" for value in values))
        Path(path).write_text("\n".join(rows) + "\n")

    @classmethod
    def read(cls, path, name=None):
        path = Path(path)
        name = name or path.stem
        if not path.is_file():
            raise MeasurementError(f"{path}: no such table")
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        if not lines:
            raise MeasurementError(f"{path}: empty table")
        header = tuple(field.strip() for field in lines[0].split(","))
        if header != COLUMNS:
            raise MeasurementError(f"{path}: header {','.join(header)}, expected {','.join(COLUMNS)}")
        rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split(",")
            if len(fields) != len(COLUMNS):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: not a number ({error})") from error
        if not rows:
            raise MeasurementError(f"{path}: header but no rows")
        return cls(*np.array(rows).T, name=name)


class Cascade:
    """Input balun, driver, interstage, output stage and output balun, in that order.

    Each element is a Table. A balun's table is the ratio of the voltage it
    delivers to the voltage it is given, as loaded in the amplifier, so it
    moves with drive where its load is a nonlinear gate and draws no supply.
    The source is the EMF of a 50 ohm generator, whose available power is the
    input power. The bias draws a fixed current.
    """

    def __init__(self, input_balun, driver, interstage, stage, output_balun, bias_a, vdd):
        self.elements = (input_balun, driver, interstage, stage, output_balun)
        self.bias_a = float(bias_a)
        self.vdd = float(vdd)

    def save(self, folder, label):
        """One table file for each element, and the bias and supply, named by label."""
        folder = Path(folder)
        for name, element in zip(ELEMENTS, self.elements):
            element.write(folder / f"table_{name}_{label}.csv")
        (folder / f"cascade_{label}.csv").write_text(f"bias_a,vdd\n{self.bias_a:.9g},{self.vdd:.9g}\n")

    @classmethod
    def load(cls, folder, label):
        folder = Path(folder)
        tables = [Table.read(folder / f"table_{name}_{label}.csv", name) for name in ELEMENTS]
        path = folder / f"cascade_{label}.csv"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        lines = path.read_text().split()
        try:
            if lines[0] != "bias_a,vdd" or len(lines) != 2:
                raise ValueError("expected a header bias_a,vdd and one row")
            bias_a, vdd = (float(field) for field in lines[1].split(","))
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        return cls(*tables, bias_a, vdd)

    def nodes(self, source):
        """Envelopes at the driver gates, driver drains, AB gates, stage drains and load."""
        envelopes = []
        envelope = np.asarray(source, dtype=complex)
        for element in self.elements:
            envelope = element(envelope)
            envelopes.append(envelope)
        return envelopes

    def output(self, source):
        return self.nodes(source)[-1]

    def supply_current(self, source, nodes=None):
        """Supply current for a source envelope, from its nodes where they are known already."""
        nodes = self.nodes(source) if nodes is None else nodes
        inputs = [np.asarray(source, dtype=complex)] + nodes[:-1]
        return sum(element.supply(envelope) for element, envelope in zip(self.elements, inputs)) + self.bias_a

    def top_dbm(self):
        """Highest input power that every table reaches, from a bisection in source amplitude."""
        low, high = 0.0, self.elements[0].top_v
        if self._inside(high):
            return available_power_dbm(high, R_SOURCE)
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if self._inside(middle) else (low, middle)
        if low == 0.0:
            raise MeasurementError("the tables do not overlap")
        return available_power_dbm(low, R_SOURCE)

    def _inside(self, amplitude):
        envelope = complex(amplitude)
        for element in self.elements:
            if abs(envelope) > element.top_v:
                return False
            envelope = complex(element(envelope))
        return True

    def point(self, pin_dbm):
        """Output power, DC power and PAE for a tone of pin_dbm."""
        source = source_amplitude(pin_dbm, R_SOURCE)
        nodes = self.nodes(source)
        pout_w = abs(complex(nodes[-1])) ** 2 / (2.0 * R_LOAD)
        pdc_w = self.vdd * float(self.supply_current(source, nodes))
        pin_w = watts(pin_dbm)
        return dbm(pout_w), pdc_w, 100.0 * (pout_w - pin_w) / pdc_w

    def sweep(self, step_db=0.1, start_dbm=-20.0, reference_dbm=-20.0):
        """Tone sweep from start_dbm up to the tables' top, gain referred to reference_dbm."""
        top = self.top_dbm()
        if top < reference_dbm + 3 * step_db:
            raise MeasurementError(f"the tables stop at {top:.2f} dBm, too close to {reference_dbm:g} dBm")
        count = int(math.floor((top - start_dbm) / step_db + 1e-9)) + 1
        pins = start_dbm + step_db * np.arange(count)
        points = [self.point(pin) for pin in pins]
        pout, _, pae = (np.array(column) for column in zip(*points))
        return Sweep(pins, pout, pae, pin_ref=reference_dbm)
