# ---------------------------------------------------------------------------
# model_blocks.py   Block runs and parameters of the real-number model
# ---------------------------------------------------------------------------
"""Block runs that set the parameters of model/enf_model.sv, and the model run.

Every block deck includes the sign-off header and netlist of the bench's own
run, and under a mismatch header sets each device to what the seed drew for it
in the whole circuit (benches/mismatch.py). The runs are:

  filter   AC of the whole circuit at its operating point (the trim search):
           I and Q at the gm bases per volt of RF EMF at the chosen code
  front    enf_s2d and enf_ppf into both Gilbert cells at the input level:
           how far the input buffer's limiting takes the bases below the
           table, and the buffer's large-signal output
  loop     enf_ppf driven at that output, enf_irm, enf_div2 clocked from the
           mixer load, enf_outbuf into 50 ohm; also with the I drive and the
           Q drive each raised by a quarter, and with a supply ripple at
           fin/36 (whole periods of it and of fin/3 in the window)

The cell gains and delays, the clock-line pole and both feedthroughs are
fitted so that the model, driven at the gm bases as the loop runs were, gives
their clock-line tones; then the output buffer's parameters so that it gives
their output tones. Latch delays, the quad switching time and the clock-line
offset are read from the nominal loop run directly. (A DC sweep of enf_outbuf
alone was dropped: its operating point does not converge at ff_hot, and the
buffer is far softer at 6 GHz than at DC, so the fit moved its limiter anyway.)
"""

import cmath
import math
import re
import subprocess
from pathlib import Path

import numpy as np

import enfbench as bench
import mismatch
from enfmeas import MeasurementError
from enfmeas.ratio import rising_crossings, settle_time
from enfmeas.spectrum import SAMPLES_PER_PERIOD, dbc, power_dbm, spurs
from enfmeas.waves import column, read_table

ROOT = bench.ROOT
MODEL_SOURCES = [ROOT / "model/enf_model.sv", ROOT / "model/enf_model_tb.sv"]
LOOP_BLOCKS = ("xbias", "xs2d", "xppf", "xirm", "xdiv", "xout")
FRONT_BLOCKS = ("xbias", "xs2d", "xppf", "xirm.xgi", "xirm.xgq")

FRONT_SETTLE_NS = 4            # 2.4 coupling time constants of the gm bases
FRONT_PERIODS = 6
WINDOW_PERIODS = 48
RAISE = 1.25                    # drive of the gain runs against the nominal
RIPPLE_PEAK = 0.015             # 30 mVpp
RIPPLE_DIVISOR = 36             # ripple at fin/36: 4 periods in the 48-period window

BOLTZMANN_OVER_Q = 8.617333e-5
MODEL_STEPS_PER_RF = 64
MODEL_SETTLE_NS = 4
ALL_LOOPS = ("loop", "loop_i", "loop_q", "loop_ripple")


# ---------------------------------------------------------------------------
# phasors
# ---------------------------------------------------------------------------
def grid(time, signal, fin, start, periods):
    points = periods * SAMPLES_PER_PERIOD
    times = start + np.arange(points) * (periods * 3 / fin / points)
    return times, np.interp(times, time, signal)


def phasors(time, signal, fin, start, periods, harmonics):
    """Complex amplitudes at k fin/3, on absolute time, so x = Re(X exp(j w t))."""
    times, values = grid(time, signal, fin, start, periods)
    found = []
    for k in harmonics:
        rotation = np.exp(-2j * np.pi * k * fin / 3 * times)
        found.append(np.mean(values * rotation) * (1 if k == 0 else 2))
    return np.array(found)


def edge_phasor(time, lo, fin, start, stop):
    """Unit phasor of the square wave whose edges are the LO's zero crossings.

    The quads switch at the crossings; the LO's own fundamental sits a few
    degrees away from them because its edges are not symmetric."""
    omega = 2 * np.pi * fin / 3
    rising = rising_crossings(time, lo, start, stop, 0.25)
    falling = rising_crossings(time, -lo, start, stop, 0.25)
    if len(rising) < 4 or len(falling) < 4:
        raise MeasurementError("too few LO crossings for its phase")
    angles = np.concatenate([-np.pi / 2 - omega * rising, np.pi / 2 - omega * falling])
    return unit(np.mean(np.exp(1j * angles)))


def unit(value):
    if abs(value) == 0:
        raise MeasurementError("a zero phasor has no phase")
    return value / abs(value)


# ---------------------------------------------------------------------------
# filter table
# ---------------------------------------------------------------------------
def filter_table(range_pin, name="trim"):
    """Trim search; the chosen code, its worst I/Q error and its table (f, H_I, H_Q per volt of EMF)."""
    code, worst, _ = bench.trim_search(range_pin, name)
    table = read_table(bench.folder() / f"{name}_{code[0]}{code[1]}.txt")
    frequency = column(table, "frequency")
    gain_i = column(table, "ir") + 1j * column(table, "ii")
    gain_q = column(table, "qr") + 1j * column(table, "qi")
    return code, worst, (frequency, gain_i, gain_q)


def filter_at(table, fin):
    frequency, gain_i, gain_q = table
    if not frequency[0] <= fin <= frequency[-1]:
        raise bench.BenchError(f"fin {fin:.4g} Hz lies outside the filter table")
    return (np.interp(fin, frequency, gain_i.real) + 1j * np.interp(fin, frequency, gain_i.imag),
            np.interp(fin, frequency, gain_q.real) + 1j * np.interp(fin, frequency, gain_q.imag))


# ---------------------------------------------------------------------------
# loop block deck
# ---------------------------------------------------------------------------
SIDES = (("ip", "i", 1), ("in", "i", -1), ("qp", "q", 1), ("qn", "q", -1))


def supply_lines(supply=None, includes=()):
    """Header, netlist, parent levels, supply and enf_bias: the head of every block deck."""
    vdd = float(bench.setting("vdd"))
    return [f".include {bench.header_file()}", f".include {bench.setting('netlist')}",
            *[f".include {ROOT / path}" for path in includes],
            "", "* supply and bias", f"vcc vcc 0 {supply or f'dc {vdd}'}", "iib 0 ibias dc 100u", "cib ibias 0 1p",
            "xbias vcc 0 ibias vbn vb_in vb_gm vppf enf_bias", ""]


def rf_lines(fin, on=True, ac=False):
    """The RF input as in the whole-circuit benches: 50 ohm source and pad estimate."""
    source = "vrf rfsrc 0 dc 0" + (f" sin(0 {bench.SOURCE_EMF_V} {fin:.9g})" if on else "") + (" ac 1" if ac else "")
    return [source, "rrf rfsrc rfin 50", "cpad rfin 0 50f"]


LOOP_CORE = [
    "* mixer, divider clocked from the mixer load, output buffer on the clock lines",
    "xirm vcc 0 vb_gm vbn iip iin iqp iqn loip loin loqp loqn ckp ckn enf_irm",
    "xdiv vcc 0 vbn ckp ckn loip loin loqp loqn enf_div2",
    "xout vcc 0 vbn ckp ckn loip loin loqp loqn 0 rfout enf_outbuf",
    "cblk rfout load 20p",
    "rload load 0 50",
    "",
]


def complex_from(text, name, run):
    """A complex value that ngspice printed as real(name) and imag(name)."""
    parts = [re.search(rf"{part}\({name}\)\s*=\s*(\S+)", text) for part in ("real", "imag")]
    if not all(parts):
        raise bench.BenchError(f"{run}: no {name} in the log")
    return complex(float(parts[0][1]), float(parts[1][1]))


def sine(name, plus, minus, value, fin, level=0.0):
    """A source of phasor value (x = Re(value exp(j w t))) on a DC level."""
    # ngspice sin() takes the phase of a sine, so a cosine phasor needs 90 degrees more
    phase = math.degrees(cmath.phase(value)) + 90 if value else 0.0
    return f"{name} {plus} {minus} dc {level:.6g} sin({level:.6g} {abs(value):.6g} {fin:.9g} 0 0 {phase:.6f})"


def loop_lines(fin, pins, drive, step=None, ripple=0.0, ac=False, ac_phase_on=180):
    """enf_ppf, enf_irm, enf_div2 and enf_outbuf as in enf_top, the filter driven at its
    inputs from sources behind enf_s2d's output impedance (drive: EMF phasors at fin, 2 fin
    and 3 fin and DC level of each input, and the impedance as "ohm" and "henry"). enf_s2d runs beside them from the RF input into a stand-in for the
    filter's input, so that the input tone reaches the bias lines that it shares with
    them. step = {"i": dB, "q": dB}: sources in series between the filter's outputs and
    the gm bases, p side (n side opposite), which raise one cell's drive."""
    vdd = float(bench.setting("vdd"))
    vlogic = float(bench.setting("vlogic"))
    supply = f"dc {vdd}"
    if ripple:
        supply += f" sin({vdd} {ripple} {fin / RIPPLE_DIVISOR:.9g})"
    lines = supply_lines(supply, ("spice/enf_irm.spice", "spice/enf_div2.spice")) + [
        "* input buffer on the shared bias lines, into the filter's input coupling and branch R",
        *rf_lines(fin),
        "xs2d vcc 0 rfin vb_in vbn sp sn enf_s2d",
        "csp sp sp1 1.5p", "rsp sp1 0 150",
        "csn sn sn1 1.5p", "rsn sn1 0 150",
        "",
        "* filter from sources behind the input buffer's output impedance",
    ]
    for node, phase in (("op", 0), ("on", ac_phase_on)):
        # fin, 2 fin and 3 fin in series: the buffer limits, and its even harmonic,
        # through the quads' fifth and seventh, lands on fin/3
        tones = drive[node]
        lines.append(sine(f"v{node}1", f"d{node}", f"h{node}1", tones[0], fin, drive[f"{node}_dc"])
                     + (f" ac 1 {phase}" if ac else ""))
        lines.append(sine(f"v{node}2", f"h{node}1", f"h{node}2", tones[1], 2 * fin))
        lines.append(sine(f"v{node}3", f"h{node}2", "0", tones[2], 3 * fin))
        lines += [f"r{node} d{node} l{node} {drive['ohm']:.6g}",
                  f"l{node} l{node} {node} {drive['henry']:.6g}"]
    for pin, value in bench.pin_levels(*pins):
        lines += [f"v{pin} {pin}_s 0 dc {vlogic if value else 0}", f"r{pin} {pin} {pin}_s 1k"]
    lines += ["xppf 0 op on vppf range ci0 ci1 ci2 cq0 cq1 cq2 fip fin fqp fqn enf_ppf", ""]
    lines += ["* drive steps between the filter and the gm bases (0 V in the nominal run)"]
    for name, side, sign in SIDES:
        lines.append(sine(f"vstep{name}", f"i{name}", f"f{name}", sign * (step or {}).get(side, 0) / 2, fin))
    return lines + [""] + LOOP_CORE


LOOP_SAVES = ["v(load)", "v(loip)", "v(loin)", "v(loqp)", "v(loqn)", "v(ckp)", "v(ckn)",
              "v(iip)", "v(iin)", "v(iqp)", "v(iqn)"]


class Blocks:
    """The block decks of one corner and sample."""

    def __init__(self, fin, range_pin):
        self.fin, self.range_pin = fin, range_pin
        self.pins = None
        self.devices = mismatch.block_devices(("xbias", "xs2d", "xppf", "xirm", "xdiv", "xout"))
        self.values = mismatch.sample_values(self.devices, fin, range_pin)
        self.sample = "_mismatch" in Path(bench.setting("header")).read_text()

    def settings(self, blocks=LOOP_BLOCKS):
        """alter lines that give the devices of the deck's blocks the sample's values."""
        if not self.sample:
            return []
        devices = [device for device in self.devices if any(device[0].startswith(block + ".") for block in blocks)]
        return mismatch.alters(devices, self.values)

    def front(self, code):
        self.pins = (self.range_pin, *code)
        """Large-signal I and Q at the gm bases against the filter table (the input buffer limits).

        enf_s2d and enf_ppf with both Gilbert cells as their load, quads held
        balanced, at the row's input level; returns the complex factors that
        take the small-signal gains (AC of the same deck) to the bases' amplitudes."""
        vdd = float(bench.setting("vdd"))
        vlogic = float(bench.setting("vlogic"))
        lines = supply_lines() + rf_lines(self.fin, ac=True)
        for pin, value in bench.pin_levels(self.range_pin, *code):
            lines += [f"v{pin} {pin}_s 0 dc {vlogic if value else 0}", f"r{pin} {pin} {pin}_s 1k"]
        lines += [
            "xs2d vcc 0 rfin vb_in vbn op on enf_s2d",
            "xppf 0 op on vppf range ci0 ci1 ci2 cq0 cq1 cq2 iip iin iqp iqn enf_ppf",
            "* both Gilbert cells as the filter's load, named as in enf_irm so that the",
            "* sample's draws reach them; quads held balanced, collectors at VCC (with the",
            "* mixer load in place the operating point does not converge)",
            ".subckt front_load VCC GND vb_gm vbn IIP IIN IQP IQN LO",
            "xgi GND vb_gm vbn IIP IIN LO LO VCC VCC enf_gilbert",
            "xgq GND vb_gm vbn IQP IQN LO LO VCC VCC enf_gilbert",
            ".ends front_load",
            f"vlo lo 0 dc {vdd - 0.5}",
            "xirm vcc 0 vb_gm vbn iip iin iqp iqn lo front_load",
        ]
        # The balanced quads leave this operating point marginal: with KLU and reltol
        # 1e-3 it failed in sample 2 at tt and ff_hot, so this deck keeps the sparse
        # solver and reltol 1e-4.
        lines.append(".options sparse reltol=1e-4")
        saves = ["v(iip)", "v(iin)", "v(iqp)", "v(iqn)", "v(op)", "v(on)"]
        stop = FRONT_SETTLE_NS * 1e-9 + FRONT_PERIODS * 3 / self.fin
        commands = self.settings(FRONT_BLOCKS) + [
            f"ac lin 1 {self.fin:.9g} {self.fin:.9g}",
            "let small_i = v(iip) - v(iin)", "let small_q = v(iqp) - v(iqn)",
            "print real(small_i) imag(small_i) real(small_q) imag(small_q)",
            f"tran 0.5p {stop * 1e9:.6g}n 0 1p", "wrdata front.txt " + " ".join(saves)]
        text = bench.run("front", lines + [".save " + " ".join(saves)] + bench.control(commands))
        small = {name: complex_from(text, name, "front") for name in ("small_i", "small_q")}
        found = read_table(bench.folder() / "front.txt")
        time = column(found, "time")
        start = time[-1] - FRONT_PERIODS * 3 / self.fin * (1 + 1e-9)
        base_i = phasors(time, column(found, "v(iip)") - column(found, "v(iin)"), self.fin, start, FRONT_PERIODS, [3])[0]
        base_q = phasors(time, column(found, "v(iqp)") - column(found, "v(iqn)"), self.fin, start, FRONT_PERIODS, [3])[0]
        self.drive = {}
        for node in ("op", "on"):
            level, *tones = phasors(time, column(found, f"v({node})"), self.fin, start, FRONT_PERIODS, [0, 3, 6, 9])
            self.drive.update({node: tones, f"{node}_dc": level.real})
        second_i = phasors(time, column(found, "v(iip)") - column(found, "v(iin)"), self.fin, start, FRONT_PERIODS, [6])[0]
        second_q = phasors(time, column(found, "v(iqp)") - column(found, "v(iqn)"), self.fin, start, FRONT_PERIODS, [6])[0]
        # 2 fin against the fundamental, its phase referred to twice the fundamental's
        self.second = {"i": second_i / base_i ** 2 * abs(base_i), "q": second_q / base_q ** 2 * abs(base_q)}
        return base_i / (bench.SOURCE_EMF_V * small["small_i"]), base_q / (bench.SOURCE_EMF_V * small["small_q"])

    def source(self):
        """enf_s2d's output impedance at fin (AC at its operating point, the RF source idle),
        and the EMFs behind it that put the front run's voltages, differential and common
        mode, on the filter's inputs."""
        lines = supply_lines() + rf_lines(self.fin, on=False) + [
            "xs2d vcc 0 rfin vb_in vbn op on enf_s2d",
            "iprobe 0 op dc 0 ac 1",
        ]
        commands = self.settings(("xbias", "xs2d")) + [
            f"ac lin 1 {self.fin:.9g} {self.fin:.9g}", "let zout = v(op)", "print real(zout) imag(zout)"]
        impedance = complex_from(bench.run("s2d_out", lines + bench.control(commands)), "zout", "s2d_out")
        omega = 2 * np.pi * self.fin
        # a capacitive part, where there is one, is left out: the follower is inductive at fin
        self.drive.update({"ohm": impedance.real, "henry": max(impedance.imag / omega, 1e-12)})

        # the filter's inputs against the EMFs at fin, 2 fin and 3 fin, differential and
        # common mode apart, since the input buffer's output carries both
        gains = {}
        for mode, phase in (("differential", 180), ("common", 0)):
            lines = loop_lines(self.fin, self.pins, dict(self.drive, op=[0, 0, 0], on=[0, 0, 0]), ac=True, ac_phase_on=phase)
            commands = self.settings() + [f"ac lin 3 {self.fin:.9g} {3 * self.fin:.9g}",
                                          "let sign = " + ("-1" if mode == "differential" else "1"),
                                          "let part = (v(op) + sign * v(on)) / 2",
                                          "let part_re = real(part)", "let part_im = imag(part)",
                                          f"wrdata s2d_{mode}.txt part_re part_im"]
            bench.run(f"s2d_{mode}", lines + bench.control(commands))
            table = read_table(bench.folder() / f"s2d_{mode}.txt")
            gains[mode] = column(table, "part_re") + 1j * column(table, "part_im")
            if len(gains[mode]) != 3:
                raise bench.BenchError(f"s2d_{mode}: {len(gains[mode])} AC points, not 3")
        plus, minus = [], []
        for harmonic in range(3):
            differential = (self.drive["op"][harmonic] - self.drive["on"][harmonic]) / 2 / gains["differential"][harmonic]
            common = (self.drive["op"][harmonic] + self.drive["on"][harmonic]) / 2 / gains["common"][harmonic]
            plus.append(common + differential)
            minus.append(common - differential)
        self.drive["op"], self.drive["on"] = plus, minus
        return impedance

    def loop_deck(self, name, step=None, ripple=0.0):
        lines = loop_lines(self.fin, self.pins, self.drive, step, ripple)
        commands = self.settings() + [f"tran 1p {bench.settled_stop_ns(self.fin, WINDOW_PERIODS)}n 0 {bench.MAX_STEP_PS}p",
                                      f"wrdata {name}.txt " + " ".join(LOOP_SAVES)]
        return lines + [bench.TRANSIENT_TOLERANCES, ".save " + " ".join(LOOP_SAVES)] + bench.control(commands)

    def loops(self, runs):
        """The loop runs {name: (step, ripple)}, side by side; returns {name: measurements}."""
        bench.run_all({name: self.loop_deck(name, step, ripple) for name, (step, ripple) in runs.items()})
        return {name: measure_loop(read_table(bench.folder() / f"{name}.txt"), self.fin, ripple)
                for name, (_, ripple) in runs.items()}


def measure_loop(table, fin, ripple=0.0):
    """Phasors and edge timing of one locked loop run, on the last whole fin/3 periods."""
    time = column(table, "time")
    clock = column(table, "v(ckp)") - column(table, "v(ckn)")
    lo_i = column(table, "v(loip)") - column(table, "v(loin)")
    lo_q = column(table, "v(loqp)") - column(table, "v(loqn)")
    base_i = column(table, "v(iip)") - column(table, "v(iin)")
    base_q = column(table, "v(iqp)") - column(table, "v(iqn)")
    out = column(table, "v(load)")
    start = time[-1] - WINDOW_PERIODS * 3 / fin * (1 + 1e-9)
    settled = settle_time(time, lo_i, fin)
    if settled is None or settled > start:
        raise MeasurementError("loop block run: the divider has not settled before the window")
    found = {
        "clock": phasors(time, clock, fin, start, WINDOW_PERIODS, range(5)),
        "out": phasors(time, out, fin, start, WINDOW_PERIODS, range(5)),
        "lo_i": edge_phasor(time, lo_i, fin, start, time[-1]),
        "lo_q": edge_phasor(time, lo_q, fin, start, time[-1]),
        "base_i": phasors(time, base_i, fin, start, WINDOW_PERIODS, [3])[0],
        "base_q": phasors(time, base_q, fin, start, WINDOW_PERIODS, [3])[0],
        "base_i2": phasors(time, base_i, fin, start, WINDOW_PERIODS, [6])[0],
        "base_q2": phasors(time, base_q, fin, start, WINDOW_PERIODS, [6])[0],
        "out_dbc": spurs(time, out, fin, start, WINDOW_PERIODS),
    }
    stop = time[-1]
    rising = rising_crossings(time, clock, start, stop, 0.25)
    falling = rising_crossings(time, -clock, start, stop, 0.25)
    found["latch_i_rise"] = delays(rising, rising_crossings(time, lo_i, start, stop, 0.25))
    found["latch_i_fall"] = delays(rising, rising_crossings(time, -lo_i, start, stop, 0.25))
    found["latch_q_rise"] = delays(falling, rising_crossings(time, lo_q, start, stop, 0.25))
    found["latch_q_fall"] = delays(falling, rising_crossings(time, -lo_q, start, stop, 0.25))
    found["lo_slope"] = np.mean([slope_at(time, lo_i, start, stop), slope_at(time, lo_q, start, stop)])
    if ripple:
        found["sidebands"] = sideband_phasors(time, out, fin, start)
    return found


def delays(clock_edges, lo_edges):
    """Mean time from each LO edge's last clock crossing to the LO edge."""
    found = []
    for edge in lo_edges:
        before = clock_edges[clock_edges < edge]
        if len(before):
            found.append(edge - before[-1])
    if len(found) < 8:
        raise MeasurementError(f"{len(found)} LO edges follow a clock crossing in the window")
    return float(np.mean(found))


def slope_at(time, signal, start, stop):
    """Mean |dv/dt| at the zero crossings of a differential LO, V/s."""
    derivative = np.gradient(signal, time)
    slopes = []
    for sign in (1, -1):
        for crossing in rising_crossings(time, sign * signal, start, stop, 0.25):
            slopes.append(abs(np.interp(crossing, time, derivative)))
    if not slopes:
        raise MeasurementError("no LO crossing in the window")
    return float(np.mean(slopes))


def sideband_phasors(time, out, fin, start):
    """Carrier at fout and the phasors at fout +- fin/36 (bins 2M +- M/12 of the window)."""
    fout = 2 * fin / 3
    ripple = fin / RIPPLE_DIVISOR
    times, values = grid(time, out, fin, start, WINDOW_PERIODS)

    def at(frequency):
        return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * times))

    return at(fout), at(fout + ripple), at(fout - ripple)


def supply_sensitivity(carrier, upper, lower, ripple, fout):
    """Output amplitude per volt (1/V) and delay per volt (s/V) of the supply, from the
    sidebands at fout +- the ripple frequency: out = (1 + a dv) c(t - d dv), with carrier C
    and ripple phasor R, puts (a - j w d) C R / 2 on the upper and (a - j w d) C R* / 2
    on the lower."""
    if not abs(carrier) > 0 or not abs(ripple) > 0:
        raise MeasurementError("no carrier or no ripple for the supply sensitivity")
    kappa = upper / (carrier * ripple) + lower / (carrier * ripple.conjugate())
    return kappa.real, -kappa.imag / (2 * math.pi * fout)


# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------
def compile_model():
    binary = bench.folder() / "enf_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip() or done.stdout.strip():
        raise bench.BenchError(f"iverilog: {(done.stderr or done.stdout).strip() or 'exit ' + str(done.returncode)}")
    return binary


def window_length(fin):
    return WINDOW_PERIODS * 3 / fin


def run_model(binary, name, parameters, table=None, ripple=0.0, ripple_frequency=0.0, stop=None):
    """One Icarus run; returns (time, rfout, ck, lo_i, lo_q)."""
    folder = bench.folder()
    fin = parameters["fin"]
    stop = stop or MODEL_SETTLE_NS * 1e-9 + window_length(fin)
    with open(folder / f"{name}.par", "w") as handle:
        for key, value in parameters.items():
            handle.write(f"{key} {value:.12g}\n")
        if table is not None:
            for frequency, gain_i, gain_q in zip(*table):
                handle.write(f"filter {frequency:.9g} {gain_i.real:.9g} {gain_i.imag:.9g} {gain_q.real:.9g} {gain_q.imag:.9g}\n")
    arguments = ["vvp", "-n", str(binary), f"+parameters={name}.par", f"+waveform={name}.txt", f"+stop={stop:.9g}",
                 f"+ripple={ripple:.9g}", f"+ripple_frequency={ripple_frequency:.9g}", "+every=2"]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"FATAL|ERROR|WARNING", done.stdout + done.stderr):
        raise bench.BenchError(f"model run {name} failed: {done.stdout.strip()[-400:]}")
    try:
        data = np.loadtxt(folder / f"{name}.txt", skiprows=1)
    except (OSError, ValueError) as error:
        raise bench.BenchError(f"model run {name}: unreadable waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 5 or data[-1, 0] < stop * 0.999:
        raise bench.BenchError(f"model run {name}: short or garbled waveform")
    return data.T


def measure_model(run, fin):
    time, rfout, clock, lo_i, lo_q = run
    start = time[-1] - window_length(fin) * (1 + 1e-9)
    settled = settle_time(time, lo_i, fin)
    if settled is None or settled > start:
        raise MeasurementError("model: the divider has not settled before the window")
    return {
        "clock": phasors(time, clock, fin, start, WINDOW_PERIODS, range(5)),
        "out": phasors(time, rfout, fin, start, WINDOW_PERIODS, range(5)),
        "lo_i": edge_phasor(time, lo_i, fin, start, time[-1]),
        "out_dbc": spurs(time, rfout, fin, start, WINDOW_PERIODS),
    }


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------
CLOCK_FITTED = ["gain_i", "gain_q", "delay_i", "delay_q", "load_pole", "lo_feed_i", "lo_feed_q", "rf_feed_i", "rf_feed_q"]
OUT_FITTED = ["out_swing", "out_linear", "out_pole", "out_tail", "out_rf_re", "out_rf_im"]
FITTED = CLOCK_FITTED + OUT_FITTED
FEEDS = ["lo_feed_i", "lo_feed_q", "rf_feed_i", "rf_feed_q"]
# steps of the finite differences, relative for the log-scaled ones
STEPS = {"gain_i": 0.02, "gain_q": 0.02, "delay_i": 0.2e-12, "delay_q": 0.2e-12, "load_pole": 0.02,
         "lo_feed_i": 1e-4, "lo_feed_q": 1e-4, "rf_feed_i": 1e-3, "rf_feed_q": 1e-3, "out_pole": 0.02,
         "out_tail": 1e-14, "out_linear": 0.02, "out_swing": 0.02, "out_rf_re": 1e-3, "out_rf_im": 1e-3}
LOGARITHMIC = {"gain_i", "gain_q", "load_pole", "out_pole", "out_linear", "out_swing"}
NO_POLE = 1e13


def normalised(found, key):
    """Tones k = 1..4 referred to the LO I phase (the loop may lock in any of its states)."""
    reference = unit(found["lo_i"])
    return [found[key][k] / reference ** k for k in range(1, 5)]


def clock_residuals(model, block):
    """Relative misfit of the clock-line tones (complex) and of the LO phase against the RF."""
    found = []
    for m, b in zip(normalised(model, "clock"), normalised(block, "clock")):
        error = (m - b) / abs(b)
        found += [error.real, error.imag]
    error = (unit(model["lo_i"]) ** 3 - unit(block["lo_i"]) ** 3) / unit(block["base_i"])
    return found + [error.real, error.imag]


def out_residuals(model, block):
    """Misfit of the output carrier and of each other tone against it, in nepers (the tones'
    phases hold the buffer's delay, so only magnitudes count).

    A tone more than 50 dB under the carrier counts a tenth: there it moves by
    several dB from one loop run to the next."""
    model_tones, block_tones = normalised(model, "out"), normalised(block, "out")
    found = [math.log(abs(model_tones[1]) / abs(block_tones[1]))]
    for k in (0, 2, 3):
        weight = 1.0 if abs(block_tones[k]) > abs(block_tones[1]) * 10 ** (-50 / 20) else 0.1
        found.append(weight * (math.log(abs(model_tones[k]) / abs(model_tones[1]))
                               - math.log(abs(block_tones[k]) / abs(block_tones[1]))))
    return found


class Fit:
    """Fits the model, driven at the gm bases as each loop run was, to the runs' tones."""

    def __init__(self, binary, fixed, runs, fin):
        self.binary, self.fixed, self.runs, self.fin = binary, fixed, runs, fin
        self.count = 0

    def parameters(self, values, block):
        parameters = dict(self.fixed)
        parameters.update(values)
        parameters.update({"drive": 1,
                           "drive_i_re": block["base_i"].real, "drive_i_im": block["base_i"].imag,
                           "drive_q_re": block["base_q"].real, "drive_q_im": block["base_q"].imag,
                           "drive_i2_re": block["base_i2"].real, "drive_i2_im": block["base_i2"].imag,
                           "drive_q2_re": block["base_q2"].real, "drive_q2_im": block["base_q2"].imag})
        return parameters

    def model(self, values, block, name="fit"):
        self.count += 1
        return measure_model(run_model(self.binary, name, self.parameters(values, block)), self.fin)

    def misfit(self, values, residuals):
        found = []
        for block in self.runs:
            found += residuals(self.model(values, block), block)
        return np.array(found)

    def align(self, values):
        """Gains to the nominal run's carrier, and the gm delays to its LO phase against the RF."""
        block = self.runs[0]
        for _ in range(2):
            model = self.model(values, block, "align")
            for name in ("gain_i", "gain_q"):
                values[name] *= abs(block["clock"][2]) / abs(model["clock"][2])
            turn = cmath.phase((unit(block["lo_i"]) / unit(model["lo_i"])) ** 3)
            for name in ("delay_i", "delay_q"):
                values[name] -= turn / (2 * np.pi * self.fin)
        return values

    def feeds(self, values):
        """Both feedthroughs from the nominal run's fin/3 and fin at the clock lines, which are linear in them."""
        block = self.runs[0]

        def tones(trial):
            found = normalised(self.model(trial, block, "feeds"), "clock")
            return np.array([found[0].real, found[0].imag, found[2].real, found[2].imag])

        base = tones(values)
        target = np.array([part for k in (0, 2) for part in (normalised(block, "clock")[k].real, normalised(block, "clock")[k].imag)])
        jacobian = np.zeros((4, len(FEEDS)))
        for index, name in enumerate(FEEDS):
            trial = dict(values)
            trial[name] += STEPS[name] * 10
            jacobian[:, index] = (tones(trial) - base) / (STEPS[name] * 10)
        step = np.linalg.lstsq(jacobian, target - base, rcond=None)[0]
        for index, name in enumerate(FEEDS):
            values[name] += step[index]
        return values

    def output(self, values):
        """Output pole from the nominal run's carrier, with no pole as the start."""
        block = self.runs[0]
        values["out_pole"] = NO_POLE
        model = self.model(values, block, "output")
        ratio = abs(block["out"][2]) / abs(model["out"][2])
        fout = 2 * self.fin / 3
        values["out_pole"] = fout * ratio / math.sqrt(1 - ratio ** 2) if ratio < 0.99 else NO_POLE
        return values

    def solve(self, values, names, residuals, iterations=6):
        """Levenberg-Marquardt on the named parameters, by finite differences."""
        vector = np.array([values[name] for name in names], float)

        def misfit(vector):
            return self.misfit(dict(values, **dict(zip(names, vector))), residuals)

        error = misfit(vector)
        damping = 1e-2
        for _ in range(iterations):
            jacobian = np.zeros((len(error), len(vector)))
            for index, name in enumerate(names):
                moved = vector.copy()
                step = STEPS[name] * (vector[index] if name in LOGARITHMIC else 1)
                moved[index] += step
                jacobian[:, index] = (misfit(moved) - error) / step
            scale = np.sqrt(np.sum(jacobian ** 2, axis=0)) + 1e-30
            normal = (jacobian / scale).T @ (jacobian / scale)
            gradient = (jacobian / scale).T @ error
            improved = False
            for _ in range(4):
                trial = vector - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-9), gradient) / scale
                for index, name in enumerate(names):
                    if name in LOGARITHMIC:
                        trial[index] = min(max(trial[index], vector[index] / 3), vector[index] * 3)
                try:
                    trial_error = misfit(trial)
                except MeasurementError:
                    damping *= 10
                    continue
                if np.sum(trial_error ** 2) < np.sum(error ** 2):
                    vector, error, damping, improved = trial, trial_error, damping / 3, True
                    break
                damping *= 10
            if not improved or np.sqrt(np.mean(error ** 2)) < 0.01:
                break
        values.update(zip(names, vector))
        return values, error

    def run(self, start):
        """Clock-line parameters first, then the output buffer's, which do not act back on the clock."""
        values = self.align(dict(start))
        values = self.feeds(values)
        values, clock_error = self.solve(values, CLOCK_FITTED, clock_residuals)
        values = self.output(values)
        values, out_error = self.solve(values, OUT_FITTED, out_residuals)
        return values, clock_error, out_error


# ---------------------------------------------------------------------------
# parameters of one corner and sample
# ---------------------------------------------------------------------------
def extract(fin, range_pin, report, trim_name="trim", beside=None, loops=ALL_LOOPS):
    """Every block run at fin; returns (parameters, filter table, code, compiled model).

    loops names the loop runs made: all four for the whole model, or the nominal run alone
    where only the model's fin/3 is read (see the agree bench); without the raised runs
    the fit has the nominal run only, and without the ripple run the supply terms stay 0.

    beside(code), where given, returns more decks {name: lines} that need only the
    trimmed code: they run alongside the block runs, and extract waits for them."""
    code, worst, table = filter_table(range_pin, trim_name)
    report({"code_i": code[0], "code_q": code[1], "trim_error": worst})
    gain_i, gain_q = filter_at(table, fin)
    emf_level = bench.SOURCE_EMF_V
    started = [bench.start(name, lines) for name, lines in (beside(code) if beside else {}).items()]

    blocks = Blocks(fin, range_pin)
    try:
        front_i, front_q = blocks.front(code)
        source = blocks.source()
        plans = {"loop": (None, 0.0),
                 "loop_i": ({"i": (RAISE - 1) * emf_level * gain_i * front_i}, 0.0),
                 "loop_q": ({"q": (RAISE - 1) * emf_level * gain_q * front_q}, 0.0),
                 "loop_ripple": (None, RIPPLE_PEAK)}
        found = blocks.loops({name: plans[name] for name in loops})
    finally:
        for job in started:
            bench.reap(job)
    for job in started:
        bench.finish(job)
    nominal = found["loop"]
    raised = [found[name] for name in ("loop_i", "loop_q") if name in found]

    temperature = float(bench.setting("temp"))
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    fixed = {
        "fin": fin, "source_emf": emf_level, "step": 1 / (fin * MODEL_STEPS_PER_RF),
        "front_i_re": front_i.real, "front_i_im": front_i.imag, "front_q_re": front_q.real, "front_q_im": front_q.imag,
        "second_i_re": blocks.second["i"].real, "second_i_im": blocks.second["i"].imag,
        "second_q_re": blocks.second["q"].real, "second_q_im": blocks.second["q"].imag,
        "ck_offset": nominal["clock"][0].real,
        "latch_i_rise": nominal["latch_i_rise"], "latch_i_fall": nominal["latch_i_fall"],
        "latch_q_rise": nominal["latch_q_rise"], "latch_q_fall": nominal["latch_q_fall"],
        "switch_edge": 2 * thermal / nominal["lo_slope"],
        "supply_nominal": float(bench.setting("vdd")),
        "supply_gain": 0.0, "supply_delay": 0.0,
    }

    # first estimates: square-wave conversion, no feedthrough, an output buffer that
    # limits at its own carrier with half the clock lines' swing as its linear range
    carrier = abs(nominal["clock"][2])
    gain = carrier / (2 / math.pi * (abs(nominal["base_i"]) + abs(nominal["base_q"])))
    out_swing, out_linear = abs(nominal["out"][2]), carrier / 2
    start = {"gain_i": gain, "gain_q": gain, "delay_i": 0.0, "delay_q": 0.0, "load_pole": 20e9,
             "lo_feed_i": 0.0, "lo_feed_q": 0.0, "rf_feed_i": 0.0, "rf_feed_q": 0.0,
             "out_swing": out_swing, "out_linear": out_linear,
             "out_pole": NO_POLE, "out_tail": 0.0, "out_rf_re": 0.0, "out_rf_im": 0.0}
    binary = compile_model()
    fit = Fit(binary, fixed, [nominal] + raised, fin)
    values, clock_error, out_error = fit.run(start)
    parameters = dict(fixed, **values)

    # supply: amplitude and delay per volt from the ripple run's sidebands (sin() on
    # VCC, so the ripple's phasor is -j times its peak)
    if "loop_ripple" in found:
        parameters["supply_gain"], parameters["supply_delay"] = supply_sensitivity(
            *found["loop_ripple"]["sidebands"], -1j * RIPPLE_PEAK, 2 * fin / 3)

    figures = {"s2d_out_ohm": source.real, "s2d_out_reactance_ohm": source.imag, "fit_runs": fit.count,
               "fit_clock_rms": float(np.sqrt(np.mean(clock_error ** 2))),
               "fit_out_rms_np": float(np.sqrt(np.mean(out_error ** 2)))}
    figures.update({f"model_{name}": value for name, value in parameters.items() if name not in ("fin", "step", "source_emf")})
    for label in ("loop", "loop_i", "loop_q"):
        if label in found:
            figures.update({f"{label}_{key}": found[label]["out_dbc"][key] for key in ("third_dbc", "fin_dbc", "image_dbc")})
    figures["loop_pout_dbm"] = power_dbm(nominal["out_dbc"]["fout_v"])
    figures["loop_clock_third_dbc"] = dbc(abs(nominal["clock"][1]), abs(nominal["clock"][2]))
    figures["loop_clock_image_dbc"] = dbc(abs(nominal["clock"][4]), abs(nominal["clock"][2]))

    # the model driven as the nominal loop run was, against it
    check = fit.model(values, nominal, "check")
    figures["check_clock_third_dbc"] = dbc(abs(check["clock"][1]), abs(check["clock"][2]))
    figures["check_clock_image_dbc"] = dbc(abs(check["clock"][4]), abs(check["clock"][2]))
    figures["check_third_dbc"] = check["out_dbc"]["third_dbc"]
    report(figures)
    return parameters, table, code, binary


def through_table(parameters):
    """The parameters of a run through the filter table, with no block-run drive."""
    return dict(parameters, drive=0, drive_i_re=0, drive_i_im=0, drive_q_re=0, drive_q_im=0,
                drive_i2_re=0, drive_i2_im=0, drive_q2_re=0, drive_q2_im=0)


def model_figures(binary, parameters, table, name="model"):
    """The model through the filter table at its fin: output tones, floor and power."""
    parameters = through_table(parameters)
    found = measure_model(run_model(binary, name, parameters, table), parameters["fin"])["out_dbc"]
    return {"third_dbc": found["third_dbc"], "fin_dbc": found["fin_dbc"], "image_dbc": found["image_dbc"],
            "floor_dbc": found["floor_dbc"], "pout_dbm": power_dbm(found["fout_v"])}


def write_parameters(path, parameters, table):
    with open(path, "w") as handle:
        handle.write("# model/enf_model.sv parameters, written by benches/model_blocks.py\n")
        for key, value in through_table(parameters).items():
            handle.write(f"{key} {value:.12g}\n")
        for frequency, gain_i, gain_q in zip(*table):
            handle.write(f"filter {frequency:.9g} {gain_i.real:.9g} {gain_i.imag:.9g} {gain_q.real:.9g} {gain_q.imag:.9g}\n")
    return path
