import math

import numpy as np
import pytest

from listen_pair import measure
from listen_pair.measure import (
    TwoTone, available_power_dbm, gain_db, iip3_dbm, input_rc, mu, noise_figure_db, read_wrdata,
    return_loss_db, s11_from_zin, s_from_z, settle_time, slope_db_per_db, slowest_settling, tone_amplitude,
    tone_envelope, two_level_intercept, two_tone, worst, compression_point)
from simulated import CASES, simulated

KT0 = 1.380649e-23 * 290.0


# NOISE FIGURE

def test_noise_figure_known_answers():
    thermal = math.sqrt(4 * KT0 * 50)  # input noise equal to that of the source
    assert noise_figure_db(thermal) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert noise_figure_db(thermal, rs=100.0) == pytest.approx(10 * math.log10(1.5), abs=1e-6)
    assert noise_figure_db(np.array([0.0, 3 * thermal])) == pytest.approx([0.0, 10.0], abs=1e-6)


def test_noise_figure_from_ngspice():
    # A noisy 50 ohm in series with the noiseless source, simulated at 290 K
    data = read_wrdata(simulated("noise_series50.txt"), ["inoise_spectrum"])
    assert noise_figure_db(data["inoise_spectrum"]) == pytest.approx([3.0103] * 3, abs=1e-3)


@pytest.mark.parametrize("value", [None, [], [1e-9, math.nan], [[1e-9, 2e-9]], [-1e-9], [1e-9j]])
def test_noise_figure_refuses(value):
    with pytest.raises(ValueError, match="inoise"):
        noise_figure_db(value)


# MATCH AND GAIN

def test_reflection_and_return_loss():
    assert s11_from_zin(50.0) == pytest.approx(0.0)
    assert s11_from_zin(150.0) == pytest.approx(0.5)
    assert s11_from_zin(50.0 / 3) == pytest.approx(-0.5)
    assert s11_from_zin(50j, z0=50.0) == pytest.approx(1j)
    assert return_loss_db(s11_from_zin(150.0)) == pytest.approx(6.0206, abs=1e-4)
    assert return_loss_db(np.array([0.1, -0.1j])) == pytest.approx([20.0, 20.0])
    assert return_loss_db(0.0) == math.inf
    with pytest.raises(ValueError, match="zin is empty"):
        s11_from_zin(np.array([]))


def test_gain_differential():
    v_in = np.array([0.5, 0.5])
    outp = np.array([2.5 + 0j, 1.0j])
    outn = np.array([-2.5 + 0j, -1.0j])
    assert gain_db(outp, outn, v_in) == pytest.approx([20.0, 20 * math.log10(4)])

    # Common-mode output cancels, a sign swap on outn does not
    assert gain_db(outp, -outn, v_in)[0] == -math.inf
    assert gain_db(np.array([3.0]), np.array([1.0]), 1.0) == pytest.approx([6.0206], abs=1e-4)
    with pytest.raises(ValueError, match="differ in shape"):
        gain_db(outp, outn[:1], v_in)
    with pytest.raises(ValueError, match="v_outn is missing"):
        gain_db(outp, None, v_in)
    with pytest.raises(ValueError, match="v_in is zero"):
        gain_db(outp, outn, 0.0)


def test_gain_from_ngspice_rc():
    data = read_wrdata(simulated("ac_rc.txt"), ["v(out)", "in"])
    pole = 1 / (2 * math.pi * 50 * 1e-12)
    expected = -10 * np.log10(1 + (data["frequency"] / pole) ** 2)
    assert gain_db(data["v(out)"], 0 * data["v(out)"], data["in"]) == pytest.approx(expected, abs=1e-4)


# WORST OVER FREQUENCY

def test_input_rc_parallel_network():
    freqs = np.array([0.7e9, 2.5e9])
    volts = np.array([0.3 + 0.1j, -0.2j])
    amps = volts * (1 / 36.0 + 2j * np.pi * freqs * 0.8e-12)
    resistance, capacitance = input_rc(freqs, volts, amps)
    assert resistance == pytest.approx([36.0, 36.0])
    assert capacitance == pytest.approx([0.8e-12, 0.8e-12])

    # current drawn the wrong way reads as a negative conductance
    with pytest.raises(ValueError, match="conductance"):
        input_rc(freqs, volts, -amps)


def test_input_rc_inductive_reads_negative():
    resistance, capacitance = input_rc(1e9, 1.0, 1 / 50.0 + 1 / (2j * np.pi * 1e9 * 20e-9))
    assert resistance == pytest.approx(50.0)
    assert capacitance == pytest.approx(-1 / ((2 * np.pi * 1e9) ** 2 * 20e-9))


@pytest.mark.parametrize("case", ["short", "zero", "frequency"])
def test_input_rc_refuses(case):
    freqs, volts, amps = np.array([1e9, 2e9]), np.array([1.0, 1.0]), np.array([0.02, 0.02])
    if case == "short":
        amps = amps[:1]
    elif case == "zero":
        volts = np.array([1.0, 0.0])
    else:
        freqs = np.array([0.0, 1e9])
    with pytest.raises(ValueError):
        input_rc(freqs, volts, amps)


def test_worst_both_orders():
    freqs = np.array([0.5e9, 0.7e9, 1.5e9, 2.5e9, 3e9])
    rising = np.array([10.0, 11.0, 12.0, 13.0, 14.0])
    falling = rising[::-1].copy()
    assert worst(freqs, rising) == (10.0, 0.5e9)
    assert worst(freqs, falling) == (10.0, 3e9)
    assert worst(freqs, rising, lowest=False) == (14.0, 3e9)
    assert worst(freqs, rising, band=(0.7e9, 2.5e9)) == (11.0, 0.7e9)
    assert worst(freqs, falling, band=(0.7e9, 2.5e9)) == (11.0, 2.5e9)
    assert worst(freqs, falling, lowest=False, band=(0.7e9, 2.5e9)) == (13.0, 0.7e9)


def test_worst_band_edge_slack():
    freqs = np.array([0.69999999999e9, 1e9, 2.50000000001e9])
    assert worst(freqs, np.array([1.0, 2.0, 0.5]), band=(0.7e9, 2.5e9)) == (0.5, freqs[2])


def test_worst_refuses():
    freqs = np.array([1e9, 2e9])
    with pytest.raises(ValueError, match="values is missing"):
        worst(freqs, None)
    with pytest.raises(ValueError, match="differ in shape"):
        worst(freqs, np.array([1.0]))
    with pytest.raises(ValueError, match="NaN"):
        worst(freqs, np.array([1.0, math.nan]))
    with pytest.raises(ValueError, match="no frequency"):
        worst(freqs, np.array([1.0, 2.0]), band=(3e9, 4e9))


# STABILITY

def mu_by_sweep(s11, s12, s21, s22):
    """Distance from the origin to the load-plane stability boundary, found by brute force."""
    gamma_source = np.exp(2j * np.pi * np.arange(20000) / 20000)
    gamma_out = s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)
    return np.min(1 / np.abs(gamma_out))


def test_s_from_z_matched_attenuator():
    # 6 dB tee pad in 50 ohm: series arms 50/3, shunt arm 200/3
    series, shunt = 50 / 3, 200 / 3
    s11, s12, s21, s22 = s_from_z(series + shunt, shunt, shunt, series + shunt)
    assert abs(s11) < 1e-12 and abs(s22) < 1e-12
    assert s12 == pytest.approx(0.5) and s21 == pytest.approx(0.5)
    assert mu(s11, s12, s21, s22) == pytest.approx(4.0)


def test_s_from_z_shunt_resistor():
    # 25 ohm shunt: S11 = S22 = -z0/(z0 + 2R), S21 = S12 = 2R/(z0 + 2R), mu = 0.75/0.75
    s = s_from_z(25.0, 25.0, 25.0, 25.0)
    assert s == pytest.approx((-0.5, 0.5, 0.5, -0.5))
    assert mu(*s) == pytest.approx(1.0)


def test_s_from_z_non_reciprocal():
    # Voltage-controlled source into 50 ohm: open ports of 50 ohm, z21 = 1000
    s11, s12, s21, s22 = s_from_z(50.0, 0.0, 1000.0, 50.0)
    assert (s11, s12, s22) == pytest.approx((0.0, 0.0, 0.0))
    assert s21 == pytest.approx(10.0)
    s11, s12, s21, s22 = s_from_z(50.0, 1000.0, 0.0, 50.0)
    assert s21 == pytest.approx(0.0) and s12 == pytest.approx(10.0)


def test_mu_unilateral_and_swapped_ports():
    s11, s22 = 0.3 + 0.2j, 0.6j
    value = mu(s11, 0.0, 5.0, s22)
    assert value == pytest.approx(1 / abs(s22))  # (1 - |S11|^2) / (|S22| (1 - |S11|^2))
    swapped = mu(s22, 0.0, 5.0, s11)
    assert swapped == pytest.approx(1 / abs(s11))
    assert abs(value - swapped) > 1.0


def test_mu_against_stability_circle():
    s = (0.4 - 0.3j, 0.05 + 0.02j, 3.0 - 2.0j, 0.2 + 0.35j)
    assert mu(*s) == pytest.approx(mu_by_sweep(*s), rel=1e-5)
    assert mu(s[3], s[1], s[2], s[0]) == pytest.approx(mu_by_sweep(s[3], s[1], s[2], s[0]), rel=1e-5)
    assert mu(s[0], s[2], s[1], s[3]) == pytest.approx(mu(*s))
    assert abs(mu(*s) - mu(s[3], s[1], s[2], s[0])) > 0.05


def test_mu_arrays_and_refusals():
    values = mu(np.array([0.0, 0.5]), np.zeros(2), np.ones(2), np.array([0.5, 0.25]))
    assert values == pytest.approx([2.0, 4.0])
    with pytest.raises(ValueError, match="s21 is missing"):
        mu(0.1, 0.0, None, 0.2)
    with pytest.raises(ValueError, match="differ in shape"):
        mu(np.zeros(2), np.zeros(2), np.ones(3), np.ones(2))
    with pytest.raises(ValueError, match="z12 is empty"):
        s_from_z(np.ones(2), [], np.ones(2), np.ones(2))


# TRANSIENT TONES

def jittered_time(stop, step, seed=1):
    """Time points of uneven spacing, as a transient writes them."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def test_tone_amplitude_known_sine():
    f = 1e9
    t = jittered_time(10.3e-9, 4e-12)
    v = 0.6 + 0.25 * np.sin(2 * np.pi * f * t + 0.4) + 0.1 * np.cos(2 * np.pi * 2.5 * f * t)
    assert tone_amplitude(t, v, f) == pytest.approx(0.25, rel=2e-3)
    assert tone_amplitude(t, v, 2.5 * f) == pytest.approx(0.1, rel=5e-3)
    assert tone_amplitude(t, v, 2 * f) < 2e-3

    # Start-up in the first 0.3 ns lies outside the last whole periods
    kicked = v + np.where(t < 0.25e-9, 1.0, 0.0)
    assert tone_amplitude(t, kicked, f) == pytest.approx(0.25, rel=2e-3)


def test_tone_amplitude_from_ngspice():
    data = read_wrdata(simulated("tran_tone.txt"), ["v(in)"])
    assert tone_amplitude(data["time"], data["v(in)"], 1e9) == pytest.approx(0.3, rel=5e-3)
    assert tone_amplitude(data["time"], data["v(in)"], 3e9) == pytest.approx(0.1, rel=2e-2)


def test_tone_amplitude_refuses():
    t = np.linspace(0, 1.9e-9, 200)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError, match="at least 2"):
        tone_amplitude(t, v, 1e9)
    t = np.linspace(0, 5e-9, 500)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError, match="not sorted"):
        tone_amplitude(t[::-1], v, 1e9)
    with pytest.raises(ValueError, match="v is missing"):
        tone_amplitude(t, None, 1e9)
    with pytest.raises(ValueError, match="differ in shape"):
        tone_amplitude(t, v[:-1], 1e9)
    with pytest.raises(ValueError, match="f must be finite and positive"):
        tone_amplitude(t, np.sin(t), 0.0)


def test_two_tone_cubic():
    a1, a3, amplitude = 4.0, -1.5, 0.05
    f1, f2 = 1.50e9, 1.52e9
    t = jittered_time(50.2e-9, 3e-12)
    x = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t + 1.0))
    y = a1 * x + a3 * x**3
    tones = two_tone(t, y, f1, f2)

    fund = a1 * amplitude + 9 / 4 * a3 * amplitude**3
    im3 = 3 / 4 * abs(a3) * amplitude**3
    assert tones.fund_low == pytest.approx(abs(fund), rel=1e-3)
    assert tones.fund_high == pytest.approx(abs(fund), rel=1e-3)
    assert tones.im3_low == pytest.approx(im3, rel=1e-2)
    assert tones.im3_high == pytest.approx(im3, rel=1e-2)

    p_in = available_power_dbm(amplitude)
    expected = available_power_dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    assert iip3_dbm(p_in, tones.fund_low, tones.im3_low) == pytest.approx(expected, abs=0.1)
    assert iip3_dbm(p_in, tones.fund_high, tones.im3_high) == pytest.approx(expected, abs=0.1)


def test_power_and_intercept_arithmetic():
    assert available_power_dbm(math.sqrt(0.4)) == pytest.approx(0.0, abs=1e-12)  # 1 mW
    assert available_power_dbm(0.02) == pytest.approx(-30.0, abs=0.01)
    assert available_power_dbm(0.02, rs=100.0) == pytest.approx(-33.0, abs=0.02)
    assert iip3_dbm(-40.0, 1.0, 0.01) == pytest.approx(-20.0)
    with pytest.raises(ValueError, match="a_im3"):
        iip3_dbm(-40.0, 1.0, 0.0)
    with pytest.raises(ValueError, match="p_in_dbm"):
        iip3_dbm(None, 1.0, 0.01)


def test_two_tone_refuses():
    t = np.linspace(0, 60e-9, 20000)
    v = np.cos(2 * np.pi * 1.5e9 * t)
    with pytest.raises(ValueError, match="whole multiple"):
        two_tone(t, v, 1.5e9, 1.53e9 + 1e6)
    with pytest.raises(ValueError, match="must lie above"):
        two_tone(t, v, 1.52e9, 1.50e9)
    with pytest.raises(ValueError, match="at least 1"):
        two_tone(t[:5000], v[:5000], 1.50e9, 1.52e9)


def test_two_levels_of_a_cubic():
    a1, a3 = 4.0, -1.5
    f1, f2 = 1.50e9, 1.52e9
    t = jittered_time(100.2e-9, 3e-12)
    levels = []
    for amplitude in (0.02, 0.03556):
        x = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t + 1.0))
        levels.append((available_power_dbm(amplitude), two_tone(t, a1 * x + a3 * x**3, f1, f2)))
    (p_lower, lower), (p_upper, upper) = levels
    assert p_upper - p_lower == pytest.approx(5.0, abs=0.01)
    result = two_level_intercept(p_lower, lower, p_upper, upper)

    # a pure cubic gives IM3 exactly in A^3, and the fundamental a1 A + 9/4 a3 A^3
    def fundamental(amplitude):
        return a1 * amplitude + 9 / 4 * a3 * amplitude**3

    intercept = available_power_dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    assert result.iip3_lower_dbm == pytest.approx(intercept, abs=0.05)
    assert result.iip3_upper_dbm == pytest.approx(intercept, abs=0.05)
    assert result.im3_slope == pytest.approx(3.0, abs=0.01)
    expected = 20 * math.log10(fundamental(0.03556) / fundamental(0.02)) / (p_upper - p_lower)
    assert expected < 0.999
    assert result.fund_slope == pytest.approx(expected, abs=1e-3)


def test_two_levels_known_answer():
    # 10 dB apart: fundamental +10 dB, lower product +30 dB, upper product +20 dB
    lower = TwoTone(1.0, 1.0, 1e-3, 2e-3)
    upper = TwoTone(10**0.5, 10**0.5, 10**-1.5, 2e-2)
    result = two_level_intercept(-30.0, lower, -20.0, upper)
    assert result.iip3_lower_dbm == pytest.approx(-30 + 10 * math.log10(500), abs=1e-9)
    assert result.iip3_upper_dbm == pytest.approx(0.0, abs=1e-9)
    assert result.im3_slope == pytest.approx(3.0)
    assert result.fund_slope == pytest.approx(1.0)

    # the same with the products on the other sides
    swapped = two_level_intercept(-30.0, TwoTone(1.0, 1.0, 2e-3, 1e-3), -20.0, TwoTone(*upper[:2], 2e-2, 10**-1.5))
    assert swapped == pytest.approx(result)
    assert slope_db_per_db(-30.0, -25.0, 0.1, 0.2) == pytest.approx(20 * math.log10(2) / 5)
    assert slope_db_per_db(-30.0, -25.0, 0.2, 0.1) < 0


@pytest.mark.parametrize("case, fault", [
    ("swapped levels", "must lie above"),
    ("equal levels", "must lie above"),
    ("missing level", "lower must be a TwoTone"),
    ("tuple", "upper must be a TwoTone"),
    ("no product", "a_im3"),
    ("word", "p_upper_dbm"),
    ("nan", "p_lower_dbm"),
])
def test_two_levels_refuse(case, fault):
    p_lower, lower, p_upper, upper = -30.0, TwoTone(1.0, 1.0, 1e-3, 1e-3), -25.0, TwoTone(1.7, 1.7, 5e-3, 5e-3)
    if case == "swapped levels":
        p_lower, p_upper = p_upper, p_lower
    elif case == "equal levels":
        p_upper = p_lower
    elif case == "missing level":
        lower = None
    elif case == "tuple":
        upper = tuple(upper)
    elif case == "no product":
        upper = TwoTone(1.7, 1.7, 0.0, 5e-3)
    elif case == "word":
        p_upper = "-25"
    else:
        p_lower = math.nan
    with pytest.raises(ValueError, match=fault):
        two_level_intercept(p_lower, lower, p_upper, upper)


# NGSPICE WRDATA

def test_read_wrdata_complex_and_real():
    data = read_wrdata(simulated("ac_rc.txt"), ["v(out)", "i(v1)", "v(in)"])
    assert set(data) == {"frequency", "v(out)", "i(v1)", "v(in)"}
    assert data["frequency"] == pytest.approx([0.7e9, 1.6e9, 2.5e9])
    assert np.iscomplexobj(data["v(out)"])

    # 50 ohm into 1 pF driven by 1 V: v(out) = 1/(1 + jwRC), i(v1) = -jwC v(out)
    omega_c = 2j * np.pi * data["frequency"] * 1e-12
    assert data["v(out)"] == pytest.approx(1 / (1 + 50 * omega_c), rel=1e-6)
    assert data["i(v1)"] == pytest.approx(-omega_c * data["v(out)"], rel=1e-6)
    assert data["v(in)"] == pytest.approx([1, 1, 1])

    noise = read_wrdata(simulated("noise_series50.txt"), ["onoise_spectrum"])
    assert not np.iscomplexobj(noise["onoise_spectrum"])


@pytest.mark.parametrize("name, fault", [
    ("missing.txt", "cannot read"),
    ("wrdata_empty.txt", "file is empty"),
    ("wrdata_no_header.txt", ":1: no header"),
    ("wrdata_word.txt", ":3: not a number"),
    ("wrdata_columns.txt", ":4: 6 columns, header has 7"),
    ("wrdata_one_row.txt", "1 data rows"),
])
def test_read_wrdata_refuses(name, fault):
    with pytest.raises(ValueError, match=fault) as caught:
        read_wrdata(CASES / name, ["v(out)"])
    assert name in str(caught.value)


def test_read_wrdata_missing_vector():
    with pytest.raises(ValueError, match=r"ac_rc.txt:1: vector 'v\(outp\)' not in header"):
        read_wrdata(simulated("ac_rc.txt"), ["v(out)", "v(outp)"])


# SETTLING

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_an_exponential(sign):
    # 0.6 V reached with tau = 100 ns from 1 us, approached from below and from above
    t = np.linspace(0, 3e-6, 30001)
    v = 0.6 * (1 + sign * 0.5 * np.exp(-np.clip(t - 1e-6, 0, None) / 100e-9))
    v[t < 1e-6] = 0.6 * (1 + sign * 0.5)
    expected = 100e-9 * math.log(0.5 / 0.01)
    assert settle_time(t, v, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_sees_the_last_excursion():
    # a ring that leaves the band again at 1.5 us must count, not the first entry
    t = np.linspace(0, 3e-6, 3001)
    v = np.full_like(t, 1.0)
    v[(t > 1.2e-6) & (t < 1.5e-6)] = 1.05
    assert settle_time(t, v, 1e-6) == pytest.approx(0.5e-6, abs=2e-9)


@pytest.mark.parametrize("case", ["start", "unsettled", "missing"])
def test_settle_time_refuses(case):
    t = np.linspace(0, 1e-6, 11)
    v = np.linspace(0, 1, 11) if case == "unsettled" else np.ones(11)
    with pytest.raises(ValueError):
        if case == "start":
            settle_time(t, v, 2e-6)
        elif case == "missing":
            settle_time(None, v, 0)
        else:
            settle_time(t, v, 0)


def decay(t, start, initial, final, tau):
    """initial until start, then an exponential toward final with time constant tau."""
    return final + (initial - final) * np.exp(-np.clip(t - start, 0, None) / tau)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_toward_zero(sign):
    # 0.5 V falls to 0 with tau = 100 ns: in the 12 mV band after tau ln(0.5 / 0.012)
    t = np.linspace(0, 3e-6, 30001)
    v = decay(t, 1e-6, sign * 0.5, 0.0, 100e-9)
    expected = 100e-9 * math.log(0.5 / 0.012)
    assert settle_time(t, v, 1e-6, zero_band=0.012) == pytest.approx(expected, rel=1e-3)

    # A final value of 5 mV is near 0 too, so the band is 12 mV about it, not 1% of it
    v = decay(t, 1e-6, sign * 0.5, sign * 0.005, 100e-9)
    expected = 100e-9 * math.log(0.495 / 0.012)
    assert settle_time(t, v, 1e-6, zero_band=0.012) == pytest.approx(expected, rel=1e-3)


def test_settle_time_band_above_zero():
    # 20 mV lies outside the 12 mV band, so the 1% band (0.2 mV) holds
    t = np.linspace(0, 3e-6, 30001)
    v = decay(t, 1e-6, 0.5, 0.02, 100e-9)
    expected = 100e-9 * math.log(0.48 / 0.0002)
    assert settle_time(t, v, 1e-6, zero_band=0.012) == pytest.approx(expected, rel=1e-3)
    assert settle_time(t, v, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_node_at_zero():
    t = np.linspace(0, 1e-6, 101)
    assert settle_time(t, np.zeros(101), 0, zero_band=0.012) == 0.0
    with pytest.raises(ValueError, match="final value is 0"):
        settle_time(t, np.zeros(101), 0)


def test_slowest_settling_both_orders():
    t = np.linspace(0, 3e-6, 30001)
    fast = decay(t, 1e-6, 1.2, 0.6, 50e-9)
    slow = decay(t, 1e-6, 0.0, 0.6, 150e-9)
    to_zero = decay(t, 1e-6, -0.3, 0.0, 80e-9)
    expected = 150e-9 * math.log(100)
    name, seconds, times = slowest_settling(t, {"d1": fast, "g2": slow, "vbcg": to_zero}, 1e-6, zero_band=0.012)
    assert name == "g2" and seconds == pytest.approx(expected, rel=1e-3)
    assert times["d1"] == pytest.approx(50e-9 * math.log(100), rel=1e-3)
    assert times["vbcg"] == pytest.approx(80e-9 * math.log(0.3 / 0.012), rel=1e-3)
    name, seconds, _ = slowest_settling(t, {"g2": fast, "d1": slow}, 1e-6)
    assert name == "d1" and seconds == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "band", "negative band", "shape", "no nodes", "unsettled", "word"])
def test_settling_refuses(case):
    t = np.linspace(0, 3e-6, 301)
    v = decay(t, 1e-6, 0.5, 0.0, 100e-9)
    nodes = {"d1": v, "d2": v.copy()}
    zero_band = 0.012
    if case == "nan":
        nodes["d2"][-10] = math.nan
    elif case == "band":
        zero_band = "12m"
    elif case == "negative band":
        zero_band = -0.012
    elif case == "shape":
        nodes["d2"] = v[:-1]
    elif case == "no nodes":
        nodes = {}
    elif case == "unsettled":
        nodes["d2"] = decay(t, 1e-6, 0.5, 0.0, 1e-6)
    else:
        nodes["d2"] = ["0.5"] * t.size
    with pytest.raises(ValueError):
        slowest_settling(t, nodes, 1e-6, zero_band=zero_band)


# COMPRESSION

def cubic_sweep(levels_dbm, scale_v):
    """Gain of y = x - x^3 / 3 (x in units of scale_v) over a level sweep, at the fundamental."""
    t = np.linspace(0, 1, 4096, endpoint=False)
    gains = []
    for level in levels_dbm:
        peak = math.sqrt(0.4 * 10 ** (level / 10))
        x = np.sin(2 * np.pi * t) * peak / scale_v
        out = scale_v * (x - x**3 / 3)
        gains.append(20 * math.log10(2 * abs(np.mean(out * np.exp(-2j * np.pi * t))) / peak))
    return gains


def test_compression_of_a_cubic():
    # The fundamental of a x - (a x)^3 / 3 is a (1 - a^2 / 4), 1 dB down at a = 2 sqrt(1 - 10^(-1/20))
    levels = np.arange(-40.0, 6.0, 0.25)
    p1db = compression_point(levels, cubic_sweep(levels, 0.5))
    peak = math.sqrt(0.4 * 10 ** (p1db / 10))
    assert peak / 0.5 == pytest.approx(2 * math.sqrt(1 - 10 ** (-1 / 20)), rel=2e-3)


def test_compression_interpolates_between_levels():
    assert compression_point([0, 2, 4], [10.0, 9.5, 8.5]) == pytest.approx(3.0)
    assert compression_point([0, 2, 4], [10.0, 8.5, 8.0]) == pytest.approx(4 / 3)


@pytest.mark.parametrize("case", ["never", "first", "falling", "short", "garbled"])
def test_compression_refuses(case):
    levels, gains = {"never": ([0, 2, 4], [10, 9.8, 9.5]), "first": ([0, 2], [10, 8]),
                     "falling": ([4, 2, 0], [10, 9.5, 8.5]), "short": ([0], [10]),
                     "garbled": ([0, 2, 4], [10, math.nan, 8])}[case]
    if case == "first":
        gains = [10, 10]
        with pytest.raises(ValueError):
            compression_point(levels, gains, drop_db=-1)
        return
    with pytest.raises(ValueError):
        compression_point(levels, gains)


# TONE ENVELOPE

def test_envelope_of_a_stepped_tone():
    # 1 GHz at 10 mV, then 30 mV from 20 ns: each whole period reads its own amplitude
    t = np.linspace(0, 40e-9, 40001)
    v = np.where(t < 20e-9, 0.01, 0.03) * np.sin(2 * np.pi * 1e9 * t)
    ends, amplitudes = tone_envelope(t, v, 1e9, 0, 40e-9)
    assert ends[0] == pytest.approx(1e-9)
    assert len(ends) == 40
    assert amplitudes[:20] == pytest.approx([0.01] * 20, rel=1e-3)
    assert amplitudes[20:] == pytest.approx([0.03] * 20, rel=1e-3)


@pytest.mark.parametrize("case", ["outside", "short", "garbled"])
def test_envelope_refuses(case):
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        if case == "outside":
            tone_envelope(t, v, 1e9, 0, 20e-9)
        elif case == "short":
            tone_envelope(t, v, 1e9, 0, 1.5e-9)
        else:
            tone_envelope(t, v[:-1], 1e9, 0, 10e-9)


# NGSPICE RAW

def test_read_raw_divider_noise():
    # 50 ohm noiseless source into 1 kohm over 100 ohm, at 27 C
    data = measure.read_raw(simulated("raw_noise.raw"))
    four_kt = 4 * 1.380649e-23 * 300.15
    assert data["frequency"] == pytest.approx([1e6, 2e6])
    assert data["onoise_r1"] == pytest.approx([math.sqrt(four_kt * 1000) * 100 / 1150] * 2, rel=1e-3)
    assert data["onoise_r2"] == pytest.approx([math.sqrt(four_kt * 100) * 1050 / 1150] * 2, rel=1e-3)
    total = np.hypot(data["onoise_r1"], data["onoise_r2"])
    assert data["onoise_spectrum"] == pytest.approx(total, rel=1e-6)


@pytest.mark.parametrize("name", ["truncated", "absent.raw", "sweep_mid.txt"])
def test_read_raw_refuses(name, tmp_path):
    path = CASES / name
    if name == "truncated":
        path = tmp_path / "truncated.raw"
        path.write_text("\n".join(simulated("raw_noise.raw").read_text().splitlines()[:20]))
    with pytest.raises(ValueError):
        measure.read_raw(path)


# TWO TONES ON COARSE STEPS

def test_two_tone_small_products_on_coarse_steps():
    # Products 66 dB under the tones, as in bypass, sampled every 5 ps: every window start reads them
    f1, f2, amplitude, product = 1.50e9, 1.55e9, 0.075, 0.075 * 5e-4
    t = np.arange(0, 40e-9 + 2.5e-12, 5e-12)
    v = (amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t + 1.0))
         + product * (np.cos(2 * np.pi * (2 * f1 - f2) * t + 0.3) + np.cos(2 * np.pi * (2 * f2 - f1) * t - 0.7)))
    for offset in np.arange(0, 20e-9, 1e-9):
        inside = (t >= offset - 1e-15) & (t <= offset + 20e-9 + 1e-15)
        tones = two_tone(t[inside], v[inside], f1, f2)
        assert tones.fund_low == pytest.approx(amplitude, rel=1e-3)
        assert tones.fund_high == pytest.approx(amplitude, rel=1e-3)
        assert tones.im3_low == pytest.approx(product, rel=2e-3)
        assert tones.im3_high == pytest.approx(product, rel=2e-3)


def test_mean_two_tone():
    mean = measure.mean_two_tone([TwoTone(1.0, 2.0, 1e-3, 3e-3), TwoTone(3.0, 2.0, 3e-3, 1e-3)])
    assert mean == pytest.approx((2.0, 2.0, 2e-3, 2e-3))
    assert measure.mean_two_tone([TwoTone(1.0, 2.0, 3.0, 4.0)]) == (1.0, 2.0, 3.0, 4.0)
    with pytest.raises(ValueError, match="no two-tone reading"):
        measure.mean_two_tone([])
    with pytest.raises(ValueError, match="must be a TwoTone"):
        measure.mean_two_tone([TwoTone(1.0, 2.0, 3.0, 4.0), (1.0, 2.0, 3.0, 4.0)])
