"""Type out the whole-macro benches and their expected samples."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "circuits"))

from gen_array import (BITS, DONE_FF, PCB_FF, TILE_COLUMNS, TILE_ROWS, WORDS, bitline_loads,  # noqa: E402
                       in_tile, load_line, rail_loads, wordline_loads)

PERIOD_NS = 40.0
HOLD_NS = 2.0
SETUP_NS = 1.0
EDGE_NS = 0.1
START_NS = 20.0
# Published wake-up time: CEN low to the first rising edge of CLK.
WAKE_NS = 10.0
STANDBY_NS = 5000.0
WAKE_VSSL_V = 0.28
# published setup time, run with every input changing exactly this long before CLK rises
INPUT_SETUP_NS = 2.0

LEAVES = ["tetgate_bitcell", "tetgate_precharge", "tetgate_sense", "tetgate_write_driver",
          "tetgate_wl_driver", "tetgate_rwl_driver", "tetgate_decoder", "tetgate_control",
          "tetgate_vssl_bias", "tetgate_replica", "tetgate_q_latch", "tetgate_tile"]
LEVELS = ["tetgate_array", "tetgate"]

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
INVERSE = [~value & 0xFFFF for value in CHECKERBOARD]
MASKED_WORD = 5
MASK = 0x00FF


class Schedule:
    """Cycles of the macro, a memory model and the samples to check.

    Q holds the word last read from the access that read it until the next
    read completes, and is 0 in standby and after wake-up until the first
    read. It is sampled a setup time before every rising edge of CLK.
    """

    def __init__(self, asleep=False, setup_ns=None):
        self.setup_ns = setup_ns
        self.time = START_NS
        self.edges = {name: [(0.0, 0)] for name in self.signals()}
        self.edges["CEN"] = [(0.0, 1 if asleep else 0)]
        self.edges["WEN"] = [(0.0, 1)]
        for bit in range(BITS):
            self.edges[f"BWEN{bit}"] = [(0.0, 1)]
        self.memory = [None] * WORDS
        self.q = 0
        self.q_word = -1
        self.q_kind = "hold"
        self.samples = []
        self.writes = []
        self.cycles = 0

    @staticmethod
    def signals():
        return (["CLK", "CEN", "WEN"] + [f"A{bit}" for bit in range(4)]
                + [f"D{bit}" for bit in range(BITS)] + [f"BWEN{bit}" for bit in range(BITS)])

    def set(self, name, value, time):
        if self.edges[name][-1][1] != value:
            self.edges[name].append((time, value))

    def sample_q(self, time):
        self.samples.append((time, self.q_kind, self.q_word, self.q))
        self.q_kind = "hold"

    def cycle(self, write, address, data=0, bwen=0):
        """One access: inputs settle, CLK high for the second half."""
        start = self.time
        change = start + HOLD_NS if self.setup_ns is None else start + PERIOD_NS / 2 - self.setup_ns
        self.set("WEN", 0 if write else 1, change)
        for bit in range(4):
            self.set(f"A{bit}", (address >> bit) & 1, change)
        if write:
            for bit in range(BITS):
                self.set(f"D{bit}", (data >> bit) & 1, change)
                self.set(f"BWEN{bit}", (bwen >> bit) & 1, change)
        rise = start + PERIOD_NS / 2
        fall = start + PERIOD_NS
        self.set("CLK", 1, rise)
        self.set("CLK", 0, fall)
        self.sample_q(rise - SETUP_NS)
        if write:
            self.writes.append((rise, fall, address, bwen))
            old = self.memory[address] if self.memory[address] is not None else 0
            kept = old & bwen
            self.memory[address] = (kept | (data & ~bwen)) & 0xFFFF
        else:
            expected = self.memory[address]
            if expected is None:
                raise ValueError(f"read of word {address} before it was written")
            self.q, self.q_word, self.q_kind = expected, address, "read"
        self.time = fall
        self.cycles += 1

    def write(self, address, data, bwen=0):
        self.cycle(True, address, data, bwen)

    def read(self, address):
        self.cycle(False, address)

    def standby(self, duration, wake=True):
        """CEN high a hold time after the last edge, low a wake-up time before the next.

        Q is sampled halfway through, where it must have cleared."""
        self.sample_q(self.time + HOLD_NS / 2)
        self.set("CEN", 1, self.time + HOLD_NS)
        self.samples.append((self.time + duration / 2, "standby", -1, 0))
        self.q, self.q_word, self.q_kind = 0, -1, "hold"
        self.time += duration
        if wake:
            self.set("CEN", 0, self.time + PERIOD_NS / 2 - WAKE_NS)

    def pwl(self, name):
        points = []
        for time, value in self.edges[name]:
            level = "{vdd}" if value else "0"
            previous = "0" if value else "{vdd}"
            if time == 0.0:
                points.append(f"0 {level}")
            else:
                points.append(f"{time - EDGE_NS / 2:.2f}n {previous} {time + EDGE_NS / 2:.2f}n {level}")
        return " ".join(points)

    def finish(self):
        """Sample Q once more where the next rising edge would be."""
        self.sample_q(self.time + PERIOD_NS / 2 - SETUP_NS)

    def stop(self):
        return self.time + PERIOD_NS / 2


def pattern():
    schedule = Schedule()
    for word in range(WORDS):
        schedule.write(word, CHECKERBOARD[word])
    schedule.read(WORDS - 1)
    schedule.standby(STANDBY_NS)
    for word in range(WORDS):
        schedule.read(word)
    for word in range(WORDS):
        schedule.write(word, INVERSE[word], MASK if word == MASKED_WORD else 0)
        if word == MASKED_WORD:
            schedule.read(word)
    schedule.write(MASKED_WORD, INVERSE[MASKED_WORD])
    for word in range(WORDS):
        schedule.read(word)
    schedule.finish()
    return schedule


def wakeup():
    """Wake from fully collapsed standby rails and read the first words at once."""
    schedule = Schedule(asleep=True)
    schedule.memory = list(CHECKERBOARD)
    schedule.set("CEN", 0, schedule.time + PERIOD_NS / 2 - WAKE_NS)
    for word in range(4):
        schedule.read(word)
    schedule.finish()
    return schedule


def bit_write(setup_ns=None):
    """Masked writes over opposite data, each read back at once."""
    schedule = Schedule(setup_ns=setup_ns)
    for word, data, mask in ((3, 0x0000, 0x0000), (3, 0xFFFF, 0xFFFE), (12, 0xFFFF, 0x0000),
                             (12, 0x0000, 0x7FFF), (12, 0x0000, 0xFFFF)):
        schedule.write(word, data, mask)
        schedule.read(word)
    schedule.finish()
    return schedule


# Back-to-back writes to two rows. Each write drives the bitlines against
# what the row written just before holds, on bits that the write before
# either drove or masked.
HOLD_WRITES = ((6, 0x0000, 0x0000), (9, 0xFFFF, 0x0000), (6, 0x0000, 0x00FF),
               (9, 0xFFFF, 0xFF00), (6, 0x0000, 0x0000))


def bit_write_hold():
    """Consecutive writes with every input changing at the published hold, then reads."""
    schedule = Schedule()
    for word, data, mask in HOLD_WRITES:
        schedule.write(word, data, mask)
    for word in sorted({word for word, _, _ in HOLD_WRITES}):
        schedule.read(word)
    schedule.finish()
    return schedule


def hold_stress(schedule):
    """(window start, window end, row, bit, stored bit) of each cell that a write's
    bitlines drive against what the row written just before holds."""
    memory = [0] * WORDS
    stressed = []
    for index, (row, data, mask) in enumerate(HOLD_WRITES[:-1]):
        memory[row] = ((memory[row] & mask) | (data & ~mask)) & 0xFFFF
        _, next_data, next_mask = HOLD_WRITES[index + 1]
        fall = schedule.writes[index][1]
        next_fall = schedule.writes[index + 1][1]
        for bit in range(BITS):
            stored = (memory[row] >> bit) & 1
            if not (next_mask >> bit) & 1 and ((next_data >> bit) & 1) != stored:
                stressed.append((fall, next_fall, row, bit, stored))
    return stressed


def hold_measures(schedule):
    """Smallest latch differential, in the direction of the stored bit, of every stressed cell."""
    lines = ["let latch_min_mv = 1e6"]
    for index, (start, stop, row, bit, stored) in enumerate(hold_stress(schedule)):
        node = cell_prefix("xdut.xarray.", row, bit)
        high, low = (f"{node}q", f"{node}qb") if stored else (f"{node}qb", f"{node}q")
        lines += [f"let split{index} = v({high}) - v({low})",
                  f"meas tran latch{index} min split{index} from={start:.2f}n to={stop:.2f}n",
                  f"let latch{index}_mv = latch{index} * 1000",
                  f"let latch_min_mv = (latch{index}_mv lt latch_min_mv) * latch{index}_mv"
                  f" + (latch{index}_mv ge latch_min_mv) * latch_min_mv"]
    lines.append('echo "latch_min_mv = $&latch_min_mv"')
    return lines


def hold_saves(schedule):
    nodes = sorted({cell_prefix("xdut.xarray.", row, bit)
                    for _, _, row, bit, _ in hold_stress(schedule)})
    return [f"v({node}{side})" for node in nodes for side in ("q", "qb")]


def read_energy():
    """Zeros, then ones written over them, then two reads; the second write and read are measured."""
    schedule = Schedule()
    schedule.write(9, 0x0000)
    schedule.write(9, 0xFFFF)
    schedule.read(9)
    schedule.read(9)
    return schedule


# Inputs in standby, each at the level that leaks most, and the other level
# of each group that the bench also runs.
STANDBY_BASE = {"A": 0, "D": 0, "BWEN": 0, "WEN": 0}
SETTLE_NS = 1000000.0
STATE_NS = 200000.0
WINDOW_NS = 50000.0


def standby_leakage():
    """Two words written, then standby: the worst input state, then each group at its other level."""
    schedule = Schedule()
    schedule.write(0, 0x5555)
    schedule.write(1, 0xAAAA)
    start = schedule.time
    schedule.standby(SETTLE_NS + STATE_NS * len(STANDBY_BASE))

    def drive(group, level, time):
        width = {"A": 4, "D": BITS, "BWEN": BITS, "WEN": 1}[group]
        for bit in range(width):
            schedule.set(group if width == 1 else f"{group}{bit}", level, time)

    for group, level in STANDBY_BASE.items():
        drive(group, level, start + 2 * HOLD_NS)
    windows = {"worst": (start + SETTLE_NS - WINDOW_NS, start + SETTLE_NS)}
    time = start + SETTLE_NS
    for group, level in STANDBY_BASE.items():
        drive(group, 1 - level, time)
        windows[f"{group.lower()}_{1 - level}"] = (time + STATE_NS - WINDOW_NS, time + STATE_NS)
        time += STATE_NS
        drive(group, level, time)

    # Wake and read both words back.
    schedule.read(0)
    schedule.read(1)
    schedule.finish()
    return schedule, windows


def header(title, reltol, schedule, names, leaves, shunt=False):
    lines = [f"* tetgate {title}, generated by benches/gen_benches.py; do not edit"]
    lines += [f".include circuits/{name}.sp" for name in leaves]
    solver = [f".options method=gear reltol={reltol}"]
    if shunt:
        solver = ["* A 1 Tohm shunt on every node: without it 4 of 30 mismatch samples at",
                  "* slow stopped with 'timestep too small' in the output latches' edges.",
                  f".options method=gear reltol={reltol} rshunt=1e12"]
    lines += ["", "* solver"] + solver + ["",
              "* supplies",
              "* The kit cells of the bench have their own supply, so the macro's",
              "* supply current is its own.",
              "vdd vdd 0 {vdd}", "vio vio 0 {vdd}", "vss vss 0 0", "",
              "* inputs through kit buffers"]
    for name in names:
        source = f"{name.lower()}_source"
        lines.append(f"v{source} {source} 0 pwl({schedule.pwl(name)})")
        lines.append(f"xbuffer_{name.lower()} {name.lower()} {source} vio vss sg13g2_buf_1")
    return lines


def q_input_load(bit):
    """The D input stage of the kit flop alone (XN0, XN1 and XP1 of sg13g2_dfrbp_1,
    0.42/0.13 each, reset off): the same gate load and Miller charge on Q for a
    column whose Q no figure reads."""
    return [f"xload{bit}_n load_db{bit} q{bit} load_s{bit} vss sg13_lv_nmos w=0.42u l=0.13u",
            f"xload{bit}_r load_s{bit} vio vss vss sg13_lv_nmos w=0.42u l=0.13u",
            f"xload{bit}_p load_db{bit} q{bit} vio vio sg13_lv_pmos w=0.42u l=0.13u"]


def q_load(bit):
    return f"xload{bit} load_q{bit} load_qn{bit} vss q{bit} vio vio vss sg13g2_dfrbp_1"


def initial_states(nodes, ones=()):
    """Latch states for uic, zeros unless listed in ones."""
    return [
        "* The run starts from these states with uic, because an operating point",
        "* of the whole macro takes minutes and can leave latches metastable.",
        ".ic " + " ".join(f"v({node}q)={{vdd}}" if node in ones else f"v({node}q)=0"
                          for node in nodes),
        ".ic " + " ".join(f"v({node}qb)=0" if node in ones else f"v({node}qb)={{vdd}}"
                          for node in nodes)]


def control_lines(schedule, saves, max_step, measures, tail_ns=0.0):
    # Short save lines: ngspice drops the end of a very long one.
    groups = [saves[index:index + 8] for index in range(0, len(saves), 8)]
    return (["", ".control", "set wr_singlescale", "set wr_vecnames"]
            + [f"save {' '.join(group)}" for group in groups]
            + [f"tran 0.1n {schedule.stop() + tail_ns:.1f}n 0 {max_step} uic"]
            + measures + [".endc", ".end", ""])


def read_states(path, rbl):
    """Read bitlines precharged and output latches cleared, as after a standby."""
    return [".ic " + " ".join(f"v({rbl(column)})={{vdd}}" for column in range(BITS))
            + f" v({path}xreplica.rrbl)={{vdd}}",
            ".ic " + " ".join(f"v({path}xlatch{column}.s)={{vdd}}" for column in range(BITS))]


def macro_deck(title, schedule, measures, saves, reltol="1e-4", max_step="1n", states=None):
    lines = header(title, reltol, schedule, schedule.signals(), LEAVES + LEVELS)
    pins = " ".join(name.lower() for name in schedule.signals())
    pins += " " + " ".join(f"q{bit}" for bit in range(BITS))
    lines += ["", "* macro", f"xdut {pins} vdd vss tetgate", "",
              "* Q loads: a kit flop on Q0, the flop's input stage on the others"]
    lines += [q_load(0)] + [line for bit in range(1, BITS) for line in q_input_load(bit)]
    lines += states or (["", "* latches start at 0"] + initial_states(cell_nodes()))
    lines += read_states("xdut.", lambda column: f"xdut.xarray.rbl{column}")
    return "\n".join(lines + control_lines(schedule, saves, max_step, measures))


def cell_prefix(path, row, column):
    """A cell's nets are PREFIX + q. The tile is simulated from its extraction,
    which is flat: its cell xr0c0's net q is xr0c0_q."""
    if in_tile(row, column):
        return f"{path}xtile.xr{row}c{column}_"
    return f"{path}xr{row}c{column}."


def cell_nodes():
    return [cell_prefix("xdut.xarray.", row, column)
            for row in range(WORDS) for column in range(BITS)]


def q_nodes():
    return [f"v(q{bit})" for bit in range(BITS)]


COLUMN_SIGNALS = ["CLK", "CEN", "WEN", "D0", "D1", "BWEN0", "BWEN1"]


def column_deck(schedule, measures, reltol="1e-4", max_step="1n"):
    """Column 0 with the tile, the rest of row 0 on the real footer, control and decoder."""
    leaves = [name for name in LEAVES]
    lines = header("read access bench", reltol, schedule, COLUMN_SIGNALS, leaves, shunt=True)
    rows = " ".join(f"rwl{row}" for row in range(WORDS))
    writes = " ".join(f"wwl{row}" for row in range(WORDS))
    lines += ["", "* control and decoder, word 0 addressed",
              "xcontrol clk cen wen done pcb ren wren ce rgnd_footer vddz vddw vssz vdd vss tetgate_control",
              "xbias vssl ce vss tetgate_vssl_bias",
              "* ammeter on the read ground",
              "vrgnd_meter rgnd rgnd_footer 0",
              f"xdecoder vss vss vss vss ren wren done {rows} {writes} rrwl vddz vddw vssz vdd vss tetgate_decoder",
              "", "* write drivers of the tile's columns",
              "xwrite0 d0 bwen0 wren wbl0 wblb0 vddz vssz vdd vss tetgate_write_driver",
              "xwrite1 d1 bwen1 wren wbl1 wblb1 vddz vssz vdd vss tetgate_write_driver",
              "", "* tile and the rest of column 0",
              "xtile wbl0 wblb0 rbl0 wbl1 wblb1 rbl1 wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 "
              "rgnd vssl pcb so0 sd0 vddz vssz vdd vss tetgate_tile"]
    lines += [f"xr{row}c0 wbl0 wblb0 rbl0 wwl{row} rwl{row} rgnd vssl vdd vss tetgate_bitcell"
              for row in range(4, WORDS)]
    lines += ["", "* rest of row 0",
              "* These cells hold ones from the start and are never written here, so",
              "* their write ports are tied off. Their read stacks share the footer."]
    for column in range(2, BITS):
        lines.append(f"xr0c{column} vdd vdd rbl{column} vss rwl0 rgnd vssl vdd vss tetgate_bitcell")
    lines += ["", "* read paths outside the tile"]
    for column in range(1, BITS):
        lines.append(f"xpre{column} rbl{column} pcb so{column} vdd tetgate_precharge")
        lines.append(f"xsense{column} rbl{column} so{column} sd{column} vddz vssz vdd vss tetgate_sense")
    lines += ["", "* replica column and output latches",
              "xreplica rrwl pcb done rgnd vddz vssz vdd vss tetgate_replica"]
    lines += [f"xlatch{column} sd{column} done ce q{column} vddz vssz vdd vss tetgate_q_latch"
              for column in range(BITS)]
    # The lines carry the array's own loads (circuits/gen_array.py). Columns 2 to
    # 15 have no write port here, so their RBL couples to VSS in place of WBLB.
    loads = bitline_loads(0) + bitline_loads(1) + wordline_loads(0) + rail_loads()
    loads += [load for column in range(2, BITS)
              for load in bitline_loads(column, wblb="VSS") if load[1].startswith("RBL")]
    lines += ["", "* wire loads outside the tile", f"xcpcb pcb vss cparasitic c={PCB_FF:g}f",
              f"xcdone done vss cparasitic c={DONE_FF:g}f"]
    lines += [load_line(load, str.lower) for load in loads]
    lines += ["", "* Q loads: a kit flop on Q0, the flop's input stage on the others"]
    lines += [q_load(0)] + [line for bit in range(1, BITS) for line in q_input_load(bit)]
    cells = ([cell_prefix("", row, column) for row in range(TILE_ROWS)
              for column in range(TILE_COLUMNS)]
             + [cell_prefix("", row, 0) for row in range(TILE_ROWS, WORDS)]
             + [cell_prefix("", 0, column) for column in range(TILE_COLUMNS, BITS)])
    ones = {cell_prefix("", 0, column) for column in range(1, BITS)}
    lines += ["", "* row 0 holds ones outside column 0, every other latch 0"]
    lines += initial_states(cells, ones)
    lines += read_states("", lambda column: f"rbl{column}")
    saves = ["v(rwl0)", "v(so0)", "v(q0)", "v(rbl0)", "v(rgnd)", "i(vrgnd_meter)", "v(vddz)", "v(clk)",
             "v(done)", "v(pcb)", "v(rrwl)", "v(xreplica.rrbl)", "v(xlatch0.mb)"]
    # Run on to the next rising edge, by which the replica must be restored.
    return "\n".join(lines + control_lines(schedule, saves, max_step, measures,
                                            tail_ns=PERIOD_NS / 2 + 0.5))


def read_access():
    """Zeros written to word 0, ones over them in the next cycle, then the measured read."""
    schedule = Schedule()
    schedule.write(0, 0x0000)
    schedule.write(0, 0xFFFF)
    read_start = schedule.time
    schedule.read(0)
    return schedule, read_start


def access_measures(read_start):
    rise = read_start + PERIOD_NS / 2
    fall = read_start + PERIOD_NS
    return [
    "let half = @vdd[dc] / 2",
    "let tenth = 0.1 * @vdd[dc]",
    "let ninetieth = 0.9 * @vdd[dc]",
    f"meas tran t_clk when v(clk)=$&half rise=1 from={read_start:.2f}n",
    f"meas tran t_rwl when v(rwl0)=$&half rise=1 from={read_start:.2f}n",
    f"meas tran t_so when v(so0)=$&half rise=1 from={read_start:.2f}n",
    f"meas tran t_done when v(done)=$&half rise=1 from={read_start:.2f}n",
    f"meas tran t_q when v(q0)=$&half rise=1 from={read_start:.2f}n",
    "meas tran rbl_at_so find v(rbl0) at=$&t_so",
    "meas tran rgnd_peak max v(rgnd) from=$&t_rwl to=$&t_so",
    "meas tran footer_peak max i(vrgnd_meter) from=$&t_rwl to=$&t_so",
    f"meas tran t_fall when v(clk)=$&half fall=1 from={rise:.2f}n",
    # wordlines against the precharge after the read
    "meas tran t_rwl_low when v(rwl0)=$&tenth fall=1 from=$&t_rwl",
    "meas tran t_rrwl_low when v(rrwl)=$&tenth fall=1 from=$&t_rwl",
    "meas tran t_pcb_on when v(pcb)=$&ninetieth fall=1 from=$&t_fall",
    "let wl_late = t_rwl_low - t_pcb_on",
    "let rwl_late = t_rrwl_low - t_pcb_on",
    "let wl_late = (rwl_late gt wl_late) * rwl_late + (rwl_late le wl_late) * wl_late",
    "let wl_overlap_ns = abs((wl_late gt 0) * wl_late) * 1e9",
    # replica restored before the next rising edge
    "let rrbl_top = @vdd[dc] - 0.010",
    "meas tran rrbl_min min v(xreplica.rrbl) from=$&t_done to=$&t_fall",
    "meas tran t_rrbl_back when v(xreplica.rrbl)=$&rrbl_top rise=1 from=$&t_fall",
    "meas tran t_done_low when v(done)=$&tenth fall=1 from=$&t_fall",
    "let t_restored = (t_done_low gt t_rrbl_back) * t_done_low + (t_done_low le t_rrbl_back) * t_rrbl_back",
    f"let replica_restore_ns = {fall + PERIOD_NS / 2:.2f}e-9 * 1 - t_restored",
    "let replica_restore_ns = replica_restore_ns * 1e9",
    "let rrbl_min_mv = rrbl_min * 1000",
    'echo "rrbl_min_mv = $&rrbl_min_mv"',
    'echo "replica_restore_ns = $&replica_restore_ns"',
    'echo "wl_overlap_ns = $&wl_overlap_ns"',
    "let access_ns = (t_so - t_rwl) * 1e9",
    "let clk_to_q_ns = (t_q - t_clk) * 1e9",
    "let done_ns = (t_done - t_clk) * 1e9",
    "let replica_margin_ns = (t_done - t_so) * 1e9",
    "let done_before_fall_ns = (t_fall - t_done) * 1e9",
    # the output latch's master has settled on SO once its inverted node falls
    f"meas tran t_master when v(xlatch0.mb)=$&half fall=1 from={read_start:.2f}n",
    "let latch_setup_ns = (t_master - t_so) * 1e9",
    "let capture_margin_ns = (t_done - t_master) * 1e9",
    'echo "latch_setup_ns = $&latch_setup_ns"',
    'echo "capture_margin_ns = $&capture_margin_ns"',
    "let clk_to_rwl_ns = (t_rwl - t_clk) * 1e9",
    "let rbl_at_so_mv = rbl_at_so * 1000",
    "let rgnd_peak_mv = rgnd_peak * 1000",
    "let stack_ua = footer_peak / 16 * 1e6",
    'echo "rbl_at_so_mv = $&rbl_at_so_mv"',
    'echo "rgnd_peak_mv = $&rgnd_peak_mv"',
    'echo "stack_ua = $&stack_ua"',
    'echo "clk_to_rwl_ns = $&clk_to_rwl_ns"',
    'echo "done_ns = $&done_ns"',
    'echo "done_before_fall_ns = $&done_before_fall_ns"',
    'echo "replica_margin_ns = $&replica_margin_ns"',
    'echo "clk_to_q_ns = $&clk_to_q_ns"',
    'echo "access_ns = $&access_ns"',
    ]


def energy_measures(start, stop, name="energy_pj"):
    return [
        f"meas tran charge_{name} integ i(vdd) from={start:.2f}n to={stop:.2f}n",
        f"let {name} = -charge_{name} * @vdd[dc] * 1e12",
        f'echo "{name} = $&{name}"',
    ]


# Standby rails and switches
# A block's standby current is what its own devices draw from VDD and from the
# standby headers' rails, summed over every device terminal (drain, gate,
# source and well) on those nets. A header passes its rail's current on, so
# its terminals on both nets cancel and leave only its own loss. The switches'
# channel currents are printed beside the blocks.
SUPPLY_NETS = ("vdd", "xdut.vddz", "xdut.vddw")
SWITCH_DEVICES = {"rgnd_footer": "xdut.xcontrol.xrgnd", "vddz_header": "xdut.xcontrol.xvddz",
                  "vddw_header": "xdut.xcontrol.xvddw", "vssz_footer": "xdut.xcontrol.xvssz",
                  "vssl_footer": "xdut.xbias.xfoot", "vssl_clamp": "xdut.xbias.xclamp_bottom"}
BLOCKS = ["array", "write_drivers", "decoder", "read_paths", "replica", "latches", "control"]
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TERMINALS = ("ide", "ige", "ise", "ibe")


def subcircuits():
    """Every .subckt of circuits/ as {name: (ports, instance lines)}."""
    found = {}
    for path in sorted((HERE.parent / "circuits").glob("*.sp")):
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
                raise SystemExit(f"gen_benches: {path}.{name} has {len(here)} pins, {kind} has {len(inner)}")
            yield from flat_devices(library, kind, f"{path}.{name}", dict(zip(inner, here)))
        elif kind not in ("cparasitic", "cap_cmim"):
            raise SystemExit(f"gen_benches: {path}.{name} uses unknown cell {kind}")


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


def device_vector(name):
    kind = "pmos" if "header" in name else "nmos"
    return f"@n.{SWITCH_DEVICES[name]}.nsg13_lv_{kind}[ids]"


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
        lines += [f"meas tran {name} avg {device_vector(name)} from={start:.1f}n to={stop:.1f}n",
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


def write_measures(schedule):
    """Write wordline droop below VDD in each write, and the latch-ground bounce.

    A write's droop is VDD minus the lowest WWL level from the moment WWL
    first comes within 1 mV of its highest level until CLK falls, so a
    wordline that never reaches VDD or sags later counts in full.
    """
    lines = ["let wwl_droop_mv = 0", "let vssl_bounce_mv = 0"]
    for index, (rise, fall, address, bwen) in enumerate(schedule.writes):
        wire = f"v(xdut.wwl{address})"
        lines += [
            f"meas tran wwl_top{index} max {wire} from={rise:.2f}n to={fall:.2f}n",
            f"let wwl_near{index} = wwl_top{index} - 0.001",
            f"meas tran t_top{index} when {wire}=$&wwl_near{index} rise=1 from={rise:.2f}n",
            f"meas tran wwl_low{index} min {wire} from=$&t_top{index} to={fall:.2f}n",
            f"let droop{index} = (@vdd[dc] - wwl_low{index}) * 1000",
            f"let wwl_droop_mv = (droop{index} gt wwl_droop_mv) * droop{index}"
            f" + (droop{index} le wwl_droop_mv) * wwl_droop_mv",
            f"meas tran vssl_top{index} max v(xdut.vssl) from={rise:.2f}n to={fall + PERIOD_NS / 2:.2f}n",
            f"let bounce{index} = vssl_top{index} * 1000",
            f"let vssl_bounce_mv = (bounce{index} gt vssl_bounce_mv) * bounce{index}"
            f" + (bounce{index} le vssl_bounce_mv) * vssl_bounce_mv"]
        if bwen == 0xFFFF:
            lines.append(f'echo "vssl_masked_write_mv = $&bounce{index}"')
    lines += ['echo "vssl_bounce_mv = $&vssl_bounce_mv"', 'echo "wwl_droop_mv = $&wwl_droop_mv"']
    return lines


def release_measures(fall):
    """Bitline release after the write wordline, at the end of the first write."""
    return [
        "let tenth = 0.1 * @vdd[dc]",
        f"meas tran t_wordline_off when v(xdut.wwl3)=$&tenth fall=1 from={fall - 5:.2f}n",
        f"meas tran t_bitline_release when v(xdut.wbl0)=$&tenth rise=1 from={fall - 5:.2f}n",
        "let write_release_ns = (t_bitline_release - t_wordline_off) * 1e9",
        'echo "write_release_ns = $&write_release_ns"',
    ]


def write_samples(name, schedule):
    path = HERE / f"{name}_samples.csv"
    rows = ["# generated by benches/gen_benches.py; do not edit", "time_ns,kind,word,expected"]
    rows += [f"{time:.2f},{kind},{word},{value:04x}" for time, kind, word, value in schedule.samples]
    path.write_text("\n".join(rows) + "\n")
    print(f"wrote benches/{path.name} ({len(schedule.samples)} samples)")


def write_deck(name, text):
    (HERE / f"{name}.sp").write_text(text)
    print(f"wrote benches/{name}.sp")


def main():
    checked = ["wrdata q.txt " + " ".join(q_nodes())]
    saves = q_nodes() + ["v(clk)", "v(xdut.rgnd)", "v(xdut.vddz)", "v(xdut.vssz)"]

    # reltol 1e-3 and 5e-4 stop with 'timestep too small' in the reads after standby.
    schedule = pattern()
    write_deck("pattern", macro_deck("pattern bench", schedule, checked, saves, "1e-4", "2n"))
    write_samples("pattern", schedule)

    schedule = bit_write()
    first_fall = START_NS + PERIOD_NS
    write_deck("bit_write", macro_deck("masked write bench", schedule,
                                       checked + release_measures(first_fall)
                                       + write_measures(schedule),
                                       saves + ["v(xdut.wwl3)", "v(xdut.wwl12)", "v(xdut.wbl0)",
                                                "v(xdut.vssl)", "v(xdut.vddw)"]))
    write_samples("bit_write", schedule)

    schedule = bit_write_hold()
    write_deck("bit_write_hold", macro_deck("back-to-back write bench at the published hold time",
                                            schedule, checked + hold_measures(schedule),
                                            saves + hold_saves(schedule)))
    write_samples("bit_write_hold", schedule)

    schedule = bit_write(INPUT_SETUP_NS)
    write_deck("bit_write_setup", macro_deck("masked write bench at the published setup time",
                                             schedule, checked, saves))
    write_samples("bit_write_setup", schedule)

    schedule = wakeup()
    nodes = cell_nodes()
    ones = {nodes[word * BITS + bit] for word in range(WORDS) for bit in range(BITS)
            if (CHECKERBOARD[word] >> bit) & 1}
    states = (["", "* checkerboard stored, standby rails fully collapsed",
               "* Every rail is set beyond its settled standby level, so the published",
               "* wake-up time is shown from a state that a long standby cannot pass."]
              + initial_states(nodes, ones)
              + ["* The latch ground starts above its highest settled level over the",
                 "* corners (vssl_startup, 273 mV at slow_fast).",
                 ".ic v(xdut.rgnd)={vdd} v(xdut.vssz)={vdd} v(xdut.vddz)=0 v(xdut.vddw)=0 "
                 f"v(xdut.vssl)={WAKE_VSSL_V}"])
    write_deck("wakeup", macro_deck("wake-up bench", schedule, checked, saves, states=states))
    write_samples("wakeup", schedule)

    schedule, read_start = read_access()
    write_deck("read_access", column_deck(schedule, access_measures(read_start)))

    # A cycle's window runs from the falling edge before it to its own, so it
    # holds the restore of the previous cycle's bitlines. Each window below
    # follows a cycle of its own kind: a write after a write, a read after a
    # read.
    schedule = read_energy()
    write_start = START_NS + PERIOD_NS
    read_start = START_NS + 3 * PERIOD_NS
    write_deck("read_energy", macro_deck("read energy bench", schedule,
                                         energy_measures(write_start, write_start + PERIOD_NS,
                                                         "write_energy_pj")
                                         + energy_measures(read_start, read_start + PERIOD_NS), ["i(vdd)"]))

    # The latch ground settles in microseconds at fast, so steps of 5 us are allowed.
    schedule, windows = standby_leakage()
    blocks = supply_devices()
    saves = (["i(vdd)"] + [f"v(xdut.{rail})" for rail in ("rgnd", "vddz", "vddw", "vssz", "vssl")]
             + [device_vector(name) for name in SWITCH_DEVICES]
             + [vector for vectors in blocks.values() for vector in vectors])
    saves += q_nodes()
    write_deck("standby_leakage", macro_deck("standby leakage bench", schedule,
                                             checked + leakage_measures(windows, blocks), saves,
                                             max_step="5u"))
    write_samples("standby_leakage", schedule)

if __name__ == "__main__":
    main()
