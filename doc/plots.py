"""Draws the datasheet curves from a finished sign-off run: python3 doc/plots.py [build/signoff/madix]."""

import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from madix import model, plan
from madix.figures import db20
from madix.measure import conversion_gains, differential, return_losses
from madix.rawfile import read
from madix.spectrum import phasors

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def gain_curves(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        for channel, lo_hz in plan.LO_HZ.items():
            waves = read(run / "spec" / "channels" / corner / f"channels_ch{channel}.raw")
            gains = conversion_gains(waves["time"], differential(waves, "v(rfp)", "v(rfn)"), differential(waves, "v(ifp)", "v(ifn)"),
                                     lo_hz, plan.IF_TONES_HZ, plan.SETTLE_S, plan.SETTLE_S + plan.WINDOW_S)
            axes.plot([tone / 1e6 for tone in gains], list(gains.values()), marker="o", markersize=3,
                      label=f"{corner} ch{channel}" if channel == 2 else None, color=f"C{CORNERS.index(corner)}",
                      linestyle=("-", "--", ":")[channel - 1])
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(-1, 9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", title="solid ch2, dashed ch1, dotted ch3", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "conversion_gain.png")


def match_curves(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        waves = read(run / "spec" / "match" / corner / "match.raw")
        losses = return_losses(waves["time"], waves["v(srfp)"], waves["v(rfp)"], waves["v(srfn)"], waves["v(rfn)"], plan.MATCH_TONES_HZ,
                               plan.MATCH_SETTLE_S, plan.MATCH_SETTLE_S + plan.MATCH_WINDOW_S)
        axes.plot([tone / 1e9 for tone in losses], list(losses.values()), marker="o", markersize=3, label=corner)
    axes.axhline(10, color="black", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential return loss (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "return_loss.png")


def if_products(waves, start, stop):
    """Differential if amplitudes of the lower fundamental and its third-order product, in dBV."""
    low, high = (tone - model.LO_HZ for tone in model.TONES_HZ)
    output = differential(waves, "v(ifp)", "v(ifn)")
    fundamental, third = phasors(waves["time"], output, [low, 2 * low - high], start, stop)
    return db20(abs(fundamental)), db20(abs(third))


def two_tone_curves(run, out, corners=("tt", "ss_cold")):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    levels = numpy.linspace(-40, 10, 51)
    for index, corner in enumerate(corners):
        folder = run / "spec" / "model" / corner
        color = f"C{index}"

        # model, two equal tones, extended at slopes 1 and 3 to the intercept
        start, stop = model.two_tone_window()
        fundamental, third = if_products(read(folder / "model_two_tone.raw"), start, stop)
        level = model.MODEL_TWO_TONE_DBM
        intercept = level + (fundamental - third) / 2
        axes.plot(levels, fundamental + (levels - level), color=color, label=f"{corner} model, IIP3 {intercept:.1f} dBm")
        axes.plot(levels, third + 3 * (levels - level), color=color, linestyle="--")
        axes.plot([intercept], [fundamental + intercept - level], marker="o", color=color, markersize=4)

        # transistors, the single-tone compression sweep and the two-tone run
        waves = read(folder / "compression.raw")
        output = differential(waves, "v(ifp)", "v(ifn)")
        swept = [db20(abs(phasors(waves["time"], output, [model.TONES_HZ[0] - model.LO_HZ], begin, end)[0]))
                 for begin, end in model.compression_windows()]
        axes.plot(model.COMPRESSION_DBM, swept, linestyle="none", marker="s", markersize=3, color=color)
        fundamental, third = if_products(read(folder / "two_tone.raw"), start, stop)
        axes.plot([model.TWO_TONE_DBM] * 2, [fundamental, third], linestyle="none", marker="x", markersize=5, color=color)
    axes.set_xlabel("input power per tone, available (dBm)")
    axes.set_ylabel("IF output per tone (dBV peak)")
    axes.set_ylim(-120, 20)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right", title="lines model, squares and crosses transistors", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "two_tone.png")


def main(arguments):
    run = Path(arguments[0] if arguments else "build/signoff/madix")
    out = Path(__file__).resolve().parent / "plots"
    out.mkdir(exist_ok=True)
    gain_curves(run, out)
    match_curves(run, out)
    two_tone_curves(run, out)


if __name__ == "__main__":
    main(sys.argv[1:])
