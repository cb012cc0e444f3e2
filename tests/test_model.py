import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import modeldc  # noqa: E402
import stimulus  # noqa: E402


def exponential(load, start, before, after, tau, stop=4e-6, step=1e-9):
    """A step from before to after that begins start seconds after the load edge and settles with tau."""
    time = np.arange(load - 0.1e-6, load + stop, step)
    since = np.clip(time - load - start, 0, None)
    return time, after + (before - after) * np.exp(-since / tau)


class SettlingTime(unittest.TestCase):
    def test_exponential_rise_and_fall(self):
        # 40 ns gap, then 1 V settling with 50 ns: the band is left at 40 ns + 50 ns * ln(1000)
        expected = 40e-9 + 50e-9 * math.log(1000)
        for before, after in ((0.3, 1.3), (1.3, 0.3)):
            time, volts = exponential(10e-6, 40e-9, before, after, 50e-9)
            self.assertAlmostEqual(model.settling_time(time, volts, 10e-6), expected, delta=0.2e-9)

    def test_timed_from_the_load_edge(self):
        time, volts = exponential(10e-6, 40e-9, 0.3, 1.3, 50e-9)
        self.assertAlmostEqual(model.settling_time(time, volts, 9.9e-6) - model.settling_time(time, volts, 10e-6),
                               0.1e-6, delta=0.2e-9)

    def test_last_exit_after_a_late_excursion(self):
        time, volts = exponential(10e-6, 40e-9, 0.3, 1.3, 50e-9)
        # a 3 mV bump from 800 to 900 ns after the load edge, inside the window
        bump = (time > 10.8e-6) & (time < 10.9e-6)
        volts = volts + 3e-3 * bump * np.sin(np.pi * (time - 10.8e-6) / 0.1e-6)
        exit_time = model.settling_time(time, volts, 10e-6)
        self.assertGreater(exit_time, 0.85e-6)
        self.assertLess(exit_time, 0.9e-6)

    def test_final_value_is_the_average_of_its_window(self):
        time, volts = exponential(10e-6, 40e-9, 0.3, 1.3, 50e-9)
        # 0.8 mV of offset in the final window moves the band, so the exit comes later
        shifted = volts + 0.8e-3 * ((time > 13.1e-6) & (time < 13.3e-6))
        self.assertGreater(model.settling_time(time, shifted, 10e-6), model.settling_time(time, volts, 10e-6) + 50e-9)

    def test_unsettled_fails(self):
        time, volts = exponential(10e-6, 40e-9, 0.3, 1.3, 1e-6)
        with self.assertRaises(ValueError):
            model.settling_time(time, volts, 10e-6)

    def test_short_waveform_fails(self):
        time, volts = exponential(10e-6, 40e-9, 0.3, 1.3, 50e-9, stop=3e-6)
        with self.assertRaises(ValueError):
            model.settling_time(time, volts, 10e-6)

    def test_no_change_fails(self):
        time = np.arange(0, 4e-6, 1e-9)
        with self.assertRaises(ValueError):
            model.settling_time(time, np.full_like(time, 0.3), 0.1e-6)

    def test_final_value_from_a_later_window(self):
        # 1 us time constant: about 6.4 us to the band around the mean 10 to 12 us after the edge
        time, volts = exponential(10e-6, 0.0, 0.6, 0.0003, 1e-6, stop=12.1e-6)
        left = 0.5997 * (math.exp(-10) - math.exp(-12)) / 2
        expected = 1e-6 * math.log(0.5997 / (1e-3 + left))
        self.assertAlmostEqual(model.settling_time(time, volts, 10e-6, (10e-6, 12e-6)), expected, delta=2e-9)
        with self.assertRaises(ValueError):
            model.settling_time(time, volts, 10e-6)


class LastExit(unittest.TestCase):
    def test_from_above_and_below(self):
        time = np.linspace(0, 10e-6, 10001)
        for sign in (1, -1):
            volts = 0.5 + sign * 8e-3 * np.exp(-time / 1e-6)
            self.assertAlmostEqual(model.last_exit(time, volts, 0.0, 10e-6, 0.5, 2e-3), 1e-6 * math.log(4),
                                   delta=1e-9)
            self.assertAlmostEqual(model.last_exit(time, volts, 0.0, 10e-6, 0.5, 4e-3), 1e-6 * math.log(2),
                                   delta=1e-9)

    def test_timed_from_start(self):
        time = np.linspace(0, 10e-6, 10001)
        volts = 0.5 + 8e-3 * np.exp(-time / 1e-6)
        self.assertAlmostEqual(model.last_exit(time, volts, 0.5e-6, 10e-6, 0.5, 2e-3), 1e-6 * math.log(4) - 0.5e-6,
                               delta=1e-9)

    def test_outside_at_the_end_or_never_outside_fails(self):
        time = np.linspace(0, 10e-6, 10001)
        volts = 0.5 + 8e-3 * np.exp(-time / 1e-6)
        with self.assertRaises(ValueError):
            model.last_exit(time, volts, 0.0, 1e-6, 0.5, 2e-3)
        with self.assertRaises(ValueError):
            model.last_exit(time, volts, 5e-6, 10e-6, 0.5, 2e-3)
        with self.assertRaises(ValueError):
            model.last_exit(time, volts, 20e-6, 30e-6, 0.5, 2e-3)


class WakeTail(unittest.TestCase):
    def tail(self, tau, final=0.255e-3, start=10e-3):
        """A pad released at 2 us, at 0.6 V until 0.3 us later, then on a tail from final + start."""
        time = np.linspace(0, 14e-6, 14001)
        since = time - 2.3e-6
        volts = np.where(since < 0, 0.6, final + start * np.exp(-np.clip(since, 0, None) / tau))
        return time, volts

    def test_known_tail(self):
        for tau in (1.1e-6, 0.55e-6):
            wake, final, found = model.wake_tail(*self.tail(tau), 2e-6)
            self.assertAlmostEqual(wake, 0.3e-6 + tau * math.log(10), delta=2e-9)
            self.assertAlmostEqual(final / 0.255e-3, 1.0, delta=1e-2)
            self.assertAlmostEqual(found / tau, 1.0, delta=5e-3)

    def test_final_value_keeps_its_sign_and_size(self):
        _, final, _ = model.wake_tail(*self.tail(1.1e-6, final=4.87e-3), 2e-6)
        self.assertAlmostEqual(final, 4.87e-3, delta=1e-6)
        _, final, _ = model.wake_tail(*self.tail(1.1e-6, final=-0.2e-3), 2e-6)
        self.assertAlmostEqual(final, -0.2e-3, delta=1e-6)

    def test_drifting_or_short_fails(self):
        # 1.5 mV/us still at the end of the window
        time, volts = self.tail(1.1e-6)
        with self.assertRaises(ValueError):
            model.wake_tail(time, volts + 1.5e3 * time, 2e-6)
        with self.assertRaises(ValueError):
            model.wake_tail(time[:12000], volts[:12000], 2e-6)


class SlewRate(unittest.TestCase):
    def ramp(self, before, after, rate):
        time = np.arange(0, 2e-6, 1e-9)
        ramp = np.clip((time - 0.5e-6) * rate, 0, abs(after - before))
        return time, before + np.sign(after - before) * ramp

    def test_rising_and_falling(self):
        time, volts = self.ramp(0.3, 1.3, 3.3e6)
        self.assertAlmostEqual(model.slew_rate(time, volts, 0.4e-6, 0.3, 1.3) / 3.3e6, 1.0, delta=1e-3)
        time, volts = self.ramp(1.3, 0.3, 5.5e6)
        self.assertAlmostEqual(model.slew_rate(time, volts, 0.4e-6, 1.3, 0.3) / -5.5e6, 1.0, delta=1e-3)

    def test_step_that_stops_short_fails(self):
        time, volts = self.ramp(0.3, 0.7, 3.3e6)
        with self.assertRaises(ValueError):
            model.slew_rate(time, volts, 0.4e-6, 0.3, 1.3)

    def test_gate_source_lift(self):
        time, pad = self.ramp(0.3, 1.3, 3.3e6)
        node = np.where((time > 0.5e-6) & (time < 0.8e-6), 1.314, 1.3)
        self.assertAlmostEqual(model.lift(time, node, pad, 0.4e-6, 0.3, 1.3), 0.014, delta=1e-5)


class LoopFit(unittest.TestCase):
    TAU = 81.45 * 20.3e-12

    def sweep(self, *values):
        frequency = np.logspace(0, math.log10(2e9), 931)
        return frequency, model.loop_model(frequency, *values, self.TAU)

    def test_crossover_of_an_integrator(self):
        frequency = np.logspace(0, 9, 901)
        self.assertAlmostEqual(model.crossover(frequency, 4e6 / (1j * frequency)) / 4e6, 1.0, delta=1e-3)

    def test_known_loop_is_recovered(self):
        for values in ((2e5, 4e6, 29e6, 1.16), (1.2e5, 4.7e6, 31e6, 0.95), (2.5e5, 3.3e6, 26e6, 1.5)):
            fitted = model.fit_loop(*self.sweep(*values), self.TAU)
            for found, given in zip(fitted, values):
                self.assertAlmostEqual(found / given, 1.0, delta=2e-3)

    def test_loop_without_crossing_fails(self):
        frequency, loop = self.sweep(2e5, 4e6, 29e6, 1.16)
        with self.assertRaises(ValueError):
            model.fit_loop(frequency, loop * 1e-7, self.TAU)

    def test_garbled_loop_fails(self):
        frequency, loop = self.sweep(2e5, 4e6, 29e6, 1.16)
        loop[400] = np.nan
        with self.assertRaises(ValueError):
            model.fit_loop(frequency, loop, self.TAU)

    def test_interpolation_between_points(self):
        frequency = np.array([1e6, 1e7, 1e8])
        response = np.array([1 + 1j, 2 + 2j, 3 + 3j])
        self.assertAlmostEqual(model.interpolate(frequency, response, math.sqrt(1e13)), 1.5 + 1.5j)
        with self.assertRaises(ValueError):
            model.interpolate(frequency, response, 2e8)


class Amplitude(unittest.TestCase):
    def test_one_tone_among_others(self):
        time = np.arange(0, 30e-6, 1e-9)
        volts = 0.95 + 2e-3 * np.sin(2 * math.pi * 1e6 * time + 0.3) + 5e-3 * np.sin(2 * math.pi * 3e6 * time)
        self.assertAlmostEqual(model.amplitude(time, volts, 1e6, 5e-6, 20) / 2e-3, 1.0, delta=1e-3)
        self.assertAlmostEqual(model.amplitude(time, volts, 3e6, 5e-6, 60) / 5e-3, 1.0, delta=1e-3)

    def test_window_outside_the_trace_fails(self):
        time = np.arange(0, 10e-6, 1e-9)
        with self.assertRaises(ValueError):
            model.amplitude(time, np.sin(2 * math.pi * 1e5 * time), 1e5, 0.0, 2)

    def test_part_of_a_period_fails(self):
        time = np.arange(0, 30e-6, 1e-9)
        with self.assertRaises(ValueError):
            model.amplitude(time, np.sin(2 * math.pi * 1e6 * time), 1e6, 0.0, 2.5)


class Worst(unittest.TestCase):
    def test_largest_magnitude_keeps_its_sign(self):
        self.assertEqual(model.worst([1.0, -3.0, 2.0]), -3.0)
        self.assertEqual(model.worst([2.0, -3.0, 1.0]), -3.0)
        self.assertEqual(model.worst([-3.0, 3.5]), 3.5)
        self.assertEqual(model.worst([3.5, -3.0]), 3.5)

    def test_nothing_fails(self):
        with self.assertRaises(ValueError):
            model.worst([])


class Reading(unittest.TestCase):
    def test_numbers_with_scale(self):
        self.assertAlmostEqual(model.spice_number("20p"), 20e-12)
        self.assertAlmostEqual(model.spice_number("18pF"), 18e-12)
        self.assertAlmostEqual(model.spice_number("1meg"), 1e6)
        self.assertAlmostEqual(model.spice_number("2.2e-11"), 22e-12)
        with self.assertRaises(ValueError):
            model.spice_number("twenty")

    def test_printed_values(self):
        text = "Doing analysis\nvos = -3.03E-06\nr_on = 2066.6\n"
        self.assertEqual(model.printed_values(text, ["vos", "r_on"]), {"vos": -3.03e-6, "r_on": 2066.6})
        with self.assertRaises(ValueError):
            model.printed_values(text, ["vos", "rs"])
        with self.assertRaises(ValueError):
            model.printed_values("rs = nan\n", ["rs"])

    def test_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.txt"
            path.write_text("0 1\n1 2\n2 3\n")
            self.assertEqual(model.read_columns(path, 2).shape, (3, 2))
            with self.assertRaises(ValueError):
                model.read_columns(path, 4)
            path.write_text("0 1\n1 nan\n")
            with self.assertRaises(ValueError):
                model.read_columns(path, 2)


class TesterEvents(unittest.TestCase):
    def test_edges_at_the_middle_of_the_tester_edges(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "one.events"
            model.tester_events(path, [1e-6], [8 | 3])
            events = [line.split() for line in path.read_text().split("\n") if line]
            times = [float(time) for time, _, _ in events]
            self.assertEqual(times, sorted(times))
            clock, _, _, rise = stimulus.selection(1e-6, 8 | 3)
            rises = [float(time) for time, pin, level in events if pin == "tck" and level == "1"]
            self.assertEqual(len(rises), 6)
            self.assertAlmostEqual(rises[-1], (rise + stimulus.EDGE / 2) * 1e9, places=3)
            self.assertIn(["0.000", "ain4", "1.6"], events)


class Model(unittest.TestCase):
    """The model alone behind the register, a few microseconds at a time."""

    def run_model(self, events, stop_ns, parameters="", extra=(), unknown=False):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "model.events").write_text(events)
            (folder / "model.params").write_text(parameters)
            subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(ROOT / "benches/model_tb.sv"),
                            str(ROOT / "model/sopab.sv"), str(ROOT / "model/sopab_model.sv"),
                            str(ROOT / "rtl/sopab_tap.sv")], check=True)
            done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+sopab_params={folder / 'model.params'}",
                                   f"+events={folder / 'model.events'}", f"+trace={folder / 'trace.txt'}", "+vdda=3.3",
                                   f"+stop_ns={stop_ns}", *extra], capture_output=True, text=True)
            if done.returncode or "FATAL" in done.stdout + done.stderr:
                raise RuntimeError(done.stdout + done.stderr)
            if unknown:
                # driven is x while an input is unknown, read here as nan
                return np.loadtxt(folder / "trace.txt", ndmin=2, converters={2: lambda word: float("nan") if word in
                                  (b"x", "x") else float(word)})
            return model.read_columns(folder / "trace.txt", 4)

    def selection(self, channel, start=1e-6, words=None):
        text = "".join(f"0.000 ain{k} {0.2 + 0.1 * k}\n" for k in range(8)) + "201.000 pd 0\n"
        events = []
        for start, code in words or [(start, 8 | channel)]:
            clock, data, load, _ = stimulus.selection(start, code)
            for pin, points in (("tck", clock), ("tdi", data), ("tld", load)):
                events += [(time + stimulus.EDGE / 2, pin, level) for time, level in points]
        return text + "".join(f"{time * 1e9:.3f} {pin} {level}\n" for time, pin, level in sorted(events))

    def test_selected_channel_reaches_the_pad(self):
        trace = self.run_model(self.selection(5), 4000, "T_WAKE 0.5e-6\nVOS 2e-3\nVOS_SIGMA 0\n")
        self.assertAlmostEqual(trace[-1, 1], 0.7 + 2e-3, delta=0.1e-3)

    def test_driven_after_the_wake_up_time(self):
        trace = self.run_model(self.selection(5), 3000, "T_WAKE 2e-6\n")
        woken = trace[trace[:, 2] > 0, 0]
        self.assertAlmostEqual(woken[0], 201 + 2000, delta=1.0)
        self.assertTrue(np.all(trace[trace[:, 0] > woken[0], 2] == 1))

    def test_powered_down_pad_decays_through_the_load(self):
        # 20 pF and 1 Mohm with the pad's own capacitance: 2 us after pd is set, exp(-2/20.3) of the level
        events = self.selection(5) + "5000.000 pd 1\n"
        trace = self.run_model(events, 7000, "T_WAKE 0.5e-6\nC_PAD 0.3e-12\n")
        level = np.interp(5000, trace[:, 0], trace[:, 1])
        # the model steps the decay at a 200th of its time constant, and the trace holds between steps
        self.assertAlmostEqual(np.interp(7000, trace[:, 0], trace[:, 1]) / level, math.exp(-2 / 20.3), delta=6e-3)
        self.assertEqual(trace[-1, 2], 0)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(RuntimeError):
            self.run_model(self.selection(5), 100, "R_OFF 1\n")

    def test_garbled_parameter_line_fails(self):
        with self.assertRaises(RuntimeError):
            self.run_model(self.selection(5), 100, "R_ON\n")


    def test_forced_node_divides_with_its_source(self):
        # channel 3 at 0.5 V behind 10 kohm, tester 1.5 V stiff: node at 0.5 + 1 V * 10k / (10k + path)
        words = [(1e-6, 8 | 3), (2e-6, 16 | 8 | 3)]
        events = self.selection(3, words=words) + "3000.000 tester_r 1e-3\n3000.000 tester_v 1.5\n"
        paths = "R_PATH_LOW 2800\nR_PATH_MID 2800\nR_PATH_HIGH 2800\n"
        trace = self.run_model(events, 5000, "T_WAKE 0.5e-6\n" + paths, ["+node=3"])
        self.assertAlmostEqual(trace[-1, 3], 0.5 + 1.0 * 10e3 / (10e3 + 2800), delta=1e-4)
        self.assertAlmostEqual(trace[-1, 1], 1.5, delta=1e-4)
        self.assertEqual(trace[-1, 2], 0)

    def test_forced_path_follows_the_level(self):
        # path 2, 3 and 4 kohm at 0.3, 0.95 and 1.6 V, linear; the pad at 0.3 V fights channel 3 at 1.3 V
        words = [(1e-6, 8 | 3), (2e-6, 16 | 8 | 3)]
        events = self.selection(3, words=words).replace("ain3 0.5", "ain3 1.3")
        events += "3000.000 tester_r 1e-3\n3000.000 tester_v 0.3\n"
        paths = "R_PATH_LOW 2000\nR_PATH_MID 3000\nR_PATH_HIGH 4000\n"
        trace = self.run_model(events, 5000, "T_WAKE 0.5e-6\n" + paths, ["+node=3"])
        node = 0.8
        for _ in range(50):
            path = 2000 + 2000 * ((0.3 + node) / 2 - 0.3) / 1.3
            node = 0.3 + 1.0 * path / (path + 10e3)
        self.assertAlmostEqual(trace[-1, 3], node, delta=0.2e-3)
        self.assertGreater(abs(trace[-1, 3] - (0.3 + 3000 / 13000)), 5e-3)

    def test_park_forced_reads_the_path(self):
        # force with en low on the parked register: the pad sees Rs, the force switch and park to ground
        events = self.selection(0, words=[(1e-6, 16)]) + "3000.000 tester_r 10e3\n3000.000 tester_v 1.0\n"
        trace = self.run_model(events, 5000, "T_WAKE 0.5e-6\nRS 100\nR_FORCE 700\nR_PARK 1200\n", ["+node=0"])
        shunt = 1 / (1 / 2000 + 1 / 1e6)
        self.assertAlmostEqual(trace[-1, 1], shunt / (10e3 + shunt), delta=1e-5)
        self.assertEqual(trace[-1, 3], 0.2)
        self.assertEqual(trace[-1, 2], 0)

    def test_observe_word_leaves_the_node_alone(self):
        words = [(1e-6, 8 | 3), (2e-6, 8 | 3)]
        events = self.selection(3, words=words) + "3000.000 tester_r 1e-3\n3000.000 tester_v 1.5\n"
        trace = self.run_model(events, 5000, "T_WAKE 0.5e-6\n", ["+node=3"])
        self.assertEqual(trace[-1, 3], 0.5)

    def test_force_on_another_channel_observes_it(self):
        words = [(1e-6, 8 | 3), (2e-6, 16 | 8 | 4)]
        trace = self.run_model(self.selection(3, words=words), 5000, "T_WAKE 0.5e-6\nVOS_SIGMA 0\n")
        self.assertAlmostEqual(trace[-1, 1], 0.6, delta=0.1e-3)
        self.assertEqual(trace[-1, 2], 1)

    def test_leaving_force_is_a_wake_up_on_park(self):
        words = [(1e-6, 8 | 3), (2e-6, 16 | 8 | 3), (4e-6, 8 | 3)]
        trace = self.run_model(self.selection(3, words=words), 9000, "T_WAKE 2e-6\nVOS_SIGMA 0\nV_FLOOR 1e-3\n")
        # hold falls with the falling tck edge of the load that leaves force
        _, _, _, leave = stimulus.selection(4e-6, 8 | 3)
        undriven = trace[(trace[:, 0] > 3000) & (trace[:, 2] == 0), 0]
        self.assertAlmostEqual(undriven[-1], (leave + stimulus.HIGH + stimulus.EDGE / 2) * 1e9 + 2000, delta=2.0)
        self.assertAlmostEqual(trace[-1, 1], 1e-3, delta=1e-6)

    def release(self, extra=""):
        """Every channel as in selection, pd released at 201 ns and nothing selected, so the input stays parked."""
        return "".join(f"0.000 ain{k} {0.2 + 0.1 * k}\n" for k in range(8)) + "201.000 pd 0\n" + extra

    def test_wake_up_follows_the_tail(self):
        # 1 mV above the floor at T_WAKE, e times that 0.5 us earlier and e squared 1 us earlier
        parameters = "T_WAKE 3e-6\nTAU_WAKE 0.5e-6\nV_FLOOR 2e-3\nVOS 0\nVOS_SIGMA 0\n"
        trace = self.run_model(self.release(), 5000, parameters)
        above = {round(time): volts - 2e-3 for time, volts in zip(trace[:, 0], trace[:, 1])}
        self.assertAlmostEqual(above[201 + 2000] / 1e-3, math.exp(2), delta=0.15)
        self.assertAlmostEqual(above[201 + 2500] / 1e-3, math.exp(1), delta=0.06)
        self.assertLess(abs(above[4900]), 1e-6)
        driven = trace[trace[:, 2] > 0, 0]
        self.assertAlmostEqual(driven[0], 201 + 3000, delta=1.0)

    def test_high_pad_falls_at_the_sink_rate_on_wake_up(self):
        # 100 uA into 20 pF of load and 20 pF at drv, 2.5 V/us from 0.7 V: 0.45 V 0.1 us after the release
        words = [(1e-6, 8 | 5)]
        events = self.selection(5, words=words) + "3000.000 pd 1\n3200.000 pd 0\n"
        parameters = "T_WAKE 0.5e-6\nVOS_SIGMA 0\nI_SINK 100e-6\nC_DRV 20e-12\nC_PAD 0\nRLOAD 1e12\n"
        trace = self.run_model(events, 4000, parameters)
        pad = {round(time): volts for time, volts in zip(trace[:, 0], trace[:, 1])}
        self.assertAlmostEqual(pad[3199], 0.7, delta=1e-3)
        self.assertAlmostEqual(pad[3300], 0.45, delta=0.015)

    def test_parked_pad_rests_at_the_floor_or_the_offset(self):
        for vos, floor, expected in ((-1e-3, 2e-3, 2e-3), (3e-3, 2e-3, 3e-3), (3e-3, 4e-3, 4e-3)):
            parameters = f"T_WAKE 0.5e-6\nVOS_SIGMA 0\nVOS {vos}\nV_FLOOR {floor}\nRLOAD 1e12\n"
            trace = self.run_model(self.release(), 3000, parameters)
            self.assertAlmostEqual(trace[-1, 1], expected, delta=1e-6)
            self.assertEqual(trace[-1, 2], 1)

    def test_vddl_monitor_has_its_hysteresis(self):
        # 0.8 V keeps the monitor released, 0.7 V trips it and clears the register, 0.85 V keeps it holding
        events = self.selection(5) + "".join(f"{time:.3f} vddl {volts}\n" for time, volts in (
            (3000, 0.8), (4000, 0.7), (5000, 0.85), (6000, 0.9)))
        trace = self.run_model(events, 8000, "T_WAKE 0.5e-6\nVOS_SIGMA 0\n")
        driven = {round(time): level for time, level in zip(trace[:, 0], trace[:, 2])}
        pad = {round(time): volts for time, volts in zip(trace[:, 0], trace[:, 1])}
        self.assertEqual([driven[time] for time in (3900, 4900, 5900, 7900)], [1, 0, 0, 1])
        self.assertAlmostEqual(pad[3900], 0.7, delta=0.1e-3)
        # released again with the register parked
        self.assertLess(abs(pad[7900]), 1e-3)

    def test_unknown_pin_shows_on_driven(self):
        # tdi unknown from 3 to 4 us, then the buffer wakes again after T_WAKE
        events = self.selection(5) + "3000.000 tdi -1\n4000.000 tdi 0\n"
        trace = self.run_model(events, 6000, "T_WAKE 1e-6\n", unknown=True)
        driven = {round(time): level for time, level in zip(trace[:, 0], trace[:, 2])}
        self.assertEqual(driven[2999], 1)
        self.assertTrue(np.isnan(driven[3500]))
        self.assertEqual(driven[4500], 0)
        self.assertEqual(driven[5500], 1)

    def test_offset_draw_follows_the_seed(self):
        pads = [self.run_model(self.selection(5), 4000, f"T_WAKE 0.5e-6\nVOS 0\nVOS_SIGMA 1e-3\nSEED {seed}\n")[-1, 1]
                for seed in (1, 1, 2)]
        self.assertEqual(pads[0], pads[1])
        self.assertNotAlmostEqual(pads[0], pads[2], delta=1e-6)
        self.assertLess(max(abs(pad - 0.7) for pad in pads), 5e-3)


class PairLaw(unittest.TestCase):
    def test_known_law_is_recovered(self):
        c_pad, exponent, damping = 0.3e-12, -0.2, 5e-6
        loads = (10e-12, 40e-12)

        def pair(load):
            frequency = 30e6 * ((load + c_pad) / (20e-12 + c_pad)) ** exponent
            return frequency, 1 / (2 * math.pi * frequency * (5e-9 + damping * (load - 20e-12)))

        found = model.pair_law(loads, [pair(load) for load in loads], c_pad)
        self.assertAlmostEqual(found[0], exponent, places=9)
        self.assertAlmostEqual(found[1] / damping, 1, places=6)

    def test_falling_frequency_gives_a_negative_exponent(self):
        exponent, damping = model.pair_law((10e-12, 40e-12), [(40e6, 1.2), (20e6, 0.9)], 0.0)
        self.assertAlmostEqual(exponent, -0.5, places=9)
        self.assertGreater(damping, 0)
        with self.assertRaises(ValueError):
            model.pair_law((40e-12, 10e-12), [(20e6, 0.9), (40e6, 1.2)], 0.0)

    def test_nonpositive_fit_fails(self):
        with self.assertRaises(ValueError):
            model.pair_law((10e-12, 40e-12), [(40e6, 1.2), (20e6, -0.9)], 0.0)


class DrvCapacitance(unittest.TestCase):
    def test_known_capacitance(self):
        # 120 uA over 40 + 0.3 + 17.7 pF falls at 2.069 V/us
        rate = -120e-6 / 58e-12
        self.assertAlmostEqual(model.drv_capacitance(120e-6, rate, 40e-12, 0.3e-12) / 17.7e-12, 1, places=9)

    def test_rising_or_too_fast_fails(self):
        with self.assertRaises(ValueError):
            model.drv_capacitance(120e-6, 2e6, 40e-12, 0.3e-12)
        with self.assertRaises(ValueError):
            model.drv_capacitance(120e-6, -4e6, 40e-12, 0.3e-12)
        with self.assertRaises(ValueError):
            model.drv_capacitance(-120e-6, -2e6, 40e-12, 0.3e-12)


class Undershoot(unittest.TestCase):
    def test_dip_below_the_final_value(self):
        time = np.linspace(0, 4e-6, 4001)
        volts = np.where(time < 2e-6, 1.3, 0.3 - 0.027 * np.exp(-(time - 2.4e-6) ** 2 / 1e-14))
        self.assertAlmostEqual(model.undershoot(time, volts, 2e-6, (3.8e-6, 4e-6)), 0.027, delta=1e-6)

    def test_overshoot_above_is_not_an_undershoot(self):
        time = np.linspace(0, 4e-6, 4001)
        volts = np.where(time < 2e-6, 1.3, 0.3 + 0.027 * np.exp(-(time - 2.4e-6) ** 2 / 1e-14))
        self.assertAlmostEqual(model.undershoot(time, volts, 2e-6, (3.8e-6, 4e-6)), 0.0, delta=1e-6)

    def test_nothing_after_the_start_fails(self):
        time = np.linspace(0, 4e-6, 4001)
        with self.assertRaises(ValueError):
            model.undershoot(time, np.zeros_like(time), 4.5e-6, (3.8e-6, 4e-6))


class Bisect(unittest.TestCase):
    def test_root_of_a_rising_function(self):
        self.assertAlmostEqual(model.bisect(lambda x: x ** 2, 0.25, 0.0, 1.0, steps=30), 0.5, places=6)

    def test_target_out_of_reach_fails(self):
        with self.assertRaises(ValueError):
            model.bisect(lambda x: x, 2.0, 0.0, 1.0)
        with self.assertRaises(ValueError):
            model.bisect(lambda x: -x, -0.5, 0.0, 1.0)


class ReadingMacro(unittest.TestCase):
    START = (ROOT / "benches/select0.inc").read_text()

    def test_one_channel_selected(self):
        text = modeldc.reading_macro(5, self.START)
        buffers = [line.split() for line in text.split("\n") if line.startswith("xb")]
        self.assertEqual([words[1] for words in buffers if words[2] == "high"], ["sel5"])
        self.assertEqual(len(buffers), 11)
        self.assertIn(".nodeset v(xdut.xmux.xls5.y)={vdd} v(xdut.xmux.xls5.x)=0", text)
        self.assertIn(".nodeset v(xdut.xmux.xls0.y)=0 v(xdut.xmux.xls0.x)={vdd}", text)
        self.assertNotIn("xls0.y)={vdd}", text)
        self.assertIn(f"vlevel level 0 {modeldc.LEVELS[5]}", text)
        self.assertIn("v(xdut.xcore.vbn)=0.81", text)

    def test_levels_behind_their_sources(self):
        text = modeldc.reading_macro(0, self.START)
        self.assertIn("vs7 s7 0 1.6", text)
        self.assertIn("rs7 s7 ain7 10000", text)
        self.assertIn("vlevel level 0 0.3", text)

    def test_start_without_nodesets_fails(self):
        with self.assertRaises(ValueError):
            modeldc.reading_macro(2, "* nothing\n")


class ModelReadings(unittest.TestCase):
    def test_each_reading_less_its_level(self):
        levels = (0.3, 0.95, 1.6)
        offsets = (20e-6, -35e-6, 5e-6)
        edges = [10e-6, 14e-6, 18e-6]
        time = np.arange(9e-6, 22e-6, 1e-9)
        pad = np.zeros_like(time)
        for edge, level, offset in zip(edges, levels, offsets):
            pad[time >= edge] = level + offset
        found = modeldc.model_readings(time, pad, edges, levels)
        for value, offset in zip(found, offsets):
            self.assertAlmostEqual(value, offset, delta=1e-9)

    def test_edges_and_levels_must_pair(self):
        time = np.arange(0, 30e-6, 1e-9)
        with self.assertRaises(ValueError):
            modeldc.model_readings(time, np.zeros_like(time), [10e-6, 14e-6], (0.3, 0.95, 1.6))
        with self.assertRaises(ValueError):
            modeldc.model_readings(time, np.zeros_like(time), [10e-6, 14e-6, 28e-6], (0.3, 0.95, 1.6))


if __name__ == "__main__":
    unittest.main()
