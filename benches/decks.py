#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path.cwd()
BENCHES = Path(__file__).resolve().parent

sys.path.insert(0, str(BENCHES))
from runs import FAILED, finish, run, start  # noqa: E402

# the levels above the listed cells, which every macro deck includes
LEVELS = ("sopab_mux", "sopab_pdls", "sopab")


def prepare(folder, decks, shared):
    """Header of models and netlist, the co-simulated register and the shared include files, in each deck's folder."""
    header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
              f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
              ".include tap.spice"]
    levels = [f'.include "{ROOT / "circuits" / name}.spice"' for name in LEVELS]
    # ngspice lowers the case of a path in sim_args, so the register is compiled into each deck's folder
    tap = (BENCHES / "sopab_tap.inc").read_text().replace("$ROOT/build/sopab_tap.vvp", "./sopab_tap.vvp")
    for deck in decks:
        place = folder / deck
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text("\n".join(header + levels) + "\n")
        (place / "tap.spice").write_text(tap)
        for name in (*shared, f"{deck}.stim", f"{deck}.sp"):
            (place / name).write_text((BENCHES / name).read_text())
        run(["iverilog", "-g2012", "-o", str(place / "sopab_tap.vvp"), str(ROOT / "rtl/sopab_tap.sv")],
            "iverilog_tap.log", place)


def figures(text, deck, names):
    """The deck's 'name = number' lines for the given names, in order; every name must be there, and no line may
    report a failure."""
    errors = [line.strip() for line in text.split("\n") if FAILED.search(line)]
    if errors:
        raise RuntimeError(f"{deck}: {errors[0]}")
    found = re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text)
    lines = [(name, float(value)) for name, value in found if name in names]
    missing = [name for name in names if name not in {name for name, _ in lines}]
    if missing:
        raise RuntimeError(f"{deck}: no value printed for {', '.join(missing)}")
    return lines


def main(decks, shared, names):
    """Runs the decks side by side in the run folder and prints every figure of each."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    prepare(folder, decks, shared)
    started = {deck: start(["ngspice", "-b", f"{deck}.sp"], f"{deck}.log", folder / deck) for deck in decks}
    texts, failed = {}, []
    for deck, running in started.items():
        try:
            texts[deck] = finish(running)
        except RuntimeError as error:
            failed.append(f"{deck}: {error}")
    if failed:
        raise RuntimeError("; ".join(failed))
    for deck in decks:
        for name, value in figures(texts[deck], deck, names):
            print(f"{name} = {value:.6g}")


def command(bench, decks, shared, names):
    """main() as a bench's command: a failure exits non-zero with its cause."""
    try:
        main(decks, shared, names)
    except (RuntimeError, KeyError, ValueError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
