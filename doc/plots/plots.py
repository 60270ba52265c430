#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  draws the datasheet's curves from fresh bench runs
# ------------------------------------------------------------------------------
# Runs each bench once through `signoff sim` (no mismatch), then reruns the
# deck that signoff wrote with a wrdata line added, and plots the waveforms
# into doc/plots/*.png; the load steps come from the model bench, which leaves
# its transistor decks and the real-number model's traces in its run folder. Needs matplotlib and numpy. The figures are
# those of the netlists that signoff/ldo.toml simulates (extracted where a block
# has its layout key).
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low")


def bench(name, corners, at=None, needs=()):
    """Run one bench; with `needs`, the run's status is not looked at (signoff sim also
    judges rows held at other corners), but every file named there must be written."""
    command = ["signoff", "sim", "signoff/ldo.toml", name, "--corner", ",".join(corners), "--samples", "0"]
    if at:
        command += ["--at", at]
    subprocess.run(command, cwd=ROOT, check=not needs, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"ldo.sim.{name}" / "spec" / name
    missing = [str(folder / file) for file in needs if not (folder / file).is_file()]
    if missing:
        raise SystemExit("plots: the bench wrote no " + ", ".join(missing))
    return folder


def waveforms(run_folder, vectors, deck_name="run.sp"):
    """Rerun signoff's deck in its folder with the vectors written out; columns of x, y pairs."""
    deck = (run_folder / deck_name).read_text()
    data = run_folder / "plot.dat"
    extra = f".control\nset wr_singlescale\nwrdata {data} {' '.join(vectors)}\n.endc\n"
    deck = deck[:deck.rstrip().rfind(".end")] + extra + ".end\n"
    (run_folder / "plot.sp").write_text(deck)
    with tempfile.TemporaryDirectory() as init:
        Path(init, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run_folder, check=True, capture_output=True,
                       env=dict(os.environ, SPICE_USERINIT_DIR=init))
    return np.loadtxt(data)


def load_regulation():
    folder = bench("dcload", CORNERS)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = waveforms(folder / corner, ["vout"])
        axis.plot(data[:, 0] * 1e3, data[:, 1] * 1e3, label=corner)
    axis.axhline(936, color="grey", lw=0.6)
    axis.axhline(864, color="grey", lw=0.6)
    axis.set(xlabel="load current (mA, positive sourced)", ylabel="VOUT (mV)", title="DC load regulation")
    axis.legend(fontsize=8)
    save(figure, "load_regulation.png")


def step_at(deck):
    """The edge's start, from the deck's own `let step_at = ...u` line."""
    found = re.search(r"^let step_at = ([0-9.]+)u$", deck.read_text(), re.M)
    if not found:
        raise SystemExit(f"{deck}: no step_at line")
    return float(found.group(1)) * 1e-6


def load_step():
    """Both steps at ff_hot_low from the model bench: its transistor decks and the model's traces."""
    # the model bench at ff_hot_low prints no committed_params_differ (a tt figure)
    files = [f"ff_hot_low/{name}" for name in ("tran_source.sp", "tran_sink.sp", "model_source.txt",
                                               "model_sink.txt")]
    folder = bench("model", ["ff_hot_low"], needs=files) / "ff_hot_low"
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for sign, label in (("source", "0 to +10 mA"), ("sink", "0 to -10 mA")):
        data = waveforms(folder, ["v(vout)"], deck_name=f"tran_{sign}.sp")
        edge = step_at(folder / f"tran_{sign}.sp")
        line, = axis.plot((data[:, 0] - edge) * 1e6, data[:, 1] * 1e3, label=f"{label}, transistors")
        model = np.loadtxt(folder / f"model_{sign}.txt")
        axis.plot((model[:, 0] - 40e-6) * 1e6, model[:, 1] * 1e3, ls="--", color=line.get_color(),
                  label=f"{label}, model")
    axis.set(xlabel="time from the start of the 1 us edge (us)", ylabel="VOUT (mV)",
             title="Load steps, ff_hot_low", xlim=(-1, 8))
    axis.legend(fontsize=7)
    save(figure, "load_step.png")


def loop_gain():
    folder = bench("loop", ["tt"])
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for load in ("-10m", "0", "10m"):
        data = waveforms(folder / f"tt_iload_{load}", ["loop_db", "loop_deg"])
        gain.semilogx(data[:, 0], data[:, 1], label=f"{load}A".replace("mA", " mA").replace("0A", "0 mA"))
        phase.semilogx(data[:, 0], data[:, 2])
    gain.axhline(0, color="grey", lw=0.6)
    gain.set(ylabel="loop gain (dB)", title="Regulation loop, tt", ylim=(-40, 80))
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-270, 30))
    gain.legend(fontsize=8)
    save(figure, "loop_gain.png")


def wake_up():
    folder = bench("wakeup", ["tt"], at="vterm=0,1.8")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for vterm in ("0.0", "1.8"):
        data = waveforms(folder / f"tt_vterm_{vterm}", ["v(vout)", "v(pg)"])
        line, = axis.plot(data[:, 0] * 1e6, data[:, 1], label=f"VOUT, 90 ohm to {float(vterm):g} V")
        axis.plot(data[:, 0] * 1e6, data[:, 2] / 2, ls=":", color=line.get_color(), label="PG / 2")
    axis.set(xlabel="time from reset (us)", ylabel="V", title="Sequencer-driven wake-up, tt")
    axis.legend(fontsize=7)
    save(figure, "wake_up.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)
    print(f"wrote {OUT / name}")


if __name__ == "__main__":
    for draw in (load_regulation, load_step, loop_gain, wake_up):
        draw()
    sys.exit(0)
