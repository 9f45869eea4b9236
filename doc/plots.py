"""Draws the datasheet curves from a finished sign-off run: python3 doc/plots.py [build/signoff/madix]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from madix import plan
from madix.measure import conversion_gains, differential, return_losses
from madix.rawfile import read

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


def main(arguments):
    run = Path(arguments[0] if arguments else "build/signoff/madix")
    out = Path(__file__).resolve().parent / "plots"
    out.mkdir(exist_ok=True)
    gain_curves(run, out)
    match_curves(run, out)


if __name__ == "__main__":
    main(sys.argv[1:])
