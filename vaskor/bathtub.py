# ==============================================================================
# vaskor/bathtub.py   Bathtub of the model with the loop's phase
# ==============================================================================
import json
import pathlib
import sys
import textwrap

import numpy

from vaskor import eye, model

LOCK_WORDS = 1500
BINS       = 41


def loop_density(case, channel="long", data_ppm=model.DATA_PPM, words=LOCK_WORDS, bins=BINS,
                 shift=model.SHIFT):
    """Mean locked phase and the spread of the loop's sampling phase about it.

    Returns (mean phase in UI, (offsets in UI, weights)) from a run of words
    after the settling words, with white jitter left out because the bathtub
    adds it itself.
    """
    receiver = model.Receiver(case, channel, data_ppm, jitter_ui=0.0, shift=shift)
    receiver.run(model.SETTLE_WORDS + words)
    positions, _, _ = receiver.positions(model.SETTLE_WORDS * model.WORD_BITS)
    mean = float(positions.mean())
    weights, edges = numpy.histogram(positions - mean, bins=bins)
    return mean, (0.5 * (edges[:-1] + edges[1:]), weights.astype(float))


def curves(case, channel="long", shift=model.SHIFT):
    """Rate against sampling phase, averaged over dice.

    The still curve takes the noise and the sampler offset across dice
    alone, the loop curve adds the white jitter and the loop's phase.
    """
    model.check_case(case)
    table = numpy.asarray(case["waves"][channel]["wave"], dtype=float)
    bits = model.PRBS7
    sigma = model.decision_sigma(case)
    phases, still = eye.bathtub(table, bits, sigma)
    worst = None
    for data_ppm in (-model.DATA_PPM, model.DATA_PPM):
        mean, density = loop_density(case, channel, data_ppm, shift=shift)
        _, moving = eye.bathtub(table, bits, sigma, case["jitter_ui"], density)
        at_lock = float(numpy.interp(mean % 1.0, phases, moving, period=1.0))
        if worst is None or at_lock > worst["rate_at_lock"]:
            worst = {"data_ppm": data_ppm, "lock_phase": mean % 1.0, "rate_at_lock": at_lock,
                     "loop": moving, "spread_ui": float(numpy.sqrt(numpy.average(
                         density[0] ** 2, weights=density[1])))}
    worst.update({"phases": phases, "still": still, "sigma_v": sigma})
    return worst


def plot(case, output, channel="long"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = curves(case, channel)
    floor = 1e-30
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=90)
    axis.semilogy(result["phases"], numpy.maximum(result["still"], floor),
                  label=f"noise {case['noise_v'] * 1e3:.1f} mV rms and sampler offset "
                        f"{case['offset_sigma_v'] * 1e3:.1f} mV sigma across dice")
    axis.semilogy(result["phases"], numpy.maximum(result["loop"], floor),
                  label=f"with {case['jitter_ui']:.3f} UI rms jitter (assumed) and loop phase")
    axis.axvline(result["lock_phase"], color="black", linewidth=0.8, linestyle="--",
                 label=f"locked phase {result['lock_phase']:.3f} UI")
    axis.axhline(model.TARGET_RATE, color="grey", linewidth=0.6)
    axis.set_ylim(floor, 1)
    axis.set_xlim(0, 1)
    axis.set_xlabel("sampling phase (UI)")
    axis.set_ylabel("estimated error rate, mean over dice")
    axis.set_title(f"Model bathtub, {channel} channel, corner {case['corner']}, "
                   f"{result['data_ppm']:+.0f} ppm", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(case["note"], 120)), fontsize=6,
                color="grey")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output)
    print(f"wrote {output}: rate {result['rate_at_lock']:.2g} at the locked phase "
          f"{result['lock_phase']:.3f} UI, loop spread {result['spread_ui']:.4f} UI rms; "
          f"{model.assumptions(case)}")
    return result


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m vaskor.bathtub CASE.json OUTPUT.png")
    path = pathlib.Path(argv[1])
    try:
        case = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read the case {path}: {error}")
    plot(case, argv[2])


if __name__ == "__main__":
    main(sys.argv)
