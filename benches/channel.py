#!/usr/bin/env python3
"""Channel model generator"""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"

# coupled stripline, whole line
LENGTH = 0.20            # m
DELAY_PER_M = 6.65e-9    # s/m, both modes
Z_ODD = 50.0             # ohm
Z_EVEN = 60.0            # ohm
R_DC = 10.0              # ohm/m per leg, about 100 um by 17 um of copper
TAN_DELTA = 0.02
LOSS_DB = 5.0            # differential, at F_LOSS
F_LOSS = 1.25e9

# package and receiver, per leg
L_PACKAGE = 4e-9
C_BALL = 1e-12
R_RECEIVER = 100.0       # differential
C_RECEIVER = 1e-12

# Five segments, each a two-section ladder holding a quarter of the segment's delay and all
# its loss, then a lossless T line. Spreading the loss along the line keeps the reflections
# that an unterminated current-mode driver sees close to the distributed line's.
SEGMENTS = 5
SECTIONS = 2
LADDER_SHARE = 0.25
DIELECTRIC_NODES = (1,)

# The T lines differ in length so that the segments' small reflections do not add up at one
# frequency, which with equal lengths left a dip of 0.2 dB in the loss near 1.9 GHz.
T_WEIGHTS = (0.6, 1.4, 0.8, 1.2, 1.0)

# branch corners and fit bands
SKIN_CORNERS = np.array([0.64e6, 20e6, 410e6, 10.3e9])
DIELECTRIC_CORNERS = np.array([0.3e9, 3e9])
F_SKIN_FIT = np.logspace(6, np.log10(6e9), 300)
F_DIELECTRIC_FIT = np.logspace(7, np.log10(6e9), 200)
F_DELAY_FIT = np.linspace(1e8, 2.5e9, 100)
F_CHECK = np.logspace(7, np.log10(5e9), 300)

DELAY = LENGTH * DELAY_PER_M
C_ODD = DELAY / Z_ODD
C_EVEN = DELAY / Z_EVEN
MODES = {"odd": Z_ODD, "even": Z_EVEN}


def target_abcd(f, r_skin, mode="odd"):
    """ABCD of the distributed RLGC line in one mode, with a constant loss tangent."""
    w = 2 * np.pi * f
    z0 = MODES[mode]
    z = R_DC + r_skin * np.sqrt(f) * (1 + 1j) + 1j * w * z0 * DELAY_PER_M
    y = (TAN_DELTA + 1j) * w * DELAY_PER_M / z0
    gl = np.sqrt(z * y) * LENGTH
    zc = np.sqrt(z / y)
    return np.cosh(gl), zc * np.sinh(gl), np.sinh(gl) / zc, np.cosh(gl)


def cascade(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2


def s21(abcd, reference=Z_ODD):
    """Transfer between matched terminations, differential when the mode is odd."""
    a, b, c, d = abcd
    return 2 / (a + b / reference + c * reference + d)


def loss_db(abcd, reference=Z_ODD):
    return -20 * np.log10(abs(s21(abcd, reference)))


def skin_fit(r_skin):
    """Branch resistances of the whole line's skin network, R_k parallel L_k at SKIN_CORNERS.

    The target is R_DC + r_skin sqrt(f) (1 + j), whose internal reactance keeps it causal.
    Real and imaginary parts are fitted together, the reactance at half weight.
    """
    f = F_SKIN_FIT
    skin = LENGTH * r_skin * np.sqrt(f) * (1 + 1j)
    weight = 1 / abs(LENGTH * R_DC + skin)
    x = 1j * f[:, None] / SKIN_CORNERS[None, :]
    basis = x / (1 + x) * weight[:, None]
    matrix = np.vstack([basis.real, 0.5 * basis.imag])
    wanted = np.concatenate([(skin * weight).real, 0.5 * (skin * weight).imag])
    resistances = np.linalg.lstsq(matrix, wanted, rcond=None)[0]
    if not np.all(resistances > 0):
        raise ValueError(f"skin fit gave a branch of {resistances.min():.3g} ohm")
    return resistances


def dielectric_fit():
    """Branch capacitances of the whole line's odd-mode dielectric, R_k in series with C_k.

    Only the conductance 2 pi f C tan_delta is fitted; the branches' capacitance then
    falls with frequency as a causal dielectric must.
    """
    f = F_DIELECTRIC_FIT
    conductance = 2 * np.pi * f * C_ODD * TAN_DELTA
    u = (f[:, None] / DIELECTRIC_CORNERS[None, :]) ** 2
    basis = 2 * np.pi * DIELECTRIC_CORNERS[None, :] * u / (1 + u)
    capacitances = np.linalg.lstsq(basis / conductance[:, None], np.ones_like(f), rcond=None)[0]
    if not np.all(capacitances > 0):
        raise ValueError(f"dielectric fit gave a branch of {capacitances.min():.3g} F")
    return capacitances


def skin_impedance(f, values):
    x = 1j * f[:, None] / SKIN_CORNERS[None, :]
    return values["r_dc"] + (values["r_skin_branch"][None, :] * x / (1 + x)).sum(1)


def dielectric_admittance(f, values):
    s = 2j * np.pi * f[:, None]
    c = values["c_dielectric"][None, :]
    return (s * c / (1 + s * values["r_dielectric"][None, :] * c)).sum(1)


def element_values(r_skin):
    """Element values of one ladder section and one dielectric node, and the mean T line delay."""
    sections = SEGMENTS * SECTIONS
    nodes = SEGMENTS * len(DIELECTRIC_NODES)
    ladder_delay = LADDER_SHARE * DELAY
    values = {"r_skin": r_skin, "ladder_delay": ladder_delay}

    # Split the whole line's skin network over the series arms
    values["r_dc"] = R_DC * LENGTH / sections
    values["r_skin_branch"] = skin_fit(r_skin) / sections
    values["l_skin_branch"] = values["r_skin_branch"] / (2 * np.pi * SKIN_CORNERS)

    # Split the odd mode's dielectric branches over the dielectric nodes
    c_branch = dielectric_fit()
    values["c_dielectric"] = c_branch / nodes
    values["r_dielectric"] = nodes / (2 * np.pi * DIELECTRIC_CORNERS * c_branch)

    # Take the conductor's internal inductance at F_LOSS out of the loop inductance, because
    # the ladders hold the whole line's skin network in a quarter of its delay and would
    # otherwise read about 59 ohm there
    w = 2 * np.pi * F_LOSS
    one = np.array([F_LOSS])
    l_internal = skin_impedance(one, values)[0].imag / w
    l_odd = Z_ODD * ladder_delay / sections - l_internal
    l_even = Z_EVEN * ladder_delay / sections - l_internal
    values["l_self"] = (l_odd + l_even) / 2
    values["coupling"] = (l_even - l_odd) / (l_odd + l_even)

    # Set the capacitances so that each mode has its impedance at F_LOSS
    c_branches = dielectric_admittance(one, values)[0].imag / w * nodes / sections
    ground_share = C_EVEN / C_ODD
    values["ground_share"] = ground_share
    values["across_share"] = (1 - ground_share) / 2
    values["c_ground"] = ladder_delay / sections / Z_EVEN - ground_share * c_branches
    values["c_across"] = (ladder_delay / sections / Z_ODD - ladder_delay / sections / Z_EVEN) / 2 \
        - values["across_share"] * c_branches
    values["t_delay"] = (DELAY - ladder_delay) / SEGMENTS
    return values


def ladder_abcd(f, values, mode="odd"):
    """ABCD of one segment's coupled ladder in one mode, with half shunts at its ends."""
    w = 2 * np.pi * f
    l_self, coupling = values["l_self"], values["coupling"]
    if mode == "odd":
        inductance = l_self * (1 - coupling)
        capacitance = values["c_ground"] + 2 * values["c_across"]
        dielectric = dielectric_admittance(f, values)
    else:
        inductance = l_self * (1 + coupling)
        capacitance = values["c_ground"]
        dielectric = values["ground_share"] * dielectric_admittance(f, values)
    series = 1j * w * inductance + skin_impedance(f, values)
    one, zero = np.ones_like(f, dtype=complex), np.zeros_like(f, dtype=complex)
    result = (one, zero, zero, one)
    for k in range(SECTIONS + 1):
        share = 0.5 if k in (0, SECTIONS) else 1.0
        shunt = 1j * w * share * capacitance + (dielectric if k in DIELECTRIC_NODES else 0)
        result = cascade(result, (one, zero, shunt, one))
        if k < SECTIONS:
            result = cascade(result, (one, series, zero, one))
    return result


def tline_abcd(f, delay, impedance):
    theta = 2 * np.pi * f * delay
    return np.cos(theta), 1j * impedance * np.sin(theta), 1j * np.sin(theta) / impedance, np.cos(theta)


def line_abcd(f, values, mode="odd"):
    """The segments in one mode, as channel_line holds them."""
    ladder = ladder_abcd(f, values, mode)
    result = None
    for weight in T_WEIGHTS:
        segment = cascade(ladder, tline_abcd(f, weight * values["t_delay"], MODES[mode]))
        result = segment if result is None else cascade(result, segment)
    return result


def fit():
    """Skin coefficient for LOSS_DB at F_LOSS, then the T line's delay against the target's phase."""
    one = np.array([F_LOSS])
    low, high = 0.0, 0.1
    for _ in range(60):
        middle = (low + high) / 2
        if loss_db(line_abcd(one, element_values(middle))) < LOSS_DB:
            low = middle
        else:
            high = middle
    r_skin = (low + high) / 2
    values = element_values(r_skin)

    # Move the ladders' delay error into the T lines
    f = F_DELAY_FIT
    phase = np.unwrap(np.angle(s21(line_abcd(f, values)) / s21(target_abcd(f, r_skin))))
    values["t_delay"] += np.polyfit(2 * np.pi * f, phase, 1)[0] / SEGMENTS

    # Compare the loss with the distributed line's
    error = loss_db(line_abcd(F_CHECK, values)) - loss_db(target_abcd(F_CHECK, r_skin))
    values["fit_error_db"] = float(abs(error[F_CHECK <= 3e9]).max())
    values["fit_error_5g_db"] = float(error[-1])
    return values


def format_value(x):
    return f"{x:.6g}"


def netlist_lines(values):
    v = format_value
    lines = [
        "* Channel model, generated by benches/channel.py (edit the generator, not this file)",
        f"* Coupled stripline of {v(LENGTH * 100)} cm, odd mode {v(Z_ODD)} ohm, even mode {v(Z_EVEN)} ohm,"
        f" {v(DELAY_PER_M * 1e9)} ps/mm, R = {v(R_DC)} + {v(values['r_skin'])}*sqrt(f) ohm/m,"
        f" tan delta {v(TAN_DELTA)}",
        f"* {SEGMENTS} segments, each an RLGC ladder of {SECTIONS} sections holding"
        f" {v(values['ladder_delay'] / SEGMENTS * 1e12)} ps, then a lossless T line of"
        f" {', '.join(v(weight * values['t_delay'] * 1e12) for weight in T_WEIGHTS)} ps",
        f"* Loss {v(LOSS_DB)} dB differential at {v(F_LOSS / 1e9)} GHz, within"
        f" {values['fit_error_db']:.2f} dB of the distributed line up to 3 GHz",
    ]
    for name, delayed in (("channel", True), ("channel_static", False)):
        lines.append("")
        if delayed:
            lines.append("* bare line between 50 ohm legs")
        else:
            # ngspice's T lines and coupled inductors keep their state from one analysis to the
            # next, so a bench that runs many analyses in one session and reads only settled
            # levels takes this copy, which equals the line at DC
            lines.append("* the same line with its lossless delays shorted and its legs uncoupled, for benches of settled levels")
        lines.append(f".subckt {name}_line near_p near_n far_p far_n")
        for segment in range(SEGMENTS):
            lines += segment_lines(segment, values, delayed)
        lines += [
            f".ends {name}_line",
            "",
            "* package, line and receiver",
            f".subckt {name} pad_p pad_n rx_p rx_n",
            f"lpackage_p pad_p ball_p {v(L_PACKAGE)}",
            f"lpackage_n pad_n ball_n {v(L_PACKAGE)}",
            f"cball_p ball_p 0 {v(C_BALL)}",
            f"cball_n ball_n 0 {v(C_BALL)}",
            f"xline ball_p ball_n rx_p rx_n {name}_line",
            f"rreceiver rx_p rx_n {v(R_RECEIVER)}",
            f"creceiver_p rx_p 0 {v(C_RECEIVER)}",
            f"creceiver_n rx_n 0 {v(C_RECEIVER)}",
            f".ends {name}",
        ]
    lines.append("")
    return lines


def segment_lines(segment, values, delayed=True):
    v = format_value
    s = segment
    n = SECTIONS

    def node(k, leg):
        if k == 0:
            return f"near_{leg}" if s == 0 else f"segment{s}_{leg}"
        if k == n:
            return f"ladder{s}_{leg}"
        return f"node{s}_{k}_{leg}"

    lines = []
    for k in range(n + 1):
        share = 0.5 if k in (0, n) else 1.0
        lines += ["", f"* segment {s}, shunt {k}"]
        for leg in ("p", "n"):
            lines.append(f"cground{s}_{k}_{leg} {node(k, leg)} 0 {v(share * values['c_ground'])}")
        lines.append(f"cacross{s}_{k} {node(k, 'p')} {node(k, 'n')} {v(share * values['c_across'])}")
        if k in DIELECTRIC_NODES:
            for j, (c, r) in enumerate(zip(values["c_dielectric"], values["r_dielectric"])):
                for leg in ("p", "n"):
                    share = values["ground_share"]
                    lines += [
                        f"rdiel{s}_{k}_{j}_{leg} {node(k, leg)} diel{s}_{k}_{j}_{leg} {v(r / share)}",
                        f"cdiel{s}_{k}_{j}_{leg} diel{s}_{k}_{j}_{leg} 0 {v(c * share)}",
                    ]
                share = values["across_share"]
                lines += [
                    f"rdiel{s}_{k}_{j}_x {node(k, 'p')} diel{s}_{k}_{j}_x {v(r / share)}",
                    f"cdiel{s}_{k}_{j}_x diel{s}_{k}_{j}_x {node(k, 'n')} {v(c * share)}",
                ]
        if k == n:
            break

        lines += ["", f"* segment {s}, series arm {k}"]
        for leg in ("p", "n"):
            chain = [node(k, leg)] + [f"arm{s}_{k}_{j}_{leg}" for j in range(len(SKIN_CORNERS) + 1)] \
                + [node(k + 1, leg)]
            lines += [
                f"lline{s}_{k}_{leg} {chain[0]} {chain[1]} {v(values['l_self'])}",
                f"rdc{s}_{k}_{leg} {chain[1]} {chain[2]} {v(values['r_dc'])}",
            ]
            for j, (r, inductance) in enumerate(zip(values["r_skin_branch"], values["l_skin_branch"])):
                lines += [
                    f"rskin{s}_{k}_{j}_{leg} {chain[j + 2]} {chain[j + 3]} {v(r)}",
                    f"lskin{s}_{k}_{j}_{leg} {chain[j + 2]} {chain[j + 3]} {v(inductance)}",
                ]
        if delayed:
            lines.append(f"kline{s}_{k} lline{s}_{k}_p lline{s}_{k}_n {v(values['coupling'])}")

    far = "far" if s == SEGMENTS - 1 else f"segment{s + 1}"
    if not delayed:
        return lines + ["", f"* segment {s}, lossless line shorted",
                        f"rshort{s}_p ladder{s}_p {far}_p 1m", f"rshort{s}_n ladder{s}_n {far}_n 1m"]
    t_delay = v(T_WEIGHTS[s] * values["t_delay"])
    z_return = v((Z_EVEN - Z_ODD) / 2)
    lines += [
        "",
        f"* segment {s}, lossless coupled line, the return line sets the even mode",
        f"tleg{s}_p ladder{s}_p return{s}_near {far}_p return{s}_far z0={v(Z_ODD)} td={t_delay} rel=10",
        f"tleg{s}_n ladder{s}_n return{s}_near {far}_n return{s}_far z0={v(Z_ODD)} td={t_delay} rel=10",
        f"treturn{s} return{s}_near 0 return{s}_far 0 z0={z_return} td={t_delay} rel=10",
        "* The return line floats at DC, so it is pinned to avoid a singular operating point.",
        f"rpin{s} return{s}_near 0 1meg",
    ]
    return lines


def count_elements(lines):
    return sum(1 for line in lines if line and line[0] not in "*.+")


def write_netlist(path=NETLIST):
    values = fit()
    lines = netlist_lines(values)
    Path(path).write_text("\n".join(lines))
    print(f"wrote {path}: {count_elements(lines)} elements, skin {values['r_skin']:.5g} ohm/m/sqrt(Hz),"
          f" T lines {values['t_delay'] * 1e12:.2f} ps on average, loss within {values['fit_error_db']:.2f} dB"
          f" of the distributed line up to 3 GHz, {values['fit_error_5g_db']:+.2f} dB at 5 GHz")
    return values


def ac_loss(folder, netlist=NETLIST):
    """ngspice .ac of the bare line between 50 ohm legs: frequency and differential loss in dB."""
    folder = Path(folder)
    deck = folder / "channel_ac.sp"
    data = folder / "channel_ac.txt"
    data.unlink(missing_ok=True)
    deck.write_text(f"""channel line insertion loss
.include {netlist}
vsource in_p in_n dc 0 ac 1
rsource_p in_p near_p {Z_ODD}
rsource_n in_n near_n {Z_ODD}
rcommon in_n 0 1e6
xline near_p near_n far_p far_n channel_line
rload far_p far_n {2 * Z_ODD}
.ac dec 50 1meg 5g
.control
set num_threads=1
run
let gain = 2*(v(far_p)-v(far_n))
wrdata {data} db(gain)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if not data.exists():
        raise RuntimeError("ngspice wrote no .ac result")
    table = np.loadtxt(data)
    return table[:, 0], -table[:, 1]


def plot(values, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        f_ladder, loss_ladder = ac_loss(folder)
    keep = f_ladder >= 1e7
    f = np.logspace(7, np.log10(5e9), 300)
    loss_target = loss_db(target_abcd(f, values["r_skin"]))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(f / 1e9, loss_target, label="distributed RLGC line")
    axes.semilogx(f_ladder[keep] / 1e9, loss_ladder[keep], "--", label="ladder segments and T lines (ngspice .ac)")
    axes.plot([F_LOSS / 1e9], [LOSS_DB], "o", color="black")
    axes.annotate(f"{LOSS_DB:g} dB at {F_LOSS / 1e9:g} GHz", (F_LOSS / 1e9, LOSS_DB),
                  xytext=(10, -15), textcoords="offset points")
    axes.set_xlim(0.01, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("20 cm coupled stripline, 100 ohm differential"
                   " (python3 benches/channel.py --plot)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help="also plot the insertion loss")
    args = parser.parse_args()
    values = write_netlist()
    if args.plot:
        plot(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
