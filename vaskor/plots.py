# ==============================================================================
# vaskor/plots.py   Eye plots from lane runs
# ==============================================================================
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


def main(argv):
    if len(argv) != 4 or argv[1] not in ("eye", "track"):
        raise SystemExit("usage: python3 -m vaskor.plots eye|track RUN_FOLDER OUTPUT.png")
    {"eye": eye, "track": track}[argv[1]](argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
