# ==============================================================================
# vaskor/plots.py   Eye, pull-in and training plots from bench runs
# ==============================================================================
import json
import pathlib
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def fold(t, v, ui, t_zero, start, spans=2, points=96):
    """Traces of spans UIs each, cut from start (in UI after t_zero) on."""
    count = int((t[-1] - t_zero) / ui / spans) - int(start / spans) - 1
    if count < 4:
        raise ValueError(f"only {count} traces fit in the waveform")
    grid = numpy.linspace(0, spans * ui, points)
    first = t_zero + start * ui
    return grid, numpy.array([numpy.interp(first + k * spans * ui + grid, t, v)
                              for k in range(count)])


def eye(run_folder, output, channel="long", settle_bits=32):
    run_folder = pathlib.Path(run_folder)
    source = run_folder / f"lane_{channel}.npz"
    if not source.exists():
        raise FileNotFoundError(f"{source} is missing; run the lane first")
    saved = numpy.load(source)
    t, ui, t_zero = saved["t"], float(saved["ui"]), float(saved["t_source"])

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for axis, key, title in ((axes[0], "ctle", "CTLE output"), (axes[1], "la", "LA output")):
        grid, traces = fold(t, saved[key], ui, t_zero, settle_bits)
        axis.plot(grid * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("time (ps)")
        axis.set_ylabel("differential (mV)")
        axis.grid(alpha=0.3)
    corner = run_folder.name
    figure.suptitle(f"Transistor lane, {channel} channel, corner {corner} (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def track(run_folder, output):
    run_folder = pathlib.Path(run_folder)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=90)
    for channel in ("long", "short"):
        source = run_folder / f"lane_{channel}.npz"
        if not source.exists():
            raise FileNotFoundError(f"{source} is missing; run the lane first")
        saved = numpy.load(source)
        phase = saved["track"]
        axis.plot(numpy.arange(phase.size) * 2, phase, label=f"{channel} channel")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("UI after the data reaches the samplers")
    axis.set_ylabel("sampling phase from lock (UI)")
    axis.set_title(f"Proportional path pull-in, corner {run_folder.name} (schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


STATES = ("RESET", "SEARCH", "FREQ", "TRACK", "IDLE", "WAKE", "FAIL")


def training(run_folder, output):
    """State entered, codes measured and FD count at each window end of the model bench's logic run."""
    run_folder = pathlib.Path(run_folder)
    source = run_folder / "logic" / "results.json"
    if not source.exists():
        raise FileNotFoundError(f"{source} is missing; run the model bench first")
    result = json.loads(source.read_text())[0]
    trace = result["trace"]
    if len(trace) < 2:
        raise ValueError(f"{source} holds {len(trace)} trace entries")
    times = numpy.array([0.0] + [entry[0] for entry in trace]) * 1e6
    states = [1] + [STATES.index(entry[1]) for entry in trace]
    bands = [4] + [entry[2] for entry in trace]
    dacs = [128] + [entry[3] for entry in trace]
    counts = [entry[4] for entry in trace]

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.0), dpi=90, sharex=True)
    axes[0].step(times, states, where="post")
    axes[0].set_yticks(range(len(STATES)), STATES, fontsize=7)
    axes[0].set_ylabel("state")
    # codes are those measured over the window that ends at each entry
    axes[1].step(times, bands, where="pre")
    axes[1].set_ylabel("band")
    axes[2].step(times, dacs, where="pre")
    axes[2].set_ylabel("DAC code")
    axes[3].plot(times[1:], counts, "o-", markersize=3)
    axes[3].axhline(5120, color="black", linewidth=0.6)
    axes[3].set_ylabel("FD count")
    axes[3].set_xlabel("time after reset release (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    lock = result.get("lock_s")
    if lock is not None:
        for axis in axes:
            axis.axvline(lock * 1e6, color="tab:green", linewidth=0.8)
    figure.suptitle(f"Cold lock, idle and wake of the logic on the model, corner "
                    f"{run_folder.name} (model with logic; green: lock)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv):
    plots = {"eye": eye, "track": track, "training": training}
    if len(argv) != 4 or argv[1] not in plots:
        raise SystemExit("usage: python3 -m vaskor.plots eye|track|training RUN_FOLDER OUTPUT.png")
    plots[argv[1]](argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
