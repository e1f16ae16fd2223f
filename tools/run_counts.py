"""Run counts of a sign-off run"""

import re
import sys
from pathlib import Path

COUNTS = {"Total iterations": "iterations", "Transient timepoints": "points"}
COUNT_LINE = re.compile(r"^\s*(Total iterations|Transient iterations|Transient timepoints)\s*=\s*(\S*)\s*$")
BEGIN = "<!-- runs begin -->"
END = "<!-- runs end -->"
RUN_LOGS = ("run.log", "command.log")


class CountError(RuntimeError):
    pass


def log_counts(path):
    """Summed (time points, iterations) of the rusage lines of one ngspice log, or None without them."""
    points = iterations = 0
    seen = {name: 0 for name in COUNTS}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = COUNT_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if not text.isdigit():
            raise CountError(f"{path}:{number}: not a count: {text!r}")
        if name == "Total iterations":
            iterations += int(text)
        elif name == "Transient timepoints":
            points += int(text)
        if name in seen:
            seen[name] += 1
    if not any(seen.values()):
        return None
    if seen["Total iterations"] != seen["Transient timepoints"]:
        raise CountError(f"{path}: {seen['Total iterations']} iteration counts against "
                         f"{seen['Transient timepoints']} time point counts")
    return points, iterations


def has_transient(folder):
    """True where a deck in the run folder holds a transient analysis."""
    return any(re.search(r"^\s*tran\s", deck.read_text(errors="replace"), re.MULTILINE)
               for deck in folder.rglob("*.sp"))


def run_counts(folder):
    """(time points, iterations, CPU seconds) of one run folder.

    The CPU time runs from the folder's first file to its last, so waits for a
    core before the run are not in it."""
    points = iterations = 0
    counted = False
    for log in sorted(folder.rglob("*.log")):
        found = log_counts(log)
        if found:
            counted = True
            points += found[0]
            iterations += found[1]
    if not counted and has_transient(folder):
        raise CountError(f"{folder}: a transient ran but no log prints its counts")
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    seconds = max(times) - min(times) if times else 0.0
    return (points if counted else None), (iterations if counted else None), seconds


def bench_counts(run_folder):
    """{bench: (runs, points, iterations, CPU seconds, longest run seconds)} under spec/."""
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise CountError(f"{spec} is missing")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        # one folder for each corner and sample: a deck's run.log, or a command's command.log
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise CountError(f"{bench}: no run folder")
        for folder in runs:
            if not any((folder / name).is_file() for name in RUN_LOGS):
                raise CountError(f"{folder}: no {' or '.join(RUN_LOGS)}")
        counts = [run_counts(folder) for folder in runs]
        points = [count[0] for count in counts]
        iterations = [count[1] for count in counts]
        if any(value is None for value in points) and not all(value is None for value in points):
            raise CountError(f"{bench}: some runs print counts and some do not")
        seconds = [count[2] for count in counts]
        table[bench.name] = (len(runs), None if points[0] is None else sum(points),
                             None if iterations[0] is None else sum(iterations),
                             sum(seconds), max(seconds))
    return table


def minutes(seconds):
    value = seconds / 60
    return "under 0.1" if value < 0.05 else f"{value:.1f}"


def markdown(table):
    lines = ["| Bench | Runs | Time points | Newton iterations | CPU minutes | Minutes a run (longest) |",
             "|---|---|---|---|---|---|"]
    total_points = total_iterations = total_seconds = 0
    for bench, (runs, points, iterations, seconds, longest) in sorted(
            table.items(), key=lambda item: -(item[1][2] or 0)):
        lines.append(f"| {bench} | {runs} | {'none' if points is None else f'{points:,}'} | "
                     f"{'none' if iterations is None else f'{iterations:,}'} | {minutes(seconds)} | "
                     f"{minutes(seconds / runs)} ({minutes(longest)}) |")
        total_points += points or 0
        total_iterations += iterations or 0
        total_seconds += seconds
    lines.append(f"| all rows | | {total_points:,} | {total_iterations:,} | {minutes(total_seconds)} | |")
    return "\n".join(lines)


def replace(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CountError(f"the README needs one {BEGIN} before one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{body}\n{END}{tail}"


def main(argv):
    folders = [arg for arg in argv[1:] if not arg.endswith(".md")]
    readmes = [arg for arg in argv[1:] if arg.endswith(".md")]
    if not folders or len(readmes) > 1:
        print("usage: python3 tools/run_counts.py RUN_FOLDER [RUN_FOLDER ...] [README.md]", file=sys.stderr)
        return 2
    try:
        table = {}
        for folder in folders:
            for bench, counts in bench_counts(folder).items():
                if bench in table:
                    raise CountError(f"bench {bench} runs in more than one of {', '.join(folders)}")
                table[bench] = counts
        body = markdown(table)
        if readmes:
            readme = Path(readmes[0])
            readme.write_text(replace(readme.read_text(), body))
            print(f"run counts: wrote {len(table)} benches into {readme}")
        else:
            print(body)
    except CountError as error:
        print(f"run counts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
