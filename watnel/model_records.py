"""Model records: fine tuning curve and full-scale rate over temperature and supply."""

import sys

import numpy as np

from model import rate as model_rate
from watnel import channel, measure, model, spice, trim

FINE_MV = tuple(range(-50, 301, 5))
TEMPS = (0, 14, 27, 42, 56, 70)
SUPPLIES = (1.62, 1.8, 1.98)
TUNING_FILE = "model_tuning.csv"
TEMPERATURE_FILE = "model_temperature.csv"


def tuning_table(models):
    """Rows of VIN - VINT (mV) and the model's rate in each range."""
    return [(input_mv, models[True].rate(input_mv / 1000), models[False].rate(input_mv / 1000))
            for input_mv in FINE_MV]


def write_table(path, header, rows):
    path.write_text(",".join(header) + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n"
                                                      for row in rows))


def main():
    try:
        env = spice.environment()
        code, _ = channel.search_code(env)
        print(f"trim_code = {code}", flush=True)

        # fine tuning curve at the corner
        models, _ = model.build_model(env, code)
        rows = tuning_table(models)
        write_table(env["folder"] / TUNING_FILE, ("input_mv", "rate_high_hz", "rate_low_hz"), rows)
        print(f"records: tuning curve at {len(rows)} inputs in {TUNING_FILE}", flush=True)

        # full-scale rate over temperature and supply, same code
        records = []
        for vdd in SUPPLIES:
            for temp in TEMPS:
                folder = env["folder"] / f"vdd_{vdd:g}_temp_{temp}"
                folder.mkdir(exist_ok=True)
                point = dict(env, vdd=vdd, temp=float(temp), folder=folder)
                models, _ = model.build_model(point, code)
                high, low = (models[band].rate(channel.FULL_SCALE) for band in (True, False))
                records.append((vdd, temp, high, low, high / low))
                print(f"records: {vdd:g} V, {temp} C, {high:.2f} Hz high, {low:.3f} Hz low", flush=True)
        write_table(env["folder"] / TEMPERATURE_FILE, ("vdd", "temp_c", "rate_high_hz", "rate_low_hz", "ratio"),
                    records)
        rates = np.array(records)
    except (model_rate.ModelError, measure.MeasurementError, spice.SimulationError, trim.TrimError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"fs_high_min_hz = {rates[:, 2].min():.6g}")
    print(f"fs_high_max_hz = {rates[:, 2].max():.6g}")
    print(f"fs_low_min_hz = {rates[:, 3].min():.6g}")
    print(f"fs_low_max_hz = {rates[:, 3].max():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
