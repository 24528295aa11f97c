import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.deck import ROOT, circuit, set_code, simulate  # noqa: E402
from listen_pair import measure, model  # noqa: E402

CODES = range(16)
FREQ = 1.5e9                    # the locked row's frequency
FREQS = (0.7e9, 1.5e9, 2.5e9)
SWEEP = "lin 10 0.7g 2.5g"      # 0.2 GHz steps, so each of FREQS is a point
CORE = ROOT / "netlist" / "lna_core.spice"

# Inner nets of the amplifier that the model reads, by the model's names
NODES = {"vx": "v(rfin)", "vy": "v(xdut.xcore.d1)", "v1": "v(xdut.vbcg)", "vg": "v(xdut.xcore.g2)",
         "vz": "v(xdut.xcore.d2)",
         "v3": "v(xdut.xcore.g3)", "v4": "v(xdut.xcore.g4)", "vn": "v(outn)", "vp": "v(outp)"}

# Unit finger of each RF device: drain, gate, source at the amplifier's node voltages; bulk on vss
TERMINALS = {"m1": ("v(xdut.xcore.d1)", "v(xdut.vbcg)", "v(rfin)"),
             "m2": ("v(xdut.xcore.d2)", "v(xdut.xcore.g2)", None),
             "m3": ("v(outn)", "v(xdut.xcore.g3)", None),
             "m4": ("v(outp)", "v(xdut.xcore.g4)", None)}
BIAS = list(dict.fromkeys(node for nodes in TERMINALS.values() for node in nodes if node)) + ["v(vdd)"]
UNIT = "w=4u l=0.13u ng=1"
DEVICE_FIGURES = ["gm", "gmb", "gds", "cgd", "cgdol"]

# Load from vdd to each device's drain, whose drop gives the device's current in the amplifier
LOADS = {"m1": "XR1", "m2": "XR2", "m3": "XR3", "m4": "XR4"}
SERVO = 1e7                     # V/A on a unit finger's gate, a loop gain near 10^4
SERVO_RANGE = 0.25              # V either side of the amplifier's gate voltage
SERVO_TOLERANCE = 1e-3          # of the target current

# Lone parts by the model's names: (instance prefix in the core's netlist, its two nets)
RESISTORS = {"r1": "XR1", "r2": "XR2", "rf": "XRF", "rbg": "XRBG", "r3": "XR3", "r4": "XR4",
             "rb1": "XRB1", "rb2": "XRB2"}
CAPACITORS = {"cdc": ("rfin", "g2"), "cf": ("d2", "fb"), "cc1": ("d1", "g3"), "cc2": ("d2", "g4"),
              "cg": ("vbcg", "vss")}
AMPLIFIER = ROOT / "netlist" / "lna.spice"
FEED_CODE = 8       # vbcg's feed does not follow the code


def instances(path=CORE):
    """Instances of the core's netlist: name -> (nets, model, parameters)."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        found[words[0].upper()] = (plain[:-1], plain[-1], params)
    if not found:
        sys.exit(f"model: no instances read from {path}")
    return found


def geometry(params, where):
    try:
        return params["w"], params["l"]
    except KeyError:
        sys.exit(f"model: {where} has no w and l")


def part_list():
    """Lone rppd of each resistor's geometry and the cap_cmim units of each capacitor, from the netlist."""
    core = instances()
    resistors = {}
    for name, instance in RESISTORS.items():
        if instance not in core or core[instance][1] != "rppd":
            sys.exit(f"model: {instance} is not an rppd in {CORE}")
        resistors[name] = geometry(core[instance][2], instance)
    capacitors = {}
    for name, nets in CAPACITORS.items():
        units = [geometry(params, instance) for instance, (pins, kind, params) in core.items()
                 if kind == "cap_cmim" and tuple(pins) == nets]
        if not units:
            sys.exit(f"model: no cap_cmim between {nets} in {CORE}")
        capacitors[name] = units
    return resistors, capacitors


# AMPLIFIER AT EVERY CODE

def amplifier_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]
    for code in CODES:
        lines += [set_code(code), "op", f"write op_{code}.raw {' '.join(BIAS)}",
                  f"ac {SWEEP}", f"wrdata ac_{code}.txt v(src) i(vin) {' '.join(NODES.values())}",
                  f"noise v(outp,outn) vs {SWEEP}", f"setplot noise{2 * code + 1}",
                  f"wrdata noise_{code}.txt inoise_spectrum"]
    return "\n".join(lines + [".endc", ".end", ""])


def at(data, name, freq):
    index = int(np.argmin(abs(data["frequency"] - freq)))
    if abs(data["frequency"][index] - freq) > 1.0:
        sys.exit(f"model: no point at {freq:g} Hz")
    return data[name][index]


def label(freq):
    return f"{freq / 1e6:.0f}mhz"


# UNIT FINGERS AT THE CODE'S NODE VOLTAGES AND CURRENTS

def nominal_header(header, folder):
    """A copy of the corner's header that loads each model section without its mismatch. The unit
    fingers and lone parts would draw a mismatch of their own, never the amplifier's."""
    lines = []
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2].removesuffix('_mismatch')}"
        lines.append(line)
    left = [line for line in lines if "mismatch" in line.lower() and not line.startswith("*")]
    if left:
        sys.exit(f"model: mismatch left in the nominal header: {left}")
    path = folder / "header_nominal.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def load_list():
    core = instances()
    loads = {}
    for device, instance in LOADS.items():
        if instance not in core or core[instance][1] != "rppd":
            sys.exit(f"model: {instance} is not an rppd in {CORE}")
        loads[device] = geometry(core[instance][2], instance)
    return loads


def unit_finger(tag, bias, drain, source):
    source_volts = bias[source] if source else 0.0
    return [f"VD{tag} d{tag} 0 {bias[drain]:.6f}", f"VM{tag} d{tag} dd{tag} 0",
            f"VS{tag} s{tag} 0 {source_volts:.6f}", f"X{tag} dd{tag} g{tag} s{tag} 0 sg13_lv_nmos {UNIT}"]


def servo_deck(header, biases, loads):
    """Op of each unit finger with its drain and source at the amplifier's node voltages and its gate
    servoed to the drain current of its device in the amplifier, read from a lone copy of the device's
    load held at the same drop, over the finger count. The servo's swing is bounded to SERVO_RANGE,
    because without a bound the op finds a second solution, with the gate some 20 V under the source
    and the gate's tunnel current in the drain."""
    lines = ["* listen-pair model: unit fingers at the amplifier's currents", f".include {header}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii", "op"]
    vectors = []
    for code, bias in biases.items():
        for device, (drain, gate, source) in TERMINALS.items():
            tag = f"{device}_{code}"
            width, length = loads[device]
            target = f"i(VL{tag}) / {model.FINGERS[device]}"
            lines += [f"VT{tag} t{tag} 0 {bias['v(vdd)']:.6f}", f"VL{tag} l{tag} 0 {bias[drain]:.6f}",
                      f"XL{tag} t{tag} l{tag} 0 rppd w={width} l={length} b=0",
                      f"BG{tag} g{tag} 0 V = {bias[gate]:.6f} + {SERVO_RANGE:g} * tanh({SERVO / SERVO_RANGE:g}"
                      f" * ({target} - i(VM{tag})))"]
            lines += unit_finger(tag, bias, drain, source)
            control += [f"let gate_{tag} = v(g{tag})", f"let drain_{tag} = i(vm{tag})",
                        f"let target_{tag} = {target.lower()}"]
            vectors += [f"gate_{tag}", f"drain_{tag}", f"target_{tag}"]
    control += [f"settype notype {' '.join(vectors)}", f"write servo.raw {' '.join(vectors)}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def read_servo(path, codes):
    """Gate voltage of each unit finger by code and device, once its current is within tolerance."""
    raw = measure.read_raw(path)
    gates = {}
    for code in codes:
        gates[code] = {}
        for device in TERMINALS:
            tag = f"{device}_{code}"
            missing = [name for name in (f"gate_{tag}", f"drain_{tag}", f"target_{tag}") if name not in raw]
            if missing:
                sys.exit(f"model: {path.name} lacks {missing}")
            drain, target = float(raw[f"drain_{tag}"][0]), float(raw[f"target_{tag}"][0])
            if not target > 0 or abs(drain - target) > SERVO_TOLERANCE * target:
                sys.exit(f"model: {tag} draws {drain:.4g} A against {target:.4g} A in {path.name}")
            gates[code][device] = float(raw[f"gate_{tag}"][0])
    return gates


def device_deck(header, biases, gates):
    lines = ["* listen-pair model: unit fingers at the amplifier's node voltages and currents", f".include {header}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii", "op"]
    figures = []
    for code, bias in biases.items():
        for device, (drain, _, source) in TERMINALS.items():
            tag = f"{device}_{code}"
            lines += [f"VG{tag} g{tag} 0 {gates[code][device]:.6f} ac 1", f"H{tag} n{tag} 0 VM{tag} 1"]
            lines += unit_finger(tag, bias, drain, source)
            for figure in DEVICE_FIGURES:
                control.append(f"let {figure}_{tag} = @n.x{tag}.nsg13_lv_nmos[{figure}]")
                figures.append(f"{figure}_{tag}")
    control.append(f"write devices.raw {' '.join(figures)}")
    plot = 1
    for code in biases:
        for device in TERMINALS:
            tag = f"{device}_{code}"
            control += [f"noise v(n{tag}) vg{tag} {SWEEP}", f"setplot noise{plot}",
                        f"wrdata noise_{tag}.txt onoise_spectrum"]
            plot += 2
    return "\n".join(lines + control + [".endc", ".end", ""])


# LONE PARTS AND VBCG'S FEED

def feed_lines(path=AMPLIFIER):
    """The amplifier's own lines without its core (bias block, DAC, wire loads), with sources on its ports.
    vbcg comes out through an AC short: 1 F in series with the probe leaves its DC to the bias block."""
    ports, body, skip = None, [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            break
        if ports is None:
            continue
        if words[0].startswith("+"):
            if not skip:
                body.append(line)
            continue
        skip = words[0].upper().startswith("X") and "lna_core" in [word.lower() for word in words]
        if not skip:
            body.append(line)
    if ports is None or not any(line.upper().startswith("X") for line in body):
        sys.exit(f"model: no amplifier read from {path}")

    # Ports that only the core uses (rfin, outp, outn) stay open
    levels = {"vdd": "{vdd}", "vss": "0", "en": "{vdd}"}
    levels.update({f"code{bit}": "{vdd}" if (FEED_CODE >> bit) & 1 else "0" for bit in range(4)})
    sources = ["IREF vdd ibias {iref}"]
    used = {word for line in body for word in line.split(";")[0].split("$")[0].split()[1:]}
    for port in ports:
        if port in levels:
            sources.append(f"V{port.upper()} {port} 0 {levels[port]}")
        elif port != "ibias" and port in used:
            sys.exit(f"model: the feed deck has no source for port {port} of {path.name}")
    if "vbcg" not in used:
        sys.exit(f"model: nothing but the core reaches vbcg in {path.name}")
    probe = ["CPROBE vbcg probe 1", "VPROBE probe 0 dc 0 ac 1", "HPROBE nprobe 0 VPROBE 1"]
    return sources + body + probe


def pad_lines(rfin_volts):
    """Two copies of the pad network with rfin held at the amplifier's DC. In the first the port's
    resistor is grounded and rfin is driven, for the admittance and noise current seen from rfin; in
    the second the port is driven and rfin shorted, for the source's current into rfin."""
    return ["RSPAD extpad 0 50 noisy=0", "XPAD extpad rfpad vdd 0 lna_pad",
            f"VRFPAD rfpad 0 dc {rfin_volts:.6f} ac 1", "HPAD npad 0 VRFPAD 1",
            "VLINK link 0 dc 0 ac 1", "RSLINK link extlink 50 noisy=0", "XLINK extlink rflink vdd 0 lna_pad",
            f"VRFLINK rflink 0 dc {rfin_volts:.6f}"]


def parts_deck(header, netlist, resistors, capacitors, rfin_volts):
    lines = ["* listen-pair model: lone parts, vbcg's feed and the pad at the corner", f".include {header}",
             f".include {netlist}", f".include {ROOT}/bench/lna_choke.spice",
             f".include {ROOT}/bench/lna_pad.spice", f".include {ROOT}/bench/mixer_load.spice"]
    currents = []
    for name, (width, length) in resistors.items():
        lines += [f"VA{name} a{name} 0 dc 0 ac 1", f"VB{name} b{name} 0 0",
                  f"X{name} a{name} b{name} 0 rppd w={width} l={length} b=0"]
        currents.append(f"i(vb{name})")
    for name, units in capacitors.items():
        lines.append(f"VA{name} a{name} 0 dc 0 ac 1")
        lines += [f"X{name}_{index} a{name} 0 cap_cmim w={width} l={length}"
                  for index, (width, length) in enumerate(units)]
        currents.append(f"i(va{name})")
    lines += ["VACHOKE achoke 0 dc 0 ac 1", "XCHOKE achoke 0 lna_choke",
              "VAMIX amix 0 dc 0 ac 1", "XMIX amix 0 0 mixer_load"]
    lines += feed_lines() + pad_lines(rfin_volts)
    currents += ["i(vachoke)", "i(vamix)", "i(vprobe)", "i(vrfpad)", "i(vrflink)"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"ac {SWEEP}",
               f"wrdata parts.txt {' '.join(currents)}", f"noise v(nprobe) vprobe {SWEEP}", "setplot noise1",
               "wrdata feed.txt onoise_spectrum", f"noise v(npad) vrfpad {SWEEP}", "setplot noise3",
               "wrdata pad.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines + control)


def read_parts(path, feed_path, pad_path, resistors, capacitors, freq):
    """Admittances at freq: through each lone resistor, into each capacitor, the choke, the mixer load,
    vbcg's feed and the pad network, and the pad's link from the source; the feed's and the pad's noise
    currents."""
    names = [f"i(vb{name})" for name in resistors] + [f"i(va{name})" for name in capacitors]
    names += ["i(vachoke)", "i(vamix)", "i(vprobe)", "i(vrfpad)", "i(vrflink)"]
    data = measure.read_wrdata(path, names)
    parts = {}
    for name in resistors:
        parts[f"y_{name}"] = at(data, f"i(vb{name})", freq)

    # A source's current flows into its positive node, so a load reads negative
    for name in capacitors:
        parts[f"y_{name}"] = -at(data, f"i(va{name})", freq)
    parts["y_choke"] = -at(data, "i(vachoke)", freq)
    parts["y_mix"] = -at(data, "i(vamix)", freq)
    parts["y_feed"] = -at(data, "i(vprobe)", freq)
    parts["y_source"] = -at(data, "i(vrfpad)", freq)
    parts["y_link"] = at(data, "i(vrflink)", freq)
    for name, noise_path in (("feed_noise", feed_path), ("pad_noise", pad_path)):
        spectrum = measure.read_wrdata(noise_path, ["onoise_spectrum"])
        parts[name] = float(at(spectrum, "onoise_spectrum", freq)) ** 2
    return parts


# FIGURES

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    simulate(folder, "amplifier", circuit(header, netlist, FREQ) + amplifier_control())
    biases = {}
    stages = {freq: {} for freq in FREQS}
    transistors = {freq: {} for freq in FREQS}
    for code in CODES:
        op = measure.read_raw(folder / f"op_{code}.raw")
        missing = [node for node in BIAS if node not in op]
        if missing:
            sys.exit(f"model: op_{code}.raw lacks {missing}")
        biases[code] = {node: float(op[node][0]) for node in BIAS}
        ac = measure.read_wrdata(folder / f"ac_{code}.txt", ["v(src)", "i(vin)"] + list(NODES.values()))
        noise = measure.read_wrdata(folder / f"noise_{code}.txt", ["inoise_spectrum"])
        for freq in FREQS:
            source = at(ac, "v(src)", freq)
            stage = {name: at(ac, node, freq) / source for name, node in NODES.items()}
            stage["iin"] = at(ac, "i(vin)", freq) / source
            stages[freq][code] = stage
            transistors[freq][code] = measure.noise_figure_db(at(noise, "inoise_spectrum", freq))

    nominal = nominal_header(header, folder)
    simulate(folder, "servo", servo_deck(nominal, biases, load_list()))
    gates = read_servo(folder / "servo.raw", CODES)
    simulate(folder, "devices", device_deck(nominal, biases, gates))
    raw = measure.read_raw(folder / "devices.raw")
    devices = {freq: {} for freq in FREQS}
    for code in CODES:
        for device in TERMINALS:
            tag = f"{device}_{code}"
            figures = {}
            for figure in DEVICE_FIGURES:
                if f"{figure}_{tag}" not in raw:
                    sys.exit(f"model: devices.raw lacks {figure}_{tag}")
                figures[figure] = float(raw[f"{figure}_{tag}"][0])
            noise = measure.read_wrdata(folder / f"noise_{tag}.txt", ["onoise_spectrum"])
            for freq in FREQS:
                devices[freq][tag] = {**figures, "noise": float(at(noise, "onoise_spectrum", freq)) ** 2}

    resistors, capacitors = part_list()
    simulate(folder, "parts", parts_deck(nominal, netlist, resistors, capacitors, biases[FEED_CODE]["v(rfin)"]))
    parts = {freq: read_parts(folder / "parts.txt", folder / "feed.txt", folder / "pad.txt", resistors, capacitors,
                              freq) for freq in FREQS}

    # MODEL AGAINST THE TRANSISTORS
    predictions, record = {freq: {} for freq in FREQS}, {}
    for freq in FREQS:
        codes = {}
        for code in CODES:
            fingers = {name: devices[freq][f"{name}_{code}"] for name in TERMINALS}
            params = model.Parameters.build(stages[freq][code], fingers, parts[freq], freq=freq, temp_c=temp)
            predictions[freq][code] = model.noise(params)
            codes[code] = {"stage": stages[freq][code], "fingers": fingers, "gates": gates[code]}
        record[label(freq)] = {"freq": freq, "temp_c": temp, "parts": parts[freq], "codes": codes}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1, default=model.pair))

    errors = {freq: {code: predictions[freq][code].nf_db - transistors[freq][code] for code in CODES}
              for freq in FREQS}
    worst = {freq: max(CODES, key=lambda code: abs(errors[freq][code])) for freq in FREQS}
    best = {freq: min(CODES, key=lambda code: predictions[freq][code].nf_db) for freq in FREQS}
    print(f"nf_error_db = {abs(errors[FREQ][worst[FREQ]]):.4f}")
    print(f"nf_error_code = {worst[FREQ]}")
    print(f"best_code = {best[FREQ]}")
    print(f"best_imbalance_db = {predictions[FREQ][best[FREQ]].imbalance_db:.4f}")
    print(f"best_nf_db = {predictions[FREQ][best[FREQ]].nf_db:.4f}")
    print(f"transistor_best_code = {min(CODES, key=lambda code: transistors[FREQ][code])}")
    print(f"pick_penalty_db = {transistors[FREQ][best[FREQ]] - min(transistors[FREQ].values()):.4f}")
    for device, (_, gate, _) in TERMINALS.items():
        print(f"gate_step_{device}_code8_mv = {round(1e3 * (gates[8][device] - biases[8][gate]), 2) + 0.0:.2f}")
    for freq in FREQS:
        print(f"nf_error_{label(freq)}_db = {abs(errors[freq][worst[freq]]):.4f}")
    print(f"nf_band_error_db = {max(abs(errors[freq][worst[freq]]) for freq in FREQS):.4f}")

    # Codes and shares: 1.5 GHz under the names the table and the plot read, the band edges marked
    for freq in FREQS:
        mark = "" if freq == FREQ else f"_{label(freq)}"
        if mark:
            print(f"nf_error_code{mark} = {worst[freq]}")
            print(f"best_code{mark} = {best[freq]}")
            print(f"transistor_best_code{mark} = {min(CODES, key=lambda code: transistors[freq][code])}")
        for code in CODES:
            print(f"nf_model_code{code}{mark}_db = {predictions[freq][code].nf_db:.4f}")
            print(f"nf_transistors_code{code}{mark}_db = {transistors[freq][code]:.4f}")
            print(f"imbalance_code{code}{mark}_db = {predictions[freq][code].imbalance_db:.4f}")
        for name, share in predictions[freq][8].shares.items():
            print(f"share_{name}_code8{mark} = {share:.4f}")


if __name__ == "__main__":
    main()
