#!/usr/bin/env python3
"""CPU time of the macro's real-number wrapper over 1 ms idle, 1 ms powered down and 1 ms with a channel change
every 100 us, each less the same run stopped where that millisecond begins, least of three runs each. Not a test:
the times depend on the machine."""
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
START = 20e-6
SPAN = 1e-3


def cpu_seconds(folder, events, stop, parameters):
    """CPU time of one run of the wrapper, traced every microsecond."""
    (folder / "speed.params").write_text(parameters)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+sopab_params={folder / 'speed.params'}",
                    f"+events={events}", f"+trace={folder / 'speed.txt'}", "+vdda=3.3", f"+stop_ns={stop * 1e9:.3f}",
                    "+every_ns=1000"], check=True, stdout=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    model.read_columns(folder / "speed.txt", 4)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main(parameters=""):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(ROOT / "benches/model_tb.sv"),
                        str(ROOT / "model/sopab.sv"), str(ROOT / "model/sopab_model.sv"),
                        str(ROOT / "rtl/sopab_tap.sv")], check=True)

        # SCENARIOS
        # channel 1 selected at 10 us; then nothing, pd high, or a change between channels 1 and 2 every 100 us
        changes = [START + 100e-6 * n for n in range(10)]
        cases = {
            "idle": ([10e-6], [8 | 1], []),
            "powered_down": ([10e-6], [8 | 1], [(START, "pd", 1)]),
            "changes": ([10e-6] + changes, [8 | 1] + [8 | (2 if n % 2 == 0 else 1) for n in range(10)], []),
        }
        for name, (starts, codes, extra) in cases.items():
            events = folder / f"{name}.events"
            model.tester_events(events, starts, codes, tester=extra)
            whole = min(cpu_seconds(folder, events, START + SPAN, parameters) for _ in range(3))
            setup = min(cpu_seconds(folder, events, START, parameters) for _ in range(3))
            print(f"{name}_cpu_s_per_ms = {(whole - setup) / (SPAN * 1e3):.4g}")


if __name__ == "__main__":
    main(Path(sys.argv[1]).read_text() if len(sys.argv) > 1 else "")
