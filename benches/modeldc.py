#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import stimulus  # noqa: E402
from runs import finish  # noqa: E402

BENCHES = Path(__file__).resolve().parent

# CHANNELS
# 0.3 to 1.6 V in equal steps, as in the channels bench, each behind 10 kohm
LEVELS = (0.3, 0.4857, 0.6714, 0.8571, 1.0429, 1.2286, 1.4143, 1.6)
READ = (3.1e-6, 3.3e-6)   # the model's reading, after each load edge
SPACING = 4e-6            # between the model's selections
PARALLEL = 2              # ngspice runs at once

# FORCED NODE
# 1.2 V behind 10 kohm on channel 0, the pad held at 0.6 V by the tester from FORCE_AT, read at FORCE_READ
NODE_VOLTS = 1.2
TESTER_VOLTS = 0.6
TESTER_OHMS = 1e-3
FORCE_AT = 14e-6
FORCE_READ = (19e-6, 20e-6)


def reading_macro(channel, start_text, levels=LEVELS):
    """The include of model_reading.sp for one channel: the sources, kit buffers that select that channel from
    static levels, its level on node level, and the starting point of the operating point, taken from a file such
    as select0.inc with the channel latches set for this channel and the signal path at its level."""
    lines = [f"vs{k} s{k} 0 {volts}" for k, volts in enumerate(levels)]
    lines += [f"rs{k} s{k} ain{k} {model.SOURCE_OHMS:g}" for k in range(len(levels))]
    lines += [f"xb{k} sel{k} {'high' if k == channel else 'low'} vddl 0 sg13g2_buf_1" for k in range(len(levels))]
    lines += [f"xb{pin} {pin} low vddl 0 sg13g2_buf_1" for pin in ("park", "frc", "hold")]
    for k in range(len(levels)):
        high, low = ("{vdd}", 0) if k == channel else (0, "{vdd}")
        lines.append(f".nodeset v(xdut.xmux.xls{k}.y)={high} v(xdut.xmux.xls{k}.x)={low}")
    lines.append(".nodeset v(xdut.xmux.xlspark.y)=0 v(xdut.xmux.xlspark.x)={vdd}")
    kept = [line for line in start_text.split("\n") if line.startswith(".nodeset") and "xmux.xls" not in line]
    if not kept:
        raise ValueError("the starting point holds no nodeset outside the channel latches")
    lines += kept
    level = levels[channel]
    lines.append(f"vlevel level 0 {level}")
    lines.append(f".nodeset v(pad)={level} v(xdut.drv)={level} v(xdut.sense)={level} v(xdut.amux)={level}")
    return "\n".join(lines) + "\n"


def model_readings(time, pad, edges, levels=LEVELS):
    """The model's pad minus each channel's level, the mean over READ after each load edge."""
    if len(edges) != len(levels):
        raise ValueError(f"{len(edges)} load edges for {len(levels)} channels")
    return [model.time_average(time, pad, edge + READ[0], edge + READ[1]) - level for edge, level in zip(edges, levels)]


def run_decks(folder, decks, background):
    """Runs the decks, each a (deck, name, replace), at most PARALLEL at once in the order given, and returns each
    log's text by name."""
    texts, waiting, going = {}, list(decks), []
    while waiting or going:
        while waiting and len(going) < PARALLEL:
            deck, name, replace = waiting.pop(0)
            name = name or deck
            started = model.ngspice(deck, folder, name, replace, background=True)
            background.append(started)
            going.append((name, started))
        name, started = going.pop(0)
        texts[name] = finish(started)
    return texts


def main(background):
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    model.includes(folder, model.REFERENCE, register=False)
    model.compile_model(folder)

    # TRANSISTORS
    start_text = (BENCHES / "select0.inc").read_text()
    decks = [("model_force.sp", None, ()), ("model_offset.sp", None, ())]
    for channel in range(len(LEVELS)):
        (folder / f"reading{channel}.spice").write_text(reading_macro(channel, start_text))
        decks.append(("model_reading.sp", f"model_reading{channel}.sp", [("reading.spice", f"reading{channel}.spice")]))
    texts = run_decks(folder, decks, background)
    forced = model.printed_values(texts["model_force.sp"], ["force_node", "path_low", "path_mid", "path_high"])
    vos = model.printed_values(texts["model_offset.sp"], ["vos"])["vos"]
    transistors = [model.printed_values(texts[f"model_reading{channel}.sp"], ["offset"])["offset"]
                   for channel in range(len(LEVELS))]

    # MODEL
    # Only the offset and the force path set these DC values, and the other parameters keep their defaults.
    parameters = {
        "RSOURCE": model.SOURCE_OHMS, "VOS": vos, "VOS_SIGMA": 0.0, "VDDA_NOMINAL": supply,
        "R_PATH_LOW": forced["path_low"], "R_PATH_MID": forced["path_mid"], "R_PATH_HIGH": forced["path_high"],
    }
    model.write_parameters(folder / "model.params", parameters)

    starts = [model.FIRST + SPACING * channel for channel in range(len(LEVELS))]
    edges = [stimulus.load_edge(start) for start in starts]
    model.tester_events(folder / "readings.events", starts, [8 | channel for channel in range(len(LEVELS))],
                        LEVELS)
    time, pad, _ = model.model_run(folder, "model_readings", "readings.events", edges[-1] + READ[1], supply,
                                   start=edges[0])
    modelled = model_readings(time, pad, edges)

    # observe channel 0, force it, then the tester takes the pad
    channels = (NODE_VOLTS,) + model.CHANNELS[1:]
    tester = [(FORCE_AT, "tester_r", TESTER_OHMS), (FORCE_AT, "tester_v", TESTER_VOLTS)]
    model.tester_events(folder / "force.events", [model.FIRST, model.FIRST + 2e-6], [8, 16 | 8], channels, tester)
    time, _, node = model.model_run(folder, "model_force", "force.events", FORCE_READ[1], supply,
                                    start=FORCE_READ[0])
    model_node = model.time_average(time, node, *FORCE_READ)

    # FIGURES
    errors = [modelled_offset - transistor for modelled_offset, transistor in zip(modelled, transistors)]
    print(f"reading_error_mv = {model.worst(errors) * 1e3:.4g}")
    for channel, (level, transistor, modelled_offset) in enumerate(zip(LEVELS, transistors, modelled)):
        print(f"reading{channel}_v = {level + transistor:.7g}")
        print(f"model_reading{channel}_v = {level + modelled_offset:.7g}")
    print(f"force_node_v = {forced['force_node']:.5g}")
    print(f"model_force_node_v = {model_node:.5g}")
    print(f"force_node_error_mv = {(model_node - forced['force_node']) * 1e3:.4g}")
    for level in ("low", "mid", "high"):
        print(f"path_{level}_ohm = {forced[f'path_{level}']:.4g}")
    print(f"vos_mv = {vos * 1e3:.4g}")


if __name__ == "__main__":
    started = []
    try:
        main(started)
    finally:
        model.stop_all(started)
