#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path.cwd()
BENCHES = Path(__file__).resolve().parent

sys.path.insert(0, str(BENCHES))
from runs import FAILED, finish, run, start  # noqa: E402

# The sequence of supply ramps and power-down events, split into decks that run side by side, each with its own
# load of the register.
DECKS = ("startup_pd", "startup_fast", "startup_slow_vddl", "startup_slow_vdda")
FIGURES = ("startup_us", "wake_pad_mv", "most_closed", "bias_ua")


def prepare(folder):
    """Header of models and netlist, the co-simulated register and the shared include files, in each deck's folder."""
    header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
              f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
              ".include tap.spice"]
    levels = [f'.include "{ROOT / "circuits" / name}.spice"' for name in ("sopab_mux", "sopab_pdls", "sopab")]
    # ngspice lowers the case of a path in sim_args, so the register is compiled into each deck's folder
    tap = (BENCHES / "sopab_tap.inc").read_text().replace("$ROOT/build/sopab_tap.vvp", "./sopab_tap.vvp")
    for deck in DECKS:
        place = folder / deck
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text("\n".join(header + levels) + "\n")
        (place / "tap.spice").write_text(tap)
        for name in ("startup.inc", "startup_measure.inc", f"{deck}.stim", f"{deck}.sp"):
            (place / name).write_text((BENCHES / name).read_text())
        run(["iverilog", "-g2012", "-o", str(place / "sopab_tap.vvp"), str(ROOT / "rtl/sopab_tap.sv")],
            "iverilog_tap.log", place)


def figures(text, deck):
    """The deck's 'name = number' lines; every figure must be there, and no line may report a failure."""
    errors = [line.strip() for line in text.split("\n") if FAILED.search(line)]
    if errors:
        raise RuntimeError(f"{deck}: {errors[0]}")
    found = re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text)
    lines = [(name, float(value)) for name, value in found if name in FIGURES]
    missing = [name for name in FIGURES if name not in {name for name, _ in lines}]
    if missing:
        raise RuntimeError(f"{deck}: no value printed for {', '.join(missing)}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    prepare(folder)
    started = {deck: start(["ngspice", "-b", f"{deck}.sp"], f"{deck}.log", folder / deck) for deck in DECKS}
    texts, failed = {}, []
    for deck, running in started.items():
        try:
            texts[deck] = finish(running)
        except RuntimeError as error:
            failed.append(f"{deck}: {error}")
    if failed:
        raise RuntimeError("; ".join(failed))
    for deck in DECKS:
        for name, value in figures(texts[deck], deck):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
