"""Results table of the datasheet and the README from the last sign-off runs."""

import csv
import re
import sys
import tomllib
from pathlib import Path

from watnel import spice

CONFIGS = ("watnel", "watnel_channel", "watnel_tile", "watnel_bias", "watnel_tap", "watnel_shaper",
           "watnel_membrane", "watnel_schmitt", "watnel_oneshot")
CORNERS = ("typical", "slow_cold", "fast_hot")
SOURCE = {
    "watnel": "extracted blocks, hand-written top level",
    "watnel_channel": "extracted channel",
    "watnel_tile": "extracted blocks, hand-written tile",
}
BEGIN = "<!-- begin results: written by python3 -m watnel.datasheet from the last signoff runs -->"
END = "<!-- end results -->"


class DatasheetError(RuntimeError):
    """A sign-off run or configuration that the table cannot be built from."""


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    path = spice.ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {config}: {error}") from error
    rows = rows_of(data["include"]) if "include" in data else []
    return rows + data.get("spec", [])


def read_values(path):
    """The row, where, value and netlist of every figure of a run."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not a sign-off values table")
    for record in records:
        try:
            record["value"] = float(record["value"])
        except ValueError as error:
            raise DatasheetError(f"{path}: unparsed value {record['value']!r}") from error
    return records


def corner_of(where):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r}")
    return corner


def worst(row, values):
    """The value nearest the row's limit: the largest under a lone max, the
    smallest under a lone min, and the range where both are set."""
    if not values:
        return ""
    low, high = min(values), max(values)
    if "min" in row and "max" in row:
        return f"{low:.4g} to {high:.4g}" if low != high else f"{low:.4g}"
    return f"{high:.4g}" if "max" in row else f"{low:.4g}"


def margin(row, values):
    """Smallest distance of any value to its nearest limit, as a share of that
    limit in percent, or None where a limit is zero, the figure is a pass or
    fail of 1 or 0, or there is no value."""
    limits = [row[key] for key in ("min", "max") if key in row]
    if not values or not limits or any(limit == 0 for limit in limits):
        return None
    # a pass or fail figure has no margin
    if limits == [1] and all(value in (0, 1) for value in values):
        return None
    distances = []
    for value in values:
        if "min" in row:
            distances.append((value - row["min"]) / abs(row["min"]))
        if "max" in row:
            distances.append((row["max"] - value) / abs(row["max"]))
    return 100 * min(distances)


def statistic_text(row):
    """What a mismatch row judges over its samples."""
    return {"sigma/mean": "sigma over mean", "mean": "mean"}.get(row.get("statistic", ""), row.get("statistic", "each"))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def table(build):
    """Markdown table of every row of every configuration, worst figure at each corner."""
    lines = ["| Row | Limit | Unit | typical | slow_cold | fast_hot | Margin | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        records = read_values(Path(build) / config / "spec" / "values.csv")
        for row in rows_of(f"signoff/{config}.toml"):
            found = [record for record in records if record["row"] == row["name"]]
            least = margin(row, [record["value"] for record in found])
            margin_text = "–" if least is None else f"{least:.1f}%"
            if not found:
                cells = ["not measured"] * len(CORNERS)
            else:
                cells = [worst(row, [record["value"] for record in found if corner_of(record["where"]) == corner])
                         for corner in CORNERS]
                cells = [cell or "–" for cell in cells]
            source = SOURCE.get(config, "extracted block")
            if row["name"] == "model_agreement":
                source = "model against the extracted blocks"
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            if row.get("samples"):
                name += f", {statistic_text(row)} of {row['samples']} mismatch samples"
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | "
                         f"{margin_text} | {source} | signoff run signoff/{config}.toml |")
    return "\n".join(lines)


def replace_between(text, body, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{path}: needs exactly one pair of result markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{body}\n{END}{tail}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m watnel.datasheet BUILD_SIGNOFF_FOLDER DOCUMENT.md ...", file=sys.stderr)
        return 2
    try:
        body = table(argv[0])
        for name in argv[1:]:
            path = Path(name)
            path.write_text(replace_between(path.read_text(), body, path))
            print(f"datasheet: results table written into {path}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
