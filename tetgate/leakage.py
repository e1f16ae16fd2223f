"""Standby current of each block, from every device terminal on a supply net."""

from .array import TILE_COLUMNS, TILE_ROWS
from .macro import BITS, WORDS
from .spice import flat_devices, subcircuits

# Standby rails and switches
# A block's standby current is what its own devices draw from VDD and from the
# standby headers' rails, summed over every device terminal (drain, gate,
# source and well) on those nets. A header passes its rail's current on, so
# its terminals on both nets cancel and leave only its own loss. The switches'
# channel currents are printed beside the blocks.
SUPPLY_NETS = ("vdd", "xdut.vddz", "xdut.vddw")
SWITCH_DEVICES = {"rgnd_footer": "xdut.xcontrol.xrgnd", "vddz_header": "xdut.xcontrol.xvddz",
                  "vddw_header": "xdut.xcontrol.xvddw", "vssz_footer": "xdut.xcontrol.xvssz",
                  "vssl_footer": "xdut.xbias.xfoot",
                  "vssl_clamp": tuple(f"xdut.xbias.xclamp_bottom{stack}" for stack in range(3))}
BLOCKS = ["array", "write_drivers", "decoder", "read_paths", "replica", "latches", "control"]
TERMINALS = ("ide", "ige", "ise", "ibe")


def block_of(device):
    parts = device.split(".")
    top = parts[1]
    if top == "xarray":
        return "read_paths" if any(part.startswith(("xpre", "xsense")) for part in parts[2:]) else "array"
    if top.startswith("xwrite"):
        return "write_drivers"
    if top.startswith("xlatch"):
        return "latches"
    if top == "xreplica":
        return "replica"
    return {"xcontrol": "control", "xdecoder": "decoder"}[top]


def supply_devices():
    """{block: [terminal current vectors]} for every device terminal on a supply net."""
    library = subcircuits()
    ports = library["tetgate"][0]
    nets = {port: port for port in ports}
    table = {block: [] for block in BLOCKS}
    for device, kind, pins in flat_devices(library, "tetgate", "xdut", nets):
        for terminal, net in zip(TERMINALS, pins):
            if net in SUPPLY_NETS:
                table[block_of(device)].append(f"@n.{device}.nsg13_lv_{kind}[{terminal}]")
    return table


def device_vectors(name):
    """The channel current of each device of a switch; the clamp has several stacks."""
    kind = "pmos" if "header" in name else "nmos"
    devices = SWITCH_DEVICES[name]
    devices = (devices,) if isinstance(devices, str) else devices
    return [f"@n.{device}.nsg13_lv_{kind}[ids]" for device in devices]


def leakage_measures(windows, blocks):
    """Supply current of each standby state, and the blocks of the first state."""
    lines = []
    for state, (start, stop) in windows.items():
        lines += [f"meas tran supply_{state} avg i(vdd) from={start:.1f}n to={stop:.1f}n",
                  f"let supply_{state}_na = -supply_{state} * 1e9",
                  f'echo "supply_{state}_na = $&supply_{state}_na"']
    first, (start, stop) = next(iter(windows.items()))
    lines.append(f"* blocks in the {first} state")
    lines.append("let blocks_na = 0")
    for block, vectors in blocks.items():
        lines.append(f"let {block}_sum = 0")
        # A terminal current is positive out of the device, so the supply's share is its negative.
        lines += [f"let {block}_sum = {block}_sum - {vector}" for vector in vectors]
        lines += [f"meas tran {block}_avg avg {block}_sum from={start:.1f}n to={stop:.1f}n",
                  f"let {block}_na = {block}_avg * 1e9",
                  f"let blocks_na = blocks_na + {block}_na",
                  f'echo "{block}_na = ${block}_na"'.replace("$" + block, "$&" + block)]
    # The tile, taken by difference, is checked against its share at the
    # blocks' own rates: its cells at the mean of the cells outside it, and
    # column 0's read path at the mean of the other columns'.
    tile_cells = TILE_ROWS * TILE_COLUMNS
    lines += [f"let tile_na = supply_{first}_na - blocks_na",
              f"let tile_share_na = array_na * {tile_cells} / {WORDS * BITS - tile_cells}"
              f" + read_paths_na / {BITS - 1}",
              "let tile_error_pct = 100 * (tile_na - tile_share_na) / tile_share_na",
              "let blocks_na = blocks_na + tile_share_na",
              f"let blocks_pct = 100 * (blocks_na - supply_{first}_na) / supply_{first}_na",
              'echo "tile_na = $&tile_na"',
              'echo "tile_share_na = $&tile_share_na"',
              'echo "tile_error_pct = $&tile_error_pct"',
              'echo "blocks_na = $&blocks_na"',
              'echo "blocks_error_pct = $&blocks_pct"']
    for name, device in SWITCH_DEVICES.items():
        lines += [f"let {name}_sum = {' + '.join(device_vectors(name))}",
                  f"meas tran {name} avg {name}_sum from={start:.1f}n to={stop:.1f}n",
                  f"let {name}_na = abs({name}) * 1e9",
                  f'echo "{name}_na = ${name}_na"'.replace("$" + name, "$&" + name)]
    for rail in ("rgnd", "vddz", "vddw", "vssz", "vssl"):
        lines += [f"meas tran {rail}_end find v(xdut.{rail}) at={stop:.1f}n",
                  f"let {rail}_mv = {rail}_end * 1000",
                  f'echo "{rail}_standby_mv = $&{rail}_mv"']
    # The figure is the state that leaks most.
    lines.append(f"let worst_na = supply_{first}_na")
    for state in list(windows)[1:]:
        lines.append(f"let worst_na = (supply_{state}_na gt worst_na) * supply_{state}_na"
                     f" + (supply_{state}_na le worst_na) * worst_na")
    lines += ["let leakage_pa_per_bit = worst_na * 1000 / 256",
              'echo "leakage_pa_per_bit = $&leakage_pa_per_bit"']
    return lines


