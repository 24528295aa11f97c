"""Noise and gain imbalance of listen-pair from the nodal noise equations of its two input stages.

After Deng et al., "A 22.9-38.2-GHz Dual-Path Noise-Canceling LNA With 2.65-4.62-dB NF in 28-nm
CMOS", Section II.A, equations (1) to (16), with the CG and CS stages' inductive loads sL1 and sL4
replaced by the resistive loads R1 and R2 of this design, Zs the 50 ohm port seen at X through the
bond wire, pad and ESD pair, in parallel with the choke, Zf = Rf || Cpf in series with Cf, and M2's
gate reached from X through Cdc. The paper holds M1's gate at AC ground. Here it is the node vbcg,
with the decap and the bias feed to ground and M1's own capacitances to X and Y.
"""
import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0

# Fingers of 4 um by 0.13 um in each RF device, as designed
FINGERS = {"m1": 20, "m2": 80, "m3": 20, "m4": 28}


class ModelError(ValueError):
    pass


def _number(value, name, complex_ok=False):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, (bool, str)):
        raise ModelError(f"{name} is garbled: {value!r}")
    try:
        number = complex(value) if complex_ok else float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is garbled: {value!r}") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def pair(value):
    """A complex value as [real, imaginary], for JSON."""
    if isinstance(value, complex):
        return [value.real, value.imag]
    raise TypeError(f"{value!r} is not a complex number")


def unpair(value):
    return complex(*value) if isinstance(value, list) and len(value) == 2 else value


def _pick(table, name, where, complex_ok=False):
    if not isinstance(table, dict) or name not in table:
        raise ModelError(f"{where}: {name} is missing")
    return _number(table[name], f"{where}.{name}", complex_ok)


@dataclass(frozen=True)
class Device:
    """A whole device from its unit finger: transconductances, output conductance, Cgd, drain noise (A^2/Hz)."""
    gm: float
    gmb: float
    gds: float
    cgd: float
    noise: float

    @classmethod
    def from_finger(cls, finger, count, where):
        gm, gmb, gds = (_pick(finger, key, where) for key in ("gm", "gmb", "gds"))
        cgd = _pick(finger, "cgd", where) + _pick(finger, "cgdol", where)
        noise = _pick(finger, "noise", where)
        if gm <= 0 or gds <= 0 or noise <= 0 or cgd < 0:
            raise ModelError(f"{where}: gm, gds and noise must be positive, got {finger}")
        return cls(count * gm, count * gmb, count * gds, count * cgd, count * noise)


@dataclass(frozen=True)
class Parameters:
    """One code at one corner and frequency. Node voltages are phasors for 1 V at the source."""
    omega: float
    kt: float               # k T at the corner, for the circuit's own resistors
    vx: complex             # rfin (X)
    vy: complex             # d1 (Y)
    v1: complex             # vbcg, M1's gate
    vg: complex             # g2
    vz: complex             # d2 (Z)
    v3: complex             # g3, A1's gate
    v4: complex             # g4, A2's gate
    vn: complex             # outn
    vp: complex             # outp
    iin: complex            # into the amplifier at rfin
    m1: Device
    m2: Device
    m3: Device
    m4: Device
    y_r1: complex           # lone parts: through admittance of each resistor, admittance of each capacitor
    y_r2: complex
    y_rf: complex
    y_rbg: complex
    y_r3: complex
    y_r4: complex
    y_rb1: complex
    y_rb2: complex
    y_cdc: complex
    y_cf: complex
    y_cc1: complex
    y_cc2: complex
    y_cg: complex           # vbcg decap
    y_choke: complex
    y_mix: complex          # one side of the mixer load
    y_feed: complex         # bias block into vbcg
    y_source: complex       # port, bond wire, pad and ESD pair seen from X, source resistor grounded
    y_link: complex         # short-circuit current into X for 1 V at the source
    feed_noise: float       # short-circuit noise currents (A^2/Hz) of vbcg's feed
    pad_noise: float        # and of the pad network at X, its source resistor noiseless

    @classmethod
    def build(cls, stage, fingers, parts, freq, temp_c):
        values = {"omega": 2 * math.pi * _number(freq, "freq"),
                  "kt": BOLTZMANN * (_number(temp_c, "temp_c") + 273.15)}
        for name in ("vx", "vy", "v1", "vg", "vz", "v3", "v4", "vn", "vp", "iin"):
            values[name] = _pick(stage, name, "stage", complex_ok=True)
        for name, count in FINGERS.items():
            values[name] = Device.from_finger(fingers.get(name) if isinstance(fingers, dict) else None,
                                              count, name)
        for field in fields(cls):
            if field.name.startswith("y_"):
                values[field.name] = _pick(parts, field.name, "parts", complex_ok=True)
        for name in ("feed_noise", "pad_noise"):
            values[name] = _pick(parts, name, "parts")
            if values[name] < 0:
                raise ModelError(f"{name} is negative: {values[name]}")
        for name in ("y_r1", "y_r2", "y_rf", "y_rbg", "y_r3", "y_r4", "y_rb1", "y_rb2", "y_choke", "y_mix", "y_feed",
                     "y_source"):
            if values[name].real <= 0:
                raise ModelError(f"{name} has no positive conductance: {values[name]}")
        if values["y_link"] == 0:
            raise ModelError("y_link is zero: the source does not reach X")
        if values["vx"] == 0 or values["vy"] == 0 or values["vz"] == 0:
            raise ModelError("a node voltage of the signal path is zero: the amplifier is off")
        return cls(**values)


@dataclass(frozen=True)
class Prediction:
    nf_db: float
    imbalance_db: float     # |A2 Acs| over |A1 Acg|
    gain: complex           # (v(outp) - v(outn)) / v(X)
    shares: dict            # F - 1 by source


def path_gains(p):
    """Signed path gains Acg, Acs, A1, A2 and the differential gain v(outp) - v(outn) over v(X)."""
    acg, acs = p.vy / p.vx, p.vz / p.vx
    a1, a2 = p.vn / p.vy, p.vp / p.vz
    return acg, acs, a1, a2, differential_gain(acg, acs, a1, a2)


def differential_gain(acg, acs, a1, a2):
    """v(outp) - v(outn) = A2 v(d2) - A1 v(d1), so the paths add when Acg > 0 and A1, A2, Acs < 0."""
    return a2 * acs - a1 * acg


@dataclass(frozen=True)
class Gate:
    """M1's gate node: gm alone (no gmb), admittances to X and Y, and to ground (decap and bias feed)."""
    gm: float
    y_gs: complex
    y_gd: complex
    y_ground: complex


def cg_node_voltages(zx, zy, gm1, gds1, gate=None, ix=0, iy=0, ib=0):
    """X, Y and M1's gate for currents into them, by KCL around M1's channel (equations (1) and (2)).
    Zx holds everything at X but M1 and Zy everything at Y but M1's channel. Without a gate, the gate is
    AC ground as in the paper and Zy holds Cgd as well."""
    if gate is None:
        nodal = np.array([[1 / zx + gm1 + gds1, -gds1],
                          [-(gm1 + gds1), 1 / zy + gds1]], dtype=complex)
        vx, vy = np.linalg.solve(nodal, np.array([ix, iy], dtype=complex))
        return vx, vy, 0j
    nodal = np.array([[1 / zx + gm1 + gds1 + gate.y_gs, -gds1, -(gate.gm + gate.y_gs)],
                      [-(gm1 + gds1), 1 / zy + gds1 + gate.y_gd, gate.gm - gate.y_gd],
                      [-gate.y_gs, -gate.y_gd, gate.y_ground + gate.y_gs + gate.y_gd]], dtype=complex)
    return tuple(np.linalg.solve(nodal, np.array([ix, iy, ib], dtype=complex)))


def m1_output_noise(zx, zy, gm1, gds1, acs, a1, a2, gate=None):
    """Output of a unit noise current across M1's channel: equations (1), (2) and (11) with R1's node Y."""
    vx1, vy1, _ = cg_node_voltages(zx, zy, gm1, gds1, gate, ix=1, iy=-1)
    return a2 * acs * vx1 - a1 * vy1


def common_gate(p):
    """Zx, Zy, gm1 + gmb1, gds1 and the gate node, from the amplifier's node voltages. Cgs is what KCL at the
    gate leaves once the decap, the feed and Cgd are known, and Zy and Zx are what KCL at Y and X leave
    once M1 is known. Zx holds the source through the pad network, the choke and the CS path's input."""
    jw = 1j * p.omega
    gm1 = p.m1.gm + p.m1.gmb
    gds1 = p.m1.gds
    channel = p.m1.gm * p.v1 - (gm1 + gds1) * p.vx + gds1 * p.vy     # from Y to X
    y_gd = jw * p.m1.cgd
    y_ground = p.y_cg + p.y_feed
    y_gs = (p.v1 * y_ground - (p.vy - p.v1) * y_gd) / (p.vx - p.v1)
    zy = -p.vy / (channel + (p.vy - p.v1) * y_gd)
    y_m1 = (-channel + (p.vx - p.v1) * y_gs) / p.vx
    zx = 1 / (p.y_source + p.y_choke + p.iin / p.vx - y_m1)
    return zx, zy, gm1, gds1, Gate(p.m1.gm, y_gs, y_gd, y_ground)


def noise(p):
    """Noise figure and imbalance of one code, every source referred to v(outp) - v(outn)."""
    acg, acs, a1, a2, gain = path_gains(p)
    if abs(gain) < 0.5 * (abs(a2 * acs) + abs(a1 * acg)):
        raise ModelError(f"the two paths subtract at the output (Acg {acg:.3g}, Acs {acs:.3g}, "
                         f"A1 {a1:.3g}, A2 {a2:.3g}): a sign is swapped")
    jw = 1j * p.omega

    # X, G, Z: what the amplifier's own node voltages leave for the shunts that no device accounts for.
    # At X that is M1 with its gate and every shunt but Cdc, since the signal drives M1's side from X alone.
    zf = 1 / p.y_rf + 1 / p.y_cf      # Rf with its parasitic, in series with Cf
    yf = 1 / zf + jw * p.m2.cgd
    y_rest = (p.iin - (p.vx - p.vg) * p.y_cdc) / p.vx
    yx = p.y_source + p.y_choke + y_rest
    yg = ((p.vx - p.vg) * p.y_cdc + (p.vz - p.vg) * yf) / p.vg
    yl2 = -(p.m2.gm * p.vg + (p.vz - p.vg) * yf) / p.vz - p.m2.gds
    nodal = np.array([[yx + p.y_cdc, -p.y_cdc, 0],
                      [-p.y_cdc, p.y_cdc + yg + yf, -yf],
                      [0, p.m2.gm - yf, yl2 + p.m2.gds + yf]])

    def output(ix=0, ig=0, iz=0):
        vx, vg, vz = np.linalg.solve(nodal, np.array([ix, ig, iz], dtype=complex))
        return a2 * vz - a1 * acg * vx

    # Y and M1's gate, with X's other shunts (source and pad, choke, CS input) behind M1's source
    zx, zy, gm1, gds1, gate = common_gate(p)

    def at_cg(iy=0, ib=0):
        vx, vy, _ = cg_node_voltages(zx, zy, gm1, gds1, gate, iy=iy, ib=ib)
        return a2 * acs * vx - a1 * vy

    zy_total = cg_node_voltages(zx, zy, gm1, gds1, gate, iy=1)[1]

    # Output stages: drain currents at outn and outp through each output's impedance
    zon = -(p.vn / p.v3) / p.m3.gm
    zop = -(p.vp / p.v4) / p.m4.gm
    zz = np.linalg.solve(nodal, np.array([0, 0, 1], dtype=complex))[2]
    zg3 = 1 / (p.y_rb1 + 1 / (1 / p.y_cc1 + zy_total))
    zg4 = 1 / (p.y_rb2 + 1 / (1 / p.y_cc2 + zz))

    kt = 4 * p.kt
    sources = {
        "source": (4 * BOLTZMANN * T0 * RS * abs(p.y_link) ** 2, output(ix=1)),
        "pad": (p.pad_noise, output(ix=1)),
        "choke": (kt * p.y_choke.real, output(ix=1)),
        "m1": (p.m1.noise, m1_output_noise(zx, zy, gm1, gds1, acs, a1, a2, gate)),
        "feed": (p.feed_noise, at_cg(ib=1)),
        "r1": (kt * p.y_r1.real, at_cg(iy=1)),
        "m2": (p.m2.noise, output(iz=1)),
        "r2": (kt * p.y_r2.real, output(iz=1)),
        "rf": (kt * (1 / p.y_rf).real / abs(zf) ** 2, output(ig=1, iz=-1)),
        "rbg": (kt * p.y_rbg.real, output(ig=1)),
        "a1": (p.m3.noise + kt * (p.y_r3.real + p.y_mix.real), zon),
        "a2": (p.m4.noise + kt * (p.y_r4.real + p.y_mix.real), zop),
        "rb1": (kt * p.y_rb1.real, (p.vn / p.v3) * zg3),
        "rb2": (kt * p.y_rb2.real, (p.vp / p.v4) * zg4),
    }
    powers = {name: density * abs(transfer) ** 2 for name, (density, transfer) in sources.items()}
    reference = powers.pop("source")
    shares = {name: power / reference for name, power in powers.items()}
    factor = 1 + sum(shares.values())
    return Prediction(10 * math.log10(factor), 20 * math.log10(abs(a2 * acs) / abs(a1 * acg)), gain, shares)
