"""Tuning curves at the three corners, transistors against the model."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from watnel import measure, post, tuning  # noqa: E402
from watnel.plot_tuning import netlist_source, read_curves  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLORS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
INPUTS_MV = tuning.INPUTS_MV[1:]


def read_model(folder):
    """Model rates at the inputs from the model bench's printed figures."""
    values = post.read_values_in_log(folder / "command.log")
    try:
        return {band: [values[f"model_{band}_{mv}mv_hz"] for mv in INPUTS_MV] for band in ("high", "low")}
    except KeyError as error:
        raise measure.MeasurementError(f"{folder}: no model figure {error}") from error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m watnel.plot_corners SPEC_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    spec, output = Path(argv[0]), Path(argv[1])
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    try:
        for corner in CORNERS:
            curves, _, extra = read_curves(spec / "tuning" / corner)
            model = read_model(spec / "model" / corner)
            label = f"{corner}, code {int(extra['trim_code'])}"
            print(f"{corner}: high {curves['high'][1:]}, low {curves['low'][1:]}")
            for axis, band in zip(axes, ("high", "low")):
                axis.plot(INPUTS_MV, curves[band][1:], "o", color=COLORS[corner], label=f"{label}, transistors")
                axis.plot(INPUTS_MV, model[band], "--", color=COLORS[corner], label=f"{corner}, model")
        source = netlist_source(spec / "tuning" / "typical")
    except measure.MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    for axis, band in zip(axes, ("high", "low")):
        axis.set_title(f"{band} range", fontsize=9)
        axis.set_xlabel("VIN - VINT (mV)")
        axis.set_ylabel("rate (Hz)")
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=6)
    figure.suptitle(f"Tuning curves at VINT 0.55 V, each corner's supply and temperature, signoff run "
                    f"signoff/watnel.toml\nmarkers: tuning bench ({source}); lines: model bench", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"saved {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
