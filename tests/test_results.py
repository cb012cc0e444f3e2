import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "noise"
figure = "ac.noise_uv"
max = 10
unit = "uV"

[[spec]]
name = "current"
figure = "dc.idd_ua"
min = 2
max = 8
"""


class Rendering(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.saved = results.ROOT, results.CONDITIONS
        results.ROOT = self.root
        results.CONDITIONS = {}
        (self.root / "signoff").mkdir()
        (self.root / "signoff" / "amp.toml").write_text(CONFIG)
        (self.root / "README.md").write_text(f"# Amp\n\n{results.BEGIN}\n{results.END}\n\nmore\n")
        self.spec = self.root / "build" / "signoff" / "amp" / "spec"
        self.spec.mkdir(parents=True)
        (self.root / "doc").mkdir()
        (self.root / "doc" / "datasheet.rst").write_text(
            f"Amp\n===\n\n{results.FIGURES_BEGIN}\n{results.FIGURES_END}\n\n"
            f"{results.DISTURBANCE_BEGIN}\n{results.DISTURBANCE_END}\n\nend\n")
        self.rejection({"tt": 60.0, "ss_cold": 50.0, "ff_hot": 55.0})

    def rejection(self, worst_db, garble=None):
        """psrr run logs at every corner, each band 10 dB above the worst figure except the worst itself."""
        for corner in results.CORNERS:
            folder = self.spec / "psrr" / corner
            folder.mkdir(parents=True, exist_ok=True)
            lines = ["Circuit: psrr", "dc_db = 100"]
            for _, name in results.BANDS:
                value = worst_db[corner] + (0 if name == "worst_db" else 10)
                lines.append(f"{name} = {'abc' if name == garble else value}")
            (folder / "run.log").write_text("\n".join(lines) + "\n")

    def tearDown(self):
        results.ROOT, results.CONDITIONS = self.saved
        self.folder.cleanup()

    def write(self, values, items):
        lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in values]
        (self.spec / "values.csv").write_text("\n".join(lines) + "\n")
        report = {"checks": {"spec": {"items": items, "notes": []}}}
        (self.spec.parent / "report.json").write_text(json.dumps(report))

    def row(self, name):
        text = (self.root / "README.md").read_text()
        return next(line for line in text.splitlines() if line.startswith(f"| amp: {name} "))

    def test_worst_is_nearest_the_bound_in_both_orders(self):
        items = [{"name": "gain", "status": "pass"}, {"name": "noise", "status": "pass"},
                 {"name": "current", "status": "pass"}]
        for order in (1, -1):
            gains = [("gain", "tt", 62.0), ("gain", "tt", 55.0)][::order]
            noises = [("noise", "ss_cold", 3.0), ("noise", "ss_cold", 7.5)][::order]
            self.write(gains + noises + [("current", "ff_hot", 2.5), ("current", "ff_hot", 6.0)], items)
            self.assertEqual(results.main(["signoff/amp.toml"]), 0)
            self.assertIn("| at least 50 dB | 55 |  |  |", self.row("gain"))
            self.assertIn("| at most 10 uV |  | 7.5 |  |", self.row("noise"))
            self.assertIn("| 2 to 8 |  |  | 2.5 to 6 |", self.row("current"))

    def test_states_follow_the_report(self):
        items = [{"name": "gain", "status": "fail", "text": "40 dB"},
                 {"name": "noise", "status": "fail", "pending": "not built"},
                 {"name": "current", "status": "pass"}]
        self.write([("gain", "tt", 40.0)], items)
        self.assertEqual(results.main(["signoff/amp.toml"]), 0)
        self.assertTrue(self.row("gain").endswith("| missed |"))
        self.assertTrue(self.row("noise").endswith("| pending |"))
        self.assertTrue(self.row("current").endswith("| met |"))

    def test_missing_report_fails(self):
        self.assertEqual(results.main(["signoff/amp.toml"]), 1)

    def test_garbled_values_fail(self):
        self.write([], [])
        (self.spec / "values.csv").write_text("row,where,value\ngain,tt,high\n")
        self.assertEqual(results.main(["signoff/amp.toml"]), 1)

    def entry(self, name):
        """The datasheet's list-table entry of a row, as its five cells."""
        lines = (self.root / "doc" / "datasheet.rst").read_text().splitlines()
        start = lines.index(f"   * - {name}")
        return [line.split("- ", 1)[1] for line in lines[start:start + 5]]

    def band(self, label):
        lines = (self.root / "doc" / "datasheet.rst").read_text().splitlines()
        start = lines.index(f"   * - {label}")
        return [line.split("- ", 1)[1] for line in lines[start:start + 3]]

    def test_datasheet_names_the_worst_corner_in_both_orders(self):
        items = [{"name": "gain", "status": "pass"}, {"name": "noise", "status": "pass"},
                 {"name": "current", "status": "pass"}]
        for order in (1, -1):
            gains = [("gain", "tt", 62.0), ("gain", "ss_cold", 55.0)][::order]
            noises = [("noise", "tt", 3.0), ("noise", "ff_hot", 7.5)][::order]
            currents = [("current", "tt", 2.5), ("current", "ff_hot", 7.0)][::order]
            self.write(gains + noises + currents, items)
            self.assertEqual(results.main(["signoff/amp.toml"]), 0)
            self.assertEqual(self.entry("gain")[3:], ["55 dB", "ss_cold, not run"])
            self.assertEqual(self.entry("noise")[3:], ["7.5 uV", "ff_hot, not run"])
            # 2.5 lies 0.5 inside its lower bound, 7.0 lies 1.0 inside its upper one
            self.assertEqual(self.entry("current")[3:], ["2.5", "tt, not run"])

    def test_datasheet_marks_a_row_that_is_not_met(self):
        items = [{"name": "gain", "status": "fail", "text": "40 dB"},
                 {"name": "noise", "status": "fail", "pending": "not built"}]
        self.write([("gain", "tt", 40.0)], items)
        self.assertEqual(results.main(["signoff/amp.toml"]), 0)
        self.assertEqual(self.entry("gain")[3], "40 dB (missed)")
        self.assertEqual(self.entry("noise")[3:], ["not measured (pending)", "not run"])

    def test_condition_follows_the_figure_text(self):
        results.CONDITIONS = {"noise": "input shorted"}
        items = [{"name": "gain", "status": "pass"}, {"name": "noise", "status": "pass"}]
        self.write([("gain", "tt", 60.0), ("noise", "tt", 3.0)], items)
        self.assertEqual(results.main(["signoff/amp.toml"]), 0)
        # a row without an about text shows its figure, and a condition follows that text
        self.assertEqual(self.entry("noise")[1], "ac.noise_uv, input shorted")
        self.assertEqual(self.entry("gain")[1], "ac.gain_db")

    def test_condition_for_a_missing_row_fails(self):
        results.CONDITIONS = {"offset": "input shorted"}
        self.write([("gain", "tt", 60.0)], [{"name": "gain", "status": "pass"}])
        self.assertEqual(results.main(["signoff/amp.toml"]), 1)

    def test_disturbance_follows_the_lowest_corner(self):
        self.write([("gain", "tt", 60.0)], [{"name": "gain", "status": "pass"}])
        for lowest in ("tt", "ff_hot"):
            worst = {corner: 60.0 for corner in results.CORNERS}
            worst[lowest] = 40.0
            self.rejection(worst)
            self.assertEqual(results.main(["signoff/amp.toml"]), 0)
            # 40 dB keeps a 1 mV band against 100 mV of peak, 200 mVpp
            self.assertEqual(self.band("anywhere from DC to 100 MHz")[1:], [f"40.0 dB ({lowest})", "200 mVpp"])
            # 50 dB at 100 kHz would allow 632 mVpp, more than the supply range of 600 mVpp
            self.assertEqual(self.band("100 kHz")[1:], [f"50.0 dB ({lowest})", "the supply range, 600 mVpp"])

    def test_tone_just_inside_the_supply_range(self):
        self.write([("gain", "tt", 60.0)], [{"name": "gain", "status": "pass"}])
        # 49 dB keeps 564 mVpp, inside the supply range; 49.6 dB would be 604 mVpp, beyond it
        for worst_db, text in ((39.0, "564 mVpp"), (39.6, "the supply range, 600 mVpp")):
            self.rejection({corner: worst_db for corner in results.CORNERS})
            self.assertEqual(results.main(["signoff/amp.toml"]), 0)
            self.assertEqual(self.band("100 kHz")[2], text)

    def test_garbled_rejection_fails(self):
        self.write([("gain", "tt", 60.0)], [{"name": "gain", "status": "pass"}])
        self.rejection({corner: 60.0 for corner in results.CORNERS}, garble="f10m_db")
        self.assertEqual(results.main(["signoff/amp.toml"]), 1)

    def test_missing_rejection_run_fails(self):
        self.write([("gain", "tt", 60.0)], [{"name": "gain", "status": "pass"}])
        (self.spec / "psrr" / "ff_hot" / "run.log").unlink()
        self.assertEqual(results.main(["signoff/amp.toml"]), 1)

    def test_command_bench_without_corners(self):
        command = '\n[[bench]]\nname = "{}"\ncommand = "make -s run"\nno_corners = "RTL"\n'
        config = self.root / "signoff" / "amp.toml"
        items = [{"name": "gain", "status": "pass"}]
        config.write_text(CONFIG.replace('"ac.gain_db"', '"logic.gain_db"') + command.format("logic"))
        self.write([("gain", "tt", 62.0)], items)
        self.assertEqual(results.main(["signoff/amp.toml"]), 0)
        self.assertEqual(self.entry("gain")[4], "no corner, RTL and model")
        # a command bench must say what it simulates
        config.write_text(CONFIG.replace('"ac.gain_db"', '"trim.gain_db"') + command.format("trim"))
        self.write([("gain", "tt", 62.0)], items)
        self.assertEqual(results.main(["signoff/amp.toml"]), 1)

    def test_readme_without_markers_fails(self):
        self.write([("gain", "tt", 60.0)], [{"name": "gain", "status": "pass"}])
        (self.root / "README.md").write_text("# Amp\n")
        self.assertEqual(results.main(["signoff/amp.toml"]), 1)


if __name__ == "__main__":
    unittest.main()
