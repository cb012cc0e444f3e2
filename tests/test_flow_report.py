import contextlib
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

TIMING = """Startpoint: tld (input port clocked by tck)
worst slack max {setup}
worst slack min {hold}
report_check_types
max slew violations {slew}
max capacitance violations 0
max fanout violations 0
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = "  <item><category>'M1.b'</category><cell>sopab_tap</cell><values><value>edge-pair: (0,0;1,0)</value></values></item>"

DEF = """VERSION 5.8 ;
DESIGN sopab_tap ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 194260 120000 ) ;
"""

CLEAN = {
    "3_5_place_dp.json": {"detailedplace__design__violations": 0},
    "5_2_route.json": {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0},
    "5_3_fillcell.json": {"design__violations": 0},
    "6_report.json": {
        "finish__timing__drv__max_slew": 0,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__timing__drv__setup_violation_count": 0,
        "finish__timing__drv__hold_violation_count": 0,
        "finish__design__instance__count": 98,
        "finish__design__instance__count__class:sequential_cell": 22,
    },
}


class Parsing(unittest.TestCase):
    def test_slack_of_each_kind(self):
        text = TIMING.format(setup="8.8858", hold="0.4438", slew=0)
        self.assertEqual(flow_report.worst_slack(text, "max"), 8.8858)
        self.assertEqual(flow_report.worst_slack(text, "min"), 0.4438)

    def test_negative_slack_keeps_its_sign(self):
        text = TIMING.format(setup="-1.0112", hold="-0.0030", slew=0)
        self.assertEqual(flow_report.worst_slack(text, "max"), -1.0112)
        self.assertEqual(flow_report.worst_slack(text, "min"), -0.003)

    def test_unconstrained_slack_fails(self):
        text = TIMING.format(setup="INF", hold="0.2", slew=0)
        with self.assertRaises(ReportError):
            flow_report.worst_slack(text, "max")

    def test_garbled_or_missing_slack_fails(self):
        for text in (TIMING.format(setup="8.8.8", hold="0.2", slew=0), "worst slack min 0.2\n", ""):
            with self.subTest(text=text), self.assertRaises(ReportError):
                flow_report.worst_slack(text, "max")

    def test_repeated_slack_fails(self):
        text = TIMING.format(setup="1.0", hold="0.2", slew=0) + "worst slack max 2.0\n"
        with self.assertRaises(ReportError):
            flow_report.worst_slack(text, "max")

    def test_warning_fails(self):
        flow_report.clean(TIMING, "timing_slow.log")
        for line in ("Warning 366: constraint.sdc line 17, port 'tlx' not found.", "Error: cannot read file x.lib."):
            with self.subTest(line=line), self.assertRaises(ReportError):
                flow_report.clean(TIMING + line + "\n", "timing_slow.log")

    def test_violation_count(self):
        text = TIMING.format(setup="1.0", hold="0.2", slew=3)
        self.assertEqual(flow_report.violation_count(text, "max slew"), 3)
        with self.assertRaises(ReportError):
            flow_report.violation_count(text.replace("max slew violations 3", "max slew violations x"), "max slew")
        with self.assertRaises(ReportError):
            flow_report.violation_count("", "max fanout")

    def test_metric_must_be_a_present_count(self):
        self.assertEqual(flow_report.metric({"a": 2}, "a"), 2)
        for data in ({}, {"a": -1}, {"a": 1.5}, {"a": "0"}, {"a": None}, {"a": True}):
            with self.subTest(data=data), self.assertRaises(ReportError):
                flow_report.metric(data, "a")

    def test_drc_markers(self):
        self.assertEqual(flow_report.drc_items(LYRDB.format(items="\n".join([ITEM] * 2))), 2)
        self.assertEqual(flow_report.drc_items(LYRDB.format(items="")), 0)
        for text in ("", LYRDB.format(items=ITEM)[:-40], "<report-database><categories/></report-database>"):
            with self.subTest(text=text[-30:]), self.assertRaises(ReportError):
                flow_report.drc_items(text)

    def test_die_size(self):
        self.assertEqual(flow_report.die_size(DEF), (97.13, 60.0))
        with self.assertRaises(ReportError):
            flow_report.die_size(DEF.replace("UNITS DISTANCE MICRONS 2000 ;\n", ""))


class Run(unittest.TestCase):
    """A finished run's folder, clean unless a test spoils it."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        logs = self.work / "logs" / flow_report.RUN
        results = self.work / "results" / flow_report.RUN
        logs.mkdir(parents=True)
        results.mkdir(parents=True)
        for name, data in CLEAN.items():
            (logs / name).write_text(json.dumps(data))
        (results / "6_final.def").write_text(DEF)
        (self.work / "drc").mkdir()
        (self.work / flow_report.DRC_REPORT).write_text(LYRDB.format(items=""))
        self.timing("slow", "8.8858", "0.4438")
        self.timing("fast", "9.5346", "0.1873")

    def tearDown(self):
        self.folder.cleanup()

    def timing(self, corner, setup, hold, slew=0):
        (self.work / f"timing_{corner}.log").write_text(TIMING.format(setup=setup, hold=hold, slew=slew))

    def metrics(self, name, **changes):
        path = self.work / "logs" / flow_report.RUN / name
        path.write_text(json.dumps(dict(json.loads(path.read_text()), **changes)))

    def run_report(self):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = flow_report.main(["flow_report.py", str(self.work)])
        return code, output.getvalue(), errors.getvalue()

    def figures(self, text):
        return dict(line.split(" = ") for line in text.splitlines() if " = " in line)

    def test_clean_run(self):
        code, output, _ = self.run_report()
        self.assertEqual(code, 0)
        self.assertEqual(self.figures(output), {"setup_slack_ns": "8.8858", "hold_slack_ns": "0.1873", "violations": "0"})
        self.assertIn("die 97.13 x 60 um, 98 cells of which 22 flops", output)

    def test_worst_of_each_corner_in_both_orders(self):
        self.timing("slow", "3.0000", "0.5000")
        self.timing("fast", "4.0000", "0.2000")
        self.assertEqual(self.figures(self.run_report()[1])["setup_slack_ns"], "3.0000")
        self.assertEqual(self.figures(self.run_report()[1])["hold_slack_ns"], "0.2000")
        self.timing("slow", "4.0000", "0.2000")
        self.timing("fast", "3.0000", "0.5000")
        self.assertEqual(self.figures(self.run_report()[1])["setup_slack_ns"], "3.0000")
        self.assertEqual(self.figures(self.run_report()[1])["hold_slack_ns"], "0.2000")

    def test_every_source_adds_to_the_violations(self):
        self.metrics("5_2_route.json", detailedroute__route__drc_errors=3, detailedroute__antenna__violating__nets=2)
        self.metrics("6_report.json", finish__timing__drv__hold_violation_count=1)
        self.metrics("3_5_place_dp.json", detailedplace__design__violations=4)
        (self.work / flow_report.DRC_REPORT).write_text(LYRDB.format(items="\n".join([ITEM] * 5)))
        self.timing("fast", "9.0", "0.2", slew=7)
        code, output, _ = self.run_report()
        self.assertEqual(code, 0)
        self.assertEqual(self.figures(output)["violations"], str(3 + 2 + 1 + 4 + 5 + 7))

    def test_missing_inputs_fail_without_figures(self):
        paths = [
            self.work / "timing_fast.log",
            self.work / flow_report.DRC_REPORT,
            self.work / "results" / flow_report.RUN / "6_final.def",
            *(self.work / "logs" / flow_report.RUN / name for name in CLEAN),
        ]
        for path in paths:
            with self.subTest(path=path.name):
                saved = path.read_bytes()
                path.unlink()
                code, output, errors = self.run_report()
                path.write_bytes(saved)
                self.assertEqual(code, 1)
                self.assertEqual(self.figures(output), {})
                self.assertIn(path.name, errors)

    def test_garbled_inputs_fail_without_figures(self):
        self.metrics("5_2_route.json", detailedroute__route__drc_errors="many")
        code, output, _ = self.run_report()
        self.assertEqual((code, self.figures(output)), (1, {}))
        (self.work / "logs" / flow_report.RUN / "5_2_route.json").write_text("{not json")
        self.assertEqual(self.run_report()[0], 1)
        self.timing("slow", "8.8858", "nan")
        self.assertEqual(self.run_report()[0], 1)

    def test_a_timing_warning_fails_without_figures(self):
        path = self.work / "timing_fast.log"
        path.write_text("Warning 366: constraint.sdc line 17, port 'tlx' not found.\n" + path.read_text())
        code, output, errors = self.run_report()
        self.assertEqual((code, self.figures(output)), (1, {}))
        self.assertIn("tlx", errors)


if __name__ == "__main__":
    unittest.main()
