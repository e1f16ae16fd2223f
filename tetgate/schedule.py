"""Cycles of the whole-macro benches: stimulus, memory model and samples."""

from .macro import BITS, HOLD_NS, WAKE_NS, WORDS
from .macro import CYCLE_NS as PERIOD_NS
from .macro import SETUP_NS as INPUT_SETUP_NS

# Q is sampled this long before each rising edge of CLK
SAMPLE_LEAD_NS = 1.0
EDGE_NS = 0.1
START_NS = 20.0
STANDBY_NS = 5000.0
# above the highest settled latch ground at mean plus 3 sigma (vssl_startup, 282 mV at fast)
WAKE_VSSL_V = 0.29

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
INVERSE = [~value & 0xFFFF for value in CHECKERBOARD]
MASKED_WORD = 5
MASK = 0x00FF


class Schedule:
    """Cycles of the macro, a memory model and the samples to check.

    Q holds the word last read from the access that read it until the next
    read completes, and is 0 in standby and after wake-up until the first
    read. It is sampled SAMPLE_LEAD_NS before every rising edge of CLK.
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
        self.standbys = []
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
        self.sample_q(rise - SAMPLE_LEAD_NS)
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

    def standby(self, duration, wake=True, entry_ns=HOLD_NS):
        """CEN high entry_ns after the last falling edge, low a wake-up time before the next rise.

        Q is sampled halfway between CEN rising and the end of the standby,
        where it must have cleared."""
        if entry_ns < HOLD_NS:
            raise ValueError(f"CEN rises {entry_ns} ns after CLK falls, inside the {HOLD_NS} ns hold")
        if entry_ns >= duration:
            raise ValueError(f"a standby of {duration} ns ends before CEN rises at {entry_ns} ns")
        entry = self.time + entry_ns
        self.sample_q(self.time + HOLD_NS / 2)
        self.set("CEN", 1, entry)
        self.samples.append((entry + (duration - entry_ns) / 2, "standby", -1, 0))
        self.q, self.q_word, self.q_kind = 0, -1, "hold"
        self.time += duration
        wake_time = self.time + PERIOD_NS / 2 - WAKE_NS if wake else None
        if wake:
            self.set("CEN", 0, wake_time)
        self.standbys.append((entry, wake_time))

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
        self.sample_q(self.time + PERIOD_NS / 2 - SAMPLE_LEAD_NS)

    def stop(self):
        return self.time + PERIOD_NS / 2


def pattern():
    schedule = Schedule()
    for word in range(WORDS):
        schedule.write(word, CHECKERBOARD[word])
    # Q must hold the word read through a write, then clear in standby.
    schedule.read(WORDS - 1)
    schedule.write(WORDS - 1, CHECKERBOARD[WORDS - 1])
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


# Standby entry: each standby lasts this long after CEN rises
ENTRY_STANDBY_NS = 100.0
ENTRY_WORD = 3
ENTRY_OTHER_WORD = 12
ENTRY_OTHER_DATA = 0xA5A5
# CEN rises this long after a read's falling edge in the second case, the
# worst entry of the sweep at slow and fast
ENTRY_WORST_NS = 5.0


def standby_entry(read_entries=(HOLD_NS, ENTRY_WORST_NS)):
    """Standby entered after a read of ones at each of read_entries, and after a write.

    Each standby is short, because the rails take tens of microseconds to
    settle. Both words are read back after the last wake-up."""
    schedule = Schedule()
    schedule.write(ENTRY_WORD, 0xFFFF)
    for entry_ns in read_entries:
        schedule.read(ENTRY_WORD)
        schedule.standby(entry_ns + ENTRY_STANDBY_NS, entry_ns=entry_ns)
    schedule.read(ENTRY_WORD)
    schedule.write(ENTRY_OTHER_WORD, ENTRY_OTHER_DATA)
    schedule.standby(HOLD_NS + ENTRY_STANDBY_NS)
    schedule.read(ENTRY_WORD)
    schedule.read(ENTRY_OTHER_WORD)
    schedule.finish()
    return schedule


def read_access():
    """Ones written over the zeros that word 0 starts with, then the measured read.

    The cells start at 0 under uic, so the write flips every bit of the word
    in the cycle before the read."""
    schedule = Schedule()
    schedule.memory[0] = 0x0000
    schedule.write(0, 0xFFFF)
    read_start = schedule.time
    schedule.read(0)
    return schedule, read_start


