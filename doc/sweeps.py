"""Summaries and plots of the long sweeps from their values tables: python3 doc/sweeps.py lo_power|mismatch FOLDER ..."""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
import traceback
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

ROOT = Path(__file__).resolve().parent.parent

# 0 dBm available from the 100 ohm differential source, as the amplitude of each 50 ohm source
ZERO_DBM_V = 0.447

GAIN_ROW = "gain"
MISMATCH_ROWS = ("lo_if_isolation", "supply_rejection", "test_prediction_mismatch")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class SweepError(Exception):
    pass


def spec_rows(config):
    rows, files = {}, [Path(config)]
    while files:
        path = files.pop(0)
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SweepError(f"can't read {path}: {error}") from error
        included = table.get("include", [])
        files += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for row in table.get("spec", []):
            rows[row.get("name")] = row
    return rows


def row_of(rows, name):
    if name not in rows:
        raise SweepError(f"the configuration has no row {name}")
    return rows[name]


def margin(row, value):
    if "min" not in row and "max" not in row:
        raise SweepError(f"the row {row['name']} has no limit")
    if row.get("statistic"):
        raise SweepError(f"the row {row['name']} is judged on its {row['statistic']}, not on each value")
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def limit_text(row):
    unit = row.get("unit", "")
    parts = [f"{word} {row[name]:g} {unit}".strip() for name, word in (("min", "at least"), ("max", "at most")) if name in row]
    return " and ".join(parts)


def parse_where(where):
    words = where.split()
    if not words or not re.fullmatch(r"\w+", words[0]):
        raise SweepError(f"unreadable place '{where}'")
    corner, changes, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
        elif re.fullmatch(r"[A-Za-z]\w*=\S+", word):
            name, value = word.split("=", 1)
            changes[name] = value
        else:
            raise SweepError(f"unreadable place '{where}'")
    return corner, changes, sample


def read_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise SweepError(f"can't read {path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise SweepError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise SweepError(f"{path} line {number} has {len(line)} fields")
        entry = dict(zip(COLUMNS, line))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            entry["value"] = math.nan
        if not math.isfinite(entry["value"]):
            raise SweepError(f"{path} line {number}: '{line[2]}' is not a number")
        entry["corner"], entry["changes"], entry["sample"] = parse_where(entry["where"])
        values.append(entry)
    if not values:
        raise SweepError(f"{path} holds no values")
    return values


def other_rows(values, rows, skip):
    lines, misses = [], []
    for entry in values:
        if entry["row"] in skip:
            continue
        missed = margin(row_of(rows, entry["row"]), entry["value"]) < 0
        lines.append(f"{entry['row']:<36} {entry['where']:<36} {entry['value']:9.3f} {entry['unit']}" + "  MISS" * missed)
        if missed:
            misses.append(f"{entry['row']} at {entry['where']}")
    if not lines:
        return [], misses
    return ["", "Other rows of these benches, at the corners that --corner gives", "", *lines], misses


def run_figure(log, name):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"can't read {log}: {error}") from error
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise SweepError(f"{log} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError as error:
        raise SweepError(f"{log}: {name} = {found[0]} is not a number") from error


def dbm_text(level):
    return f"{level:+g}" if level else "0"


def lo_volts(dbm):
    return float(f"{ZERO_DBM_V * 10 ** (dbm / 20):.4g}")


def lo_power(folder, corners, levels, rows, plot=None, sim_status=0):
    row = row_of(rows, GAIN_ROW)
    values = read_values(Path(folder) / "spec" / "values.csv")

    # gain points by corner and level
    points = {}
    for entry in values:
        if entry["row"] != GAIN_ROW:
            continue
        if set(entry["changes"]) != {"alo"} or entry["sample"] is not None:
            raise SweepError(f"the gain row ran at '{entry['where']}', which is not a point of the LO sweep")
        dbm = 20 * math.log10(float(entry["changes"]["alo"]) / ZERO_DBM_V)
        level = min(levels, key=lambda one: abs(one - dbm))
        if entry["corner"] not in corners or abs(level - dbm) > 0.01:
            raise SweepError(f"the gain row ran at '{entry['where']}', which is not a point of the LO sweep")
        if (entry["corner"], level) in points:
            raise SweepError(f"values.csv holds the gain at '{entry['where']}' twice")
        log = Path(folder) / "spec" / GAIN_ROW / re.sub(r"[^\w.+-]", "_", entry["where"]) / "run.log"
        points[entry["corner"], level] = entry["value"], run_figure(log, "it_run_ma")

    # table
    lines = [f"Conversion gain (gain.cg_min_db) against LO power, row {GAIN_ROW} {limit_text(row)}",
             f"from {Path(folder) / 'spec' / 'values.csv'}", "",
             f"{'corner':<8} {'LO dBm':>6} {'alo V':>7} {'gain dB':>8} {'tail mA':>8}"]
    missing, misses = [], []
    for corner in corners:
        for level in levels:
            if (corner, level) not in points:
                missing.append(f"{corner} at {dbm_text(level)} dBm")
                lines.append(f"{corner:<8} {dbm_text(level):>6} {lo_volts(level):>7g} {'none':>8} {'none':>8}  MISSING")
                continue
            gain, tail = points[corner, level]
            missed = margin(row, gain) < 0
            if missed:
                misses.append(f"{corner} at {dbm_text(level)} dBm ({gain:.3f} dB)")
            lines.append(f"{corner:<8} {dbm_text(level):>6} {lo_volts(level):>7g} {gain:>8.3f} {tail:>8.3f}" + "  MISS" * missed)
    lines += ["", "The tail current is it_run_ma, one half's tail while the LO runs.", "", "Worst gain per corner", ""]
    for corner in corners:
        measured = [(points[corner, level][0], level) for level in levels if (corner, level) in points]
        if measured:
            gain, level = min(measured, key=lambda one: margin(row, one[0]))
            lines.append(f"{corner:<8} {gain:8.3f} dB at {dbm_text(level)} dBm")
        else:
            lines.append(f"{corner:<8} no value")

    extra, extra_misses = other_rows(values, rows, {GAIN_ROW})
    lines += extra
    misses += extra_misses
    lines += verdict(missing, misses, sim_status)

    if plot and not missing:
        draw_lo_power(points, corners, levels, row, plot)
    return "\n".join(lines) + "\n", missing, misses


def draw_lo_power(points, corners, levels, row, plot):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        axes.plot(levels, [points[corner, level][0] for level in levels], marker="o", markersize=3, label=corner)
    for name in ("min", "max"):
        if name in row:
            axes.axhline(row[name], color="black", linewidth=0.8, label=f"row {row['name']}")
    axes.set_xlabel("LO power available (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    low = min([row.get("min", math.inf), *(gain for gain, _ in points.values())])
    axes.set_ylim(min(low, 0) - 1, max(gain for gain, _ in points.values()) + 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(plot)
    plt.close(figure)


def mismatch(folder, samples, rows, plot=None, sim_status=0):
    values = read_values(Path(folder) / "spec" / "values.csv")
    lines = [f"Mismatch at tt, {samples} fixed-seed samples a row, from {Path(folder) / 'spec' / 'values.csv'}", "",
             f"{'row':<26} {'figure':<22} {'limit':<16} {'samples':>7} {'worst':>8} {'mean':>8} {'sigma':>7} {'beyond':>6}"]
    missing, misses, spreads = [], [], {}
    for name in MISMATCH_ROWS:
        row = row_of(rows, name)
        found = {}
        for entry in values:
            if entry["row"] != name:
                continue
            if entry["sample"] is None or entry["changes"] or entry["corner"] != "tt":
                raise SweepError(f"the row {name} ran at '{entry['where']}', which is not a sample at tt")
            if entry["sample"] in found:
                raise SweepError(f"values.csv holds {name} for sample {entry['sample']} twice")
            found[entry["sample"]] = entry["value"]
        if unexpected := sorted(set(found) - set(range(1, samples + 1))):
            raise SweepError(f"values.csv holds {name} for sample {unexpected[0]}, beyond the {samples} asked for")
        missing += [f"{name} sample {sample}" for sample in range(1, samples + 1) if sample not in found]
        numbers = [found[sample] for sample in sorted(found)]
        limit = limit_text(row)
        if len(numbers) < 2:
            lines.append(f"{name:<26} {row['figure']:<22} {limit:<16} {len(numbers):>7}  too few samples")
            continue
        beyond = [sample for sample in sorted(found) if margin(row, found[sample]) < 0]
        worst = min(numbers, key=lambda number: margin(row, number))
        misses += [f"{name} sample {sample} ({found[sample]:.3f} {row.get('unit', '')})" for sample in beyond]
        lines.append(f"{name:<26} {row['figure']:<22} {limit:<16} {len(numbers):>7} {worst:>8.3f} {statistics.mean(numbers):>8.3f}"
                     f" {statistics.stdev(numbers):>7.3f} {len(beyond):>6}")
        spreads[name] = numbers

    extra, extra_misses = other_rows(values, rows, set(MISMATCH_ROWS))
    lines += extra
    misses += extra_misses
    lines += verdict(missing, misses, sim_status)

    if plot and not missing and spreads:
        draw_mismatch(spreads, rows, plot)
    return "\n".join(lines) + "\n", missing, misses


def draw_mismatch(spreads, rows, plot):
    figure, panels = plt.subplots(1, len(spreads), figsize=(5, 3.2), dpi=100, squeeze=False)
    for axes, (name, numbers) in zip(panels[0], spreads.items()):
        row = rows[name]
        axes.hist(numbers, bins=max(4, min(16, len(numbers) // 4)), color="C0")
        for limit in ("min", "max"):
            if limit in row:
                axes.axvline(row[limit], color="black", linewidth=0.8)
        axes.set_title(row["figure"], fontsize=7)
        axes.set_xlabel(row.get("unit", ""), fontsize=7)
        axes.tick_params(labelsize=6)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel(f"samples of {len(next(iter(spreads.values())))}", fontsize=7)
    figure.tight_layout()
    figure.savefig(plot)
    plt.close(figure)


def verdict(missing, misses, sim_status):
    lines = [""]
    if missing:
        lines.append("Missing points (no value, so the run failed or never ran): " + ", ".join(missing))
    lines.append("Points that miss their row: " + (", ".join(misses) if misses else "none"))
    if sim_status:
        lines.append(f"signoff sim exited with status {sim_status}, which it gives for a missed row or a failed run.")
    return lines


def number_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers with commas") from error


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=str(ROOT / "signoff" / "madix.toml"))
    parser.add_argument("--plot", help="PNG to draw when no point is missing")
    parser.add_argument("--sim-status", type=int, default=0, help="exit status of signoff sim, for the record")
    commands = parser.add_subparsers(dest="command", required=True)
    levels = commands.add_parser("alo", help="print the LO amplitudes in volts for --at alo=")
    levels.add_argument("--dbm", type=number_list, required=True)
    sweep = commands.add_parser("lo_power")
    sweep.add_argument("folder")
    sweep.add_argument("--corners", default="tt,ss_hot")
    sweep.add_argument("--dbm", type=number_list, required=True)
    spread = commands.add_parser("mismatch")
    spread.add_argument("folder")
    spread.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(arguments)

    if args.command == "alo":
        print(",".join(f"{lo_volts(level):g}" for level in args.dbm))
        return 0

    summary = Path(args.folder) / "summary.txt"
    summary.unlink(missing_ok=True)
    try:
        rows = spec_rows(args.config)
        if args.command == "lo_power":
            text, missing, misses = lo_power(args.folder, args.corners.split(","), args.dbm, rows, args.plot, args.sim_status)
        else:
            text, missing, misses = mismatch(args.folder, args.samples, rows, args.plot, args.sim_status)
    except SweepError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 2
    except Exception:
        # a crash must not pass for a measured miss, which has status 1
        traceback.print_exc()
        return 2
    summary.write_text(text)
    print(text, end="")
    print(f"wrote {summary}" + f" and {args.plot}" * bool(args.plot and not missing))

    # a missing point is an incomplete sweep, not a measured miss, so it gets its own status
    return 2 if missing else 1 if misses or args.sim_status else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
