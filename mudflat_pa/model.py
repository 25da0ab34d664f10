"""Behavioural model of mudflat_pa: a block for each stage, cascaded as two-ports."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

FREQUENCY_HZ = 140e9
SOURCE_OHM = 50.0
LOAD_OHM = 100.0
REFERENCE_CODE = 8
COMPRESSION_DB = 1.0
PSAT_OVERDRIVE_DB = 15.0


class ModelError(Exception):
    pass


def _samples(name, values, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not a list of numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: NaN or inf in the data")
    if count is not None and array.size != count:
        raise ModelError(f"{name}: {array.size} values against {count}")
    return array


# AM-AM and AM-PM

def rapp(v_in, gain, v_sat, smoothness):
    """Rapp curve: linear gain at small drive, a smooth knee, and v_sat at full drive."""
    linear = gain * np.asarray(v_in, dtype=float)
    return linear / (1 + (linear / v_sat) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def saleh_phase(v_in, alpha, beta):
    """Saleh AM-PM curve in radians."""
    square = np.asarray(v_in, dtype=float) ** 2
    return alpha * square / (1 + beta * square)


def fit_rapp(v_in, v_out, min_compression_db=1.0):
    """Gain, saturated output and smoothness of a Rapp curve through measured amplitudes.

    The data must reach min_compression_db of compression, because below that the saturated
    output is not defined by the curve.
    """
    v_in = _samples("v_in", v_in)
    v_out = _samples("v_out", v_out, v_in.size)
    if v_in.size < 4:
        raise ModelError(f"{v_in.size} points, a Rapp fit needs at least 4")
    if np.any(v_in <= 0) or np.any(v_out <= 0):
        raise ModelError("amplitudes must be positive")
    if np.any(np.diff(v_in) <= 0):
        raise ModelError("input amplitudes must rise")

    small_gain = v_out[0] / v_in[0]
    compression_db = 20 * np.log10(small_gain * v_in[-1] / v_out[-1])
    if compression_db < min_compression_db:
        raise ModelError(f"the curve compresses by {compression_db:.2f} dB, a fit needs "
                         f"{min_compression_db:g} dB")

    def residual(parameters):
        gain, v_sat, smoothness = np.exp(parameters)
        return np.log(rapp(v_in, gain, v_sat, smoothness)) - np.log(v_out)

    start = np.log([small_gain, 1.2 * v_out.max(), 2.0])
    bounds = (np.log([small_gain / 4, v_out.max() / 4, 0.2]), np.log([small_gain * 4, v_out.max() * 20, 20.0]))
    result = least_squares(residual, start, bounds=bounds, x_scale=1.0)
    if not result.success:
        raise ModelError(f"Rapp fit did not converge: {result.message}")
    gain, v_sat, smoothness = np.exp(result.x)
    return float(gain), float(v_sat), float(smoothness)


def fit_saleh(v_in, phase):
    """Alpha and beta of a Saleh AM-PM curve through phases (radians, against small signal)."""
    v_in = _samples("v_in", v_in)
    phase = _samples("phase", phase, v_in.size)
    if v_in.size < 3:
        raise ModelError(f"{v_in.size} points, a Saleh fit needs at least 3")
    if np.any(v_in <= 0):
        raise ModelError("amplitudes must be positive")

    # phase (1 + beta v^2) = alpha v^2 is linear in alpha and beta, which gives the start
    square = v_in ** 2
    start, *_ = np.linalg.lstsq(np.column_stack([square, -square * phase]), phase, rcond=None)
    start[1] = max(start[1], 0.0)

    def residual(parameters):
        return saleh_phase(v_in, *parameters) - phase

    result = least_squares(residual, start, bounds=([-np.inf, 0.0], [np.inf, np.inf]))
    if not result.success:
        raise ModelError(f"Saleh fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1])


def fit_gain_offsets(codes, temps, gains_db, code0=REFERENCE_CODE, temp0=None):
    """Slope against temperature (dB/K) and code terms (c1, c2) of a block's gain in dB.

    gain = g0 + slope (T - temp0) + c1 (code - code0) + c2 (code - code0)^2
    """
    codes = _samples("codes", codes)
    temps = _samples("temps", temps, codes.size)
    gains_db = _samples("gains_db", gains_db, codes.size)
    if temp0 is None:
        raise ModelError("the reference temperature is missing")
    if len(set(codes)) < 3:
        raise ModelError("a code fit needs three distinct codes")
    if len(set(temps)) < 2:
        raise ModelError("a temperature fit needs two distinct temperatures")
    step = codes - code0
    columns = np.column_stack([np.ones_like(step), temps - temp0, step, step ** 2])
    if np.linalg.matrix_rank(columns) < 4:
        raise ModelError("the code and temperature points do not fix the four terms")
    terms, *_ = np.linalg.lstsq(columns, gains_db, rcond=None)
    return float(terms[1]), (float(terms[2]), float(terms[3]))


# two-ports

def s_to_abcd(s, z_in, z_out):
    """ABCD matrices of two-port S-parameters (n, 2, 2) referred to real port impedances."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ModelError(f"S-parameters of shape {s.shape}, expected (n, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise ModelError("NaN or inf in the S-parameters")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    if np.any(s21 == 0):
        raise ModelError("S21 is zero, the two-port has no ABCD form")
    twice = 2 * s21
    abcd = np.empty_like(s)
    abcd[:, 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / twice * np.sqrt(z_in / z_out)
    abcd[:, 0, 1] = ((1 + s11) * (1 + s22) - s12 * s21) / twice * np.sqrt(z_in * z_out)
    abcd[:, 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / twice / np.sqrt(z_in * z_out)
    abcd[:, 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / twice * np.sqrt(z_out / z_in)
    return abcd


def abcd_to_s(abcd, z_in, z_out):
    abcd = np.asarray(abcd, dtype=complex)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a * z_out + b + c * z_in * z_out + d * z_in
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a * z_out + b - c * z_in * z_out - d * z_in) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) * np.sqrt(z_in * z_out) / denominator
    s[:, 1, 0] = 2 * np.sqrt(z_in * z_out) / denominator
    s[:, 1, 1] = (-a * z_out + b - c * z_in * z_out + d * z_in) / denominator
    return s


@dataclass
class Block:
    """One stage with its network, or a passive network (no rapp, no saleh).

    Voltages are peak differential volts at the block's input and output interfaces, and the
    AM-AM and AM-PM curves are those of the output against the input at FREQUENCY_HZ.
    """

    name: str
    frequency: np.ndarray
    abcd: np.ndarray
    rapp: tuple | None = None
    saleh: tuple | None = None
    temp_c: float = 27.0
    gain_db_per_k: float = 0.0
    gain_code_db: tuple = (0.0, 0.0)
    z0: tuple = field(default=(LOAD_OHM, LOAD_OHM))

    @classmethod
    def from_s(cls, name, frequency_hz, s, z0, **curves):
        frequency = _samples(f"{name} frequency", frequency_hz)
        if np.any(np.diff(frequency) <= 0):
            raise ModelError(f"{name}: frequencies must rise")
        s = np.asarray(s, dtype=complex)
        if s.shape != (frequency.size, 2, 2):
            raise ModelError(f"{name}: S-parameters of shape {s.shape} for {frequency.size} frequencies")
        z_in, z_out = (float(z) for z in z0)
        return cls(name, frequency, s_to_abcd(s, z_in, z_out), z0=(z_in, z_out), **curves)

    def offset_db(self, temp_c=None, code=REFERENCE_CODE):
        step = code - REFERENCE_CODE
        change = self.gain_code_db[0] * step + self.gain_code_db[1] * step ** 2
        if temp_c is not None:
            change += self.gain_db_per_k * (temp_c - self.temp_c)
        return change

    def abcd_at(self, frequency_hz, temp_c=None, code=REFERENCE_CODE):
        """ABCD at one frequency, with the gain offset for temperature and code.

        Dividing every ABCD term by k multiplies S21 by k and divides the tiny S12 by k, and
        leaves both reflections as they are.
        """
        if not self.frequency[0] <= frequency_hz <= self.frequency[-1]:
            raise ModelError(f"{self.name}: {frequency_hz / 1e9:g} GHz lies outside "
                             f"{self.frequency[0] / 1e9:g} to {self.frequency[-1] / 1e9:g} GHz")
        matrix = np.empty((2, 2), dtype=complex)
        for row in range(2):
            for column in range(2):
                values = self.abcd[:, row, column]
                matrix[row, column] = (np.interp(frequency_hz, self.frequency, values.real)
                                       + 1j * np.interp(frequency_hz, self.frequency, values.imag))
        return matrix / 10 ** (self.offset_db(temp_c, code) / 20)

    def compression(self, v_in):
        """Large-signal gain against small-signal gain, as a complex factor (arrays too)."""
        v_in = np.asarray(v_in, dtype=float)
        factor = np.ones(v_in.shape, dtype=complex)
        if self.rapp is not None:
            gain, v_sat, smoothness = self.rapp
            driven = v_in > 0
            factor[driven] = rapp(v_in[driven], gain, v_sat, smoothness) / (gain * v_in[driven])
        if self.saleh is not None:
            factor = factor * np.exp(1j * saleh_phase(v_in, *self.saleh))
        return factor if factor.ndim else complex(factor)

    def to_dict(self):
        s = abcd_to_s(self.abcd, *self.z0)
        return {
            "name": self.name,
            "frequency_hz": self.frequency.tolist(),
            "s_real": s.real.tolist(),
            "s_imag": s.imag.tolist(),
            "z0": list(self.z0),
            "rapp": None if self.rapp is None else list(self.rapp),
            "saleh": None if self.saleh is None else list(self.saleh),
            "temp_c": self.temp_c,
            "gain_db_per_k": self.gain_db_per_k,
            "gain_code_db": list(self.gain_code_db),
        }

    @classmethod
    def from_dict(cls, data):
        try:
            s = np.asarray(data["s_real"], dtype=float) + 1j * np.asarray(data["s_imag"], dtype=float)
            return cls.from_s(
                data["name"], data["frequency_hz"], s, data["z0"],
                rapp=None if data["rapp"] is None else tuple(float(x) for x in data["rapp"]),
                saleh=None if data["saleh"] is None else tuple(float(x) for x in data["saleh"]),
                temp_c=float(data["temp_c"]),
                gain_db_per_k=float(data["gain_db_per_k"]),
                gain_code_db=tuple(float(x) for x in data["gain_code_db"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"block {data.get('name', '?') if isinstance(data, dict) else '?'}: "
                             f"garbled or missing field ({error})") from None


class Amplifier:
    """The blocks in order from the 50 ohm source to the 100 ohm differential load."""

    def __init__(self, blocks, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM, temp_c=27.0,
                 nf_db=None, corner=None):
        if not blocks:
            raise ModelError("an amplifier needs at least one block")
        self.blocks = list(blocks)
        self.source_ohm = float(source_ohm)
        self.load_ohm = float(load_ohm)
        self.temp_c = float(temp_c)
        self.nf_db = None if nf_db is None else float(nf_db)
        self.corner = corner

    # small signal

    def interface_voltages(self, frequency_hz, temp_c=None, code=REFERENCE_CODE):
        """Each block's input voltage, then the load's, per volt of source EMF."""
        state = np.array([1.0, 1.0 / self.load_ohm], dtype=complex)
        states = [state]
        for block in reversed(self.blocks):
            state = block.abcd_at(frequency_hz, temp_c, code) @ state
            states.insert(0, state)
        emf = states[0][0] + self.source_ohm * states[0][1]
        return np.array([voltage_current[0] / emf for voltage_current in states])

    def transfer(self, frequency_hz, temp_c=None, code=REFERENCE_CODE):
        """S21 of the cascade between the source and load impedances."""
        load_voltage = self.interface_voltages(frequency_hz, temp_c, code)[-1]
        return complex(2 * np.sqrt(self.source_ohm / self.load_ohm) * load_voltage)

    def gain_db(self, frequency_hz=FREQUENCY_HZ, temp_c=None, code=REFERENCE_CODE):
        return float(20 * np.log10(abs(self.transfer(frequency_hz, temp_c, code))))

    # large signal

    def load_voltage(self, frequency_hz, emf, temp_c=None, code=REFERENCE_CODE):
        """Complex load voltage for a source EMF of amplitude emf, block after block."""
        ratios = self.interface_voltages(frequency_hz, temp_c, code)
        factor = 1.0 + 0j
        for block, ratio in zip(self.blocks, ratios):
            factor *= block.compression(abs(ratio * emf * factor))
        return ratios[-1] * emf * factor

    def sweep(self, frequency_hz, pin_dbm, temp_c=None, code=REFERENCE_CODE):
        """Output power, gain and phase change against available input power."""
        pin_dbm = _samples("pin_dbm", np.atleast_1d(pin_dbm))
        emf = np.sqrt(8 * self.source_ohm * 1e-3 * 10 ** (pin_dbm / 10))
        small = self.load_voltage(frequency_hz, 1e-9, temp_c, code) / 1e-9
        voltages = np.array([self.load_voltage(frequency_hz, amplitude, temp_c, code) for amplitude in emf])
        pout_dbm = 10 * np.log10(np.abs(voltages) ** 2 / (2 * self.load_ohm) / 1e-3)
        phase_deg = np.degrees(np.angle(voltages / (small * emf)))
        return {"pin_dbm": pin_dbm, "pout_dbm": pout_dbm, "gain_db": pout_dbm - pin_dbm, "phase_deg": phase_deg}

    def input_1db_dbm(self, frequency_hz=FREQUENCY_HZ, temp_c=None, code=REFERENCE_CODE):
        small_db = self.gain_db(frequency_hz, temp_c, code)

        def drop(pin):
            return small_db - self.sweep(frequency_hz, [pin], temp_c, code)["gain_db"][0]

        low, high = -80.0, -80.0
        while drop(high) < COMPRESSION_DB:
            low, high = high, high + 10
            if high > 60:
                raise ModelError("the model does not compress by 1 dB below 60 dBm in")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if drop(middle) < COMPRESSION_DB:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def op1db_dbm(self, frequency_hz=FREQUENCY_HZ, temp_c=None, code=REFERENCE_CODE):
        pin = self.input_1db_dbm(frequency_hz, temp_c, code)
        return float(self.sweep(frequency_hz, [pin], temp_c, code)["pout_dbm"][0])

    def psat_dbm(self, frequency_hz=FREQUENCY_HZ, temp_c=None, code=REFERENCE_CODE):
        """Largest output up to PSAT_OVERDRIVE_DB beyond the input 1-dB point."""
        pin = self.input_1db_dbm(frequency_hz, temp_c, code)
        levels = np.linspace(pin - 10, pin + PSAT_OVERDRIVE_DB, 101)
        return float(self.sweep(frequency_hz, levels, temp_c, code)["pout_dbm"].max())

    # files

    def to_dict(self):
        return {
            "corner": self.corner,
            "temp_c": self.temp_c,
            "source_ohm": self.source_ohm,
            "load_ohm": self.load_ohm,
            "nf_db": self.nf_db,
            "blocks": [block.to_dict() for block in self.blocks],
        }

    @classmethod
    def from_dict(cls, data):
        try:
            blocks = [Block.from_dict(block) for block in data["blocks"]]
            return cls(blocks, data["source_ohm"], data["load_ohm"], data["temp_c"], data["nf_db"], data["corner"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"model file: garbled or missing field ({error})") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"model file {path}: {error}") from None
        return cls.from_dict(data)


# modulated signal

def rrc_taps(rolloff, samples_per_symbol, span_symbols):
    """Root-raised-cosine pulse of unit energy."""
    t = np.arange(-span_symbols * samples_per_symbol // 2, span_symbols * samples_per_symbol // 2 + 1)
    t = t / samples_per_symbol
    taps = np.empty_like(t)
    for index, x in enumerate(t):
        if abs(x) < 1e-12:
            taps[index] = 1 - rolloff + 4 * rolloff / np.pi
        elif abs(abs(x) - 1 / (4 * rolloff)) < 1e-9:
            taps[index] = rolloff / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * rolloff))
                                                  + (1 - 2 / np.pi) * np.cos(np.pi / (4 * rolloff)))
        else:
            taps[index] = ((np.sin(np.pi * x * (1 - rolloff)) + 4 * rolloff * x * np.cos(np.pi * x * (1 + rolloff)))
                           / (np.pi * x * (1 - (4 * rolloff * x) ** 2)))
    return taps / np.sqrt(np.sum(taps ** 2))


def qam16(count, rng):
    levels = np.array([-3, -1, 1, 3]) / np.sqrt(10)
    return rng.choice(levels, count) + 1j * rng.choice(levels, count)


def evm_16qam(amplifier, pin_dbm, frequency_hz=FREQUENCY_HZ, baud=10e9, rolloff=0.35, symbols=2048,
              samples_per_symbol=6, span_symbols=32, seed=1, temp_c=None, code=REFERENCE_CODE):
    """RMS EVM of a 16-QAM signal at average available input power pin_dbm.

    Each block filters the envelope with its own small-signal transfer around the carrier and
    then compresses it sample by sample. The signal is periodic over the symbol record, so the
    filtering is exact in the FFT. The receiver applies the matched filter and removes the
    small-signal response of the whole amplifier, so evm_pct holds what the compression adds,
    and evm_unequalized_pct also holds the band's own tilt.
    """
    rng = np.random.default_rng(seed)
    data = qam16(symbols, rng)
    count = symbols * samples_per_symbol
    upsampled = np.zeros(count, dtype=complex)
    upsampled[::samples_per_symbol] = data
    pulse = rrc_taps(rolloff, samples_per_symbol, span_symbols)
    spectrum_pulse = np.fft.fft(np.roll(np.pad(pulse, (0, count - pulse.size)), -(pulse.size // 2)))
    envelope = np.fft.ifft(np.fft.fft(upsampled) * spectrum_pulse)

    offsets = np.fft.fftfreq(count, 1 / (baud * samples_per_symbol))
    ratios = np.array([amplifier.interface_voltages(frequency_hz + offset, temp_c, code) for offset in offsets])

    # the unequalized receiver still recovers the carrier phase and the amplifier's group delay
    step = offsets[1]
    phase_step = np.angle(ratios[1, -1] / ratios[0, -1])
    flat = np.exp(1j * phase_step * offsets / step)

    average_w = 1e-3 * 10 ** (np.atleast_1d(pin_dbm) / 10)
    results = []
    for power_w in average_w:
        emf = envelope * np.sqrt(8 * amplifier.source_ohm * power_w / np.mean(np.abs(envelope) ** 2))
        signal = np.fft.ifft(np.fft.fft(emf) * ratios[:, 0])
        for index, block in enumerate(amplifier.blocks):
            signal = signal * block.compression(np.abs(signal))
            signal = np.fft.ifft(np.fft.fft(signal) * ratios[:, index + 1] / ratios[:, index])
        pout_w = np.mean(np.abs(signal) ** 2) / (2 * amplifier.load_ohm)

        received = np.fft.fft(signal) * np.conj(spectrum_pulse)
        figures = {"pin_dbm": float(10 * np.log10(power_w / 1e-3)), "pout_dbm": float(10 * np.log10(pout_w / 1e-3))}
        for label, response in (("evm_pct", ratios[:, -1]), ("evm_unequalized_pct", flat)):
            symbols_out = np.fft.ifft(received / response)[::samples_per_symbol]
            gain = np.vdot(data, symbols_out) / np.vdot(data, data)
            error = symbols_out / gain - data
            figures[label] = float(100 * np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(data) ** 2)))
        results.append(figures)
    return results
