import sys
from pathlib import Path

CROSSINGS = Path("build/crossings")
NODES = ["outp", "outn", "vbcg", "vbcs", "vba1", "vba2", "g2", "g3", "g4"]


def read(values, bench, path):
    """Figures 'name = value' of one log under bench.name, and iref from a corner header."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=":
            values[f"{bench}.{fields[0]}"] = fields[2]
        elif line.startswith(".param iref="):
            values["iref"] = line[len(".param iref="):]


def show(values, key, spec):
    """A figure in its format, or '-' right-aligned in the same width when the run did not print it."""
    if key in values:
        return format(float(values[key]), spec)
    return "-".rjust(len(format(0.0, spec)))


def amplifier_row(crossing):
    values = {}
    amplifier = CROSSINGS / "amp" / "spec"
    read(values, "trim", amplifier / "trim" / crossing / "command.log")
    read(values, "stability", amplifier / "stability" / crossing / "post.log")
    read(values, "startup", amplifier / "startup" / crossing / "post.log")
    read(values, "tone", amplifier / "tone" / crossing / "run.log")
    read(values, "op", CROSSINGS / "op" / "spec" / "op" / crossing / "run.log")
    read(values, "header", amplifier / "trim" / crossing / "header.spice")
    if "stability.mu_code" in values:
        case = "en low" if int(float(values["stability.mu_code"])) == 16 else f"code {int(float(values['stability.mu_code']))}"
    else:
        case = "-"
    slowest = NODES[int(float(values["startup.settle_slowest_node"]))] if "startup.settle_slowest_node" in values else "-"
    if "op.i_m1_ma" in values and "iref" in values:
        m1_error = f"{100 * (float(values['op.i_m1_ma']) / (40e3 * float(values['iref'])) - 1):+5.1f}%"
    else:
        m1_error = "-"
    return (f"{crossing:<14s} {show(values, 'trim.code', '.0f'):>4s} {show(values, 'trim.best_code', '.0f'):>4s}  "
            f"{show(values, 'trim.gain_db', '.2f'):>6s} @ {show(values, 'trim.gain_ghz', '.2f'):>4s}  "
            f"{show(values, 'trim.nf_db', '.2f'):>6s} @ {show(values, 'trim.nf_ghz', '.2f'):>4s}  "
            f"{show(values, 'trim.rl_db', '.2f'):>6s} @ {show(values, 'trim.rl_ghz', '.2f'):>4s}  "
            f"{show(values, 'trim.penalty_db', '.3f'):>7s}  "
            f"{show(values, 'stability.mu_min', '.3f'):>5s} @ {show(values, 'stability.mu_ghz', '.2f'):>5s} {case:<6s}  "
            f"{show(values, 'startup.settle_ns', '.0f'):>7s} {slowest:<5s}  {show(values, 'tone.gain_db', '.2f'):>6s}  "
            f"{show(values, 'op.i_m1_ma', '.3f'):>6s} {m1_error:>6s}  {show(values, 'op.power_mw', '.2f'):>6s}"), values


def modes_row(crossing, values):
    return (f"{crossing:<14s} {show(values, 'trim.lg_step_min_db', '.2f'):>6s} {show(values, 'trim.lg_step_max_db', '.2f'):>6s}  "
            f"{show(values, 'trim.lg_nf_db', '.2f'):>6s}  {show(values, 'trim.lg_rl_db', '.2f'):>6s}  "
            f"{show(values, 'trim.lg_penalty_db', '.3f'):>7s}  {show(values, 'stability.mu_lg_min', '.3f'):>6s}  "
            f"{show(values, 'trim.bp_gain_db', '.2f'):>6s}  {show(values, 'trim.bp_nf_db', '.2f'):>6s}  "
            f"{show(values, 'trim.bp_rl_db', '.2f'):>6s}  {show(values, 'op.power_lg_mw', '.2f'):>6s}  "
            f"{show(values, 'op.power_bp_mw', '.3f'):>6s}")


def block_row(crossing):
    values = {}
    blocks = CROSSINGS / "blocks" / crossing / "bench"
    read(values, "bias", blocks / "bias_op.log")
    read(values, "dac", blocks / "dac_sweep.log")
    return (f"{crossing:<14s} {show(values, 'bias.i_m1rep_ua', '.1f'):>7s} {show(values, 'bias.i_m2rep_ua', '.1f'):>7s} "
            f"{show(values, 'bias.i_m3rep_ua', '.1f'):>7s}  {show(values, 'bias.sat_cg_mv', '.0f'):>6s} "
            f"{show(values, 'bias.sat_cs_mv', '.0f'):>6s} {show(values, 'bias.sat_a1_mv', '.0f'):>6s} "
            f"{show(values, 'bias.sat_mirror_mv', '.0f'):>6s}  {show(values, 'bias.sat_cg_mv_1v08', '.0f'):>9s}  "
            f"{show(values, 'bias.settle_ns', '.1f'):>7s}  {show(values, 'dac.gain_ratio_code0', '.3f'):>6s} "
            f"{show(values, 'dac.gain_ratio_code15', '.3f'):>6s}  {show(values, 'dac.max_step_pct', '.2f'):>7s} "
            f"{show(values, 'dac.min_step_pct', '.2f'):>7s}  {show(values, 'dac.src_margin_min_mv', '.0f'):>10s}  "
            f"{show(values, 'dac.sw_vds_max_mv', '.1f'):>8s}")


def main(crossings):
    if not crossings:
        sys.exit("usage: crossings_table.py CROSSING...")
    print("AMPLIFIER (gain, NF and return loss are the band's worst at the picked code; mu over codes 0 to 15 and en low)")
    print(f"{'crossing':<14s} {'code':>4s} {'best':>4s}  {'gain dB @ GHz':<13s}  {'NF dB @ GHz':<13s}  {'RL dB @ GHz':<13s}  "
          f"{'penalty':>7s}  {'mu @ GHz, case':<20s}  {'startup ns':<13s}  {'tone':>6s}  {'M1 mA, error':<13s}  {'power':>6s}")
    rows = [amplifier_row(crossing) for crossing in crossings]
    for line, _ in rows:
        print(line)
    print()
    print("MODES (LG at its own code: step from HG at the picked code and NF over the band, trim penalty, least mu over the codes; power at code 15)")
    print(f"{'crossing':<14s} {'step':>6s} {'to':>6s}  {'LG NF':>6s}  {'LG RL':>6s}  {'penalty':>7s}  {'LG mu':>6s}  "
          f"{'BP gain':>6s}  {'BP NF':>6s}  {'BP RL':>6s}  {'LG mW':>6s}  {'BP mW':>6s}")
    for crossing, (_, values) in zip(crossings, rows):
        print(modes_row(crossing, values))
    print()
    print("BLOCKS (replicas and saturation margins at the crossing's supply; DAC figures are gm4 against code 8)")
    print(f"{'crossing':<14s} {'replica uA M1 M2 M3':<23s}  {'margin mV cg cs a1 mirror':<27s}  {'cg 1.08 V':>9s}  "
          f"{'settle':>7s}  {'ratio 0, 15':<13s}  {'step % max, min':<15s}  {'src margin':>10s}  {'switch':>8s}")
    for crossing in crossings:
        print(block_row(crossing))


if __name__ == "__main__":
    main(sys.argv[1:])
