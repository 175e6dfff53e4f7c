# ==============================================================================
# vaskor/margins.py   Row margins at two wire loads, as a report
# ==============================================================================
import argparse
import csv
import math
import pathlib
import tomllib

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "vaskor.toml"


class MarginError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Rows and figures
# ------------------------------------------------------------------------------
def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, with
    its corners (all of the configuration's corners where it names none)."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        path = config.parent.parent / name
        extra = tomllib.loads(path.read_text())
        for key in ("corner", "spec"):
            data.setdefault(key, [])
            data[key] = extra.get(key, []) + data[key]
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise MarginError(f"{config} and its includes name no corner")
    result = []
    for spec in data.get("spec", []):
        result.append({
            "name": spec["name"],
            "bench": spec["figure"].split(".")[0],
            "about": spec.get("about", spec["name"]),
            "unit": spec.get("unit", ""),
            "min": spec.get("min"),
            "max": spec.get("max"),
            "stretch": bool(spec.get("stretch", False)),
            "corners": list(spec.get("corners", corners)),
        })
    return result


def figures(path):
    """{row: {corner: value}} from a values.csv that signoff writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MarginError(f"no figures file at {path}")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} lacks the row, where and value columns")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path} line {line}: value {record['value']!r} is no "
                                  f"number") from None
            if not math.isfinite(value):
                raise MarginError(f"{path} line {line}: value is not finite")
            # a swept run names its point after the corner (tt wire_cap=3e-16)
            corner = (record["where"] or "").split(" ")[0]
            table.setdefault(record["row"], {})[corner] = value
    return table


# ------------------------------------------------------------------------------
# Margin of one row
# ------------------------------------------------------------------------------
def margin(row, value):
    """Distance from value to the nearer limit, positive when met, and the
    limit it was taken against; None for a row without a limit."""
    candidates = []
    if row["min"] is not None:
        candidates.append((value - row["min"], row["min"]))
    if row["max"] is not None:
        candidates.append((row["max"] - value, row["max"]))
    if not candidates:
        return None
    return min(candidates, key=lambda candidate: candidate[0])


def worst(row, values):
    """(corner, value, margin, limit) at the row's least margin over its corners.

    A corner of the row that has no figure makes the result None with the
    missing corners, so that a bench that failed to run is never read as met.
    """
    missing = [corner for corner in row["corners"] if corner not in values]
    if missing:
        return None, missing
    picks = []
    for corner in row["corners"]:
        found = margin(row, values[corner])
        picks.append((found[0] if found else 0.0, corner, values[corner], found))
    picks.sort(key=lambda pick: (pick[0], pick[1]))
    least, corner, value, found = picks[0]
    if found is None:
        return (corner, value, None, None), []
    return (corner, value, found[0], found[1]), []


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def _number(value):
    return "" if value is None else f"{value:.4g}"


def _limit(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"≥ {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts) or "none (stretch)"


def _cell(row, values, failed_logs):
    pick, missing = worst(row, values)
    if pick is None:
        logs = [failed_logs[corner] for corner in missing if corner in failed_logs]
        where = ", ".join(missing)
        text = f"no figure at {where}" if logs else f"not run at {where}"
        return ["", "", "", "", text + (f" (log {logs[0]})" if logs else "")]
    corner, value, room, limit = pick
    if room is None:
        return [_number(value), corner, "", "", "printed, no limit"]
    fraction = f"{room / abs(limit) * 100:+.1f}%" if limit else "limit 0"
    status = "met" if room >= 0 else "missed"
    if row["stretch"]:
        status += " (stretch)"
    return [_number(value), corner, f"{room:+.4g}", fraction, status]


def report(row_list, base, doubled, base_run, doubled_run, failed_logs=None):
    """reStructuredText of every row's worst figure and margin at both loads."""
    failed_logs = failed_logs or {}
    header = ["Row", "Unit", "Limit",
              "0.15 fF worst", "corner", "margin", "of limit", "status",
              "0.30 fF worst", "corner", "margin", "of limit", "status"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    body = []
    for row in row_list:
        body.append([row["name"], row["unit"], _limit(row)]
                    + _cell(row, base.get(row["name"], {}), {})
                    + _cell(row, doubled.get(row["name"], {}),
                            failed_logs.get(row["name"], {})))
    for record in [header] + body:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    intro = [
        ".. This table is generated by vaskor/margins.py (make margins); edit",
        "   doc/margins.head.rst for the text above it.",
        "",
        "The table below gives each row's worst figure over the row's own corners,",
        "the corner where it falls, and the margin to the nearer limit in the row's",
        "unit and as a fraction of that limit (positive when met).",
        "",
        f"* 0.15 fF: {base_run}",
        f"* 0.30 fF: {doubled_run}",
        "",
    ]
    return intro + lines


def failed_runs(folder, bench_rows):
    """{row: {corner: log}} for each bench run under folder that left no figure."""
    folder = pathlib.Path(folder)
    result = {}
    for bench, names in bench_rows.items():
        for log in sorted(folder.glob(f"{bench}/*/command.log")):
            for name in names:
                corner = log.parent.name.split("_wire_cap_")[0]
                result.setdefault(name, {})[corner] = str(log)
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="wire-load margin report")
    parser.add_argument("--base", required=True, help="values.csv at 0.15 fF")
    parser.add_argument("--base-run", required=True)
    parser.add_argument("--doubled", required=True, help="values.csv at 0.30 fF")
    parser.add_argument("--doubled-run", required=True)
    parser.add_argument("--logs", help="run folder of the 0.30 fF run (its spec/)")
    parser.add_argument("--template", required=True, help="text above the generated table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    row_list = rows()
    base = figures(args.base)
    doubled = figures(args.doubled)
    logs = {}
    if args.logs:
        benches = {}
        for row in row_list:
            benches.setdefault(row["bench"], []).append(row["name"])
        logs = failed_runs(args.logs, benches)
    text = pathlib.Path(args.template).read_text().rstrip("\n").splitlines()
    text += [""] + report(row_list, base, doubled, args.base_run, args.doubled_run, logs)
    pathlib.Path(args.out).write_text("\n".join(text) + "\n")



if __name__ == "__main__":
    main()
