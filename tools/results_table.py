"""Write the README's table of results from the last sign-off run."""

import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
PENDING_BEGIN = "<!-- pending begin -->"
PENDING_END = "<!-- pending end -->"
LEAKAGE_BEGIN = "<!-- leakage begin -->"
LEAKAGE_END = "<!-- leakage end -->"
# one figure alone on its line: name, =, number
FIGURE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)$")

# Standby current line items that standby_leakage prints, against the plan's budgets (nA)
# tile_na is the supply current less every other block's, because the tile is
# simulated from its extraction, whose devices are renumbered.
LEAKAGE_ITEMS = [("array_na", "array, the 248 cells outside the tile", None),
                 ("tile_na", "core tile: 8 cells and column 0's read path (supply less the rest)", None),
                 ("write_drivers_na", "write drivers (16)", None),
                 ("decoder_na", "decoder with its wordline drivers", None),
                 ("read_paths_na", "read paths outside the tile, precharge and sense (15)", None),
                 ("replica_na", "replica column, its sense and the DONE buffer", None),
                 ("latches_na", "output latches (16)", None),
                 ("control_na", "control, its gates and switches", None)]
ARRAY_NA = 110.0
PERIPHERY_NA = 30.0


def rows(names=("signoff/tetgate.limits.toml", "signoff/tetgate.toml")):
    """Every [[spec]] row of the configuration and the files it includes."""
    found = []
    for name in names:
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def benches_with_tile():
    """Benches of signoff/tetgate.toml whose deck holds the core tile, which
    that configuration simulates from its extraction."""
    config = tomllib.loads((ROOT / "signoff" / "tetgate.toml").read_text())
    found = set()
    for bench in config.get("bench", []):
        deck = (ROOT / bench.get("deck", "")).read_text() if bench.get("deck") else ""
        if "tetgate_tile\n" in deck or ".include circuits/tetgate.sp" in deck:
            found.add(bench["name"])
    return found


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def values(run_folder):
    path = run_folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results: {path} is missing; run make test first")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append(record)
    return table


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}")
    text = ", ".join(parts)
    if row.get("statistic") == "3sigma":
        text += " (mean " + ("minus" if "min" in row else "plus") + " 3 sigma)"
    return text


def worst(row, records):
    """The record furthest toward the limit; a 3 sigma row's two records are its bounds."""
    picked = None
    for record in records:
        value = float(record["value"])
        if picked is None:
            picked = (value, record)
        elif "min" in row and value < picked[0]:
            picked = (value, record)
        elif "min" not in row and value > picked[0]:
            picked = (value, record)
    return picked


def met(row, value):
    return (("min" not in row or value >= row["min"])
            and ("max" not in row or value <= row["max"]))


# Command benches whose figures come from neither a schematic nor a layout
COMMAND_SOURCES = {"bist": "RTL in Icarus", "bist_reset": "RTL in Icarus",
                   "bist_flow": "routed netlist, kit Liberty"}


# Command benches that run once, not at a corner: the corner column says where instead
COMMAND_WHERE = {"bist": "no corner (logic)", "bist_reset": "no corner (logic)",
                 "bist_flow.route_violations": "one route",
                 "bist_flow": "worse of kit slow and fast Liberty, 5% derate"}


def where_text(row, where):
    figure = row["figure"]
    bench = figure.split(".")[0]
    return COMMAND_WHERE.get(figure, COMMAND_WHERE.get(bench, where))


def source_text(row, netlist, tiled):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against the extracted tile" if row["figure"] == "model.access_error_pct" else "model"
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if netlist == "layout":
        return "extracted layout"
    if netlist == "schematic" and row["figure"].split(".")[0] in tiled:
        return "schematic, extracted tile"
    return netlist


def row_lines(run_folder, config_rows, key, tiled):
    measured = values(run_folder)
    pending = pending_keys()
    lines = []
    for row in config_rows:
        name = row["name"]
        records = measured.get(name, [])
        if not records:
            figure, corner, source = "not measured", "", ""
            ok = False
        else:
            value, record = worst(row, records)
            figure = f"{value:.4g} {row.get('unit', '')}"
            corner = where_text(row, record["where"])
            if len(records) > 1 and len({item["value"] for item in records}) == 1:
                corner = f"all {len(records)} runs"
            source = source_text(row, record["netlist"], tiled)
            ok = met(row, value)
        if row.get("stretch"):
            state = "stretch, met" if ok else "stretch, not met"
        elif f"{key}:spec:{name}" in pending:
            state = "pending"
        else:
            state = "met" if ok else "missed"
        lines.append(f"| {name} | {limit_text(row)} | {figure} | {corner} | {source} | {state} |")
    return lines


def run_text(run_folder):
    report = json.loads((run_folder / "report.json").read_text())
    stamp = datetime.datetime.fromtimestamp((run_folder / "report.json").stat().st_mtime,
                                            datetime.timezone.utc)
    return (f"signoff {report.get('version', '?')} run of {stamp:%Y-%m-%d %H:%M} UTC, "
            f"verdict SIGNOFF {report.get('verdict', '?')}")


def table(run_folder):
    tile_folder = run_folder.parent / "tile"
    if not (tile_folder / "report.json").is_file():
        raise SystemExit(f"results: {tile_folder / 'report.json'} is missing; run make test first")
    lines = [f"Figures from the {run_text(run_folder)} (signoff/tetgate.toml) and the "
             f"{run_text(tile_folder)} (signoff/tile.toml). Source says whether a figure comes "
             "from the schematic, the schematic with the extracted tile in place, an extracted "
             "layout or the model.",
             "",
             "| Row | Limit | Figure | Corner | Source | State |",
             "|---|---|---|---|---|---|"]
    lines += row_lines(run_folder, rows(), "tetgate", benches_with_tile())
    lines += row_lines(tile_folder, rows(("signoff/tile.toml",)), "tile", set())
    return "\n".join(lines)


def pending_table():
    lines = ["| Key | Reason |", "|---|---|"]
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            lines.append(f"| {key} | {reason.strip()} |")
    if len(lines) == 2:
        return "Nothing is pending: signoff/pending holds no row."
    return "\n".join(lines)


def printed(log):
    """The 'name = number' figures of an ngspice log. Its echo sometimes drops
    the spaces around '=' ('rgnd_footer_na=5.02'), so both forms are read."""
    if not log.is_file():
        raise SystemExit(f"results: {log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def leakage_table(run_folder):
    figures = printed(run_folder / "spec" / "standby_leakage" / "fast" / "run.log")
    wanted = [name for name, _, _ in LEAKAGE_ITEMS] + ["supply_worst_na", "tile_share_na",
                                                       "blocks_na", "blocks_error_pct"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SystemExit(f"results: standby_leakage printed no {', '.join(missing)}")
    lines = ["Standby current at fast (ff, 0.88 V, 85 C) at the input state that leaks most, "
             "from the standby_leakage run of the sign-off (schematic, extracted tile):", "",
             "| Block | Current | Budget |", "|---|---|---|"]
    periphery = 0.0
    for name, label, budget in LEAKAGE_ITEMS:
        value = figures[name]
        if name not in ("array_na", "tile_na"):
            periphery += value
        lines.append(f"| {label} | {value:.2f} nA | {f'{budget:g} nA' if budget else ''} |")
    array = figures["array_na"] + figures["tile_na"]
    lines.append(f"| array and tile together (with the tile's read path) | {array:.2f} nA | {ARRAY_NA:g} nA |")
    lines.append(f"| periphery outside the tile | {periphery:.2f} nA | {PERIPHERY_NA:g} nA |")
    lines.append(f"| supply current | {figures['supply_worst_na']:.2f} nA | 140 nA |")
    lines += ["", f"The tile's share at the other blocks' rates (its 8 cells at the mean of the "
              f"248 outside it, its read path at the mean of the other 15) is "
              f"{figures['tile_share_na']:.2f} nA; with it in place of the tile's figure the "
              f"blocks sum to {figures['blocks_na']:.2f} nA "
              f"({figures['blocks_error_pct']:+.2f}% of the supply current)."]
    switches = [("rgnd_footer_na", "read-ground footer"), ("vddz_header_na", "VDDZ header"),
                ("vddw_header_na", "VDDW header"), ("vssz_footer_na", "VSSZ footer"),
                ("vssl_footer_na", "latch-ground footer"), ("vssl_clamp_na", "latch-ground clamp")]
    missing = [name for name, _ in switches if name not in figures]
    if missing or "vssl_standby_mv" not in figures:
        raise SystemExit(f"results: standby_leakage printed no {', '.join(missing) or 'vssl_standby_mv'}")
    lines += ["", "Channel current of each switch: "
              + ", ".join(f"{label} {figures[name]:.2f} nA" for name, label in switches)
              + f". The latch ground settles at {figures['vssl_standby_mv']:.0f} mV."]
    return "\n".join(lines)


def replace(text, begin, end, body, readme):
    if begin not in text or end not in text:
        raise SystemExit(f"results: {readme} has no {begin} marker pair")
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 tools/results_table.py RUN_FOLDER/report.json README.md", file=sys.stderr)
        return 2
    run_folder = Path(argv[1]).parent
    readme = Path(argv[2])
    text = readme.read_text()
    text = replace(text, BEGIN, END, table(run_folder), readme)
    text = replace(text, PENDING_BEGIN, PENDING_END, pending_table(), readme)
    text = replace(text, LEAKAGE_BEGIN, LEAKAGE_END, leakage_table(run_folder), readme)
    readme.write_text(text)
    print(f"results: wrote the tables of {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
