# ---------------------------------------------------------------------------
# enfbench.py   Whole-circuit testbench decks for the command benches
# ---------------------------------------------------------------------------
"""Writes and runs the decks of the spurs, ripple, startup and stress benches.

Every deck includes the sign-off header ($SIGNOFF_HEADER: models, corner,
seed) and the netlist of the cells ($SIGNOFF_NETLIST), then the parent levels
from spice/. Each run is one ngspice process in $SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enfmeas import MeasurementError  # noqa: E402
from enfmeas.ratio import measurement_window, ratio_error_pct  # noqa: E402
from enfmeas.spectrum import dbc, power_dbm, spurs  # noqa: E402
from enfmeas.trim import choose, compose, cross_codes, iq_error, near_best, ratio_error  # noqa: E402
from enfmeas.waves import column, read_table  # noqa: E402

PARENTS = ["spice/enf_irm.spice", "spice/enf_div2.spice", "spice/enf_top.spice"]
TOP_PORTS = ["vcc", "0", "rfin", "rfout", "ibias", "range", "ratio", "ci0", "ci1", "ci2", "cq0", "cq1", "cq2"]

# Test points: input frequency (Hz) and range pin
POINTS = {
    "low4.5":  (4.5e9, 0),
    "low6.5":  (6.5e9, 0),
    "high6.5": (6.5e9, 1),
    "high9.2": (9.2e9, 1),
}
BANDS = {0: (4.5e9, 6.5e9), 1: (6.5e9, 9.2e9)}

RAMP_NS = 50
# Every step of a transient is its largest step (the error control never asks for
# less), so its cost follows it (doc/notes/solver-settings.md). Spectra take 3 ps;
# a power-up, which reads only the ratio, lock time and device voltages, takes
# 24 steps an input period (9.3 ps at 4.5 GHz, 4.5 ps at 9.2 GHz).
MAX_STEP_PS = 3
POWER_UP_STEPS_PER_PERIOD = 24
# A power-up's ratio window opens 18 ns after the 50 ns supply ramp ends: the
# delays still settle after lock, and an earlier window reads them as ratio error.
POWER_UP_WINDOW_NS = 68
# From the operating point the quads start with the LO static, and npn13G2 self-heating
# (about 5 ns) relaxes from there: three time constants before the window.
SETTLE_NS = 16
# Looser absolute tolerances in the transients: 0.1 uA is a thousandth of the least
# bias branch, and 100 uV under every tone read. On the spurs run at tt, 9.2 GHz,
# they took 17 % of the iterations away and moved no figure by 0.01 dB; 1 uA moved
# the image by 0.4 dB. The standby run, which reads microamperes, keeps the defaults.
TRANSIENT_TOLERANCES = ".options abstol=1e-7 vntol=1e-4"
# The direct Newton attempt at the whole circuit's operating point always fails and
# gmin stepping finds it: skipping the attempt saves a quarter of a trim search's
# iterations and gives the same AC results to the last digit.
NO_OP_ITERATION = ".options noopiter"
# Each code pair's sweep costs one operating point, so the search sweeps the cross of
# the code plane and composes the rest (enfmeas.trim.compose); pairs within this
# margin of the least composed error are swept as well before the choice. Over 25
# full 64-pair searches composition stayed within 2.8e-5 of the swept errors
# (doc/notes/trim-cross.md).
TRIM_MARGIN = 1e-3
SOURCE_EMF_V = 0.4      # -4 dBm available from 50 ohm: 0.2 V peak at a matched pin
SOURCE_OHMS = 50
# A "singular matrix" warning that gmin stepping then resolves is not among these:
# ngspice goes on from a converged operating point.
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|could not find|operating point could not")


CPU_LINE = "ngspice process CPU time (seconds)"


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        raise BenchError(f"SIGNOFF_{name.upper()} is not set: run this bench through signoff")
    return value


def folder():
    return Path(setting("dir"))


def point(name):
    if name not in POINTS:
        raise BenchError(f"unknown point {name!r}; known: {', '.join(POINTS)}")
    return POINTS[name]


def source_emf(pin_dbm):
    """Peak EMF (V) of the 50 ohm source whose available power is pin_dbm (dBm)."""
    try:
        level = float(pin_dbm)
    except (TypeError, ValueError):
        raise BenchError(f"input level {pin_dbm!r} cannot be applied: it is not a number of dBm") from None
    if not math.isfinite(level):
        raise BenchError(f"input level {pin_dbm!r} dBm cannot be applied: it is not finite")
    try:
        emf = 2 * math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (level / 10))
    except OverflowError:
        raise BenchError(f"input level {pin_dbm!r} dBm cannot be applied: its EMF overflows") from None
    if not math.isfinite(emf) or emf < 0:
        raise BenchError(f"input level {pin_dbm!r} dBm cannot be applied: EMF {emf!r} V")
    return emf


def input_level():
    """(dBm, peak EMF in V) of the row's pin_dbm; where it is unset, the operating level of every
    other bench, SOURCE_EMF_V (-3.98 dBm)."""
    text = os.environ.get("SIGNOFF_PIN_DBM", "").strip()
    if text == "":
        emf = SOURCE_EMF_V
        level = 10 * math.log10((emf / 2) ** 2 / (2 * SOURCE_OHMS) / 1e-3)
    else:
        emf = source_emf(text)
        level = float(text)
    print(f"input level {float(level):g} dBm available from {SOURCE_OHMS} ohm, EMF {emf:.4g} V peak")
    return float(level), emf


def ratio_pin():
    """The row's RATIO level (at key ratio, 0 or 1), 0 where it is unset."""
    text = os.environ.get("SIGNOFF_RATIO", "").strip()
    if text == "":
        return 0
    try:
        level = float(text)
    except ValueError:
        raise BenchError(f"RATIO level {text!r} is not a number") from None
    if level not in (0, 1):
        raise BenchError(f"RATIO level {text!r} is neither 0 nor 1")
    return int(level)


def parse_setting(text):
    """(fin, range pin, code I, code Q) of a setting such as high9.2_i0q7."""
    match = re.fullmatch(r"(\w+\d\.\d)_i([0-7])q([0-7])", text)
    if not match:
        raise BenchError(f"setting {text!r} is not POINT_iNqN")
    fin, range_pin = point(match[1])
    return fin, range_pin, int(match[2]), int(match[3])


def code_bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"code {code} is outside 0..7")
    return [(code >> bit) & 1 for bit in range(3)]


def header_file():
    """The sign-off header less its text parameters (point, setting), which ngspice cannot read as .param."""
    lines = Path(setting("header")).read_text().split("\n")
    kept = [line for line in lines if not re.match(r"(?i)\.param\s+\w+\s*=\s*[A-Za-z]", line)]
    path = folder() / "header_numeric.spice"
    path.write_text("\n".join(kept))
    return path


def pin_levels(range_pin, code_i, code_q):
    """(pin, 0 or 1) for the range pin, then CI0..2 and CQ0..2."""
    return [("range", range_pin)] + [(f"ci{bit}", value) for bit, value in enumerate(code_bits(code_i))] \
        + [(f"cq{bit}", value) for bit, value in enumerate(code_bits(code_q))]


def netlist_text():
    parts = [Path(setting("netlist")).read_text()]
    parts += [(ROOT / parent).read_text() for parent in PARENTS]
    return "\n".join(parts)


def circuit(fin, range_pin, code_i, code_q, start="ramp", ripple=False, ac=False, ratio=0, emf=SOURCE_EMF_V,
            ibias=None):
    """The testbench around enf_top.

    start = "ramp": supply and logic levels ramp from 0 in 50 ns with the input on; the bias
    current is there from the start (1 ns edge).
    start = "op": everything at its final value from the operating point.
    ratio is the RATIO pin's level (0 or 1), or the text of its source, such as a pwl().
    emf is the RF source's peak EMF in V; ibias, where given, the text of the bias source.
    """
    vdd = float(setting("vdd"))
    vlogic = float(setting("vlogic"))
    if not (isinstance(emf, (int, float)) and math.isfinite(emf) and emf >= 0):
        raise BenchError(f"RF source EMF {emf!r} V cannot be applied: it must be a finite number of at least 0")
    lines = [
        f".include {header_file()}",
        f".include {setting('netlist')}",
        *[f".include {ROOT / parent}" for parent in PARENTS],
        "",
        "* supply and bias current",
    ]
    if start == "ramp":
        lines += [f"vcc vcc 0 pwl(0 0 {RAMP_NS}n {vdd})",
                  f"iib 0 ibias {ibias or 'pwl(0 0 1n 100u)'}"]
    elif start == "op":
        supply = f"dc {vdd} sin({vdd} 15m 250meg)" if ripple else f"dc {vdd}"
        lines += [f"vcc vcc 0 {supply}", f"iib 0 ibias {ibias or 'dc 100u'}"]
    else:
        raise BenchError(f"unknown start {start!r}")
    lines += ["cib ibias 0 1p", ""]
    lines += ["* input: 50 ohm source, pad estimate",
              f"vrf rfsrc 0 dc 0 sin(0 {emf:.6g} {fin:.6g})" + (" ac 1" if ac else ""),
              "rrf rfsrc rfin 50", "cpad rfin 0 50f", ""]
    lines += ["* range, ratio and code pins: a source at 0 or vlogic each, through 1 k"]
    levels = pin_levels(range_pin, code_i, code_q)
    if isinstance(ratio, str):
        lines += [f"vratio ratio_s 0 {ratio}", "rratio ratio ratio_s 1k"]
    elif ratio in (0, 1):
        levels.insert(1, ("ratio", ratio))
    else:
        raise BenchError(f"RATIO level {ratio!r} is neither 0 nor 1")
    for pin, value in levels:
        if value and start == "ramp":
            lines.append(f"v{pin} {pin}_s 0 pwl(0 0 {RAMP_NS}n {vlogic})")
        else:
            lines.append(f"v{pin} {pin}_s 0 dc {vlogic if value else 0}")
        lines.append(f"r{pin} {pin} {pin}_s 1k")
    lines += ["", "* output: 20 pF DC block into 50 ohm", "cblk rfout load 20p", "rload load 0 50", ""]
    lines += ["xdut " + " ".join(TOP_PORTS) + " enf_top", ""]
    return lines


def start(name, lines):
    """Start a deck in the bench's folder as its own ngspice process; finish() waits for it."""
    deck = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    deck.write_text(f"* {name}\n" + "\n".join(lines) + "\n.end\n")
    stream = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder(), stdout=stream, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    return name, process, stream, log


def reap(job):
    """Wait for a started deck and append the process's CPU time to its log.

    ngspice's own "Total analysis time" is wall-clock time, which runs side by side
    inflate; the CPU time of the process is what benches/cpu_table.py adds up.
    """
    name, process, stream, log = job
    if process.returncode is None:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.write(f"\n{CPU_LINE} = {usage.ru_utime + usage.ru_stime:.3f}\n")
        stream.close()
    return process.returncode


def finish(job):
    """Wait for a started deck; return its log text. Any ngspice error raises."""
    name, _, _, log = job
    code = reap(job)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if code != 0 or found:
        why = found.group(0) if found else f"exit code {code}"
        raise BenchError(f"ngspice failed in {name}: {why}; see {log}")
    return text


def run(name, lines):
    """Run a deck in the bench's folder; return the log text. Any ngspice error raises."""
    return finish(start(name, lines))


def run_all(decks):
    """Run independent decks {name: lines} as parallel processes, one thread each; return {name: log text}.

    Every process is waited for before the first error is raised, so none is left running.
    """
    jobs = [start(name, lines) for name, lines in decks.items()]
    texts, failure = {}, None
    for job in jobs:
        try:
            texts[job[0]] = finish(job)
        except BenchError as error:
            failure = failure or error
    if failure:
        raise failure
    return texts


def control(commands):
    """A control section; rusage leaves the CPU time in the log for benches/cpu_table.py."""
    return [".control", "set wr_singlescale", "set wr_vecnames", *commands, "rusage everything", ".endc"]


def transient_deck(name, lines, stop_ns, saves, max_step_ps=MAX_STEP_PS, tolerances=TRANSIENT_TOLERANCES):
    """A transient deck of the testbench that writes the saved nodes to NAME.txt."""
    return lines + ([tolerances] if tolerances else []) + [".save " + " ".join(saves),
                    *control([f"tran 1p {stop_ns}n 0 {max_step_ps:.3g}p", f"wrdata {name}.txt " + " ".join(saves)])]


def transient(name, lines, stop_ns, saves, max_step_ps=MAX_STEP_PS, tolerances=TRANSIENT_TOLERANCES):
    """A transient of the testbench, returning the table of the saved nodes."""
    run(name, transient_deck(name, lines, stop_ns, saves, max_step_ps, tolerances))
    return read_table(folder() / f"{name}.txt")


def power_up_step_ps(fin):
    return 1e12 / (fin * POWER_UP_STEPS_PER_PERIOD)


def power_up_stop_ns(fin):
    """End of a power-up whose ratio is read: the window's opening and its 16 periods."""
    return math.ceil(POWER_UP_WINDOW_NS + WINDOW_PERIODS * 3 / fin * 1e9)


def settled_stop_ns(fin, periods=None):
    """End of a run from the operating point: the settling allowance and the window, at most 40 ns."""
    return min(40, math.ceil(SETTLE_NS + (periods or WINDOW_PERIODS) * 3 / fin * 1e9))


def trim_deck(range_pin, codes, name):
    """AC sweeps of the whole circuit at its operating point, one a code pair, each into NAME_IQ.txt."""
    low, high = BANDS[range_pin]
    lines = circuit((low + high) / 2, range_pin, 0, 0, start="op", ac=True) + [NO_OP_ITERATION]
    vlogic = float(setting("vlogic"))
    commands = []
    for code_i, code_q in codes:
        for pin, value in pin_levels(range_pin, code_i, code_q)[1:]:
            commands.append(f"alter v{pin} dc = {vlogic if value else 0}")
        commands += [f"ac lin {band_points(range_pin)} {low:.6g} {high:.6g}",
                     "let vi = v(xdut.iip) - v(xdut.iin)", "let vq = v(xdut.iqp) - v(xdut.iqn)",
                     "let ir = real(vi)", "let ii = imag(vi)", "let qr = real(vq)", "let qi = imag(vq)",
                     f"wrdata {name}_{code_i}{code_q}.txt ir ii qr qi"]
    return lines + control(commands)


def band_points(range_pin):
    low, high = BANDS[range_pin]
    return int(round((high - low) / 0.1e9)) + 1


def trim_sweep(range_pin, name, code):
    """(V_I, V_Q) over the band of one swept code pair."""
    table = read_table(folder() / f"{name}_{code[0]}{code[1]}.txt")
    v_i = column(table, "ir") + 1j * column(table, "ii")
    v_q = column(table, "qr") + 1j * column(table, "qi")
    if len(v_i) != band_points(range_pin):
        raise BenchError(f"trim sweep of code {code[0]}/{code[1]} has {len(v_i)} points, not {band_points(range_pin)}")
    return v_i, v_q


def trim_search(range_pin, name="trim"):
    """The code pair of least worst I/Q error over the band; returns (codes, worst e, errors).

    The cross of 15 pairs through the pivot is swept, the ratio at every other pair
    composed from it, and every pair within TRIM_MARGIN of the least composed error
    swept as well; the choice is made on swept pairs only. errors holds the swept
    pairs' curves and the composed curves of the rest. The run fails where a swept
    pair's error departs from its composed value by half the margin or more, since
    the composition then no longer stands for the pairs that were not swept. A bench
    that searches more than once gives each search its own name, so no log or table
    is overwritten.
    """
    cross = cross_codes()
    run(name, trim_deck(range_pin, cross, name))
    swept = {code: trim_sweep(range_pin, name, code) for code in cross}
    composed = compose({code: list(v_q / v_i) for code, (v_i, v_q) in swept.items()})
    errors = {code: [ratio_error(ratio) for ratio in curve] for code, curve in composed.items()}
    worst = {code: max(values) for code, values in errors.items()}

    near = near_best(worst, TRIM_MARGIN)
    more = [code for code in near if code not in swept]
    if more:
        run(f"{name}_near", trim_deck(range_pin, more, name))
        swept.update({code: trim_sweep(range_pin, name, code) for code in more})
    for code, (v_i, v_q) in swept.items():
        exact = [iq_error(a, b) for a, b in zip(v_i, v_q)]
        if abs(max(exact) - worst[code]) >= TRIM_MARGIN / 2:
            raise BenchError(f"trim: code {code[0]}/{code[1]} swept gives {max(exact):.5f}, composed "
                             f"{worst[code]:.5f}: the I and Q branches no longer set the ratio apart")
        errors[code] = exact

    code, least = choose({code: errors[code] for code in near})
    with open(folder() / f"{name}_worst.txt", "w") as table:
        table.write("code_i code_q worst swept\n")
        for pair in sorted(errors):
            table.write(f"{pair[0]} {pair[1]} {max(errors[pair]):.6g} {int(pair in swept)}\n")
    return code, least, errors


def main(body):
    """Run a bench body; a measurement or ngspice failure exits non-zero with its reason."""
    try:
        body()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# ---------------------------------------------------------------------------
# lock and measurement window
# ---------------------------------------------------------------------------
OUTPUT_NODES = ["v(load)", "v(xdut.loip)", "v(xdut.loin)"]
MAX_PERIODS = 48        # one slipped cycle then reads at least 1/(2*48) = 1.04 %
MIN_PERIODS = 16
# Spectra and power-ups read 16 periods: against 48 on the 4fd818e runs, every tone
# moved by 0.18 dB at most and every spurs and startup ratio error stayed under
# 0.0011 %; function reads up to 0.0018 % (doc/notes/run-time-and-output-2fout.md). The enable run keeps 48, since its
# window opens while vb_gm still settles.
WINDOW_PERIODS = 16


def window(table, fin, settled_only=True, most=MAX_PERIODS):
    """Settle time (s, or None) and the last whole fin/3 periods after it, as (settled, start, periods).

    With settled_only, a divider that has not settled before the window raises, so that
    no spur figure is ever taken from it.
    """
    return measurement_window(column(table, "time"), column(table, "v(xdut.loip)") - column(table, "v(xdut.loin)"),
                              fin, MIN_PERIODS, most, settled_only)


def lock(table, fin, settled_only=False, harmonic=2, most=MAX_PERIODS):
    """Ratio error and lock time, and the window's start.

    A run that never settles still gives its ratio over the last 16 fin/3 periods (a slip
    or a stray ratio reads 1 % or more) and lock_ns = nan, unless settled_only. harmonic
    is the output's harmonic of fin/3: 2 with RATIO = 0, 1 with RATIO = 1.
    """
    time = column(table, "time")
    out = column(table, "v(load)")
    divided = column(table, "v(xdut.loip)") - column(table, "v(xdut.loin)")
    settled, start, periods = window(table, fin, settled_only, most)
    if settled is None or settled > start:
        print(f"settle test: the divider has not settled before the window at {start * 1e9:.2f} ns")
    stop = start + periods * 3 / fin
    figures = {"ratio_error_pct": ratio_error_pct(time, out - out[time >= start].mean(), divided, fin, start, stop * (1 + 1e-9),
                                                harmonic),
               "lock_ns": float("nan") if settled is None else settled * 1e9,
               "window_periods": periods}
    return figures, start


def lock_and_tones(table, fin, harmonic=2, most=WINDOW_PERIODS):
    """Figures of one locked run: ratio error, lock time, spurs and output power.

    Only a settled divider gives them; otherwise MeasurementError stops the bench.
    harmonic is the output's harmonic of fin/3, as in lock().
    """
    figures, start = lock(table, fin, settled_only=True, harmonic=harmonic, most=most)
    tones = spurs(column(table, "time"), column(table, "v(load)"), fin, start, figures["window_periods"], harmonic)
    figures.update({name: value for name, value in tones.items() if name != "fout_v"})
    figures["pout_dbm"] = power_dbm(tones["fout_v"])
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
