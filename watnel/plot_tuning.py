"""Tuning curve plot."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from watnel import measure, post  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m watnel.plot_tuning RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    try:
        figures = post.figures_tuning(folder)
    except (measure.MeasurementError, KeyError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # print the curve
    inputs = post.TUNING_INPUTS_MV
    curves = {}
    print(f"{'VIN - VINT (mV)':>16} {'high range (Hz)':>16} {'low range (Hz)':>15}")
    for band in ("high", "low"):
        curves[band] = [figures[f"rate_{band}_{mv}mv_hz".replace("-", "minus")] for mv in inputs]
    for index, mv in enumerate(inputs):
        print(f"{mv:>16} {curves['high'][index]:>16.1f} {curves['low'][index]:>15.2f}")
    print(f"rising = {figures['rising']}, smallest step = {figures['min_step_pct']:.2f} % of full scale")

    # plot both ranges against their own axes
    figure, high_axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    low_axis = high_axis.twinx()
    high_axis.plot(inputs[1:], curves["high"][1:], "o-", color="tab:blue")
    low_axis.plot(inputs[1:], curves["low"][1:], "s--", color="tab:orange")
    high_axis.plot(inputs[:1], curves["high"][:1], "o", color="tab:blue", fillstyle="none")
    low_axis.plot(inputs[:1], curves["low"][:1], "s", color="tab:orange", fillstyle="none")
    high_axis.set_xlabel("VIN - VINT (mV)")
    high_axis.set_ylabel("high range (Hz)", color="tab:blue")
    low_axis.set_ylabel("low range (Hz)", color="tab:orange")
    high_axis.set_ylim(bottom=0)
    low_axis.set_ylim(bottom=0)
    high_axis.set_title("Tuning curve, schematic, tt 1.8 V 27 C, code 13", fontsize=9)
    high_axis.grid(alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"saved {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
