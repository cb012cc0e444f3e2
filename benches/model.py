#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402
from runs import finish, run, start  # noqa: E402

ROOT = Path.cwd()
BENCHES = Path(__file__).resolve().parent

# CHANNELS
# as in the settle bench: ch1 0.3 V, ch2 1.3 V, ch3 0.6 V, ch4 1.6 V, the rest mid-range, each behind 10 kohm
CHANNELS = (0.95, 0.3, 1.3, 0.6, 1.6, 0.95, 0.95, 0.95)
SOURCE_OHMS = 10e3

# TESTER SEQUENCE
# ch1, then the changes ch1 to ch2 and back, ch3, then ch3 to ch4 and back. A selection that only sets up the
# next change gets 2 us, a measured one 4 us, so the final value is read before the next word is shifted in.
ORDER = (1, 2, 1, 3, 4, 3)
MEASURED = (False, True, True, False, True, True)
FIRST = 10e-6             # the tester waits 10 us after releasing pd
RELEASE = 200e-9          # pd falls, as in the settle bench
NAMES = ("rise_low", "fall_low", "rise_high", "fall_high")

# SUPPLY RIPPLE
RIPPLE_HZ = {"100k": 100e3, "1m": 1e6, "10m": 10e6}
RIPPLE_V = 0.01
RIPPLE_SETTLE = 4e-6      # after the channel is selected
RIPPLE_WINDOW = 20e-6     # two periods at 100 kHz, whole periods at every frequency

# 1 mV band, final value averaged 3.1 to 3.3 us after the load edge, as in the settle bench
BAND = 1e-3
FINAL = (3.1e-6, 3.3e-6)

# LOADS
# The parameters come from block runs at REFERENCE, whatever the load under test, so the model must follow the
# load by its own equations. The output pair is fitted at two more loads for its law. The supply rejection is
# compared at REFERENCE only.
REFERENCE = 20e-12
PAIR_LOADS = (10e-12, 40e-12)
# a run at REFERENCE also compares the settling at the smallest and largest tester loads
OTHER_LOADS = (5e-12, 50e-12)
SINK_LOAD = 40e-12        # the load of model_sink.sp, where the sink sets the whole fall

# WAKE-UP
# pd_h falls at WAKE_RELEASE in model_wake.sp. The parked pad's final value is its mean over WAKE_FINAL after the
# release, and its tail is timed from TAIL to BAND above it.
WAKE_RELEASE = 2e-6
WAKE_FINAL = (10e-6, 12e-6)
TAIL = 4e-3

# FORCE EXIT
# Channel 3 (0.6 V) observed, the tester takes the reading at EXIT_READ and connects its source at EXIT_CONNECT,
# channel 3 forced, the tester lets go at EXIT_RELEASE, and a word that leaves force. The pad's final value is
# taken over WAKE_FINAL after that word's load edge.
EXIT_CHANNEL = 3
EXIT_STARTS = (FIRST, FIRST + 3e-6, FIRST + 6e-6)
EXIT_CODES = (8 | EXIT_CHANNEL, 16 | 8 | EXIT_CHANNEL, 8 | EXIT_CHANNEL)
EXIT_READ = FIRST + 2.4e-6
EXIT_CONNECT = FIRST + 2.5e-6
EXIT_RELEASE = FIRST + 5.5e-6
TESTER_RELAY = 50.0

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# MEASUREMENTS

def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (20p, 1meg, 3.3)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*\s*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def printed_values(text, names):
    """The values of 'name = number' lines in a simulator's output, for each of the names; every one is required."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if name in names:
            found[name] = float(word)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"no finite value printed for {', '.join(missing)}")
    return found


def time_average(time, volts, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, volts)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def last_exit(time, volts, start, stop, level, band):
    """Seconds from start to the last exit of the waveform from the band of half-width band around level, looked
    for up to stop, interpolated."""
    inside = (time >= start) & (time <= stop)
    times, excess = time[inside], np.abs(volts[inside] - level) - band
    if len(times) < 2 or excess[-1] > 0:
        raise ValueError(f"the waveform is outside {band:g} V of {level:g} V at {stop:g} s")
    crossings = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if len(crossings) == 0:
        raise ValueError(f"the waveform never leaves {band:g} V of {level:g} V after {start:g} s")
    k = crossings[-1]
    return times[k] + (times[k + 1] - times[k]) * excess[k] / (excess[k] - excess[k + 1]) - start


def settling_time(time, volts, load, final=FINAL):
    """Seconds from the load edge to the last exit from the 1 mV band around the final value, the mean over the
    window final after the edge."""
    level = time_average(time, volts, load + final[0], load + final[1])
    return last_exit(time, volts, load, load + final[1], level, BAND)


def wake_tail(time, volts, release, final=WAKE_FINAL):
    """(seconds to the last exit from 1 mV of the final value, final value, time constant of the tail) of a pad
    after the release of power-down. The final value is the mean over the window final after the release, and the
    time constant comes from the last exits from TAIL and from BAND, as of an exponential approach."""
    level = time_average(time, volts, release + final[0], release + final[1])
    wake = last_exit(time, volts, release, release + final[1], level, BAND)
    start = last_exit(time, volts, release, release + final[1], level, TAIL)
    if start >= wake:
        raise ValueError(f"the pad enters {TAIL:g} V of its final value no earlier than {BAND:g} V")
    return wake, level, (wake - start) / math.log(TAIL / BAND)


def first_crossing(time, volts, start, level, rising):
    """First time after start where the waveform reaches level, going up or down, interpolated."""
    after = time >= start
    times, values = time[after], (volts[after] - level) * (1 if rising else -1)
    beyond = np.nonzero(values >= 0)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise ValueError(f"the waveform does not cross {level:g} V after {start:g} s")
    k = beyond[0]
    return times[k - 1] + (times[k] - times[k - 1]) * values[k - 1] / (values[k - 1] - values[k])


def slew_rate(time, volts, start, low, high):
    """Mean slope from 30 to 70 % of a step from low to high after start, signed."""
    span = high - low
    marks = [first_crossing(time, volts, start, low + share * span, span > 0) for share in (0.3, 0.7)]
    return 0.4 * span / (marks[1] - marks[0])


def lift(time, node, pad, start, low, high):
    """Mean of the input node above its final value while the pad slews from 30 to 70 % of a step after start."""
    span = high - low
    marks = [first_crossing(time, pad, start, low + share * span, span > 0) for share in (0.3, 0.7)]
    return time_average(time, node, *marks) - high


def crossover(frequency, loop):
    """First frequency where the loop gain falls through 1, interpolated on log scales."""
    gain = np.abs(loop)
    below = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    if len(below) == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    k = below[0]
    share = math.log(gain[k]) / math.log(gain[k] / gain[k + 1])
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))


def loop_model(frequency, dc_gain, unity, pair, quality, tau_pad):
    """Integrator with finite gain, output pole pair and the pole of Rs with the load."""
    s = 2j * math.pi * np.asarray(frequency)
    w_u, w_0 = 2 * math.pi * unity, 2 * math.pi * pair
    return dc_gain / (1 + s * dc_gain / w_u) / (1 + s / (quality * w_0) + (s / w_0) ** 2) / (1 + s * tau_pad)


def fit_loop(frequency, loop, tau_pad, low=1 / 3, high=5.0):
    """(dc_gain, unity, pair, quality) of loop_model, fitted to the measured loop gain from low to high times its
    crossover, in log magnitude and phase."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 10 or not np.all(np.isfinite(loop)) or frequency[0] > 10:
        raise ValueError("the loop gain is not a finite sweep from 10 Hz or below")
    at_one_hz = abs(interpolate(frequency, loop, 1.0))
    found = crossover(frequency, loop)
    band = (frequency > low * found) & (frequency < high * found)
    points, measured = frequency[band], loop[band]

    def gain(unity):
        # the dominant pole lies near 1 Hz, so the gain there is a little below the DC gain
        return at_one_hz / math.sqrt(1 - min(at_one_hz / unity, 0.5) ** 2)

    def residual(x):
        ratio = np.log(loop_model(points, gain(math.exp(x[0])), *np.exp(x), tau_pad) / measured)
        # the phase of a ratio near 1 needs no unwrapping
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    x = np.log([found, 8 * found, 1.0])
    for _ in range(100):
        r = residual(x)
        jacobian = np.stack([(residual(x + step) - r) / 1e-6 for step in np.eye(3) * 1e-6], axis=1)
        change = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        x += np.clip(change, -0.5, 0.5)
        if np.max(np.abs(change)) < 1e-9:
            break
    else:
        raise ValueError("the fit of the loop gain did not converge")
    unity, pair, quality = np.exp(x)
    dc_gain = gain(unity)
    return dc_gain, unity, pair, quality


def amplitude(time, volts, frequency, start, periods):
    """Amplitude of the component at frequency, correlated over whole periods from start."""
    if periods < 1 or periods != int(periods):
        raise ValueError("the window must hold whole periods")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, volts) * np.exp(-2j * math.pi * frequency * points)
    integral = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return float(abs(2 * integral / (stop - start)))


def interpolate(frequency, response, at):
    """A complex response at one frequency, interpolated on a log frequency scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"the sweep does not reach {at:g} Hz")
    scale = np.log(frequency)
    return complex(np.interp(math.log(at), scale, response.real), np.interp(math.log(at), scale, response.imag))


def pair_law(loads, pairs, c_pad):
    """(exponent, damping) of the output pair against the load from fits at two loads: the pair's frequency as a
    power of the pad's whole capacitance, and 1 / (Q omega_0) in s/F, linear in the load."""
    (low, high), ((f_low, q_low), (f_high, q_high)) = loads, pairs
    if not 0 < low < high or min(f_low, f_high, q_low, q_high) <= 0:
        raise ValueError("the pair law needs two rising loads and positive fits")
    exponent = math.log(f_high / f_low) / math.log((high + c_pad) / (low + c_pad))
    damping = (1 / (q_high * 2 * math.pi * f_high) - 1 / (q_low * 2 * math.pi * f_low)) / (high - low)
    return exponent, damping


def drv_capacitance(sink, rate, load, c_pad):
    """Capacitance that the sink discharges besides the load and the pad's own, from the falling rate (V/s,
    negative) that it sets."""
    if sink <= 0 or rate >= 0:
        raise ValueError(f"a sink of {sink:g} A and a falling rate of {rate:g} V/s do not make a fall")
    found = sink / -rate - load - c_pad
    if found < 0:
        raise ValueError(f"the fall into {load:g} F is faster than the sink allows")
    return found


def undershoot(time, volts, start, final):
    """How far a fall after start goes below its final value, the mean over the window final."""
    level = time_average(time, volts, *final)
    after = (time > start) & (time < final[1])
    if not np.any(after):
        raise ValueError(f"the waveform holds nothing after {start:g} s")
    return level - float(np.min(volts[after]))


def bisect(measure, target, low, high, steps=12):
    """The value between low and high at which measure, rising with it, reaches target."""
    if not measure(low) <= target <= measure(high):
        raise ValueError(f"{target:g} lies outside what {low:g} to {high:g} give")
    for _ in range(steps):
        middle = (low + high) / 2
        if measure(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def read_columns(path, columns):
    """A wrdata or trace file as an array of the given number of columns, every value finite."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} does not hold {columns} finite columns")
    return data


# RUNS

def ngspice(deck, folder, name=None, replace=(), background=False):
    """Copies a deck of benches/ into the run folder, where it finds model.spice, and runs it; name and replace
    give a variant of the deck its own file and text. In the background it returns the started run for finish()."""
    text = (BENCHES / deck).read_text()
    for old, new in replace:
        if old not in text:
            raise ValueError(f"{deck} holds no {old!r}")
        text = text.replace(old, new)
    name = name or deck
    (folder / name).write_text(text)
    command = (["ngspice", "-b", name], name.replace(".sp", ".log"), folder)
    return start(*command) if background else run(*command)


def loads():
    """Start of each selection, the load edge of each and the end of the run."""
    starts, edges, start = [], [], FIRST
    for measured in MEASURED:
        starts.append(start)
        edges.append(stimulus.load_edge(start))
        start += 4e-6 if measured else 2e-6
    return starts, edges, edges[-1] + FINAL[1] + 0.1e-6


def tester_events(path, starts, codes, channels=CHANNELS, tester=()):
    """The register's pins as time-ordered events at the middle of each tester edge, the channel voltages and
    the tester's own events (time, pin, value)."""
    events = [(0.0, f"ain{k}", volts) for k, volts in enumerate(channels)]
    events += list(tester)
    events.append((RELEASE + stimulus.EDGE / 2, "pd", 0))
    for start, code in zip(starts, codes):
        clock, data, load, _ = stimulus.selection(start, code)
        for pin, points in (("tck", clock), ("tdi", data), ("tld", load)):
            events += [(time + stimulus.EDGE / 2, pin, level) for time, level in points]
    events.sort(key=lambda event: event[0])
    Path(path).write_text("".join(f"{time * 1e9:.3f} {pin} {level}\n" for time, pin, level in events))


def includes(folder, cload, register=True):
    """model.spice in the run folder, which every deck includes: the corner's header, the netlist, the kit's
    standard cells and, with register, the register through d_cosim."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f".param cref={REFERENCE:g}"]
    if not re.search(r"(?im)^\.param\s+cload\s*=", header):
        lines.append(f".param cload={cload:g}")
    lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    lines.append(f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
    if register:
        lines.append(".include tap.spice")

        # ngspice lowers the case of a path in sim_args, so the register is compiled into the run folder
        tap = (BENCHES / "sopab_tap.inc").read_text().replace("$ROOT/build/sopab_tap.vvp", "./sopab_tap.vvp")
        (folder / "tap.spice").write_text(tap)
        run(["iverilog", "-g2012", "-o", str(folder / "sopab_tap.vvp"), str(ROOT / "rtl/sopab_tap.sv")],
            "iverilog_tap.log", folder)
    (folder / "model.spice").write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """The model's wrapper behind the tester events of model_tb.sv, compiled into the run folder."""
    run(["iverilog", "-g2012", "-o", str(folder / "model_tb.vvp"), str(BENCHES / "model_tb.sv"),
         str(ROOT / "model/sopab.sv"), str(ROOT / "model/sopab_model.sv"), str(ROOT / "rtl/sopab_tap.sv")],
        "iverilog_model.log", folder)


def write_parameters(path, parameters):
    """A parameter file of the model, one NAME VALUE line each."""
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def prepare(folder, cload):
    """The include files of the decks, the compiled register and the compiled model, in the run folder."""
    includes(folder, cload)
    compile_model(folder)

    sources = []
    for k, volts in enumerate(CHANNELS):
        sources += [f"vs{k} s{k} 0 {volts}", f"rs{k} s{k} ain{k} {SOURCE_OHMS:g}"]
    (folder / "sources.spice").write_text("\n".join(sources) + "\n")

    # The same changes on the block alone, 3 us apart. Each step's starting level is set 1.5 us ahead of it.
    levels = [CHANNELS[channel] for channel in ORDER]
    steps = [(2e-6 + 3e-6 * n, before, after) for n, (before, after) in
             enumerate((levels[k - 1], levels[k]) for k in range(1, len(ORDER)) if MEASURED[k])]
    words, level = [f"0 {steps[0][1]}"], steps[0][1]
    for start, before, after in steps:
        words += [f"{start - 1.5e-6:g} {level}", f"{start - 1.5e-6 + 1e-9:g} {before}", f"{start:g} {before}",
                  f"{start + 1e-9:g} {after}"]
        level = after
    lines = ["vsrc src 0 pwl("] + [f"+ {' '.join(words[n:n + 4])}" for n in range(0, len(words), 4)] + ["+ )"]
    lines.append(f".csparam tstop={steps[-1][0] + 3e-6:g}")
    (folder / "steps.spice").write_text("\n".join(lines) + "\n")
    return steps


def model_run(folder, name, events, stop, supply, ripple_hz=0.0, start=0.0, parameters="model.params"):
    """Runs the model behind the register and returns its trace: seconds, pad volts and channel 0's node."""
    arguments = ["vvp", "-n", "model_tb.vvp", f"+sopab_params={parameters}", f"+events={events}", f"+trace={name}.txt",
                 f"+vdda={supply}", f"+stop_ns={stop * 1e9:.3f}", f"+from_ns={start * 1e9:.3f}"]
    if ripple_hz:
        arguments += [f"+ripple_hz={ripple_hz}", f"+ripple_v={RIPPLE_V}"]
    run(arguments, f"{name}_vvp.log", folder)
    data = read_columns(folder / f"{name}.txt", 4)
    return data[:, 0] * 1e-9, data[:, 1], data[:, 3]


def exit_sequence(folder, stop):
    """The force exit's tester words in exit.stim, with the tester's times for model_exit.sp."""
    stimulus.write(folder / "exit.stim", [(start, code, stimulus.HIGH) for start, code in zip(EXIT_STARTS, EXIT_CODES)])
    times = f".param tread={EXIT_READ:g} tconnect={EXIT_CONNECT:g} trelease={EXIT_RELEASE:g}\n"
    (folder / "exit.stim").write_text((folder / "exit.stim").read_text() + times + f".csparam tstop={stop:g}\n")


def main(background):
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    cload = spice_number(os.environ.get("SIGNOFF_CLOAD", "20p"))
    at_reference = abs(cload - REFERENCE) < 1e-3 * REFERENCE
    steps = prepare(folder, cload)
    starts, edges, stop = loads()
    tester_events(folder / "settle.events", starts, [8 | channel for channel in ORDER])
    selections = [(start, 8 | channel, stimulus.HIGH) for start, channel in zip(starts, ORDER)]
    stimulus.write(folder / "model.stim", selections)
    (folder / "model.stim").write_text((folder / "model.stim").read_text() + f".csparam tstop={stop:g}\n")
    exit_edge = stimulus.load_edge(EXIT_STARTS[-1])
    exit_stop = exit_edge + WAKE_FINAL[1] + 0.1e-6
    exit_sequence(folder, exit_stop)

    # TRANSISTORS
    # The transistor runs take no parameter of the model, so they run beside the block runs.
    # the load under test takes the decks' own names, and each other load a suffix of its own
    tags = {cload: ""}
    tags.update({load: f"_{round(load * 1e12)}p" for load in (OTHER_LOADS if at_reference else ())})
    settles = {}
    for load, tag in tags.items():
        variant = [(".include model.stim", f".include model.stim\n.param cload={load:g}"),
                   ("settle.txt", f"settle{tag}.txt")] if tag else []
        settles[load] = ngspice("model_settle.sp", folder, f"model_settle{tag}.sp", variant, background=True)
    background += settles.values()
    exit_run = ngspice("model_exit.sp", folder, background=True)
    background.append(exit_run)
    if at_reference:
        psrr_run = ngspice("model_psrr.sp", folder, background=True)
        background.append(psrr_run)

    # BLOCKS
    blocks = printed_values(ngspice("model_blocks.sp", folder), [
        "r_on", "r_park", "r_force", "rs", "i_sink", "supply_1_re", "supply_1_im", "supply_10m_re",
        "supply_10m_im", "c_in", "c_pad"])
    if blocks["i_sink"] <= 0:
        raise ValueError(f"the sink carries {blocks['i_sink']:g} A out of the pad")
    vos = printed_values(ngspice("model_offset.sp", folder), ["vos"])["vos"]
    forced = printed_values(ngspice("model_force.sp", folder), ["path_low", "path_mid", "path_high"])
    ngspice("model_wake.sp", folder)
    wake_data = read_columns(folder / "wake.txt", 2)
    wake, floor, wake_tau = wake_tail(wake_data[:, 0], wake_data[:, 1], WAKE_RELEASE)

    # LOOP
    # at the reference load for the parameters, and at two more for the pair's law
    fits = {}
    for load in (REFERENCE, *PAIR_LOADS):
        name = f"loop_{round(load * 1e12)}p"
        ngspice("model_loop.sp", folder, f"model_{name}.sp", [("{cref}", f"{load:g}"), ("loop.txt", f"{name}.txt")])
        loop_data = read_columns(folder / f"{name}.txt", 3)
        fits[load] = (loop_data[:, 0], loop_data[:, 1] + 1j * loop_data[:, 2],
                      fit_loop(loop_data[:, 0], loop_data[:, 1] + 1j * loop_data[:, 2],
                               blocks["rs"] * (load + blocks["c_pad"])))
    frequency, loop, (dc_gain, unity, pair, quality) = fits[REFERENCE]
    tau_pad = blocks["rs"] * (REFERENCE + blocks["c_pad"])
    exponent, damping = pair_law(PAIR_LOADS, [fits[load][2][2:] for load in PAIR_LOADS], blocks["c_pad"])

    ngspice("model_steps.sp", folder)
    step_data = read_columns(folder / "steps.txt", 4)
    time, pad, node = step_data[:, 0], step_data[:, 1], step_data[:, 3]
    rates = [slew_rate(time, pad, *step) for step in steps]
    rising = float(np.mean([rate for rate in rates if rate > 0]))
    falling = float(-np.mean([rate for rate in rates if rate < 0]))

    # While a rise slews, the tail node follows the pad and drags amux up through the pair's gate-source
    # capacitance, by that capacitance times the slew rate and the source and switch resistance.
    lifts = [lift(time, node, pad, *step) for step in steps if step[2] > step[1]]
    gate_source = float(np.mean(lifts)) / ((SOURCE_OHMS + blocks["r_on"]) * rising)

    ngspice("model_sink.sp", folder)
    sink_data = read_columns(folder / "sink.txt", 2)
    sink_rate = slew_rate(sink_data[:, 0], sink_data[:, 1], 2e-6, 1.3, 0.3)
    c_drv = drv_capacitance(blocks["i_sink"], sink_rate, SINK_LOAD, blocks["c_pad"])

    # Open-loop supply gain: the closed-loop gain times 1 + L at the same frequency, taken back from the pad to drv
    # through Rs and the load, since the model adds it at drv. Each is taken with the sign of its real part,
    # because the model's supply terms are real.
    def open_loop(at, real, imag):
        gain = complex(blocks[real], blocks[imag]) * (1 + interpolate(frequency, loop, at))
        gain *= 1 + 2j * math.pi * at * tau_pad
        return math.copysign(abs(gain), gain.real)

    # The offset's spread stays out, since the transistors here are the nominal part.
    parameters = {
        "RSOURCE": SOURCE_OHMS, "CLOAD": cload, "RLOAD": 1e6,
        "R_ON": blocks["r_on"], "R_PARK": blocks["r_park"], "R_FORCE": blocks["r_force"],
        "R_PATH_LOW": forced["path_low"], "R_PATH_MID": forced["path_mid"], "R_PATH_HIGH": forced["path_high"],
        "C_IN": blocks["c_in"],
        "C_GS": gate_source, "VOS": vos, "VOS_SIGMA": 0.0,
        "SR_RISE": rising, "SR_FALL": falling, "I_SINK": blocks["i_sink"], "C_DRV": c_drv,
        "A0": dc_gain, "F_U": unity, "F_0": pair, "Q_0": quality,
        "C_REF": REFERENCE, "PAIR_EXPONENT": exponent, "PAIR_DAMPING": damping,
        "RS": blocks["rs"], "C_PAD": blocks["c_pad"],
        "G_SUPPLY_LF": open_loop(1.0, "supply_1_re", "supply_1_im"),
        "G_SUPPLY_HF": open_loop(10e6, "supply_10m_re", "supply_10m_im"),
        "VDDA_NOMINAL": supply, "T_WAKE": wake, "TAU_WAKE": wake_tau, "V_FLOOR": floor,
    }

    # WIND-UP
    # The bound on the first stage's lead is set so that the model's fall from 1.3 to 0.3 V into SINK_LOAD
    # undershoots as far as the transistors' fall in model_sink.sp.
    sink_undershoot = undershoot(sink_data[:, 0], sink_data[:, 1], 2e-6, (3.8e-6, 4e-6))
    tester_events(folder / "windup.events", [FIRST, FIRST + 2e-6], [8 | 2, 8 | 1])
    fall_edge = stimulus.load_edge(FIRST + 2e-6)

    def model_undershoot(bound):
        write_parameters(folder / "windup.params", dict(parameters, CLOAD=SINK_LOAD, WINDUP=bound))
        time, pad, _ = model_run(folder, "model_windup", "windup.events", fall_edge + 2e-6, supply,
                                 start=fall_edge - 0.1e-6, parameters="windup.params")
        return undershoot(time, pad, fall_edge, (fall_edge + 1.7e-6, fall_edge + 1.9e-6))

    windup = bisect(model_undershoot, sink_undershoot, 0.0, 0.2, steps=8)
    parameters["WINDUP"] = windup
    write_parameters(folder / "model.params", parameters)

    # MODEL
    model_times = {}
    for load, tag in tags.items():
        name = f"model_settle{tag}"
        write_parameters(folder / f"{name}.params", dict(parameters, CLOAD=load))
        time, pad, _ = model_run(folder, name, "settle.events", stop, supply, parameters=f"{name}.params")
        model_times[load] = [settling_time(time, pad, edges[k]) for k in range(len(ORDER)) if MEASURED[k]]

    psrr_start = stimulus.load_edge(FIRST) + RIPPLE_SETTLE
    model_psrr = {}
    if at_reference:
        tester_events(folder / "psrr.events", [FIRST], [8])
        for name, hz in RIPPLE_HZ.items():
            time, pad, _ = model_run(folder, f"model_psrr_{name}", "psrr.events", psrr_start + RIPPLE_WINDOW, supply,
                                     hz, psrr_start)
            model_psrr[name] = -20 * math.log10(amplitude(time, pad, hz, psrr_start, round(RIPPLE_WINDOW * hz))
                                                / RIPPLE_V)

    # The model's force exit takes the tester's source from its own reading.
    tester_events(folder / "exit_reading.events", EXIT_STARTS[:1], EXIT_CODES[:1])
    time, pad, _ = model_run(folder, "model_exit_reading", "exit_reading.events", EXIT_READ, supply,
                             start=EXIT_READ - 0.1e-6)
    reading = float(pad[-1])
    tester = [(EXIT_CONNECT, "tester_v", reading), (EXIT_CONNECT, "tester_r", TESTER_RELAY),
              (EXIT_RELEASE, "tester_r", 1e30)]
    tester_events(folder / "exit.events", EXIT_STARTS, EXIT_CODES, tester=tester)
    time, pad, _ = model_run(folder, "model_exit", "exit.events", exit_stop, supply, start=exit_edge - 0.1e-6)
    model_exit = settling_time(time, pad, exit_edge, WAKE_FINAL)

    # TRANSISTORS
    transistor_times = {}
    for load, started in settles.items():
        finish(started)
        settle_data = read_columns(folder / f"settle{tags[load]}.txt", 2)
        transistor_times[load] = [settling_time(settle_data[:, 0], settle_data[:, 1], edges[k])
                                  for k in range(len(ORDER)) if MEASURED[k]]
    if at_reference:
        transistor_psrr = printed_values(finish(psrr_run), [f"psrr_{name}_db" for name in RIPPLE_HZ])
    finish(exit_run)
    exit_data = read_columns(folder / "exit.txt", 2)
    transistor_exit = settling_time(exit_data[:, 0], exit_data[:, 1], exit_edge, WAKE_FINAL)

    # FIGURES
    for load, suffix in tags.items():
        errors = [100 * (model - transistor) / transistor
                  for model, transistor in zip(model_times[load], transistor_times[load])]
        print(f"settle_error{suffix}_pct = {worst(errors):.4g}")
        for name, transistor, model in zip(NAMES, transistor_times[load], model_times[load]):
            print(f"transistor_settle_{name}{suffix}_us = {transistor * 1e6:.4g}")
            print(f"model_settle_{name}{suffix}_us = {model * 1e6:.4g}")
    if at_reference:
        for name in RIPPLE_HZ:
            measured = transistor_psrr[f"psrr_{name}_db"]
            print(f"psrr_{name}_db = {measured:.4g}")
            print(f"model_psrr_{name}_db = {model_psrr[name]:.4g}")
            print(f"psrr_{name}_error_db = {model_psrr[name] - measured:.4g}")
    else:
        print(f"not run at {cload * 1e12:g} pF: the supply rejection, whose figures are measured at "
              f"{REFERENCE * 1e12:g} pF only")
    print(f"force_exit_error_pct = {100 * (model_exit - transistor_exit) / transistor_exit:.4g}")
    print(f"transistor_exit_us = {transistor_exit * 1e6:.4g}")
    print(f"model_exit_us = {model_exit * 1e6:.4g}")
    print(f"model_exit_reading_v = {reading:.6g}")
    print(f"r_on_ohm = {blocks['r_on']:.4g}")
    print(f"r_park_ohm = {blocks['r_park']:.4g}")
    print(f"r_force_ohm = {blocks['r_force']:.4g}")
    for level in ("low", "mid", "high"):
        print(f"path_{level}_ohm = {forced[f'path_{level}']:.4g}")
    print(f"c_in_pf = {blocks['c_in'] * 1e12:.4g}")
    print(f"c_gs_pf = {gate_source * 1e12:.4g}")
    print(f"vos_mv = {vos * 1e3:.4g}")
    print(f"slew_rise_v_per_us = {rising * 1e-6:.4g}")
    print(f"slew_fall_v_per_us = {falling * 1e-6:.4g}")
    print(f"sink_ua = {blocks['i_sink'] * 1e6:.4g}")
    print(f"slew_fall_40p_v_per_us = {-sink_rate * 1e-6:.4g}")
    print(f"c_drv_pf = {c_drv * 1e12:.4g}")
    print(f"undershoot_40p_mv = {sink_undershoot * 1e3:.4g}")
    print(f"windup_mv = {windup * 1e3:.4g}")
    print(f"wake_us = {wake * 1e6:.4g}")
    print(f"wake_tail_us = {wake_tau * 1e6:.4g}")
    print(f"floor_mv = {floor * 1e3:.4g}")
    print(f"dc_gain_db = {20 * math.log10(dc_gain):.4g}")
    print(f"crossover_mhz = {unity * 1e-6:.4g}")
    print(f"pair_mhz = {pair * 1e-6:.4g}")
    print(f"pair_q = {quality:.4g}")
    for load in PAIR_LOADS:
        print(f"pair_{round(load * 1e12)}p_mhz = {fits[load][2][2] * 1e-6:.4g}")
        print(f"pair_{round(load * 1e12)}p_q = {fits[load][2][3]:.4g}")
    print(f"pair_exponent = {exponent:.4g}")
    print(f"pair_damping_ns_per_pf = {damping * 1e9 * 1e-12:.4g}")
    print(f"rs_ohm = {blocks['rs']:.4g}")
    print(f"c_pad_pf = {blocks['c_pad'] * 1e12:.4g}")
    print(f"supply_gain_lf_db = {20 * math.log10(abs(parameters['G_SUPPLY_LF'])):.4g}")
    print(f"supply_gain_hf_db = {20 * math.log10(abs(parameters['G_SUPPLY_HF'])):.4g}")


def stop_all(started):
    """Ends the tool runs that are still going and closes their logs."""
    for _, _, stream, process in started:
        if process.poll() is None:
            process.kill()
            process.wait()
        stream.close()


if __name__ == "__main__":
    started = []
    try:
        main(started)
    finally:
        stop_all(started)
