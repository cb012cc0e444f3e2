#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

# The sequence of supply ramps and power-down events, split into decks that run side by side, each with its own
# load of the register.
DECKS = ("startup_pd", "startup_fast", "startup_slow_vddl", "startup_slow_vdda")
SHARED = ("startup.inc", "startup_measure.inc")
FIGURES = ("startup_us", "wake_pad_mv", "most_closed", "bias_ua")

if __name__ == "__main__":
    decks.command("startup", DECKS, SHARED, FIGURES)
