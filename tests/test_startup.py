import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402

LOG = """Circuit: Sopab startup
bias_ua = 4.1875
bias_ua = 4.25
startup_us = 3.7131
wake_pad_mv = 27.46
most_closed = 1
tclose = 1.1287e-03
"""


class Figures(unittest.TestCase):
    def test_every_printed_value_is_kept_in_order(self):
        lines = startup.figures(LOG, "startup_pd")
        self.assertEqual(lines, [("bias_ua", 4.1875), ("bias_ua", 4.25), ("startup_us", 3.7131),
                                 ("wake_pad_mv", 27.46), ("most_closed", 1.0)])

    def test_a_missing_figure_fails(self):
        with self.assertRaises(RuntimeError):
            startup.figures(LOG.replace("most_closed = 1\n", ""), "startup_pd")

    def test_an_error_line_fails(self):
        with self.assertRaises(RuntimeError):
            startup.figures(LOG + "doAnalyses: TRAN:  Timestep too small\n", "startup_pd")

    def test_a_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            startup.figures(LOG.replace("startup_us = 3.7131", "startup_us = 3.7x"), "startup_pd")

    def test_every_deck_and_its_stimulus_exist(self):
        benches = Path(startup.__file__).parent
        for deck in startup.DECKS:
            text = (benches / f"{deck}.sp").read_text()
            self.assertIn(f".include {deck}.stim", text)
            self.assertTrue((benches / f"{deck}.stim").is_file(), deck)


if __name__ == "__main__":
    unittest.main()
