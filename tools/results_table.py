"""Write the README's table of results from the last sign-off run."""

import csv
import datetime
import json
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

# Standby current line items that standby_leakage prints, against the plan's budgets (nA)
LEAKAGE_ITEMS = [("array_na", "array (256 cells)", 110.0),
                 ("write_drivers_na", "write drivers (16)", None),
                 ("decoder_na", "decoder with its wordline drivers", None),
                 ("read_paths_na", "read paths, precharge and sense (16)", None),
                 ("control_na", "control, its gates and switches", None)]
PERIPHERY_NA = 30.0


def rows():
    """Every [[spec]] row of the configuration and the files it includes."""
    found = []
    for name in ("signoff/tetgate.limits.toml", "signoff/tetgate.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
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


def table(run_folder):
    report = json.loads((run_folder / "report.json").read_text())
    stamp = datetime.datetime.fromtimestamp((run_folder / "report.json").stat().st_mtime,
                                            datetime.timezone.utc)
    run = f"signoff {report.get('version', '?')} run of {stamp:%Y-%m-%d %H:%M} UTC"
    measured = values(run_folder)
    pending = pending_keys()
    lines = [f"Figures from the {run}, verdict SIGNOFF {report.get('verdict', '?')}. "
             "Source says whether a figure comes from the schematic, an extracted layout or the model.",
             "",
             "| Row | Limit | Figure | Corner | Source | State |",
             "|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"]
        records = measured.get(name, [])
        if not records:
            figure, corner, source = "not measured", "", ""
            ok = False
        else:
            value, record = worst(row, records)
            figure = f"{value:.4g} {row.get('unit', '')}"
            corner = record["where"]
            if len(records) > 1 and len({item["value"] for item in records}) == 1:
                corner = f"all {len(records)} runs"
            source = record["netlist"]
            ok = met(row, value)
        if row.get("stretch"):
            state = "stretch, met" if ok else "stretch, not met"
        elif f"tetgate:spec:{name}" in pending:
            state = "pending"
        else:
            state = "met" if ok else "missed"
            if ok and row.get("cell") == "tetgate_tile" and source == "schematic":
                state = "met on the schematic, tile not drawn yet"
        lines.append(f"| {name} | {limit_text(row)} | {figure} | {corner} | {source} | {state} |")
    return "\n".join(lines)


def pending_table():
    lines = ["| Key | Reason |", "|---|---|"]
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            lines.append(f"| {key} | {reason.strip()} |")
    return "\n".join(lines)


def printed(log):
    """The 'name = number' figures of an ngspice log."""
    if not log.is_file():
        raise SystemExit(f"results: {log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                found[name] = float(number)
            except ValueError:
                continue
    return found


def leakage_table(run_folder):
    figures = printed(run_folder / "spec" / "standby_leakage" / "fast" / "run.log")
    missing = [name for name, _, _ in LEAKAGE_ITEMS if name not in figures]
    if missing or "supply_worst_na" not in figures:
        raise SystemExit(f"results: standby_leakage printed no {', '.join(missing) or 'supply_worst_na'}")
    lines = ["Standby current at fast (ff, 0.88 V, 85 C) at the input state that leaks most, "
             "from the standby_leakage run of the sign-off (schematic):", "",
             "| Block | Current | Budget |", "|---|---|---|"]
    periphery = 0.0
    for name, label, budget in LEAKAGE_ITEMS:
        value = figures[name]
        if name != "array_na":
            periphery += value
        lines.append(f"| {label} | {value:.2f} nA | {f'{budget:g} nA' if budget else ''} |")
    lines.append(f"| periphery, all but the array | {periphery:.2f} nA | {PERIPHERY_NA:g} nA |")
    lines.append(f"| sum of the blocks | {figures.get('blocks_na', float('nan')):.2f} nA | |")
    lines.append(f"| supply current | {figures['supply_worst_na']:.2f} nA | 140 nA |")
    switches = [("rgnd_footer_na", "read-ground footer"), ("vddz_header_na", "VDDZ header"),
                ("vddw_header_na", "VDDW header"), ("vssz_footer_na", "VSSZ footer"),
                ("vssl_footer_na", "latch-ground footer"), ("vssl_clamp_na", "latch-ground clamp")]
    lines += ["", "Channel current of each switch: "
              + ", ".join(f"{label} {figures[name]:.2f} nA" for name, label in switches if name in figures)
              + f". The latch ground settles at {figures.get('vssl_standby_mv', float('nan')):.0f} mV."]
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
