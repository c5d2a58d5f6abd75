# ---------------------------------------------------------------------------
# model_blocks.py   Block runs and parameters of the real-number model
# ---------------------------------------------------------------------------
"""Block runs that set the parameters of model/enf_model.sv, and the model run.

Every block deck includes the sign-off header and netlist of the bench's own
run, and under a mismatch header sets each device to what the seed drew for it
in the whole circuit (benches/mismatch.py). The runs are:

  filter   AC of the whole circuit at its operating point over all 64 codes
           (the trim search): I and Q at the gm bases per volt of RF EMF
  loop     enf_irm, enf_div2 clocked from the mixer load, enf_outbuf into
           50 ohm, driven at the gm bases by sources behind the filter's branch
           impedance at the level that the filter table gives; also with the
           I drive and the Q drive each raised by a quarter, and with a supply
           ripple at fin/36 (whole periods of it and of fin/3 in the window)
  buffer   DC transfer of enf_outbuf into its AC load

The cell gains and delays, the clock-line pole, both feedthroughs and the
output pole are fitted so that the model, driven as the loop runs were, gives
their clock-line and output tones. Latch delays, the quad switching time, the
clock-line offset and the output limiter are read directly.
"""

import cmath
import math
import os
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
LOOP_BLOCKS = ("xbias", "xirm", "xdiv", "xout")

LOOP_STOP_NS = 40
WINDOW_PERIODS = 48
RAISE = 1.25                    # drive step of the gain runs
RIPPLE_PEAK = 0.015             # 30 mVpp
RIPPLE_DIVISOR = 36             # ripple at fin/36: 4 periods in the 48-period window

# filter branch seen from the gm side, high range: 150 ohm, 120 fF, 0.5 pF coupling
SOURCE_OHM = 150
SOURCE_F = 120e-15

BOLTZMANN_OVER_Q = 8.617333e-5
MODEL_STEPS_PER_RF = 128
MODEL_SETTLE_NS = 4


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
def filter_table(range_pin):
    """Trim search; the chosen code, its worst I/Q error and its table (f, H_I, H_Q per volt of EMF)."""
    code, worst, _ = bench.trim_search(range_pin)
    table = read_table(bench.folder() / f"trim_{code[0]}{code[1]}.txt")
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


def loop_lines(fin, emf, ripple=0.0, ac=False):
    """emf = {"i": E_I, "q": E_Q}, each the complex EMF of the p side (n side opposite)."""
    vdd = float(bench.setting("vdd"))
    supply = f"dc {vdd}"
    if ripple:
        supply += f" sin({vdd} {ripple} {fin / RIPPLE_DIVISOR:.9g})"
    lines = [
        f".include {bench.header_file()}",
        f".include {bench.setting('netlist')}",
        f".include {ROOT / 'spice/enf_irm.spice'}",
        f".include {ROOT / 'spice/enf_div2.spice'}",
        "",
        "* supply and bias",
        f"vcc vcc 0 {supply}",
        "iib 0 ibias dc 100u",
        "cib ibias 0 1p",
        "xbias vcc 0 ibias vbn vb_in vb_gm vppf enf_bias",
        "",
        "* RF at the gm bases, from sources behind the filter branch",
    ]
    for name, side, sign in SIDES:
        value = sign * emf[side]
        # ngspice sin() phase is that of a sine: a cosine phasor needs 90 degrees more
        phase = math.degrees(cmath.phase(value)) + 90
        source = f"vrf{name} e{name} 0 dc 0 sin(0 {abs(value):.6g} {fin:.9g} 0 0 {phase:.6f})"
        if ac:
            source += f" ac {1 if side == 'i' else 0} {0 if sign > 0 else 180}"
        lines += [source,
                  f"rrf{name} e{name} f{name} {SOURCE_OHM}",
                  f"crf{name} f{name} 0 {SOURCE_F:.4g}",
                  f"xco{name} f{name} i{name} cap_cmim w=18.3u l=18.3u",
                  f"cbo{name} i{name} 0 50f"]
    lines += [
        "",
        "* mixer, divider clocked from the mixer load, output buffer on the clock lines",
        "xirm vcc 0 vb_gm vbn iip iin iqp iqn loip loin loqp loqn ckp ckn enf_irm",
        "xdiv vcc 0 vbn ckp ckn loip loin loqp loqn enf_div2",
        "xout vcc 0 vbn ckp ckn rfout enf_outbuf",
        "cblk rfout load 20p",
        "rload load 0 50",
        "",
    ]
    return lines


LOOP_SAVES = ["v(load)", "v(loip)", "v(loin)", "v(loqp)", "v(loqn)", "v(ckp)", "v(ckn)",
              "v(iip)", "v(iin)", "v(iqp)", "v(iqn)"]


class Blocks:
    """The block decks of one corner and sample."""

    def __init__(self, fin, range_pin):
        self.fin = fin
        self.devices = mismatch.block_devices(LOOP_BLOCKS)
        self.values = mismatch.sample_values(self.devices, fin, range_pin)
        self.sample = "_mismatch" in Path(bench.setting("header")).read_text()

    def settings(self, devices=None, couplings=True):
        """alter lines that give the deck's devices the sample's values."""
        if not self.sample:
            return []
        commands = mismatch.alters(devices or self.devices, self.values)
        if couplings:
            # the deck's own coupling caps are no part of the sample
            commands += [f"alter @c.xco{name}.c1[scale] = 1" for name, _, _ in SIDES]
        return commands

    def transfer(self):
        """EMF-to-gm-base gain at fin of the loop deck, I side (the Q side is built the same)."""
        lines = loop_lines(self.fin, {"i": 0.0, "q": 0.0}, ac=True)
        commands = self.settings() + [f"ac lin 1 {self.fin:.9g} {self.fin:.9g}",
                                      "let base = v(iip) - v(iin)",
                                      "print real(base) imag(base)"]
        text = bench.run("loop_transfer", lines + bench.control(commands))
        real = re.search(r"real\(base\)\s*=\s*(\S+)", text)
        imag = re.search(r"imag\(base\)\s*=\s*(\S+)", text)
        if not real or not imag:
            raise bench.BenchError("loop_transfer: no base gain in the log")
        # sources on both sides, in opposite phase: twice the EMF reaches the pair
        return complex(float(real[1]), float(imag[1])) / 2

    def loop(self, name, emf, ripple=0.0):
        lines = loop_lines(self.fin, emf, ripple)
        commands = self.settings() + [f"tran 1p {LOOP_STOP_NS}n 0 2p", f"wrdata {name}.txt " + " ".join(LOOP_SAVES)]
        bench.run(name, lines + [".save " + " ".join(LOOP_SAVES)] + bench.control(commands))
        return measure_loop(read_table(bench.folder() / f"{name}.txt"), self.fin, ripple)

    def buffer(self, common):
        """Limiter of enf_outbuf: half its swing and its linear input range, from a DC sweep."""
        vdd = float(bench.setting("vdd"))
        lines = [
            f".include {bench.header_file()}",
            f".include {bench.setting('netlist')}",
            f"vcc vcc 0 dc {vdd}",
            "iib 0 ibias dc 100u",
            "xbias vcc 0 ibias vbn vb_in vb_gm vppf enf_bias",
            f"vcm cm 0 dc {common:.6g}",
            "vdiff dp cm dc 0",
            "ediff dn cm dp cm -1",
            "xout vcc 0 vbn dp dn rfout enf_outbuf",
            "* the 50 ohm load through its DC block, as seen at fout",
            "rload rfout vcc 50",
        ]
        devices = [device for device in self.devices if device[0].split(".")[0] in ("xbias", "xout")]
        # two sweeps out from the balanced point, which converges where a start at full drive need not
        commands = self.settings(devices, couplings=False) + [
            "dc vdiff 0 0.4 0.005", "let out = v(rfout)", "wrdata buffer_up.txt out",
            "dc vdiff 0 -0.4 -0.005", "let out = v(rfout)", "wrdata buffer_down.txt out"]
        bench.run("buffer", lines + bench.control(commands))
        up = read_table(bench.folder() / "buffer_up.txt")
        down = read_table(bench.folder() / "buffer_down.txt")
        drive = np.concatenate([column(down, "v-sweep")[::-1], column(up, "v-sweep")[1:]])
        out = np.concatenate([column(down, "out")[::-1], column(up, "out")[1:]])
        out = out - np.interp(0.0, drive, out)
        swing = (out[-1] - out[0]) / 2
        slope = np.gradient(out, drive)[np.argmin(np.abs(drive))]
        if swing <= 0 or slope <= 0:
            raise bench.BenchError(f"buffer DC sweep: swing {swing:.4g} V, slope {slope:.4g}: RFOUT does not follow INP")
        return swing, swing / slope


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
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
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
FITTED = ["gain_i", "gain_q", "delay_i", "delay_q", "load_pole", "lo_feed_i", "lo_feed_q",
          "rf_feed_i", "rf_feed_q", "out_pole", "out_tail"]
# steps of the finite differences, and which are fitted on a log scale
STEPS = {"gain_i": 0.02, "gain_q": 0.02, "delay_i": 0.2e-12, "delay_q": 0.2e-12, "load_pole": 0.02,
         "lo_feed_i": 1e-4, "lo_feed_q": 1e-4, "rf_feed_i": 1e-3, "rf_feed_q": 1e-3, "out_pole": 0.02,
         "out_tail": 1e-14}
LOGARITHMIC = {"gain_i", "gain_q", "load_pole", "out_pole"}


def normalised(found):
    """Tones k = 1..4 referred to the LO I phase (the loop may lock in any of its states)."""
    reference = unit(found["lo_i"])
    return [found["clock"][k] / reference ** k for k in range(1, 5)], [found["out"][k] / reference ** k for k in range(1, 5)]


def residuals(model, block):
    """Relative misfit of the clock-line tones (complex), output tones (magnitude) and LO phase to the RF."""
    clock_m, out_m = normalised(model)
    clock_b, out_b = normalised(block)
    found = []
    for m, b in zip(clock_m, clock_b):
        error = (m - b) / abs(b)
        found += [error.real, error.imag]
    for m, b in zip(out_m, out_b):
        found.append(math.log(abs(m) / abs(b)))
    phase_m = unit(model["lo_i"]) ** 3 / unit(block["base_i"])
    phase_b = unit(block["lo_i"]) ** 3 / unit(block["base_i"])
    error = phase_m - phase_b
    return found + [error.real, error.imag]


class Fit:
    def __init__(self, binary, fixed, runs, fin):
        self.binary, self.fixed, self.runs, self.fin = binary, fixed, runs, fin
        self.count = 0

    def parameters(self, values, block):
        parameters = dict(self.fixed)
        parameters.update(zip(FITTED, values))
        parameters.update({"drive": 1,
                           "drive_i_re": block["base_i"].real, "drive_i_im": block["base_i"].imag,
                           "drive_q_re": block["base_q"].real, "drive_q_im": block["base_q"].imag})
        return parameters

    def misfit(self, values):
        found = []
        for index, block in enumerate(self.runs):
            self.count += 1
            run = run_model(self.binary, f"fit_{index}", self.parameters(values, block))
            found += residuals(measure_model(run, self.fin), block)
        return np.array(found)

    def align(self, values):
        """Gains to the nominal run's carrier, and the gm delays to its LO phase against the RF."""
        values = np.array(values, float)
        block = self.runs[0]
        for _ in range(2):
            model = measure_model(run_model(self.binary, "align", self.parameters(values, block)), self.fin)
            values[0:2] *= abs(block["clock"][2]) / abs(model["clock"][2])
            turn = cmath.phase((unit(block["lo_i"]) / unit(model["lo_i"])) ** 3)
            values[2:4] -= turn / (2 * np.pi * self.fin)
        return values

    def solve(self, start, iterations=8):
        values = self.align(start)
        error = self.misfit(values)
        damping = 1e-2
        for _ in range(iterations):
            jacobian = np.zeros((len(error), len(values)))
            for index, name in enumerate(FITTED):
                moved = values.copy()
                step = STEPS[name] * (values[index] if name in LOGARITHMIC else 1)
                moved[index] += step
                jacobian[:, index] = (self.misfit(moved) - error) / step
            scale = np.sqrt(np.sum(jacobian ** 2, axis=0)) + 1e-30
            normal = (jacobian / scale).T @ (jacobian / scale)
            gradient = (jacobian / scale).T @ error
            improved = False
            for _ in range(4):
                step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-9), gradient) / scale
                trial = values + step
                for index, name in enumerate(FITTED):
                    if name in LOGARITHMIC:
                        trial[index] = max(trial[index], values[index] / 3)
                try:
                    trial_error = self.misfit(trial)
                except MeasurementError:
                    damping *= 10
                    continue
                if np.sum(trial_error ** 2) < np.sum(error ** 2):
                    values, error, damping, improved = trial, trial_error, damping / 3, True
                    break
                damping *= 10
            if not improved or np.sqrt(np.mean(error ** 2)) < 0.01:
                break
        return values, error


# ---------------------------------------------------------------------------
# parameters of one corner and sample
# ---------------------------------------------------------------------------
def extract(fin, range_pin, report):
    """Every block run at fin; returns (parameters, filter table, code, block figures)."""
    code, worst, table = filter_table(range_pin)
    report({"code_i": code[0], "code_q": code[1], "trim_error": worst})
    gain_i, gain_q = filter_at(table, fin)
    emf_level = bench.SOURCE_EMF_V

    blocks = Blocks(fin, range_pin)
    transfer = blocks.transfer()
    target = {"i": emf_level * gain_i / 2 / transfer, "q": emf_level * gain_q / 2 / transfer}
    nominal = blocks.loop("loop", target)
    raised_i = blocks.loop("loop_i", {"i": target["i"] * RAISE, "q": target["q"]})
    raised_q = blocks.loop("loop_q", {"i": target["i"], "q": target["q"] * RAISE})
    rippled = blocks.loop("loop_ripple", target, ripple=RIPPLE_PEAK)
    common = float(np.mean(column(read_table(bench.folder() / "loop.txt"), "v(ckp)")
                           + column(read_table(bench.folder() / "loop.txt"), "v(ckn)")) / 2)
    out_swing, out_linear = blocks.buffer(common)

    temperature = float(bench.setting("temp"))
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    fixed = {
        "fin": fin, "source_emf": emf_level, "step": 1 / (fin * MODEL_STEPS_PER_RF),
        "ck_offset": nominal["clock"][0].real,
        "latch_i_rise": nominal["latch_i_rise"], "latch_i_fall": nominal["latch_i_fall"],
        "latch_q_rise": nominal["latch_q_rise"], "latch_q_fall": nominal["latch_q_fall"],
        "switch_edge": 2 * thermal / nominal["lo_slope"],
        "out_swing": out_swing, "out_linear": out_linear,
        "supply_nominal": float(bench.setting("vdd")),
        "supply_gain": 0.0, "supply_delay": 0.0,
    }

    # first estimates: square-wave conversion, no feedthrough
    carrier = abs(nominal["clock"][2])
    gain = carrier / (2 / math.pi * (abs(nominal["base_i"]) + abs(nominal["base_q"])))
    start = [gain, gain, 0.0, 0.0, 20e9, 0.0, 0.0, 0.0, 0.0, 20e9, 0.0]
    binary = compile_model()
    fit = Fit(binary, fixed, [nominal, raised_i, raised_q], fin)
    values, error = fit.solve(start)
    parameters = dict(fixed)
    parameters.update(zip(FITTED, values))

    # supply: amplitude and delay per volt from the ripple run's sidebands
    carrier_out, upper, lower = rippled["sidebands"]
    ripple_phasor = -1j * RIPPLE_PEAK          # sin() on VCC
    kappa = (2 * upper / (carrier_out * ripple_phasor) + 2 * lower / (carrier_out * ripple_phasor.conjugate())) / 2
    parameters["supply_gain"] = kappa.real
    parameters["supply_delay"] = -kappa.imag / (2 * math.pi * 2 * fin / 3)

    figures = {"fit_runs": fit.count, "fit_rms": float(np.sqrt(np.mean(error ** 2)))}
    figures.update({f"model_{name}": value for name, value in parameters.items() if name not in ("fin", "step", "source_emf")})
    for label, found in (("loop", nominal), ("loop_i", raised_i), ("loop_q", raised_q)):
        figures.update({f"{label}_{key}": found["out_dbc"][key] for key in ("third_dbc", "fin_dbc", "image_dbc")})
    figures["loop_pout_dbm"] = power_dbm(nominal["out_dbc"]["fout_v"])
    figures["loop_clock_third_dbc"] = dbc(abs(nominal["clock"][1]), abs(nominal["clock"][2]))
    figures["loop_clock_image_dbc"] = dbc(abs(nominal["clock"][4]), abs(nominal["clock"][2]))

    # the model driven as the nominal loop run was, against it
    check = measure_model(run_model(binary, "check", fit.parameters(values, nominal)), fin)
    figures["check_clock_third_dbc"] = dbc(abs(check["clock"][1]), abs(check["clock"][2]))
    figures["check_clock_image_dbc"] = dbc(abs(check["clock"][4]), abs(check["clock"][2]))
    figures["check_third_dbc"] = check["out_dbc"]["third_dbc"]
    report(figures)
    return parameters, table, code, binary


def model_figures(binary, parameters, table, name="model"):
    """The model through the filter table at its fin: output tones, floor and power."""
    parameters = dict(parameters, drive=0, drive_i_re=0, drive_i_im=0, drive_q_re=0, drive_q_im=0)
    found = measure_model(run_model(binary, name, parameters, table), parameters["fin"])["out_dbc"]
    return {"third_dbc": found["third_dbc"], "fin_dbc": found["fin_dbc"], "image_dbc": found["image_dbc"],
            "floor_dbc": found["floor_dbc"], "pout_dbm": power_dbm(found["fout_v"])}


def write_parameters(path, parameters, table):
    with open(path, "w") as handle:
        handle.write("# model/enf_model.sv parameters, written by benches/model_blocks.py\n")
        for key, value in parameters.items():
            handle.write(f"{key} {value:.12g}\n")
        for frequency, gain_i, gain_q in zip(*table):
            handle.write(f"filter {frequency:.9g} {gain_i.real:.9g} {gain_i.imag:.9g} {gain_q.real:.9g} {gain_q.imag:.9g}\n")
    return path


def environment_point():
    text = os.environ.get("SIGNOFF_POINT")
    if not text:
        raise bench.BenchError("SIGNOFF_POINT is not set: the row names the point")
    return bench.point(text)
