"""Running ngspice on the kit outside signoff."""

import os
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
# kit devices by subcircuit name, and what a terminal current vector calls them
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SimulationError(f"kit {KIT} not found under {root}")
    return path


def prepare(folder):
    """Make a run folder with the kit's .spiceinit and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"{init}: missing")
    text = init.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)
    return folder


def run(deck, folder, name="run", timeout=1800):
    """Write deck into folder, run ngspice in batch mode and return its log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return log


def figures(log):
    """Parse 'name = number' lines of a log into a dict."""
    values = {}
    for line in log.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        value = value.split()[0] if value.split() else ""
        if not name or " " in name:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def model_lines(process, cap="typ"):
    """Library lines for a process corner (tt ss ff sf fs)."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    return (f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".lib {models}/cornerCAP.lib cap_{cap}\n")


def subcircuits(folder=CIRCUITS):
    """Every .subckt of circuits/ as {name: (ports, instance lines)}."""
    found = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        joined = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:]], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                found[current][1].append(words)
    return found


# Kit passives that carry no supply current of their own: wire loads and the
# standby rails' junction decouplers
PASSIVES = ("cparasitic", "dantenna")


def flat_devices(library, cell, path, nets):
    """Yield (path, kind, [drain, gate, source, well nets]) for every transistor under cell."""
    ports, instances = library[cell]
    for words in instances:
        cells = [word.lower() for word in words[1:] if "=" not in word]
        name, pins, kind = words[0].lower(), cells[:-1], cells[-1]
        here = [nets.get(pin, f"{path}.{pin}") for pin in pins]
        if kind in DEVICES:
            yield f"{path}.{name}", DEVICES[kind], here
        elif kind == "tetgate_tile":
            # The tile is simulated from its extraction, whose devices are
            # renumbered: its current is the supply's less every other block's.
            continue
        elif kind in library:
            inner = library[kind][0]
            if len(inner) != len(here):
                raise SimulationError(f"{path}.{name} has {len(here)} pins, {kind} has {len(inner)}")
            yield from flat_devices(library, kind, f"{path}.{name}", dict(zip(inner, here)))
        elif kind not in PASSIVES:
            raise SimulationError(f"{path}.{name} uses unknown cell {kind}")
