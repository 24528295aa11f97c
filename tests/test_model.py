import dataclasses
import json
import math
from pathlib import Path

import pytest

from bench import model as bench
from bench import model_table
from listen_pair import model
from tests.simulated import simulated

CASE = Path(__file__).parent / "cases" / "model_tt_code8.json"


def case(label="1500mhz"):
    data = json.loads(CASE.read_text())[label]
    stage = {name: model.unpair(value) for name, value in data["stage"].items()}
    parts = {name: model.unpair(value) for name, value in data["parts"].items()}
    return stage, data["fingers"], parts, data["freq"], data["temp_c"]


def parameters(label="1500mhz", **changes):
    stage, fingers, parts, freq, temp = case(label)
    return dataclasses.replace(model.Parameters.build(stage, fingers, parts, freq, temp), **changes)


# PATH SIGNS (R5)

def test_differential_gain_adds_the_two_paths():
    acg, acs, a1, a2 = 6.0, -5.4, -1.5, -1.5
    assert model.differential_gain(acg, acs, a1, a2) == pytest.approx(abs(a2 * acs) + abs(a1 * acg))
    assert model.differential_gain(acg, acs, a1, a2) == pytest.approx(17.1)

    # The sum that lost its sign gives -0.9 here
    assert a2 * acs + a1 * acg == pytest.approx(-0.9)


def test_swapped_output_sign_is_refused():
    params = parameters()
    model.noise(params)
    with pytest.raises(model.ModelError, match="sign is swapped"):
        model.noise(dataclasses.replace(params, vp=-params.vp))


def test_gain_and_imbalance_from_node_voltages():
    params = parameters()
    prediction = model.noise(params)
    assert prediction.gain == pytest.approx((params.vp - params.vn) / params.vx)
    balance = abs(params.vp / params.vx) / abs(params.vn / params.vx)
    assert prediction.imbalance_db == pytest.approx(20 * math.log10(balance))


# CANCELLATION OF M1

def test_m1_noise_vanishes_at_the_cancellation_condition():
    zx, zy, gm1, gds1, a1, a2 = 40.0, 300.0, 0.025, 0.001, -1.5, -1.5

    # |A2 Acs| Zx = |A1| R1 sets Acs = -7.5
    assert model.m1_output_noise(zx, zy, gm1, gds1, -7.5, a1, a2) == pytest.approx(0, abs=1e-12)
    off = model.m1_output_noise(zx, zy, gm1, gds1, -6.0, a1, a2)
    d1 = 1 + gm1 * zx + gds1 * (zx + zy)
    assert off == pytest.approx((a2 * -6.0 * zx + a1 * zy) / d1)
    assert abs(off) > 10


def test_m1_share_grows_off_balance():
    # M1's gate swings with the channel noise, so cancellation is shallower than with the gate held
    params = parameters()
    for gate, factor in ((held, 5), (lambda params: params, 2.5)):
        balanced = model.noise(gate(params)).shares["m1"]
        off = model.noise(gate(dataclasses.replace(params, vp=2 * params.vp))).shares["m1"]
        assert off > factor * balanced


# KNOWN ANSWERS

def silent(params):
    quiet = {name: dataclasses.replace(getattr(params, name), noise=0.0) for name in model.FINGERS}
    return dataclasses.replace(params, kt=0.0, feed_noise=0.0, pad_noise=0.0, **quiet)


def test_lone_source_gives_0_db():
    prediction = model.noise(silent(parameters()))
    assert prediction.nf_db == pytest.approx(0.0, abs=1e-12)


def test_choke_share_is_its_conductance_over_the_source():
    params = silent(parameters())
    params = dataclasses.replace(params, kt=model.BOLTZMANN * model.T0)
    real_only = {name: 1j * getattr(params, name).imag for name in
                 ("y_r1", "y_r2", "y_rf", "y_rbg", "y_r3", "y_r4", "y_rb1", "y_rb2", "y_mix")}
    params = dataclasses.replace(params, **real_only)
    shares = model.noise(params).shares
    assert shares["choke"] == pytest.approx(params.y_choke.real * model.RS)
    assert sum(shares.values()) == pytest.approx(shares["choke"])


def test_whole_figure_of_the_typical_case():
    # From the model at tt, code 8, where the transistors' .noise read 2.36 dB at 1.5 GHz and 2.81 dB at 0.7 GHz
    prediction = model.noise(parameters())
    assert prediction.nf_db == pytest.approx(2.4364, abs=0.001)
    assert prediction.shares["m2"] == pytest.approx(0.204, abs=0.002)
    assert model.noise(parameters("700mhz")).nf_db == pytest.approx(2.8677, abs=0.001)


# THE PAD NETWORK

# The case's figures as the model gave them with the source at X, before the pad network
BEFORE_PAD = {
    "700mhz": (2.8677276343185842, {"choke": 0.0649725438, "m1": 0.0976259832, "feed": 0.0577391631,
                                    "r1": 0.2421507, "m2": 0.22105417, "r2": 0.0454682671, "rf": 0.0278712326,
                                    "rbg": 0.00943655478, "a1": 0.0759268997, "a2": 0.0825523819,
                                    "rb1": 0.00866157777, "rb2": 0.00194955823}),
    "1500mhz": (2.4364274643193946, {"choke": 0.0253905038, "m1": 0.0163032958, "feed": 0.00360946789,
                                     "r1": 0.208936176, "m2": 0.204435424, "r2": 0.0425594983, "rf": 0.0261534716,
                                     "rbg": 0.00865673677, "a1": 0.10016294, "a2": 0.10774567,
                                     "rb1": 0.00733242188, "rb2": 0.0011527341}),
}


def series(params, resistance):
    """The pad network as a lone series resistor at T0 between the source resistor and X."""
    link = 1 / (model.RS + resistance) + 0j
    noise = 4 * model.BOLTZMANN * model.T0 * resistance * abs(link) ** 2
    return dataclasses.replace(params, y_source=link, y_link=link, pad_noise=noise)


@pytest.mark.parametrize("label", ["700mhz", "1500mhz"])
def test_pad_reduced_to_nothing_gives_the_figures_before_it(label):
    params = parameters(label)
    assert (params.y_source, params.y_link, params.pad_noise) == (1 / model.RS, 1 / model.RS, 0.0)
    prediction = model.noise(params)
    nf_db, shares = BEFORE_PAD[label]
    assert prediction.nf_db == pytest.approx(nf_db, rel=1e-12)
    assert prediction.shares.pop("pad") == 0
    assert prediction.shares == pytest.approx(shares, rel=1e-8)


def test_series_resistor_alone_adds_its_share():
    for resistance in (0.3, 5.0, 25.0):
        prediction = model.noise(series(silent(parameters()), resistance))
        assert prediction.nf_db == pytest.approx(10 * math.log10(1 + resistance / model.RS), rel=1e-9)


@pytest.mark.parametrize("label", ["700mhz", "1500mhz"])
def test_series_resistor_raises_the_figure_by_its_share(label):
    resistance = 5.0
    padded = series(parameters(label), resistance)
    noisy, quiet = model.noise(padded), model.noise(dataclasses.replace(padded, pad_noise=0.0))
    assert noisy.shares["pad"] == pytest.approx(resistance / model.RS, rel=1e-9)
    rise = 10 ** (noisy.nf_db / 10) - 10 ** (quiet.nf_db / 10)
    assert rise == pytest.approx(resistance / model.RS, rel=1e-9)

    # The amplifier's own shares grow as its source resistance does
    assert quiet.nf_db > model.noise(parameters(label)).nf_db


def test_device_scales_by_its_fingers():
    finger = {"gm": 1e-3, "gmb": 1e-4, "gds": 5e-5, "cgd": 1e-17, "cgdol": 2e-15, "noise": 1e-23}
    device = model.Device.from_finger(finger, 20, "m1")
    assert device.gm == pytest.approx(0.02)
    assert device.cgd == pytest.approx(20 * 2.01e-15)
    assert device.noise == pytest.approx(2e-22)


# M1'S GATE NODE

def held(params):
    """The gate at AC ground, as the model had it before the gate node: no swing, no feed noise."""
    return dataclasses.replace(params, v1=0j, y_cg=1e12 + 0j, feed_noise=0.0)


def test_held_gate_gives_back_the_grounded_figures():
    # The model with M1's gate at AC ground read 2.3175 dB for this case, with M1 0.004 and R1 0.178
    prediction = model.noise(held(parameters()))
    assert prediction.nf_db == pytest.approx(2.3175, abs=0.001)
    assert prediction.shares["m1"] == pytest.approx(0.0042, abs=0.0002)
    assert prediction.shares["r1"] == pytest.approx(0.178, abs=0.001)
    assert prediction.shares["feed"] == 0


def test_gate_without_impedance_is_the_papers_closed_form():
    # A held gate puts Cgs across Zx and Cgd across Zy
    zx, zy, gm1, gds1, acs, a1, a2 = 40.0, 300.0, 0.025, 0.001, -6.0, -1.5, -1.5
    y_gs, y_gd = 2e-3j, 1e-4j
    stiff = model.Gate(gm=0.022, y_gs=y_gs, y_gd=y_gd, y_ground=1e9 + 0j)
    closed = model.m1_output_noise(1 / (1 / zx + y_gs), 1 / (1 / zy + y_gd), gm1, gds1, acs, a1, a2)
    assert model.m1_output_noise(zx, zy, gm1, gds1, acs, a1, a2, stiff) == pytest.approx(closed, rel=1e-6)
    assert model.cg_node_voltages(zx, zy, gm1, gds1, stiff, ib=1)[2] == pytest.approx(1e-9, rel=1e-3)


def test_gate_impedance_raises_m1_noise():
    for label in ("700mhz", "1500mhz"):
        params = parameters(label)
        assert model.noise(params).shares["m1"] > 1.2 * model.noise(held(params)).shares["m1"]


def test_gate_node_reproduces_the_amplifiers_voltages():
    # The source's Norton current into X must give back the node voltages the model was built from
    params = parameters("700mhz")
    zx, zy, gm1, gds1, gate = model.common_gate(params)
    vx, vy, v1 = model.cg_node_voltages(zx, zy, gm1, gds1, gate, ix=params.y_link)
    assert (vx, vy, v1) == pytest.approx((params.vx, params.vy, params.v1), rel=1e-9)


def test_feed_noise_reaches_the_output_through_the_gate():
    params = parameters("700mhz")
    share = model.noise(params).shares["feed"]
    assert share > 0.02
    doubled = dataclasses.replace(params, feed_noise=2 * params.feed_noise)
    assert model.noise(doubled).shares["feed"] == pytest.approx(2 * share)
    assert model.noise(dataclasses.replace(params, v1=0j, y_cg=1e12 + 0j)).shares["feed"] < 1e-9


# MISSING AND GARBLED PARAMETERS

@pytest.mark.parametrize("fault", ["missing", "word", "nan", "none"])
def test_garbled_stage_is_refused(fault):
    stage, fingers, parts, freq, temp = case()
    if fault == "missing":
        del stage["vz"]
    else:
        stage["vz"] = {"word": "1.2.3", "nan": float("nan"), "none": None}[fault]
    with pytest.raises(model.ModelError, match="vz"):
        model.Parameters.build(stage, fingers, parts, freq, temp)


@pytest.mark.parametrize("fault", ["missing", "word", "negative"])
def test_garbled_finger_is_refused(fault):
    stage, fingers, parts, freq, temp = case()
    if fault == "missing":
        del fingers["m2"]["noise"]
    else:
        fingers["m2"]["gm"] = {"word": "fast", "negative": -1e-3}[fault]
    with pytest.raises(model.ModelError, match="m2"):
        model.Parameters.build(stage, fingers, parts, freq, temp)


@pytest.mark.parametrize("name, value", [("feed_noise", None), ("feed_noise", "quiet"), ("feed_noise", -1e-24),
                                         ("y_feed", None), ("y_feed", 1e-3j), ("y_cg", "2p"),
                                         ("pad_noise", None), ("pad_noise", -1e-24), ("y_source", -0.02),
                                         ("y_link", None), ("y_link", 0j)])
def test_garbled_gate_part_is_refused(name, value):
    stage, fingers, parts, freq, temp = case()
    if value is None:
        del parts[name]
    else:
        parts[name] = value
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.build(stage, fingers, parts, freq, temp)


def test_missing_gate_voltage_is_refused():
    stage, fingers, parts, freq, temp = case()
    del stage["v1"]
    with pytest.raises(model.ModelError, match="v1"):
        model.Parameters.build(stage, fingers, parts, freq, temp)


def test_missing_device_and_part_are_refused():
    stage, fingers, parts, freq, temp = case()
    with pytest.raises(model.ModelError, match="m4"):
        model.Parameters.build(stage, {name: fingers[name] for name in ("m1", "m2", "m3")}, parts, freq, temp)
    del parts["y_rf"]
    with pytest.raises(model.ModelError, match="y_rf"):
        model.Parameters.build(stage, fingers, parts, freq, temp)


def test_resistor_without_conductance_is_refused():
    stage, fingers, parts, freq, temp = case()
    parts["y_rf"] = -parts["y_rf"]
    with pytest.raises(model.ModelError, match="y_rf"):
        model.Parameters.build(stage, fingers, parts, freq, temp)


def test_amplifier_that_is_off_is_refused():
    stage, fingers, parts, freq, temp = case()
    stage["vy"] = 0
    with pytest.raises(model.ModelError, match="off"):
        model.Parameters.build(stage, fingers, parts, freq, temp)


# LONE PARTS AND THE DESIGN'S NUMBERS (R12)

@pytest.mark.parametrize("freq", bench.FREQS)
def test_lone_parts_read_with_their_signs(freq):
    parts = bench.read_parts(simulated("model_parts.txt"), simulated("model_feed.txt"), simulated("model_pad.txt"),
                             {"r1": None, "rf": None}, {"cdc": None}, freq)
    omega = 2 * math.pi * freq
    assert parts["y_r1"] == pytest.approx(1 / 300, rel=1e-6)
    assert parts["y_rf"] == pytest.approx(1 / 3000 + 1j * omega * 20e-15, rel=1e-6)
    assert parts["y_cdc"] == pytest.approx(1j * omega * 6e-12, rel=1e-6)
    assert parts["y_choke"] == pytest.approx(1 / (6.17 + 1j * omega * 18e-9), rel=1e-6)
    assert parts["y_mix"] == pytest.approx(1 / 2000, rel=1e-6)

    # 1 kohm on vbcg behind the probe's 1 F, at ngspice's 27 C
    assert parts["y_feed"] == pytest.approx(1e-3, rel=1e-6)
    assert parts["feed_noise"] == pytest.approx(4 * model.BOLTZMANN * 300.15 / 1e3, rel=1e-3)

    # 10 ohm and 40 fF behind the noiseless 50 ohm port
    assert parts["y_source"] == pytest.approx(1 / 60 + 1j * omega * 40e-15, rel=1e-6)
    assert parts["y_link"] == pytest.approx(1 / 60, rel=1e-6)
    assert parts["pad_noise"] == pytest.approx(4 * model.BOLTZMANN * 300.15 * 10 / 60 ** 2, rel=1e-3)


def test_fingers_and_parts_are_the_netlists():
    core = bench.instances()
    for name, count in model.FINGERS.items():
        assert int(core[f"X{name.upper()}"][2]["ng"]) == count
    resistors, capacitors = bench.part_list()
    assert resistors["rf"] == ("1u", "11.4u")
    assert len(capacitors["cdc"]) == 6 and len(capacitors["cf"]) == 2 and len(capacitors["cg"]) == 2


def test_feed_deck_is_the_amplifier_without_its_core():
    lines = bench.feed_lines()
    names = [line.split()[0].upper() for line in lines]
    assert "XBIAS" in names and "XDAC" in names and "XCORE" not in names
    assert not any("lna_core" in line for line in lines)
    assert "VCODE3 code3 0 {vdd}" in lines and "VCODE0 code0 0 0" in lines
    assert "CPROBE vbcg probe 1" in lines


def test_feed_deck_refuses_a_port_it_cannot_drive(tmp_path):
    amplifier = tmp_path / "lna.spice"
    amplifier.write_text(".subckt lna rfin ibias en mode vdd vss\n"
                         "XBIAS ibias en vbcg mode vdd vss lna_bias\n"
                         "XCORE rfin vbcg vdd vss lna_core\n.ends lna\n")
    with pytest.raises(SystemExit, match="mode"):
        bench.feed_lines(amplifier)
    amplifier.write_text(".subckt lna rfin ibias en vdd vss\nXCORE rfin vbcg vdd vss lna_core\n.ends lna\n")
    with pytest.raises(SystemExit, match="no amplifier"):
        bench.feed_lines(amplifier)


SAMPLE_HEADER = """* tt sample 1
.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/models/cornerRES.lib res_typ_mismatch
.lib /pdk/models/cornerDIO.lib dio_tt
.include /pdk/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_nominal_header_loads_the_sections_without_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER)
    lines = bench.nominal_header(header, tmp_path).read_text().splitlines()
    assert lines[1:4] == [".lib /pdk/models/cornerMOSlv.lib mos_tt", ".lib /pdk/models/cornerRES.lib res_typ",
                          ".lib /pdk/models/cornerDIO.lib dio_tt"]
    assert lines[4:] == SAMPLE_HEADER.splitlines()[4:]


def test_nominal_header_refuses_mismatch_it_cannot_drop(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER + ".include /pdk/models/sg13g2_moslv_mismatch.lib\n")
    with pytest.raises(SystemExit, match="mismatch left"):
        bench.nominal_header(header, tmp_path)


BIAS_CODE8 = {"v(xdut.xcore.d1)": 0.59, "v(xdut.vbcg)": 0.62, "v(rfin)": 0.011, "v(xdut.xcore.d2)": 0.64,
              "v(xdut.xcore.g2)": 0.60, "v(outn)": 0.73, "v(xdut.xcore.g3)": 0.60, "v(outp)": 0.73,
              "v(xdut.xcore.g4)": 0.60, "v(vdd)": 1.2}


def test_servo_holds_each_finger_at_its_share_of_the_load_current():
    deck = bench.servo_deck(Path("header.spice"), {8: BIAS_CODE8}, bench.load_list()).splitlines()
    assert "XLm1_8 tm1_8 lm1_8 0 rppd w=4u l=4.4u b=0" in deck
    assert "VTm1_8 tm1_8 0 1.200000" in deck and "VLm1_8 lm1_8 0 0.590000" in deck
    assert "VSm1_8 sm1_8 0 0.011000" in deck and "VSm2_8 sm2_8 0 0.000000" in deck
    assert "BGm2_8 gm2_8 0 V = 0.600000 + 0.25 * tanh(4e+07 * (i(VLm2_8) / 80 - i(VMm2_8)))" in deck
    assert not any(line.startswith("VG") or " ac " in line for line in deck)


def servo_raw(path, values):
    names = list(values)
    lines = ["Title: servo", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[names[0]]!r}"] + [f"\t{values[name]!r}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_servo_gates_are_read_once_the_currents_agree(tmp_path):
    values = {}
    for index, device in enumerate(bench.TERMINALS):
        values.update({f"gate_{device}_8": 0.6 + index / 100, f"drain_{device}_8": 100.02e-6,
                       f"target_{device}_8": 100e-6})
    gates = bench.read_servo(servo_raw(tmp_path / "servo.raw", values), [8])
    assert gates[8] == pytest.approx({"m1": 0.6, "m2": 0.61, "m3": 0.62, "m4": 0.63})

    values["drain_m3_8"] = 101e-6
    with pytest.raises(SystemExit, match="m3_8 draws"):
        bench.read_servo(servo_raw(tmp_path / "servo.raw", values), [8])
    values["drain_m3_8"] = 100e-6
    values["target_m4_8"] = 0.0
    with pytest.raises(SystemExit, match="m4_8"):
        bench.read_servo(servo_raw(tmp_path / "servo.raw", values), [8])
    del values["gate_m2_8"]
    with pytest.raises(SystemExit, match="lacks"):
        bench.read_servo(servo_raw(tmp_path / "servo.raw", values), [8])


def test_netlist_without_instances_is_refused(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt lna_core a b\n.ends\n")
    with pytest.raises(SystemExit):
        bench.instances(empty)



# TABLE OF CODES

LOG = Path(__file__).parent / "cases" / "model_command.log"


def test_table_reads_every_code():
    rows = model_table.by_code(model_table.read_figures(LOG))
    assert [row["code"] for row in rows] == list(range(16))
    assert rows[8]["model"] == pytest.approx(2.4364)
    assert rows[8]["transistors"] == pytest.approx(2.3597)
    assert rows[8]["model_700mhz"] == pytest.approx(2.8677)
    assert rows[8]["transistors_700mhz"] == pytest.approx(2.8095)


def test_table_refuses_a_missing_band_edge(tmp_path):
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in LOG.read_text().splitlines() if "code5_2500mhz" not in line))
    with pytest.raises(model_table.RunError, match="nf_model_code5_2500mhz_db"):
        model_table.by_code(model_table.read_figures(short))


def test_table_refuses_a_missing_code(tmp_path):
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in LOG.read_text().splitlines() if "code15" not in line))
    with pytest.raises(model_table.RunError, match="code15"):
        model_table.by_code(model_table.read_figures(short))


def test_table_refuses_a_garbled_figure(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(LOG.read_text().replace("nf_model_code3_db = 2.4823", "nf_model_code3_db = 2.48.23"))
    with pytest.raises(model_table.RunError, match="nf_model_code3_db"):
        model_table.read_figures(garbled)
