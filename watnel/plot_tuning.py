"""Tuning curve plot."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from watnel import measure, post, tuning  # noqa: E402


def read_curves(folder):
    """Rates of both ranges, the searched code and the conditions from a tuning run's figures."""
    values = post.read_values(Path(folder) / tuning.FIGURES_FILE)
    try:
        curves = {band: [values[f"rate_{tuning.label(band, mv)}_hz"] for mv in tuning.INPUTS_MV]
                  for band in ("high", "low")}
        silent = {band: values[f"spikes_{tuning.label(band, tuning.INPUTS_MV[0])}"] for band in ("high", "low")}
        extra = {name: values[name] for name in ("trim_code", "vdd", "temp", "vint", "rising", "min_step_pct")}
    except KeyError as error:
        raise measure.MeasurementError(f"{tuning.FIGURES_FILE}: no value for {error}") from error
    return curves, silent, extra


def netlist_source(folder):
    """'schematic', or the cells that the run simulated from their extracted layouts."""
    path = folder / "cells.spice"
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    extracted = [line.split(",")[0][2:].removeprefix("watnel_") for line in path.read_text().splitlines()
                 if line.startswith("* ") and line.endswith(", extracted by Magic")]
    return f"{' and '.join(extracted)} extracted" if extracted else "schematic"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m watnel.plot_tuning RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    try:
        curves, silent, extra = read_curves(folder)
    except measure.MeasurementError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # print the curve
    inputs = tuning.INPUTS_MV
    code = int(extra["trim_code"])
    print(f"{folder.name}: {extra['vdd']:g} V, {extra['temp']:g} C, VINT {extra['vint']:g} V, trim code {code}")
    print(f"{'VIN - VINT (mV)':>16} {'high range (Hz)':>16} {'low range (Hz)':>15}")
    print(f"{inputs[0]:>16} {silent['high']:>9.0f} spikes {silent['low']:>8.0f} spikes")
    for index, mv in enumerate(inputs[1:], start=1):
        print(f"{mv:>16} {curves['high'][index]:>16.1f} {curves['low'][index]:>15.2f}")
    print(f"rising = {extra['rising']:g}, smallest step = {extra['min_step_pct']:.2f} % of full scale")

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
    high_axis.set_title(f"Tuning curve, {folder.name} {extra['vdd']:g} V {extra['temp']:g} C, "
                        f"VINT {extra['vint']:g} V, code {code}\n{netlist_source(folder)}", fontsize=9)
    high_axis.grid(alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"saved {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
