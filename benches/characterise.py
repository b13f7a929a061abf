#!/usr/bin/env python3
"""Block runs for the model"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tap_write  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = "benches/blocks"
CODES = range(32)
TRIMS = range(4)
WEIGHTS = range(4)
WORKERS = 4

# output offset of the Gm2 slope in model_driver.sp, each way, and the termination
SPREAD_V = 0.01
TERMINATION_OHM = 100.0

# No run gives the comparator's noise yet; the model reads this value.
CMP_NOISE_MV = 0.5

# Block decks and the figures each must print. The decks of the output stage,
# pre-driver, comparator and CMFB come from their designers, and only the figures
# that the parameters use are required of them.
DECKS = {
    "model_tail_dac": [f"margin_mv_c{code}" for code in CODES] + ["rep_settle_ns", "bias_ok_ns"],
    "model_driver": ["vdd_v", "dc_code", "i_sum_ua", "i_gm1_ua", "i_spread_up_ua", "i_spread_down_ua",
                     "i_aligned_ua", "i_opposed_ua", "near_common_mv", "pctrl_v",
                     "i_stage_ma", "i_predriver_ma", "i_dac_ma",
                     "headroom_tp1_mv", "headroom_tn1_mv", "headroom_tp2_mv", "headroom_tn2_mv"]
                    + [f"diff_{data}_mv_c{code}" for data in ("one", "zero") for code in CODES]
                    + [f"common_{data}_mv_c{code}" for data in ("one", "zero") for code in CODES],
    "model_stage": ["dc_code", "edge_rise_ps", "edge_fall_ps", "c_out_ff"] + [f"tau_d_ps_t{trim}" for trim in TRIMS],
    "model_gm2_lag": ["dc_code"] + [f"gm2_lag_ps_t{trim}" for trim in TRIMS],
    "model_tap": ["dc_code"] + [f"i_{part}_ua_w{weight}" for part in ("gm1", "main", "tap") for weight in WEIGHTS]
                 + [f"tap_{name}_ps_w{weight}" for name in ("edge", "delay") for weight in WEIGHTS[1:]],
    "output_stage": ["gm1_share_pct", "i_gm1_ua", "i_gm2_ua", "i_gm2_p_off_ua", "gm2_rt", "gm1_peak_ratio",
                     "tp1_excursion_mv", "tn1_excursion_mv", "headroom_tp1_mv", "headroom_tn1_mv",
                     "headroom_tp2_mv", "headroom_tn2_mv", "pad_overshoot_pct", "vod_mv", "vod_other_mv"],
    "predriver": ["swing_n_v", "swing_p_v", "edge_rise_ps", "edge_fall_ps"],
    "tap_retimer": ["main_wrong_bits", "tap_wrong_bits", "skew_even_ps", "skew_odd_ps", "skew_worst_ps",
                    "tap_swing_mv", "mux_swing_mv", "setup_margin_ps", "hold_margin_ps", "i_retimer_ma",
                    "ten_wrong", "i_retimer_off_ua"],
    "tap_predriver": ["main_swing_n_v", "main_swing_p_v", "tap_swing_n_v", "tap_swing_p_v",
                      "main_edge_rise_ps", "main_edge_fall_ps", "tap_edge_rise_ps", "tap_edge_fall_ps",
                      "skew_late_ps", "skew_early_ps", "i_tap_predriver_ma", "i_tap_off_ua"],
    "comparator": ["offset_mv", "decision_ns"],
    "cmfb_window": ["window_low_mv", "window_high_mv"],
    "cmfb_loop": ["phase_margin_deg", "crossover_mhz", "cm_settle_ns"],
}

# Decks that the lane bench's training and model eye read; the lane runs these alone, because
# the others serve the design review and the model bench's own rows. The output stage deck
# gives only gm1_share_pct, which the model reads but no waveform of it uses, so the lane
# leaves the deck out and takes the share of the steered currents in its place.
PARAMETER_DECKS = ["model_tail_dac", "model_driver", "model_stage", "model_gm2_lag", "model_tap",
                   "comparator", "cmfb_window", "cmfb_loop"]

# Own decks that stand in for the comparator and CMFB decks. They are not in the
# sign-off run, and a designer can name them in --decks in place of those.
STAND_INS = {
    "model_comparator": ["offset_mv", "hysteresis_mv"],
    "model_cmfb": ["window_low_mv", "window_high_mv", "cm_settle_ns", "cm_band_ns"],
}
EXPECTED = {**DECKS, **STAND_INS}

# Block decks that the model does not read, with the figures that make blocks and
# the crossed corners need of them. The model bench never runs these.
OTHER_DECKS = {
    "clock_buffer": ["ck_duty_ps", "ckb_duty_ps", "skew_ps", "delay_ps", "rise_ps", "fall_ps", "idd_ma"],
    "serialiser": ["wrong_words", "setup_ps", "setup_margin_ps", "tcq_ps", "load_delay_ps", "idd_ma",
                   "settle_cycles_111", "settle_cycles_101", "settle_cycles_010"],
    "mux_2to1": ["bits_ok", "swing_mv", "ui_mismatch_ps", "ck_duty_ps", "idd_ma", "idd_off_ua"],
    "tap_write": ["dc_code", "cm_low_mv", "cm_high_mv", "cm_excursion_mv", "cm_out_ns", "bit_errors", "bits_checked", "cm_ok_low",
                  "cm_flag_ns", "pbias_excursion_mv", "vbn_excursion_mv"]
                 + [f"{name}_w{write}" for name in ("cm_excursion_mv", "bit_errors", "cm_ok_low", "cm_flag_ns",
                                                   "pbias_excursion_mv", "vbn_excursion_mv")
                    for write in range(1, len(tap_write.WEIGHTS))],
}

# Figures that the design review asks the model bench to print at every corner
REVIEW = ["output_stage.i_gm1_ua", "output_stage.i_gm2_ua", "output_stage.i_gm2_p_off_ua", "output_stage.gm2_rt",
          "output_stage.gm1_peak_ratio", "output_stage.tp1_excursion_mv", "output_stage.tn1_excursion_mv",
          "output_stage.headroom_tp1_mv", "output_stage.headroom_tn1_mv",
          "output_stage.headroom_tp2_mv", "output_stage.headroom_tn2_mv",
          "output_stage.pad_overshoot_pct", "output_stage.vod_mv", "output_stage.vod_other_mv",
          "model_driver.gm1_share_pct", "model_driver.i_stage_ma", "model_driver.i_predriver_ma", "model_driver.i_dac_ma",
          "predriver.swing_n_v", "predriver.swing_p_v", "predriver.edge_rise_ps", "predriver.edge_fall_ps",
          "comparator.offset_mv", "comparator.decision_ns",
          "cmfb_window.window_low_mv", "cmfb_window.window_high_mv",
          "cmfb_loop.phase_margin_deg", "cmfb_loop.crossover_mhz", "cmfb_loop.cm_settle_ns"]

# Gm2 lag: each edge's span starts this long before Gm1 crosses zero, and each level
# before and after an edge is the mean over this long
LAG_LEAD = 150e-12
LAG_HOLD = 150e-12
LAG_GRID = 1e-12

# The model takes the tap as off at weight 0, so the model bench fails when the tap
# delivers more than this share of the main current there.
TAP_OFF_SHARE = 0.02

# where the sign-off weight is set
TAP_DECK = "benches/tap.sp"

# ngspice's ways of saying that a run went wrong
ERRORS = re.compile(r"^\s*(error|fatal)\b|\berror:|no such vector|not available|timestep too small|"
                    r"singular matrix|aborted|unable to find definition|unknown subckt|could not find|"
                    r"failed!|iteration limit", re.I)

FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TEMPLATE_START = [".include {HEADER}", ".include {NETLIST}"]


class CharacteriseError(Exception):
    pass


def say(text):
    print(f"characterise: {text}", flush=True)


def parse_figures(text, deck):
    """Figures a deck printed, checked for ngspice errors and failed or garbled values."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERRORS.search(line):
            raise CharacteriseError(f"{deck}: ngspice error at log line {number}: {line.strip()}")
        found = FIGURE.match(line.rstrip())
        if not found:
            continue
        name, value = found.groups()
        if value == "failed":
            raise CharacteriseError(f"{deck}: {name} failed")
        if not NUMBER.match(value):
            raise CharacteriseError(f"{deck}: unparsed figure line {number}: {line.strip()}")
        if name in figures:
            raise CharacteriseError(f"{deck}: {name} printed twice")
        figures[name] = float(value)
    return figures


def check_expected(figures, deck, expected):
    missing = [name for name in expected if name not in figures]
    if missing:
        raise CharacteriseError(f"{deck}: no figure {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))


def render(template, deck, header, netlist, root):
    lines = template.splitlines()
    if [line.strip() for line in lines[1:3]] != TEMPLATE_START:
        raise CharacteriseError(f"{deck}: not a block deck template; its lines after the title must be "
                                f"'{TEMPLATE_START[0]}' and '{TEMPLATE_START[1]}'")
    text = template.replace("{HEADER}", str(header)).replace("{NETLIST}", str(netlist)).replace("{ROOT}", str(root))
    if "{PDK_ROOT}" in text:
        if not os.environ.get("PDK_ROOT"):
            raise CharacteriseError(f"{deck}: the deck takes the kit's cells from $PDK_ROOT, which is not set")
        text = text.replace("{PDK_ROOT}", os.environ["PDK_ROOT"])
    if PROBE.search(text):
        text = expand_probes(text, read_transistors(netlist), deck)
    return text


# Transistor probes by connection
# An extracted block renumbers its devices, so a deck names a transistor by its
# drain, gate and source nets, as {id:INSTANCE:DRAIN:GATE:SOURCE}, and the runner
# writes the ngspice vectors of every device so connected in the netlist that is
# simulated: the sum of their drain currents (id), the saturation voltage of one
# of them (vdsat) or the list to save before a transient (save). A gate of *
# matches any gate.
PROBE = re.compile(r"\{(id|vdsat|save):(\w+):(\w+):(\w+|\*):(\w+)\}")
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8")


def read_transistors(netlist):
    """Every MOS device of each subcircuit: name, drain, gate, source and model."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"no netlist {path}")
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        line = re.split(r"\s[$;]", line)[0]
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subckts, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subckts.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and MOS.fullmatch(nodes[4]):
                current.append((keyword, nodes[0], nodes[1], nodes[2], nodes[4]))
    return subckts


def instance_subckt(text, instance, deck):
    """The subcircuit that a deck's instance line names."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            names = [word for word in words[1:] if "=" not in word]
            if names:
                return names[-1].lower()
    raise CharacteriseError(f"{deck}: no instance {instance} for a probe")


def expand_probes(text, subckts, deck):
    """Replace each transistor probe with the vectors of the devices that it names."""
    def vectors(found):
        kind, instance, drain, gate, source = (word.lower() for word in found.groups())
        subckt = instance_subckt(text, instance, deck)
        if subckt not in subckts:
            raise CharacteriseError(f"{deck}: the netlist has no subcircuit {subckt}")
        terms = []
        for name, d, g, s, model in subckts[subckt]:
            if gate != "*" and g != gate:
                continue
            # BSIM4's id and vdsat follow the operating mode, so they read alike whichever
            # diffusion the extraction calls the drain.
            if {d, s} == {drain, source}:
                terms.append(f"@m.{instance}.{name}.m{model}")
        if not terms:
            raise CharacteriseError(f"{deck}: no transistor in {subckt} from {drain} to {source} under gate {gate}")
        if kind == "vdsat":
            return f"abs({terms[0]}[vdsat])"
        if kind == "save":
            return " ".join(f"{vector}[id]" for vector in terms)
        return "(" + " + ".join(f"{vector}[id]" for vector in terms) + ")"
    return PROBE.sub(vectors, text)


def run_deck(deck, folder, header, netlist, root):
    """Run one template in its own folder and return its figures and CPU seconds."""
    path = Path(root) / BLOCKS / f"{deck}.sp"
    if not path.exists():
        raise CharacteriseError(f"{deck}: no block deck {path}")
    work = Path(folder) / deck
    figures, cpu = run_deck_text(render(path.read_text(), deck, header, netlist, root), deck, work)
    if deck in WAVEFORMS:
        for name, value in WAVEFORMS[deck](work).items():
            if name in figures:
                raise CharacteriseError(f"{deck}: {name} printed twice")
            figures[name] = value
    # decks on neither list are judged by their own failed lines
    check_expected(figures, deck, EXPECTED.get(deck, OTHER_DECKS.get(deck, [])))
    return figures, cpu


def run_deck_text(text, deck, work):
    """Run a rendered deck in the folder work and return its figures and CPU seconds."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{deck}.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # Keep ngspice's notes apart from the figures, because stderr lines can land inside a stdout line.
    try:
        with open(work / "run.log", "w") as log, open(work / "run.err", "w") as notes:
            process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=work, stdout=log,
                                       stderr=notes, env=environment)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the path") from None

    # Reap the run with wait4 for its own CPU time. Every deck bounds its own
    # searches by count, and the bench's sign-off limit stops a hung run.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    figures = parse_figures((work / "run.log").read_text(errors="replace"), deck)
    parse_figures((work / "run.err").read_text(errors="replace"), deck)
    if process.returncode != 0:
        raise CharacteriseError(f"{deck}: ngspice exited with {process.returncode}; see {work / 'run.log'}")
    return figures, usage.ru_utime + usage.ru_stime


def run_decks(decks, folder, header, netlist, root, workers=WORKERS):
    """Run the decks a few at a time and return every figure as DECK.name."""
    missing = [deck for deck in decks if not (Path(root) / BLOCKS / f"{deck}.sp").exists()]
    if missing:
        raise CharacteriseError(f"no block deck {', '.join(missing)} in {Path(root) / BLOCKS}")

    # check every template before any run starts
    for deck in decks:
        render((Path(root) / BLOCKS / f"{deck}.sp").read_text(), deck, header, netlist, root)

    figures = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {deck: pool.submit(run_deck, deck, folder, header, netlist, root) for deck in decks}
        try:
            for deck, job in jobs.items():
                result, cpu = job.result()
                say(f"{deck}: {len(result)} figures, CPU {cpu:.1f} s")
                figures.update({f"{deck}.{name}": value for name, value in result.items()})
        except CharacteriseError:
            pool.shutdown(cancel_futures=True)
            raise
    return figures


# figures from waveform files

def read_currents(path):
    """Time and the Gm1 and Gm2 delivered currents from an ngspice wrdata file of two vectors."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no currents file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path.name} is garbled: {error}") from None
    if table.shape[0] < 100 or table.shape[1] != 4:
        raise CharacteriseError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} columns, "
                                "not time and two currents")
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], table[:, 2]):
        raise CharacteriseError(f"{path.name} holds non-finite values or two time columns that differ")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise CharacteriseError(f"{path.name} has a time column that does not rise")
    return table[:, 0], table[:, 1], table[:, 3]


def normalised_edges(time, gm1, other, name, lead=LAG_LEAD, hold=LAG_HOLD):
    """Every edge of a record: the grid over its span and both currents normalised to their own swing.

    An edge is where Gm1's current crosses zero. Over each edge, each current is normalised
    from its mean over the hold before the span to its mean over the hold at the span's end.
    """
    grid = np.arange(time[0], time[-1], LAG_GRID)
    first = np.interp(grid, time, gm1)
    second = np.interp(grid, time, other)
    crossings = grid[1:][np.sign(first[1:]) * np.sign(first[:-1]) < 0]
    if len(crossings) == 0:
        raise CharacteriseError("Gm1's current never changes sign, so the record holds no edge")
    starts = crossings - lead
    ends = np.append(starts[1:], grid[-1])
    edges = []
    for start, end in zip(starts, ends):
        if start - hold < grid[0] or end - start < 3 * hold:
            raise CharacteriseError(f"the edge at {start + lead:.4g} s leaves too little record around it")
        span = (grid >= start) & (grid < end)
        levels = []
        for current in (first, second):
            before = current[(grid >= start - hold) & (grid < start)].mean()
            after = current[(grid >= end - hold) & (grid < end)].mean()
            levels.append((before, after))
        (before1, after1), (before2, after2) = levels
        if (after2 - before2) * (after1 - before1) <= 0:
            raise CharacteriseError(f"{name} does not follow Gm1 over the edge at {start + lead:.4g} s")
        edges.append((grid[span], (first[span] - before1) / (after1 - before1),
                       (second[span] - before2) / (after2 - before2)))
    return edges


def delay_ps(edges):
    """Mean delay (ps) of the second current behind Gm1, the area between the two over each edge."""
    return float(np.mean([np.sum(first - second) * LAG_GRID for _, first, second in edges])) * 1e12


def gm2_lag_ps(time, gm1, gm2, lead=LAG_LEAD, hold=LAG_HOLD):
    """Mean lag (ps) of Gm2's delivered current behind Gm1's over every edge of a record."""
    lag = delay_ps(normalised_edges(time, gm1, gm2, "Gm2", lead, hold))
    if lag <= 0:
        raise CharacteriseError(f"Gm2 leads Gm1 by {-lag:.3g} ps")
    return lag


def crossing_time(grid, normal, level):
    """First time a normalised current reaches level, interpolated on the grid."""
    index = int(np.argmax(normal >= level))
    if normal[index] < level or index == 0:
        raise CharacteriseError(f"the current does not cross {level:g} of its swing inside the edge")
    share = (level - normal[index - 1]) / (normal[index] - normal[index - 1])
    return grid[index - 1] + share * (grid[index] - grid[index - 1])


def tap_edge_figures(time, gm1, tap):
    """The tap's 10 to 90 % current edge and its delay behind Gm1 (both ps), means over every edge.

    The delay is the area between the two normalised currents, so it is the distance between
    the middles of two ramps whatever their lengths.
    """
    edges = normalised_edges(time, gm1, tap, "the tap")
    rises = [crossing_time(grid, second, 0.9) - crossing_time(grid, second, 0.1) for grid, _, second in edges]
    return float(np.mean(rises)) * 1e12, delay_ps(edges)


def gm2_lag_figures(work):
    """gm2_lag_ps_tN from the currents file of each trim that model_gm2_lag.sp writes."""
    figures = {}
    for trim in TRIMS:
        path = Path(work) / f"gm2_lag_t{trim}.txt"
        try:
            figures[f"gm2_lag_ps_t{trim}"] = gm2_lag_ps(*read_currents(path))
        except CharacteriseError as error:
            raise CharacteriseError(f"model_gm2_lag: trim {trim}: {error}") from None
    return figures


def tap_figures(work):
    """tap_edge_ps_wN and tap_delay_ps_wN from the currents file of each weight that model_tap.sp writes."""
    figures = {}
    for weight in WEIGHTS[1:]:
        path = Path(work) / f"tap_w{weight}.txt"
        try:
            edge, delay = tap_edge_figures(*read_currents(path))
        except CharacteriseError as error:
            raise CharacteriseError(f"model_tap: weight {weight}: {error}") from None
        figures[f"tap_edge_ps_w{weight}"] = edge
        figures[f"tap_delay_ps_w{weight}"] = delay
    return figures


def tap_write_figures(work):
    """Far-end common mode, bit errors, comparator samples and bias excursions through each TAP write."""
    try:
        return tap_write.figures(work)
    except measure.MeasureError as error:
        raise CharacteriseError(f"tap_write: {error}") from None


# Decks that write waveforms, and what turns them into figures
WAVEFORMS = {"model_gm2_lag": gm2_lag_figures, "model_tap": tap_figures, "tap_write": tap_write_figures}


# figure computations

def vod_mv(diff_one, diff_zero):
    """Half the difference of the far-end differential voltages with data 1 and data 0."""
    vod = (diff_one - diff_zero) / 2
    if diff_one <= 0 or diff_zero >= 0:
        raise CharacteriseError(f"data polarity: differential {diff_one:g} mV with data 1 and {diff_zero:g} mV with data 0")
    return vod


def search_code(margins):
    """Lowest code whose margin is above zero."""
    for code, margin in enumerate(margins):
        if margin > 0:
            return code
    raise CharacteriseError("no DAC code has a positive margin")


def gm1_share_pct(aligned, opposed):
    """Gm1's part of the fully steered current, from data with and against the held outputs."""
    gm1 = (aligned - opposed) / 2
    gm2 = (aligned + opposed) / 2
    if gm1 <= 0 or gm2 < 0:
        raise CharacteriseError(f"steered currents {aligned:g} and {opposed:g} uA give Gm1 {gm1:g} and Gm2 {gm2:g} uA")
    return 100 * gm1 / (gm1 + gm2)


def gm2_rt(up, down, offset=SPREAD_V, termination=TERMINATION_OHM):
    """Slope of the delivered current (uA) across the differential output voltage, times the termination.

    The outputs are held at the common mode plus and minus offset, so the
    differential voltage steps by four offsets between the two points.
    """
    return termination * (up - down) * 1e-6 / (4 * offset)


def tap_terms(figures):
    """Held currents of the main pairs and the tap at each weight over the main current that sets the VOD table.

    model_driver.sp reads the VOD of every code and the main pairs' current at the search code
    without the tap stage, and the model scales that current. With data held the tap steers
    against the main pairs, so its delivered current must have the other sign, and the added
    units make both grow with the weight.
    """
    reference = figures["model_driver.i_sum_ua"]
    if reference <= 0:
        raise CharacteriseError(f"model_driver: the main current with data held at one is {reference:g} uA")
    terms = {}
    for weight in WEIGHTS[1:]:
        main = figures[f"model_tap.i_main_ua_w{weight}"]
        tap = figures[f"model_tap.i_tap_ua_w{weight}"]
        if tap >= 0:
            raise CharacteriseError(f"model_tap: at weight {weight} the held tap current {tap:g} uA "
                                    "does not oppose the main current")
        terms[f"tap_main_ratio_w{weight}"] = main / reference
        terms[f"tap_ratio_w{weight}"] = -tap / reference
    ratios = [terms[f"tap_ratio_w{weight}"] for weight in WEIGHTS[1:]]
    mains = [terms[f"tap_main_ratio_w{weight}"] for weight in WEIGHTS[1:]]
    if not (0 < ratios[0] < ratios[1] < ratios[2]) or not (1 < mains[0] < mains[1] < mains[2]):
        raise CharacteriseError("model_tap: the held tap and main currents do not grow with the weight "
                                f"(tap {', '.join(f'{ratio:.4f}' for ratio in ratios)}, "
                                f"main {', '.join(f'{ratio:.4f}' for ratio in mains)})")
    return terms


def tap_off_share(figures):
    """The tap's held current with its weight at 0, as a share of the main current without the tap stage."""
    reference = figures["model_driver.i_sum_ua"]
    if reference <= 0:
        raise CharacteriseError(f"model_driver: the main current with data held at one is {reference:g} uA")
    return abs(figures["model_tap.i_tap_ua_w0"]) / reference


def gm1_output_share_pct(figures, weight):
    """Gm1's part of all the current that the stage and the tap deliver with data held."""
    gm1 = figures[f"model_tap.i_gm1_ua_w{weight}"]
    main = figures[f"model_tap.i_main_ua_w{weight}"]
    tap = figures[f"model_tap.i_tap_ua_w{weight}"]
    if not 0 < gm1 < main:
        raise CharacteriseError(f"model_tap: Gm1 delivers {gm1:g} uA of the main pairs' {main:g} uA at weight {weight}")
    return 100 * gm1 / (main + abs(tap))


def signoff_weight(root=ROOT):
    """The TAP weight that the sign-off decks run at, from the tap1_bit and tap0_bit of benches/tap.sp."""
    path = Path(root) / TAP_DECK
    if not path.is_file():
        raise CharacteriseError(f"no {path} for the sign-off weight")
    bits = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"\b(tap[01]_bit)\s*=\s*(\S+)", line):
            if name in bits:
                raise CharacteriseError(f"{path} sets {name} twice")
            if value not in ("0", "1"):
                raise CharacteriseError(f"{path} sets {name} to {value}, not 0 or 1")
            bits[name] = int(value)
    if sorted(bits) != ["tap0_bit", "tap1_bit"]:
        raise CharacteriseError(f"{path} does not set both tap1_bit and tap0_bit")
    return 2 * bits["tap1_bit"] + bits["tap0_bit"]


def pick(figures, names, sources, key):
    """The first of several figures that a run printed, noting which one served."""
    for name in names:
        if name in figures:
            sources[key] = name
            return figures[name]
    raise CharacteriseError(f"no run gave {' or '.join(names)}")


def parameters(figures, sources=None):
    """Model parameters from the block figures, and in sources the figure behind each picked one."""
    sources = {} if sources is None else sources
    driver = {name.split(".", 1)[1]: value for name, value in figures.items() if name.startswith("model_driver.")}
    margins = [figures[f"model_tail_dac.margin_mv_c{code}"] for code in CODES]
    code = search_code(margins)
    for deck in ("model_driver", "model_stage", "model_gm2_lag", "model_tap"):
        if f"{deck}.dc_code" in figures and figures[f"{deck}.dc_code"] != code:
            raise CharacteriseError(f"{deck} found code {figures[f'{deck}.dc_code']:g} against {code} from model_tail_dac")

    params = {"vdd_v": driver["vdd_v"]}
    params.update({f"margin_mv_c{index}": margin for index, margin in enumerate(margins)})
    params["rep_settle_ns"] = figures["model_tail_dac.rep_settle_ns"]
    params["cmp_offset_mv"] = pick(figures, ["comparator.offset_mv", "model_comparator.offset_mv"], sources, "cmp_offset_mv")
    params["cmp_noise_mv"] = CMP_NOISE_MV
    params["bias_ok_ns"] = figures["model_tail_dac.bias_ok_ns"]
    for index in CODES:
        params[f"vod_mv_c{index}"] = vod_mv(driver[f"diff_one_mv_c{index}"], driver[f"diff_zero_mv_c{index}"])
    params["vcm_mv"] = (driver[f"common_one_mv_c{code}"] + driver[f"common_zero_mv_c{code}"]) / 2
    params["cm_settle_ns"] = pick(figures, ["cmfb_loop.cm_settle_ns", "model_cmfb.cm_settle_ns"], sources, "cm_settle_ns")
    params["cm_window_low_mv"] = pick(figures, ["cmfb_window.window_low_mv", "model_cmfb.window_low_mv"],
                                      sources, "cm_window_low_mv")
    params["cm_window_high_mv"] = pick(figures, ["cmfb_window.window_high_mv", "model_cmfb.window_high_mv"],
                                       sources, "cm_window_high_mv")
    params["i_gm1_ua"] = driver["i_gm1_ua"]
    params["i_gm2_ua"] = driver["i_sum_ua"] - driver["i_gm1_ua"]
    # The row holds the share of the tail current, which the output stage's deck reads from its
    # tails. The share of the fully steered currents at the ports (model_driver.gm1_share_pct)
    # is printed beside it, because it also counts a Gm2 pair that does not steer its whole tail,
    # and stands in where the output stage's deck did not run.
    params["gm1_share_pct"] = pick(figures, ["output_stage.gm1_share_pct", "model_driver.gm1_share_pct"], sources,
                                   "gm1_share_pct")
    for trim in TRIMS:
        params[f"gm2_lag_ps_t{trim}"] = figures[f"model_gm2_lag.gm2_lag_ps_t{trim}"]
    params["edge_ps"] = figures["model_stage.edge_rise_ps"]
    params["c_out_ff"] = figures["model_stage.c_out_ff"]
    terms = tap_terms(figures)
    for name in ("tap_main_ratio", "tap_ratio", "tap_edge_ps", "tap_delay_ps"):
        for weight in WEIGHTS[1:]:
            key = f"{name}_w{weight}"
            params[key] = terms[key] if key in terms else figures[f"model_tap.{key}"]
    params["dc_code"] = code

    if params["cm_window_low_mv"] >= 0 or params["cm_window_high_mv"] <= 0:
        raise CharacteriseError(f"cm_ok window {params['cm_window_low_mv']:g} to {params['cm_window_high_mv']:g} mV "
                                "does not contain vref_cm")
    for name in (["rep_settle_ns", "bias_ok_ns", "cm_settle_ns", "edge_ps", "c_out_ff"]
                 + [f"gm2_lag_ps_t{trim}" for trim in TRIMS] + [f"tap_edge_ps_w{weight}" for weight in WEIGHTS[1:]]):
        if params[name] <= 0:
            raise CharacteriseError(f"{name} is {params[name]:g}")
    for weight in WEIGHTS[1:]:
        if abs(params[f"tap_delay_ps_w{weight}"]) >= 400:
            raise CharacteriseError(f"tap_delay_ps_w{weight} is {params[f'tap_delay_ps_w{weight}']:g}, over a UI")
    return params


def write_params(path, params, sources=None):
    lines = ["# Model parameters from the block decks in benches/blocks",
             "# cmp_noise_mv is an assumption: no .noise run of the comparator gives it yet",
             "# the delivered currents are taken with data held at dc_code",
             "# gm2_lag_ps is the mean lag of Gm2's delivered current behind Gm1's, the stage driving the channel",
             "# tap ratios are the held main and tap currents at each weight over model_driver's i_sum_ua",
             "# tap_delay_ps is the delay of the middle of the tap's current edge behind the middle of Gm1's"]
    lines += [f"# {key} from {name}" for key, name in (sources or {}).items()]
    for name, value in params.items():
        lines.append(f"{name} {value:d}" if isinstance(value, int) else f"{name} {value + 0.0:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def review(figures):
    """Print the figures the design review asks for, each as DECK_name = value."""
    for name in REVIEW:
        print(f"{name.replace('.', '_')} = {figures[name]:.6g}", flush=True)


def characterise(folder, header, netlist, root=ROOT, decks=None, workers=WORKERS):
    """Run the block decks at one corner and write folder/params.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharacteriseError(f"no file {path}")
    decks = list(decks or DECKS)
    needed = [deck for deck in ("model_tail_dac", "model_driver", "model_stage", "model_gm2_lag", "model_tap")
              if deck not in decks]
    if needed:
        raise CharacteriseError(f"the parameters need {', '.join(needed)}")
    start = time.time()
    before = os.times()
    figures = run_decks(decks, folder, header, netlist, root, workers)
    after = os.times()

    # derived figures for the review print
    figures["model_driver.i_gm2_ua"] = figures["model_driver.i_sum_ua"] - figures["model_driver.i_gm1_ua"]
    figures["model_driver.gm2_rt"] = gm2_rt(figures["model_driver.i_spread_up_ua"], figures["model_driver.i_spread_down_ua"])
    figures["model_driver.gm1_share_pct"] = gm1_share_pct(figures["model_driver.i_aligned_ua"],
                                                          figures["model_driver.i_opposed_ua"])
    for weight in WEIGHTS:
        figures[f"model_tap.gm1_output_share_pct_w{weight}"] = gm1_output_share_pct(figures, weight)

    sources = {}
    params = parameters(figures, sources)
    write_params(folder / "params.txt", params, sources)
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    say(f"{len(figures)} figures, CPU {cpu:.0f} s, wall {time.time() - start:.0f} s, parameters in {folder / 'params.txt'}")
    if all(name.split(".", 1)[0] in decks for name in REVIEW):
        review(figures)
    return {"figures": figures, "params": params, "cpu_s": cpu}


def leaf_netlist(path, root=ROOT):
    """A netlist that includes every leaf cell of signoff/lane.toml from circuits/."""
    config = tomllib.loads((Path(root) / "signoff/lane.toml").read_text())
    cells = [cell["name"] for cell in config.get("cell", [])]
    if not cells:
        raise CharacteriseError("signoff/lane.toml lists no cells")
    lines = ["* leaf cells of the slice"]
    for cell in cells:
        source = Path(root) / "circuits" / f"{cell}.sp"
        if not source.is_file():
            raise CharacteriseError(f"no schematic {source}")
        lines.append(f".include {source}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def main():
    parser = argparse.ArgumentParser(
        description="Run the model's block decks at one corner and write params.txt.",
        epilog="Example: python3 benches/characterise.py --header /path/to/tt.spice --out build/characterise/tt. "
               "The header is a sign-off corner header that defines the models, temperature and .param vdd. "
               "The netlist is built in DIR from the leaf cells of circuits/ that signoff/lane.toml lists, "
               "and each deck runs in its own folder under DIR with its log. The command exits "
               "with 1 when any deck fails.")
    parser.add_argument("--header", required=True, metavar="FILE", help="corner header to include in every deck")
    parser.add_argument("--out", required=True, metavar="DIR", help="folder for the decks, their logs and params.txt")
    parser.add_argument("--decks", metavar="LIST", help="comma-separated decks to run in place of the sign-off list "
                        f"({', '.join(DECKS)}); the stand-ins {', '.join(STAND_INS)} can replace "
                        "the comparator and CMFB decks")
    parser.add_argument("--jobs", type=int, default=WORKERS, metavar="N", help=f"decks run at once (default: {WORKERS})")
    options = parser.parse_args()

    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    decks = options.decks.split(",") if options.decks else None
    try:
        unknown = [deck for deck in decks or [] if deck not in EXPECTED]
        if unknown:
            raise CharacteriseError(f"unknown deck {', '.join(unknown)}")
        netlist = leaf_netlist(out / "netlist.spice")
        characterise(out, Path(options.header).resolve(), netlist, ROOT, decks, options.jobs)
    except CharacteriseError as error:
        print(f"characterise: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
