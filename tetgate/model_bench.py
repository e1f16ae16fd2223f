"""Model bench: fits, access terms and the transistor column at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import array, model, schedule
from .curves import CurveError
from .snm import snm_from_files
from .write_trip import trip_from_files

ROOT = Path(__file__).resolve().parent.parent

FIT_SUPPLIES = (0.56, 0.64, 0.72)
SAMPLES = model.FIT_SAMPLES
FIRST_SEED = 1
CELL_DECK = ROOT / "benches" / "model_cell.sp"
LEVELS = ("vssl_enabled", "vssl_standby", "vssl_half_select", "vssl_flipped")
TERMS_DECK = ROOT / "benches" / "model_terms.sp"
READ_DECK = ROOT / "benches" / "model_read.sp"
COLUMN_DECK = ROOT / "benches" / "read_access.sp"
LOAD_DECK = ROOT / "benches" / "vssl_load.sp"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def mismatch_header(header):
    """The corner's header with the kit's MOS mismatch sections and no seed."""
    lines = []
    for line in header.splitlines():
        match = re.match(r"^\.lib\s+(\S+cornerMOS(lv|hv)\.lib)\s+(mos_\w+?)\s*$", line)
        if match and not match.group(3).endswith("_mismatch"):
            line = f".lib {match.group(1)} {match.group(3)}_mismatch"
        if line.lower().startswith(".option seed"):
            continue
        lines.append(line)
    text = "\n".join(lines)
    if text.count("_mismatch") < 2:
        raise BenchError("the header has no MOS sections to turn into mismatch sections")
    return text


def spiceinit(folder):
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    target = folder / ".spiceinit"
    if not target.exists():
        target.write_text(source.read_text() + "\nset num_threads=1\n")


def run(folder, name, text):
    """Run one deck in its own folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with log.open("w") as handle:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT, env=env)
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.lstrip().lower().startswith("error"):
            raise BenchError(f"{log}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if code != 0:
        raise BenchError(f"ngspice stopped with code {code} on {deck}")
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{where}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def cell_draws(env, supply, folder):
    """Margins of each mismatch draw of one cell at one supply.

    Each write side keeps its own trip points, WBL swept with Q high and
    WBLB swept with QB high.
    """
    header = mismatch_header(Path(env["SIGNOFF_HEADER"]).read_text())
    body = CELL_DECK.read_text()
    draws = {name: [] for name in model.MARGINS}
    sides = {"wbl": draws["write_wbl"], "wblb": draws["write_wblb"]}
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        where = folder / f"cell_{supply:.2f}_{seed}"
        preamble = (f"{header}\n.option seed={seed}\n"
                    f".param vcell={supply}\n.include {env['SIGNOFF_NETLIST']}\n")

        # Latch-ground levels with the bias block and the array's stand-in, then the margins
        figures = run(where, "cell", f"* model cell, seed {seed}\n{preamble}"
                                     f".include {LOAD_DECK}\n{body}")
        need(figures, LEVELS, where)
        read_ua, = need(figures, ("read_ua",), where)
        try:
            hold = min(snm_from_files(where, "enabled"), snm_from_files(where, "standby"))
            half_select = snm_from_files(where, "half_select")
            for side, trips in sides.items():
                trips.append(trip_from_files(where, side) * 1000.0)
        except CurveError as error:
            raise BenchError(f"{where}: {error}") from error
        draws["hold"].append(hold * 1000.0)
        draws["half_select"].append(half_select * 1000.0)
        draws["read"].append(read_ua)

    # Count the draws that could not be written on each side
    for side, trips in sides.items():
        print(f"model: write trip, {side.upper()} side, at {supply:.2f} V: "
              f"{sum(trip == 0.0 for trip in trips)} of {len(trips)} at 0")
    return draws


def access_terms(env, supply, folder):
    """Static terms of the column, then the timed terms of a read on them."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    wires = {name: farads for name, _, _, farads in array.bitline_loads(0)}
    column = {name[:-1]: farads for name, _, _, farads in array.bitline_loads(2)}
    rails = {net: farads for _, net, _, farads in array.rail_loads()}
    loads = (f".param vcell={supply}\n.param rbl_ff={wires['xcrbl0']}\n"
             f".param rbl_wblb_ff={wires['xcrblc0']}\n.param rwl_ff={array.RWL_CELL_FF * array.BITS}\n"
             f".param column_ff={column['xcrbl']}\n.param column_wblb_ff={column['xcrblc']}\n"
             f".param rgnd_ff={rails['RGND']}\n.param pcb_ff={array.PCB_FF}\n")
    where = folder / f"terms_{supply:.2f}"
    text = (f"* model static terms at {supply} V\n{header}\n{loads}"
            f".include {env['SIGNOFF_NETLIST']}\n{TERMS_DECK.read_text()}")
    trip_v, c_rbl_ff, dv_v, read_ua, keeper_ua, stacks_q_v = need(
        run(where, "terms", text), ("trip_v", "c_rbl_ff", "dv_v", "read_ua", "keeper_ua", "stacks_q_v"), where)
    if stacks_q_v < 0.9 * supply:
        raise BenchError(f"{where}: a read stack lost its stored one ({stacks_q_v:.3f} V)")

    # Give the read four times the discharge that the static terms predict
    discharge_ns = c_rbl_ff * 1e-15 * dv_v / ((read_ua - keeper_ua) * 1e-6) * 1e9
    if not discharge_ns > 0:
        raise BenchError(f"{where}: the keeper is as strong as the stack")
    body = READ_DECK.read_text().replace("@TRIP@", f"{trip_v:.6g}").replace("@STOP@", f"{10 + 4 * discharge_ns:.3f}n")
    text = (f"* model timed terms at {supply} V\n{header}\n{loads}"
            f".include {env['SIGNOFF_NETLIST']}\n.include {KIT_CELLS}\n{body}")
    t_wl_ns, t_sense_ns, rgnd_peak_mv, others_so_v = need(
        run(where, "read", text), ("t_wl_ns", "t_sense_ns", "rgnd_peak_mv", "others_so_v"), where)
    if others_so_v < 0.5 * supply:
        raise BenchError(f"{where}: a column outside column 0 did not read its one (SO at {others_so_v:.3f} V)")
    print(f"model: read at {supply:.2f} V: read ground up to {rgnd_peak_mv:.1f} mV before SO0 rises")
    return model.AccessTerms(t_wl_ns, c_rbl_ff, dv_v, read_ua, keeper_ua, t_sense_ns)


COLUMN_FIGURES = ("access_ns", "clk_to_rwl_ns", "done_ns", "latch_setup_ns", "clk_to_q_ns",
                  "replica_discharge_ns")


def column_deck(text, trip_v):
    """The read_access deck with a measure of the replica's discharge added.

    The discharge runs from RRWL at half the supply to RRBL at trip_v, the
    column's sense trip, which the replica's sense inverter shares at four
    times the widths.
    """
    _, read_start = schedule.read_access()
    measure = (f"meas tran t_rrwl_half when v(rrwl)=$&half rise=1 from={read_start:.2f}n\n"
               f"meas tran t_rrbl_trip when v(xreplica.rrbl)={trip_v:.6g} fall=1 from={read_start:.2f}n\n"
               f"let replica_discharge_ns = (t_rrbl_trip - t_rrwl_half) * 1e9\n"
               f"echo \"replica_discharge_ns = $&replica_discharge_ns\"\n.endc\n")
    lines = [line for line in text.splitlines() if not line.startswith(".include circuits/")]
    if lines.count(".endc") != 1 or not any(line.startswith("let half =") for line in lines):
        raise BenchError(f"{COLUMN_DECK} needs one .control block that defines half")
    return "\n".join(lines).replace("\n.endc\n", "\n" + measure) + "\n"


def column_access(env, folder, trip_v):
    """Read access, DONE, the latch and the replica of column 0 on transistors, the read_access bench's deck."""
    body = column_deck(COLUMN_DECK.read_text(), trip_v)
    text = (f"* model transistor column\n{Path(env['SIGNOFF_HEADER']).read_text()}\n"
            f".include {env['SIGNOFF_NETLIST']}\n.include {KIT_CELLS}\n{body}")
    where = folder / "column"
    figures = run(where, "column", text)
    column = dict(zip(COLUMN_FIGURES, need(figures, COLUMN_FIGURES, where)))
    if not 0 < column["replica_discharge_ns"] < column["done_ns"] - column["clk_to_rwl_ns"]:
        raise BenchError(f"{where}: the replica's discharge of {column['replica_discharge_ns']:.3f} ns does not "
                         f"fit between RWL and DONE")
    return column


def done_ratios(column):
    """RWL-to-DONE and the latch's setup, each over the column's read access."""
    access_ns = column["access_ns"]
    if not access_ns > 0:
        raise BenchError(f"the transistor column's access must be positive, not {access_ns} ns")
    done_ratio = (column["done_ns"] - column["clk_to_rwl_ns"]) / access_ns
    setup_ratio = column["latch_setup_ns"] / access_ns
    if not 0 <= setup_ratio < done_ratio:
        raise BenchError(f"DONE must come after the latch's setup, not at {done_ratio:.3f} against "
                         f"{setup_ratio:.3f} read accesses")
    return done_ratio, setup_ratio


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    if not KIT_CELLS.is_file():
        raise BenchError(f"no kit cells at {KIT_CELLS}")

    # Fit the margins and take the access terms at each supply
    measured = []
    for supply in FIT_SUPPLIES:
        print(f"model: {corner} at {supply} V, {SAMPLES} draws", flush=True)
        draws = cell_draws(env, supply, folder)
        fits = {name: model.fit(values) for name, values in draws.items()}
        for name, gaussian in fits.items():
            print(f"model: {name} at {supply:.2f} V: mean {gaussian.mean:.4g}, sigma {gaussian.sigma:.4g}")
        measured.append((supply, fits, access_terms(env, supply, folder)))

    # Time DONE, the latch and the replica on the transistor column at the corner's supply
    terms_at = {supply: terms for supply, _, terms in measured}
    terms = terms_at[vdd] if vdd in terms_at else access_terms(env, vdd, folder)
    column = column_access(env, folder, vdd - terms.dv_v)
    done_ratio, setup_ratio = done_ratios(column)
    replica_ratio = column["replica_discharge_ns"] / model.discharge_ns(terms)

    # Give DONE its spread at each supply
    supplies = []
    for supply, fits, supply_terms in measured:
        window = model.read_window(supply_terms, fits["read"], done_ratio, setup_ratio, replica_ratio)
        supplies.append(model.SupplyFit(supply, fits, supply_terms, window))
        allowed_ns = (done_ratio - setup_ratio) * model.access_time_ns(supply_terms)
        print(f"model: DONE at {supply:.2f} V allows {allowed_ns:.3f} ns after RWL, sigma {window.done_sigma_ns:.4f} ns")
    corner_model = model.CornerModel(supplies)

    # Compare the model's access with the transistor column at the corner
    model_ns = model.access_time_ns(terms)
    transistor_ns = column["access_ns"]
    print(f"t_wl_ns = {terms.t_wl_ns:.4f}")
    print(f"c_rbl_ff = {terms.c_rbl_ff:.3f}")
    print(f"dv_v = {terms.dv_v:.4f}")
    print(f"read_ua = {terms.read_ua:.4f}")
    print(f"keeper_ua = {terms.keeper_ua:.5f}")
    print(f"t_sense_ns = {terms.t_sense_ns:.4f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    for name in COLUMN_FIGURES[1:]:
        print(f"{name} = {column[name]:.4f}")
    print(f"done_ratio = {done_ratio:.4f}")
    print(f"setup_ratio = {setup_ratio:.4f}")
    print(f"replica_ratio = {replica_ratio:.4f}")
    print(f"access_error_pct = {model.access_error_pct(model_ns, transistor_ns):.3f}")

    # Lowest working supply of the macro and of a 16 kb array, and its bound
    # with every sigma at the upper confidence limit of its 32 draws
    factor = model.sigma_bound_factor(SAMPLES)
    print(f"model: bounds raise every sigma by {factor:.4f}")
    for label, bits in (("256b", model.MACRO_BITS), ("16kb", 16384)):
        for name, fitted in (("v", corner_model), ("bound_v", corner_model.widened(factor))):
            supply, bound = fitted.lowest_supply(bits)
            if bound == "above":
                print(f"model: a {label} array fails at every supply up to {supply:.2f} V; that supply is printed as a lower bound")
            elif bound == "at most":
                print(f"model: a {label} array works at {supply:.2f} V, the bottom of the range; that supply is printed as an upper bound")
            print(f"vmin_{label}_{name} = {supply:.4f}")

    # Keep the fits for the committed table
    with (folder / "model_fits.csv").open("w") as handle:
        handle.write(",".join(model.table_fields()) + "\n")
        for entry in supplies:
            values = [corner, f"{entry.supply}"]
            values += [f"{getattr(entry.fits[name], part):.6g}" for name in model.MARGINS for part in ("mean", "sigma")]
            values += [f"{getattr(entry.terms, field):.6g}" for field in model.AccessTerms.__dataclass_fields__]
            values += [f"{getattr(entry.window, field):.6g}" for field in model.ReadWindow.__dataclass_fields__]
            handle.write(",".join(values) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
