import re
import tempfile
import unittest
from pathlib import Path

import sys
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stimulus  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def edges(text, name):
    """Times where the named source goes from 0 to vddl and back, from a generated file."""
    block = re.search(rf"(?ms)^v{name} .*?^\+ \)", text)[0]
    words = " ".join(line.lstrip("+ ") for line in block.split("\n")[1:]).replace("pwl(", "").replace(")", "").split()
    points = [(float(words[n]), words[n + 1]) for n in range(0, len(words) - 1, 2)]
    rises = [points[n - 1][0] for n in range(1, len(points)) if points[n - 1][1] == "0" and points[n][1] != "0"]
    falls = [points[n - 1][0] for n in range(1, len(points)) if points[n - 1][1] != "0" and points[n][1] == "0"]
    return rises, falls


class Generated(unittest.TestCase):
    def test_committed_files_are_current(self):
        with tempfile.TemporaryDirectory() as folder:
            stimulus.main(folder)
            for name in ("channels_low.stim", "channels_high.stim", "settle.stim", "power.stim", "disturb.stim", "node_bump.stim", "forceexit.stim",
                         "startup_pd.stim", "startup_fast.stim", "startup_slow_vddl.stim", "startup_slow_vdda.stim"):
                self.assertEqual((Path(folder) / name).read_text(), (BENCHES / name).read_text(), name)


class ForceExit(unittest.TestCase):
    def test_two_force_cycles_on_channel_2(self):
        text = (BENCHES / "forceexit.stim").read_text()
        clock, _ = edges(text, "tck")
        data_rises, data_falls = edges(text, "tdi")
        load_rises, _ = edges(text, "tld")

        def level(time):
            last = max([t for t in data_rises + data_falls if t < time], default=None)
            return int(last in data_rises) if last is not None else 0

        self.assertEqual(len(clock), 36)
        self.assertEqual(len(load_rises), 6)
        words = []
        for load in range(6):
            bits = [level(time) for time in clock[6 * load:6 * load + 5]]
            words.append(int("".join(map(str, bits)), 2))
            self.assertLess(clock[6 * load + 4], load_rises[load])
            self.assertLess(load_rises[load], clock[6 * load + 5])
        # observe, force, leave for channel 6; observe, force, leave for channel 2
        self.assertEqual(words, [0b01010, 0b11010, 0b01110, 0b01010, 0b11010, 0b01010])
        loads = [float(value) for value in re.findall(r"(?m)^\.csparam tload\d=(\S+)$", text)]
        self.assertEqual(loads, [clock[6 * load + 5] for load in range(6)])
        # the second observe waits the force_exit row's 10 us after the first exit
        self.assertAlmostEqual(loads[3] - loads[2], 10e-6, delta=1e-12)


class Selection(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "one.stim"

    def tearDown(self):
        self.folder.cleanup()

    def sources(self, code, high=40e-9, start=1e-6, bits=None):
        stimulus.write(self.path, [(start, code, high, bits)])
        return self.path.read_text()

    def levels(self, text):
        """tdi at each rising edge of tck."""
        clock, _ = edges(text, "tck")
        data_rises, data_falls = edges(text, "tdi")

        def level(time):
            last = max([t for t in data_rises + data_falls if t < time], default=None)
            return int(last in data_rises) if last is not None else 0

        return [level(time) for time in clock]

    def test_six_clocks_then_stop(self):
        rises, falls = edges(self.sources(0b1011), "tck")
        self.assertEqual(len(rises), 6)
        self.assertEqual(len(falls), 6)
        for rise, fall in zip(rises, falls):
            self.assertAlmostEqual(fall - rise, 40e-9, delta=1e-12)
        for first, second in zip(rises, rises[1:]):
            self.assertAlmostEqual(second - first, 100e-9, delta=1e-12)

    def test_late_start_keeps_nanoseconds(self):
        # the start-up bench loads its channel 1.1 ms into the run
        rises, falls = edges(self.sources(0b1101, start=1.128155e-3), "tck")
        self.assertEqual(len(rises), 6)
        for rise, fall in zip(rises, falls):
            self.assertAlmostEqual(fall - rise, 40e-9, delta=1e-12)

    def test_long_load_pulse(self):
        rises, falls = edges(self.sources(0b1011, 500e-9), "tck")
        self.assertAlmostEqual(falls[-1] - rises[-1], 500e-9, delta=1e-12)
        self.assertAlmostEqual(falls[0] - rises[0], 40e-9, delta=1e-12)

    def test_bits_msb_first(self):
        self.assertEqual(self.levels(self.sources(0b01011))[:5], [0, 1, 0, 1, 1])
        self.assertEqual(self.levels(self.sources(0b11100))[:5], [1, 1, 1, 0, 0])
        self.assertEqual(self.levels(self.sources(0b10001))[:5], [1, 0, 0, 0, 1])

    def test_force_bit_leads(self):
        # 24 | n forces channel n: force, then en, then the channel
        self.assertEqual(self.levels(self.sources(24 | 6))[:5], [1, 1, 1, 1, 0])
        self.assertEqual(self.levels(self.sources(8 | 6))[:5], [0, 1, 1, 1, 0])

    def test_framing_slip(self):
        # a four-bit word of the old procedure: four shifts, then the load
        text = self.sources(0, bits=[1, 0, 1, 1])
        rises, _ = edges(text, "tck")
        self.assertEqual(len(rises), 5)
        self.assertEqual(self.levels(text)[:4], [1, 0, 1, 1])
        load_rises, _ = edges(text, "tld")
        self.assertLess(rises[3], load_rises[0])
        self.assertLess(load_rises[0], rises[4])

    def test_pins_driven_through_the_source_resistance(self):
        text = self.sources(0b1011)
        for pin in ("tck", "tdi", "tld"):
            elements = [line.split() for line in text.split("\n") if line[:1] in ("r", "v") and line.split()[0][1:] == pin]
            nodes = {line[0][0]: line[1:3] for line in elements}
            self.assertEqual(nodes["r"], [f"{pin}_driver", pin])
            self.assertEqual(nodes["v"], [f"{pin}_driver", "0"])
            resistor = next(line for line in elements if line[0][0] == "r")
            self.assertEqual(float(resistor[3]), 50.0)
            # nothing else touches the pin, so the source never drives it directly
            touching = [line for line in text.split("\n") if pin in line.split()[1:3]]
            self.assertEqual(len(touching), 1, pin)

    def test_load_covers_the_sixth_edge_only(self):
        text = self.sources(0b1011)
        clock, clock_falls = edges(text, "tck")
        load_rises, load_falls = edges(text, "tld")
        self.assertEqual(len(load_rises), 1)
        self.assertLess(clock_falls[4], load_rises[0])
        self.assertLess(load_rises[0], clock[5])
        self.assertGreater(load_falls[0], clock_falls[5])
        self.assertIn(f".csparam tload0={clock[5]:.6e}", text)
        self.assertAlmostEqual(stimulus.load_edge(1e-6), clock[5], delta=1e-12)


if __name__ == "__main__":
    unittest.main()
