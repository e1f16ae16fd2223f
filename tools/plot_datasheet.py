# tetgate datasheet plots
import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CONFIG = ROOT / "signoff" / "tetgate.toml"

ACCESS_CORNERS = ("slow", "typical", "fast")
SUPPLIES = (0.72, 0.80, 0.88)
LEAKAGE_CORNER = "fast"
TEMPERATURES = (0, 27, 55, 85)
MARGINS = (("hold_snm", "hold SNM"), ("read_snm", "read SNM"),
           ("write_trip", "write trip"), ("half_select", "half-select"))
MAX_BYTES = 60_000

# a run folder of signoff sim: corner, then each swept name and value
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)(?P<sweep>(?:_(?:vdd|temp)_[-+0-9.eE]+)*)$")
SWEPT = re.compile(r"_(vdd|temp)_([-+0-9.eE]+)")
CORNER_COLOURS = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red",
                  "slow_fast": "tab:purple", "fast_slow": "tab:orange"}


class DatasheetError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def parse_where(text):
    """Split a where of values.csv ("slow vdd=0.72, 3sigma of 100 samples")
    into its corner, its swept settings and its statistic."""
    head, _, statistic = text.partition(",")
    words = head.split()
    if not words:
        raise DatasheetError(f"where {text!r} names no corner")
    settings = {}
    sample = None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            # one mismatch sample of a row that judges every sample ("slow sample 64")
            index = next(rest, "")
            if not index.isdigit() or sample is not None:
                raise DatasheetError(f"where {text!r}: cannot read the sample {index!r}")
            sample = f"sample {int(index)}"
            continue
        name, equals, value = word.partition("=")
        if not equals:
            raise DatasheetError(f"where {text!r}: cannot read {word!r}")
        settings[name] = number(value, f"where {text!r}")
    if sample is not None and statistic.strip():
        raise DatasheetError(f"where {text!r}: a sample with a statistic")
    return words[0], settings, sample or statistic.strip() or None


def read_values(run):
    """Every record of RUN/spec/values.csv, each value read as a number."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    records = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise DatasheetError(f"{path}: header {reader.fieldnames} lacks row, where, value or unit")
        for line, record in enumerate(reader, start=2):
            what = f"{path}:{line}"
            corner, settings, statistic = parse_where(record["where"] or "")
            records.append({"row": record["row"], "corner": corner, "at": settings,
                            "statistic": statistic, "unit": record["unit"],
                            "value": number(record["value"], what)})
    if not records:
        raise DatasheetError(f"{path} holds no figures")
    return records


def matching(records, row, corner, **settings):
    found = []
    for record in records:
        if record["row"] != row or record["corner"] != corner:
            continue
        if set(record["at"]) != set(settings):
            continue
        if all(math.isclose(record["at"][name], value, abs_tol=1e-9)
               for name, value in settings.items()):
            found.append(record)
    return found


def point(records, row, corner, **settings):
    """The one figure of a row at a corner and its swept settings."""
    found = [record for record in matching(records, row, corner, **settings)
             if record["statistic"] is None]
    where = " ".join([corner] + [f"{name}={value:g}" for name, value in settings.items()])
    if not found:
        raise DatasheetError(f"row {row} has no figure at {where}")
    if len(found) > 1:
        raise DatasheetError(f"row {row} has {len(found)} figures at {where}, expected one")
    return found[0]["value"]


def lower_3sigma(records, row, corner, **settings):
    """Mean minus 3 sigma of a sampled row: signoff writes the pair mean - 3 sigma
    and mean + 3 sigma, so the lower of the two is taken."""
    found = [record for record in matching(records, row, corner, **settings)
             if (record["statistic"] or "").startswith("3sigma")]
    if len(found) != 2:
        raise DatasheetError(f"row {row} at {corner} has {len(found)} 3sigma figures, expected 2")
    return min(record["value"] for record in found)


def printed(log, name):
    """The value that a run log prints once as NAME = number."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$")
    found = [match.group(1) for match in map(pattern.match, log.read_text(errors="replace").splitlines())
             if match]
    if len(found) != 1:
        raise DatasheetError(f"{log} prints {name} {len(found)} times, expected once")
    return number(found[0], f"{log}: {name}")


def run_logs(run, bench):
    """Run logs of one bench in an out folder of signoff sim, keyed by
    corner and swept settings as in values.csv."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    logs = {}
    for path in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(path.name)
        if not path.is_dir() or not match:
            continue
        settings = tuple((name, round(number(value, str(path)), 6))
                         for name, value in SWEPT.findall(match.group("sweep")))
        logs[(match.group("corner"), settings)] = path / "run.log"
    return logs


def log_point(logs, bench, name, corner, **settings):
    key = (corner, tuple((setting, round(value, 6)) for setting, value in settings.items()))
    if key not in logs:
        where = " ".join([corner] + [f"{setting}={value:g}" for setting, value in settings.items()])
        raise DatasheetError(f"{bench} has no run log at {where}")
    return printed(logs[key], name)


def configuration(config=CONFIG):
    """[[spec]] rows and [[corner]]s of a configuration and the files it includes."""
    merged = {"spec": {}, "corner": {}}
    path = Path(config)
    while path:
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        data = tomllib.loads(path.read_text())
        for key in merged:
            merged[key].update((entry["name"], entry) for entry in data.get(key, []))
        path = ROOT / data["include"] if "include" in data else None
    return merged


def limit(config, row, side):
    value = config["spec"].get(row, {}).get(side)
    if value is None:
        raise DatasheetError(f"row {row} has no {side} limit in the configuration")
    return value


def source(run):
    """Name a run folder, the time its values.csv was written and, for a whole
    run, the signoff version and verdict of its report.json."""
    values = Path(run) / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{values} is missing")
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    text = f"{shown(run)} (values.csv of {stamp:%Y-%m-%d %H:%M} UTC"
    report = Path(run) / "report.json"
    if report.is_file():
        data = json.loads(report.read_text())
        text += f", signoff {data.get('version', '?')}, verdict {data.get('verdict', '?')}"
    return text + ")"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def figure(title):
    # Import matplotlib here, so the parsing and its tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    fig, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(title, fontsize=11)
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.set_axisbelow(True)
    return fig, axes


def save(fig, png, title, run, dpi=100, origin=None):
    """Write a PNG whose metadata names the run (or, as origin, the file) it came from."""
    import matplotlib
    import matplotlib.pyplot as pyplot
    origin = origin or source(run)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(png, dpi=dpi, metadata={"Title": title, "Source": origin,
                                         "Software": f"tools/plot_datasheet.py, matplotlib {matplotlib.__version__}"},
                pil_kwargs={"optimize": True})
    pyplot.close(fig)
    size = png.stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{png} is {size} bytes, over {MAX_BYTES}")
    print(f"plot_datasheet: wrote {shown(png)} ({size} bytes) from {origin}")


def plot_access(run, out):
    print(f"plot_datasheet: read access from {source(run)}")
    records = read_values(run)
    logs = run_logs(run, "read_access")
    config = configuration()

    # Collect the access (RWL to SO) and CLK to Q times
    curves = {}
    for corner in ACCESS_CORNERS:
        sense = [point(records, "read_access", corner, vdd=vdd) for vdd in SUPPLIES]
        output = [log_point(logs, "read_access", "clk_to_q_ns", corner, vdd=vdd) for vdd in SUPPLIES]
        curves[corner] = (sense, output)
        for vdd, sense_ns, output_ns in zip(SUPPLIES, sense, output):
            print(f"  {corner} vdd={vdd:.2f}: access_ns {sense_ns:.4g}, clk_to_q_ns {output_ns:.4g}")

    # Draw the sense output and Q of each corner
    title = "Read access time against supply"
    fig, axes = figure(title)
    for corner, (sense, output) in curves.items():
        colour = CORNER_COLOURS[corner]
        axes.plot(SUPPLIES, sense, "o-", color=colour, label=f"{corner}, RWL to SO")
        axes.plot(SUPPLIES, output, "s--", color=colour, markersize=4, label=f"{corner}, CLK to Q")
    ceiling = limit(config, "read_access", "max")
    judged = ", ".join(f"{name} {config['corner'][name]['vdd']:.2f} V"
                       for name in config["spec"]["read_access"].get("corners", config["corner"]))
    axes.axhline(ceiling, color="black", linestyle=":", label=f"limit {ceiling:g} ns ({judged})")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("time, 50% to 50% (ns)")
    axes.set_xticks(SUPPLIES)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, ncol=2, loc="upper right", bbox_to_anchor=(1, 0.92))
    save(fig, out / "read_access.png", title, run)


def plot_leakage(run, out):
    print(f"plot_datasheet: standby leakage from {source(run)}")
    records = read_values(run)
    config = configuration()
    corner = config["corner"].get(LEAKAGE_CORNER)
    if corner is None:
        raise DatasheetError(f"the configuration has no corner {LEAKAGE_CORNER}")

    # Collect the leakage per bit
    leakage = [point(records, "standby_leakage", LEAKAGE_CORNER, temp=temp) for temp in TEMPERATURES]
    for temp, value in zip(TEMPERATURES, leakage):
        print(f"  {LEAKAGE_CORNER} temp={temp}: leakage_pa_per_bit {value:.4g}")

    # Draw it on a log scale with the limit and the stretch goal
    title = f"Standby leakage per bit at {LEAKAGE_CORNER} ({corner['process']}, {corner['vdd']:.2f} V)"
    fig, axes = figure(title)
    from matplotlib import ticker
    axes.semilogy(TEMPERATURES, leakage, "o-", color=CORNER_COLOURS[LEAKAGE_CORNER], label=LEAKAGE_CORNER)
    ceiling = limit(config, "standby_leakage", "max")
    stretch = limit(config, "standby_leakage_stretch", "max")
    axes.axhline(ceiling, color="black", linestyle="--", label=f"limit {ceiling:g} pA")
    axes.axhline(stretch, color="0.4", linestyle=":", label=f"stretch goal {stretch:g} pA")
    axes.set_ylim(min(leakage + [stretch]) / 1.6, max(leakage + [ceiling]) * 1.4)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("supply current per bit (pA)")
    axes.set_xticks(TEMPERATURES)
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.legend(fontsize=8, loc="lower right")
    save(fig, out / "standby_leakage.png", title, run)


def plot_margins(run, out):
    print(f"plot_datasheet: margins from {source(run)}")
    records = read_values(run)
    config = configuration()
    names = list(config["corner"])

    # Collect mean minus 3 sigma of each margin at each corner
    margins = {}
    supplies = set()
    for row, _ in MARGINS:
        settings = config["spec"].get(row, {}).get("at", {})
        supplies.add(settings.get("vdd"))
        margins[row] = [lower_3sigma(records, row, corner, **settings) for corner in names]
        print(f"  {row}: " + ", ".join(f"{corner} {value:.4g}" for corner, value in zip(names, margins[row])))

    # Draw a group of bars for each margin with its limit across it
    supply = f" at {supplies.pop():.2f} V" if len(supplies) == 1 and None not in supplies else ""
    title = f"Cell margins{supply}, mean minus 3 sigma"
    fig, axes = figure(title)
    width = 0.8 / len(names)
    for index, corner in enumerate(names):
        offsets = [group - 0.4 + width * (index + 0.5) for group in range(len(MARGINS))]
        axes.bar(offsets, [margins[row][index] for row, _ in MARGINS], width,
                 color=CORNER_COLOURS.get(corner, "0.5"), label=corner)
    for group, (row, _) in enumerate(MARGINS):
        axes.hlines(limit(config, row, "min"), group - 0.45, group + 0.45, color="black",
                    linestyle="--", label="limit" if group == 0 else None)
    axes.set_xticks(range(len(MARGINS)), [label for _, label in MARGINS])
    axes.set_ylabel("margin (mV)")
    axes.set_ylim(0, max(max(values) for values in margins.values()) * 1.3)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    save(fig, out / "margins.png", title, run)


ARRAY_BITS = (256, 1024, 4096, 16384, 65536, 262144, 1048576)
MODEL_SUPPLIES = [0.52 + 0.01 * step for step in range(25)]


def model_curves(fits):
    """Bit-failure probability against supply and lowest working supply
    against array size, for each corner of a table of the model's fits."""
    from tetgate import model
    try:
        corners = model.load_fits(fits)
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None
    curves = {}
    for corner, corner_model in corners.items():
        failure = [corner_model.bit_failure(supply) for supply in MODEL_SUPPLIES]
        lowest = [corner_model.lowest_supply(bits) for bits in ARRAY_BITS]
        curves[corner] = (failure, lowest)
        print(f"  {corner}: " + ", ".join(f"{bits} bits {supply:.3f} V ({bound})"
                                          for bits, (supply, bound) in zip(ARRAY_BITS, lowest)))
    return curves


def split_bounds(lowest):
    """(bits, supply) of each array size, found, bounded from above and bounded from below."""
    groups = {"found": [], "at most": [], "above": []}
    for bits, (supply, bound) in zip(ARRAY_BITS, lowest):
        if bound not in groups:
            raise DatasheetError(f"unknown bound {bound!r} at {bits} bits")
        groups[bound].append((bits, supply))
    return groups["found"], groups["at most"], groups["above"]


def plot_model(fits, out):
    print(f"plot_datasheet: model from {shown(fits)}")
    if not Path(fits).is_file():
        raise DatasheetError(f"{fits} is missing")
    first = Path(fits).read_text().splitlines()[0]
    curves = model_curves(fits)
    config = configuration()

    # Draw the failure probability and the lowest supply side by side
    import matplotlib.pyplot as pyplot
    title = "Model: bit failure and lowest working supply"
    fig, (left, right) = pyplot.subplots(1, 2, figsize=(6.6, 4.4), dpi=85)
    fig.suptitle(title, fontsize=11)
    for corner, (failure, lowest) in curves.items():
        colour = CORNER_COLOURS.get(corner, "0.5")
        left.semilogy(MODEL_SUPPLIES, [max(value, 1e-30) for value in failure], color=colour, label=corner)
        found, at_most, above = split_bounds(lowest)
        right.semilogx([bits for bits, _ in found], [supply for _, supply in found], "o-", color=colour,
                       markersize=4)
        for points, marker in ((at_most, "v"), (above, "^")):
            right.semilogx([bits for bits, _ in points], [supply for _, supply in points], marker, color=colour,
                           markerfacecolor="none", markersize=5)
    left.set_xlabel("VDD (V)")
    left.set_ylabel("bit failure probability")
    left.set_ylim(1e-30, 1)
    left.set_yticks([1e-30, 1e-24, 1e-18, 1e-12, 1e-6, 1])
    left.minorticks_off()
    left.legend(fontsize=7, loc="upper right")
    macro = limit(config, "model_vmin_256b", "max")
    stretch = limit(config, "model_vmin_16kb", "max")
    right.axhline(macro, color="black", linestyle="--", linewidth=0.8, label=f"256 bits, {macro:g} V")
    right.plot([16384], [stretch], "k*", markersize=8, label=f"16 kb stretch, {stretch:g} V")
    right.set_xlabel("array size (bits)")
    right.set_ylabel("lowest supply at 0.1% array failure (V)")
    right.minorticks_off()
    right.legend(fontsize=7, loc="lower right")
    save(fig, out / "model.png", title, None, dpi=85, origin=f"{shown(fits)}: {first}")


PLOTS = {"access": plot_access, "leakage": plot_leakage, "margins": plot_margins, "model": plot_model}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff run folders.")
    parser.add_argument("--access", type=Path, help="out folder of the read_access supply sweep")
    parser.add_argument("--leakage", type=Path, help="out folder of the standby_leakage temperature sweep")
    parser.add_argument("--margins", type=Path, help="folder of a whole sign-off run")
    parser.add_argument("--model", type=Path, help="table of the model's fits (tetgate/model_fits.csv)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args(argv)
    chosen = [(name, getattr(arguments, name)) for name in PLOTS if getattr(arguments, name)]
    if not chosen:
        parser.error("name at least one run folder")

    try:
        for name, run in chosen:
            PLOTS[name](run, arguments.out)
    except DatasheetError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
