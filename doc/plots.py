#!/usr/bin/python3
"""Draws the datasheet's curves from the data files that `make plots` leaves in build/plots."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
# the settle bench's four changes of 1 V with a 500 ns load pulse: loads 1, 2, 4 and 5 of its stimulus
CHANGES = ((1, "0.3 to 1.3 V", "-"), (2, "1.3 to 0.3 V", "--"), (4, "0.6 to 1.6 V", "-."), (5, "1.6 to 0.6 V", ":"))
FINAL = (3.1e-6, 3.3e-6)
STIMULUS = Path(__file__).resolve().parent.parent / "benches" / "settle.stim"


class PlotError(Exception):
    pass


def columns(path):
    """The columns of an ngspice wrdata file."""
    if not path.exists():
        raise PlotError(f"{path} is missing: run make plots")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise PlotError(f"{path} holds no curve")
    return data


def run_folder(root, bench, corner):
    return root / bench / "spec" / bench / corner


def load_edges(stimulus=STIMULUS):
    """A stimulus's load edges by number, from its .csparam lines."""
    if not stimulus.exists():
        raise PlotError(f"{stimulus} is missing")
    edges = dict(re.findall(r"^\.csparam tload(\d+)=(\S+)$", stimulus.read_text(), re.MULTILINE))
    if not edges:
        raise PlotError(f"{stimulus} names no load edge")
    return {int(number): float(value) for number, value in edges.items()}


def changes(axes, data, edges, colour, span, name, legend):
    """Each channel change of a waveform from its load edge: the pad, and its distance from the final value."""
    step_axis, error_axis = axes
    time, pad = data[:, 0], data[:, 1]
    for load, label, style in CHANGES:
        edge = edges[load]
        window = (time >= edge + FINAL[0]) & (time <= edge + FINAL[1])
        final = np.mean(pad[window])
        shown = (time >= edge) & (time <= edge + span)
        after = (time[shown] - edge) * 1e6
        step_axis.plot(after, pad[shown], style, color=colour, label=name if load == CHANGES[0][0] else None)
        error_axis.semilogy(after, np.abs(pad[shown] - final) * 1e3, style, color=colour,
                            label=label if legend else None)


def change_figure(target, name, draw):
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.8))
    draw(axes)
    step_axis, error_axis = axes
    error_axis.axhline(1, color="0.3")
    error_axis.set_ylim(1e-3, 1e3)
    for axis in axes:
        axis.set_xlabel("time after the load edge (us)")
        axis.grid(alpha=0.3, which="both")
    step_axis.set_ylabel("pad (V)")
    error_axis.set_ylabel("distance from final value (mV)")
    step_axis.legend(loc="center right")
    error_axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target / name, dpi=90)


def settle(root, target):
    """The settle bench's four changes at every corner."""
    edges = load_edges()

    def draw(axes):
        for corner in CORNERS:
            data = columns(run_folder(root, "settle", corner) / "settle.dat")
            changes(axes, data, edges, COLOURS[corner], 3e-6, corner, corner == CORNERS[0])
        for axis in axes:
            axis.axvline(2, color="0.4", linestyle="--")

    change_figure(target, "settle.png", draw)


def model(root, target):
    """The model bench's four changes at tt, the model against the transistors with the extracted core."""
    folder = run_folder(root, "model", "tt")
    edges = load_edges(folder / "model.stim")
    transistors = columns(folder / "settle.txt")
    modelled = columns(folder / "model_settle.txt")
    modelled[:, 0] *= 1e-9

    def draw(axes):
        changes(axes, transistors, edges, "tab:blue", 1.5e-6, "transistors", False)
        changes(axes, modelled, edges, "tab:orange", 1.5e-6, "model", True)

    change_figure(target, "model.png", draw)


def loopgain(root, target):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for leg, label, style in (("lo5", "5 pF, 0.3 V", "-"), ("hi5", "5 pF, 1.6 V", ":"),
                              ("lo50", "50 pF, 0.3 V", "-"), ("hi50", "50 pF, 1.6 V", ":")):
        data = columns(run_folder(root, "loopgain", "tt") / f"loop_{leg}.dat")
        colour = "tab:blue" if leg.endswith("5") and not leg.endswith("50") else "tab:orange"
        gain_axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), style, color=colour, label=label)
        phase_axis.semilogx(data[:, 2], data[:, 3], style, color=colour)
    gain_axis.axhline(0, color="0.4")
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-60, 120)
    gain_axis.legend()
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target / "loopgain.png", dpi=90)


def rejection(root, target):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner in CORNERS:
        for vin, style in (("0.3", "-"), ("1.6", ":")):
            data = columns(run_folder(root, "psrr", corner) / f"psrr_{vin}.dat")
            axis.semilogx(data[:, 0], data[:, 1], style, color=COLOURS[corner], label=f"{corner}, {vin} V")
    axis.plot([1, 1e5], [60, 30], "kv", label="limits at DC and 100 kHz")
    axis.axhline(30, color="0.4", linestyle="--", label="own aim, DC to 100 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection of vdda at the pad (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(target / "rejection.png", dpi=90)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plots.py RUNS TARGET", file=sys.stderr)
        return 2
    root, target = Path(arguments[0]), Path(arguments[1])
    try:
        settle(root, target)
        loopgain(root, target)
        rejection(root, target)
        model(root, target)
    except (PlotError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
