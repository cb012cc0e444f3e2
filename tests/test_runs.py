import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runs  # noqa: E402


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_output_comes_back_and_is_logged(self):
        text = runs.run(["echo", "startup_us = 3.7"], "echo.log", self.path)
        self.assertEqual(text, "startup_us = 3.7\n")
        self.assertEqual((self.path / "echo.log").read_text(), text)

    def test_a_failed_exit_stops(self):
        with self.assertRaises(RuntimeError):
            runs.run(["false"], "false.log", self.path)

    def test_an_error_line_stops_despite_exit_0(self):
        with self.assertRaises(RuntimeError):
            runs.run(["echo", "doAnalyses: TRAN:  Timestep too small"], "echo.log", self.path)

    def test_runs_side_by_side(self):
        started = [runs.start(["echo", str(k)], f"echo{k}.log", self.path) for k in range(3)]
        self.assertEqual([runs.finish(run) for run in started], ["0\n", "1\n", "2\n"])


if __name__ == "__main__":
    unittest.main()
