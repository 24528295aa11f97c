import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


# INPUT CHECKS

def _array(value, name, complex_ok=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(value)
    except Exception as error:
        raise ValueError(f"{name} is not a numeric array: {error}") from None
    if array.dtype.kind not in "biufc" or (array.dtype.kind == "c" and not complex_ok):
        kind = "complex" if array.dtype.kind == "c" else str(array.dtype)
        raise ValueError(f"{name} must be {'numeric' if complex_ok else 'real'}, got {kind}")
    if array.ndim > 1:
        raise ValueError(f"{name} must be a scalar or a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _same_shape(**arrays):
    shapes = {name: array.shape for name, array in arrays.items()}
    if len(set(shapes.values())) > 1:
        listed = ", ".join(f"{name} {shape}" for name, shape in shapes.items())
        raise ValueError(f"inputs differ in shape: {listed}")


def _positive(value, name):
    if value is None or not np.isscalar(value) or isinstance(value, (bool, str)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


def _scalar_or_array(array):
    return array.item() if array.ndim == 0 else array


# NOISE, MATCH AND GAIN

def noise_figure_db(inoise, rs=50.0):
    """Noise figure in dB from ngspice inoise_spectrum (V/sqrt(Hz)) with a noiseless source resistor."""
    density = _array(inoise, "inoise")
    rs = _positive(rs, "rs")
    if np.any(density < 0):
        raise ValueError("inoise holds negative values, expected a spectral density magnitude")
    factor = 1.0 + density**2 / (4.0 * BOLTZMANN * T_REFERENCE * rs)
    return _scalar_or_array(10.0 * np.log10(factor))


def s11_from_zin(zin, z0=50.0):
    zin = _array(zin, "zin", complex_ok=True)
    z0 = _positive(z0, "z0")
    if np.any(zin == -z0):
        raise ValueError("zin equals -z0, reflection is unbounded")
    return _scalar_or_array((zin - z0) / (zin + z0))


def return_loss_db(s11):
    s11 = _array(s11, "s11", complex_ok=True)

    # A perfect match reads as infinite return loss rather than an error.
    with np.errstate(divide="ignore"):
        return _scalar_or_array(-20.0 * np.log10(np.abs(s11)))


def gain_db(v_outp, v_outn, v_in):
    """Differential voltage gain in dB from AC phasors."""
    outp = _array(v_outp, "v_outp", complex_ok=True)
    outn = _array(v_outn, "v_outn", complex_ok=True)
    source = _array(v_in, "v_in", complex_ok=True)
    _same_shape(v_outp=outp, v_outn=outn)
    if source.ndim:
        _same_shape(v_outp=outp, v_in=source)
    if np.any(source == 0):
        raise ValueError("v_in is zero, gain is undefined")
    with np.errstate(divide="ignore"):
        return _scalar_or_array(20.0 * np.log10(np.abs((outp - outn) / source)))


def input_rc(freqs, v_in, i_in):
    """Parallel resistance (ohm) and capacitance (F) of an input from its AC voltage and the current into it."""
    freqs = _array(freqs, "freqs")
    volts = _array(v_in, "v_in", complex_ok=True)
    amps = _array(i_in, "i_in", complex_ok=True)
    _same_shape(freqs=freqs, v_in=volts, i_in=amps)
    if np.any(freqs <= 0):
        raise ValueError("freqs must be positive")
    if np.any(volts == 0):
        raise ValueError("v_in is zero, admittance is undefined")
    admittance = amps / volts
    if np.any(admittance.real <= 0):
        raise ValueError("the input's conductance is not positive")
    return _scalar_or_array(1.0 / admittance.real), _scalar_or_array(admittance.imag / (2.0 * np.pi * freqs))


def worst(freqs, values, lowest=True, band=None):
    """(value, frequency) of the least (or greatest) value, optionally within band = (fmin, fmax)."""
    freqs = _array(freqs, "freqs")
    values = _array(values, "values")
    if freqs.ndim != 1:
        raise ValueError("freqs must be a 1-D array")
    _same_shape(freqs=freqs, values=values)

    inside = np.ones(freqs.shape, dtype=bool)
    if band is not None:
        fmin, fmax = band
        if not fmin <= fmax:
            raise ValueError(f"band {band} has fmin above fmax")

        # Sweep points land a few ulps off round numbers, so the edges get a small relative slack.
        slack = 1e-9 * max(abs(fmin), abs(fmax))
        inside = (freqs >= fmin - slack) & (freqs <= fmax + slack)
        if not np.any(inside):
            raise ValueError(f"no frequency lies within band {band}")

    index = np.flatnonzero(inside)
    pick = index[np.argmin(values[index]) if lowest else np.argmax(values[index])]
    return float(values[pick]), float(freqs[pick])


# STABILITY

def s_from_z(z11, z12, z21, z22, z0=50.0):
    """S-parameters (s11, s12, s21, s22) from open-circuit Z-parameters, z0 on both ports."""
    z11 = _array(z11, "z11", complex_ok=True)
    z12 = _array(z12, "z12", complex_ok=True)
    z21 = _array(z21, "z21", complex_ok=True)
    z22 = _array(z22, "z22", complex_ok=True)
    _same_shape(z11=z11, z12=z12, z21=z21, z22=z22)
    z0 = _positive(z0, "z0")

    denominator = (z11 + z0) * (z22 + z0) - z12 * z21
    if np.any(denominator == 0):
        raise ValueError("Z-parameters give a singular conversion to S-parameters")
    s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / denominator
    s12 = 2.0 * z0 * z12 / denominator
    s21 = 2.0 * z0 * z21 / denominator
    s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / denominator
    return tuple(_scalar_or_array(s) for s in (s11, s12, s21, s22))


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor, seen from the load; above 1 means unconditionally stable."""
    s11 = _array(s11, "s11", complex_ok=True)
    s12 = _array(s12, "s12", complex_ok=True)
    s21 = _array(s21, "s21", complex_ok=True)
    s22 = _array(s22, "s22", complex_ok=True)
    _same_shape(s11=s11, s12=s12, s21=s21, s22=s22)

    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise ValueError("mu is undefined: S22 and S12*S21 are both zero")
    return _scalar_or_array((1.0 - np.abs(s11) ** 2) / denominator)


# TRANSIENT TONES

def _window(t, v, period, min_periods):
    t = _array(t, "t")
    v = _array(v, "v")
    if t.ndim != 1:
        raise ValueError("t must be a 1-D array")
    _same_shape(t=t, v=v)
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not sorted in time")
    periods = math.floor((t[-1] - t[0]) / period * (1 + 1e-9))
    if periods < min_periods:
        raise ValueError(
            f"record spans {(t[-1] - t[0]) / period:.6g} periods of {period:.4g} s, "
            f"at least {min_periods} are needed")

    # The window ends at the end of the record, the part furthest from start-up.
    span = periods * period
    start = t[-1] - span
    inside = np.count_nonzero(t >= start)
    return t, v, start, span, inside


def _dft(t, v, start, span, points, freqs):
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, t, v)
    return [float(2.0 * abs(np.mean(samples * np.exp(-2j * np.pi * f * (grid - start)))))
            for f in freqs]


def _piecewise_dft(t, v, start, span, freqs):
    """Amplitudes at freqs of the straight lines between the record's samples over start to
    start + span, integrated exactly. A small product beside a large tone reads true on coarse
    steps, where a resampling grid beats against the simulator's steps and leaks the tone into it."""
    inside = t > start
    times = np.concatenate([[start], t[inside]]) - start
    values = np.concatenate([[np.interp(start, t, v)], v[inside]])
    steps = np.diff(times)
    real = steps > 0
    slopes = np.diff(values)[real] / steps[real]
    amplitudes = []
    for f in freqs:
        jw = 2j * np.pi * f
        phase = np.exp(-jw * times)
        before, after = phase[:-1][real], phase[1:][real]
        flat = (before - after) / jw
        ramp = -steps[real] * after / jw + (before - after) / jw**2
        amplitudes.append(float(2.0 * abs(np.sum(values[:-1][real] * flat + slopes * ramp)) / span))
    return amplitudes


def tone_amplitude(t, v, f):
    """Peak amplitude of the tone at f in a transient record, over whole periods at its end."""
    f = _positive(f, "f")
    t, v, start, span, inside = _window(t, v, 1.0 / f, 2)
    points = max(64 * round(span * f), 2 * inside)
    return _dft(t, v, start, span, points, [f])[0]


class TwoTone(NamedTuple):
    fund_low: float   # at f1
    fund_high: float  # at f2
    im3_low: float    # at 2 f1 - f2
    im3_high: float   # at 2 f2 - f1


def two_tone(t, v, f1, f2):
    """Amplitudes at f1, f2, 2f1-f2 and 2f2-f1 over whole periods of the spacing f2-f1."""
    f1 = _positive(f1, "f1")
    f2 = _positive(f2, "f2")
    if f2 <= f1:
        raise ValueError(f"f2 ({f2:g}) must lie above f1 ({f1:g})")
    spacing = f2 - f1
    if 2 * f1 - f2 <= 0:
        raise ValueError("the lower third-order product 2 f1 - f2 falls at or below zero")

    # Every tone must be a whole multiple of the spacing or it leaks across the window.
    multiple = f1 / spacing
    if abs(multiple - round(multiple)) > 1e-6 * multiple:
        raise ValueError(f"f1 ({f1:g}) is not a whole multiple of the spacing ({spacing:g})")

    t, v, start, span, _ = _window(t, v, 1.0 / spacing, 1)
    return TwoTone(*_piecewise_dft(t, v, start, span, [f1, f2, 2 * f1 - f2, 2 * f2 - f1]))


def mean_two_tone(readings):
    """Mean of two-tone readings taken over windows half a spacing period apart. A tone's
    decaying drift after a level change leaks into the third-order bin beside it with a phase
    that turns once a spacing period, so in two such windows it leaks with opposite signs."""
    readings = list(readings)
    if not readings:
        raise ValueError("no two-tone reading to average")
    for reading in readings:
        if not isinstance(reading, TwoTone):
            raise ValueError(f"a reading must be a TwoTone, got {type(reading).__name__}")
    return TwoTone(*(float(np.mean(values)) for values in zip(*readings)))


def available_power_dbm(v_source_peak, rs=50.0):
    """Available power of a source with open-circuit peak amplitude v_source_peak."""
    volts = _positive(v_source_peak, "v_source_peak")
    rs = _positive(rs, "rs")
    return 10.0 * math.log10(volts**2 / (8.0 * rs) / 1e-3)


def iip3_dbm(p_in_dbm, a_fund, a_im3):
    """Input third-order intercept from the available power per tone and output amplitudes."""
    if not isinstance(p_in_dbm, (int, float, np.number)) or not math.isfinite(p_in_dbm):
        raise ValueError(f"p_in_dbm must be a finite number, got {p_in_dbm!r}")
    a_fund = _positive(a_fund, "a_fund")
    a_im3 = _positive(a_im3, "a_im3")
    return p_in_dbm + 20.0 * math.log10(a_fund / a_im3) / 2.0


def _level(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def slope_db_per_db(p_lower_dbm, p_upper_dbm, a_lower, a_upper):
    """Rise of an output amplitude in dB per dB of input power from the lower level to the upper."""
    p_lower = _level(p_lower_dbm, "p_lower_dbm")
    p_upper = _level(p_upper_dbm, "p_upper_dbm")
    if p_upper <= p_lower:
        raise ValueError(f"p_upper_dbm ({p_upper:g}) must lie above p_lower_dbm ({p_lower:g})")
    a_lower = _positive(a_lower, "a_lower")
    a_upper = _positive(a_upper, "a_upper")
    return 20.0 * math.log10(a_upper / a_lower) / (p_upper - p_lower)


class Intercept(NamedTuple):
    iip3_lower_dbm: float  # worse product at the lower level
    iip3_upper_dbm: float  # worse product at the upper level
    im3_slope: float       # dB per dB, the product that is worse at the upper level
    fund_slope: float      # dB per dB, the fundamental beside it


def two_level_intercept(p_lower_dbm, lower, p_upper_dbm, upper):
    """IIP3 at two levels per tone and the slopes between them, from a TwoTone at each level."""
    for name, tones in (("lower", lower), ("upper", upper)):
        if not isinstance(tones, TwoTone):
            raise ValueError(f"{name} must be a TwoTone, got {type(tones).__name__}")
    p_lower = _level(p_lower_dbm, "p_lower_dbm")
    p_upper = _level(p_upper_dbm, "p_upper_dbm")
    sides = (("fund_low", "im3_low"), ("fund_high", "im3_high"))
    at_lower = [iip3_dbm(p_lower, getattr(lower, fund), getattr(lower, im3)) for fund, im3 in sides]
    at_upper = [iip3_dbm(p_upper, getattr(upper, fund), getattr(upper, im3)) for fund, im3 in sides]
    fund, im3 = sides[int(np.argmin(at_upper))]
    return Intercept(
        min(at_lower), min(at_upper),
        slope_db_per_db(p_lower, p_upper, getattr(lower, im3), getattr(upper, im3)),
        slope_db_per_db(p_lower, p_upper, getattr(lower, fund), getattr(upper, fund)))


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below its value at the lowest level,
    interpolated between the two levels around it."""
    levels = _array(levels_dbm, "levels_dbm")
    gains = _array(gains_db, "gains_db")
    _same_shape(levels=levels, gains=gains)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError("a level sweep needs two or more levels")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels_dbm must rise from level to level")
    drop_db = _positive(drop_db, "drop_db")
    fallen = gains[0] - gains
    beyond = np.flatnonzero(fallen >= drop_db)
    if beyond.size == 0:
        raise ValueError(f"the gain falls by {fallen.max():.3g} dB at most, never by {drop_db:g} dB")
    k = int(beyond[0])
    if k == 0:
        raise ValueError("the gain has fallen at the lowest level")
    share = (drop_db - fallen[k - 1]) / (fallen[k] - fallen[k - 1])
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


# SETTLING

def settle_time(t, v, start, tolerance=0.01, zero_band=None):
    """Time from start until v stays within tolerance of its final value (the last sample).

    With zero_band (V), a final value within zero_band of 0 takes that absolute band instead.
    """
    t = _array(t, "t")
    v = _array(v, "v")
    _same_shape(t=t, v=v)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("t must hold two or more samples in time order")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start!r} lies outside the record ({t[0]!r} to {t[-1]!r})")
    final = v[-1]
    if zero_band is not None and abs(final) <= _positive(zero_band, "zero_band"):
        band = float(zero_band)
    elif final == 0:
        raise ValueError("the final value is 0, so a relative band is undefined")
    else:
        band = tolerance * abs(final)
    outside = np.flatnonzero((t >= start) & (np.abs(v - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + math.copysign(band, v[last] - final)
    fraction = (v[last] - edge) / (v[last] - v[last + 1]) if last + 1 < t.size else 0.0
    settled = t[last] + fraction * (t[min(last + 1, t.size - 1)] - t[last])

    # The last sample stands for the final value only if the record stays in band a while.
    if settled > start + 0.8 * (t[-1] - start):
        raise ValueError("the record ends before the signal settles: run it longer")
    return float(settled - start)


def slowest_settling(t, nodes, start, tolerance=0.01, zero_band=None):
    """(name, seconds, every node's seconds) of the node of nodes (name to record) that settles last."""
    if not isinstance(nodes, dict) or not nodes:
        raise ValueError("nodes must be a dict of one or more records by name")
    times = {}
    for name, v in nodes.items():
        try:
            times[name] = settle_time(t, v, start, tolerance, zero_band)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    slowest = max(times, key=times.get)
    return slowest, times[slowest], times


def tone_envelope(t, v, f, start, stop):
    """Peak amplitude of the tone at f over each whole period from start to stop, at each period's end."""
    t = _array(t, "t")
    v = _array(v, "v")
    _same_shape(t=t, v=v)
    f = _positive(f, "f")
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("t must hold two or more samples in time order")
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-12):
        raise ValueError(f"the span {start!r} to {stop!r} lies outside the record ({t[0]!r} to {t[-1]!r})")
    period = 1.0 / f
    periods = math.floor((stop - start) / period * (1 + 1e-9))
    if periods < 2:
        raise ValueError("the span holds fewer than two periods of the tone")
    ends = start + period * np.arange(1, periods + 1)
    amplitudes = np.array([_dft(t, v, end - period, period, 64, [f])[0] for end in ends])
    return ends, amplitudes


# NGSPICE WRDATA

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with the scale under its own name and every vector in names. A complex
    vector occupies two columns (real, imaginary) under a repeated name.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not names:
        raise ValueError(f"{path}: no vector names asked for")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read file ({error.strerror})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: file is empty")

    # HEADER
    header_line, header = numbered[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    fields = []  # (name, first column, is complex)
    column = 0
    while column < len(header):
        is_complex = column + 1 < len(header) and header[column + 1] == header[column]
        fields.append((header[column], column, is_complex))
        column += 2 if is_complex else 1

    lookup = {}
    for field in fields:
        lookup.setdefault(field[0].lower(), field)
    wanted = {}
    for name in names:
        key = name.lower()

        # wrdata names a node as written in the command, so v(x) and x are the same vector.
        alias = key[2:-1] if key.startswith("v(") and key.endswith(")") else f"v({key})"
        field = lookup.get(key) or lookup.get(alias)
        if field is None:
            raise ValueError(
                f"{path}:{header_line}: vector {name!r} not in header ({' '.join(header)})")
        wanted[name] = field

    # DATA
    rows = []
    for number, words in numbered[1:]:
        if len(words) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = [math.nan]
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    result = {fields[0][0]: table[:, 0]}
    for name, (_, column, is_complex) in wanted.items():
        if is_complex:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column]
    return result


def read_raw(path):
    """Read an ngspice ASCII raw file (set filetype=ascii, write): a dict of real vectors by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read file ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:values]):
        raise ValueError(f"{path}: complex raw files are not read here")
    names = [line.split("\t")[2] if line.count("\t") >= 2 else "" for line in lines[start:start + count]]
    if len(names) != count or not all(names):
        raise ValueError(f"{path}: garbled list of variables")

    # one block a point: the index and first value, then one value a line
    words = " ".join(lines[values:]).split()
    if len(words) != points * (count + 1) or points < 1:
        raise ValueError(f"{path}: {len(words)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: not a number in the values") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    found = {}
    for column, name in enumerate(names, 1):
        found.setdefault(name, table[:, column])
    return found
