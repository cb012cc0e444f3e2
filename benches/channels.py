#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

# Channels 0 to 3 and 4 to 7, each half in a deck of its own with its own load of the register, side by side.
DECKS = ("channels_low", "channels_high")
SHARED = ("channels.inc", "channels_measure.inc")
FIGURES = ("worst_error_mv", "bbm_gap_ns")

if __name__ == "__main__":
    decks.command("channels", DECKS, SHARED, FIGURES)
