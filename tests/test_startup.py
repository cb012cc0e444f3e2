import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import decks  # noqa: E402
import startup  # noqa: E402
import channels  # noqa: E402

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
        lines = decks.figures(LOG, "startup_pd", startup.FIGURES)
        self.assertEqual(lines, [("bias_ua", 4.1875), ("bias_ua", 4.25), ("startup_us", 3.7131),
                                 ("wake_pad_mv", 27.46), ("most_closed", 1.0)])

    def test_a_missing_figure_fails(self):
        with self.assertRaises(RuntimeError):
            decks.figures(LOG.replace("most_closed = 1\n", ""), "startup_pd", startup.FIGURES)

    def test_an_error_line_fails(self):
        with self.assertRaises(RuntimeError):
            decks.figures(LOG + "doAnalyses: TRAN:  Timestep too small\n", "startup_pd", startup.FIGURES)

    def test_a_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            decks.figures(LOG.replace("startup_us = 3.7131", "startup_us = 3.7x"), "startup_pd", startup.FIGURES)

    def test_every_deck_and_its_stimulus_exist(self):
        benches = Path(startup.__file__).parent
        for bench in (startup, channels):
            for deck in bench.DECKS:
                text = (benches / f"{deck}.sp").read_text()
                self.assertIn(f".include {deck}.stim", text)
                self.assertTrue((benches / f"{deck}.stim").is_file(), deck)
                for name in bench.SHARED:
                    self.assertIn(f".include {name}", text)


if __name__ == "__main__":
    unittest.main()
