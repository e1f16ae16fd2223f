# Self-test cases against the macro model

import json
import os
import random
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tetgate import macro, model
from tetgate.macro import BITS, WORDS

PAUSE_CYCLES = 6
MEMORY_SEED = 7
MODEL_SEED = 1
TIMING_SEED = 3
RESULT_HOLD_CYCLES = 4
MACRO_INPUTS = ("CEN", "WEN", "A", "D", "BWEN")

MASK = (1 << BITS) - 1


def bit_of(value, bit):
    return (value >> bit) & 1


def with_bit(value, bit, level):
    return (value & ~(1 << bit)) | (level << bit)


# Faults
class Fault:
    """A defect of the macro. Every hook defaults to the fault-free behaviour."""

    def cells(self):
        return set()

    def bwen(self, bwen):
        return bwen

    def written(self, word, old, new, bwen):
        return new

    def coupled(self, words, word, old, new):
        pass

    def read(self, word, value):
        return value

    def woken(self, words):
        pass

    def early(self, value):
        """Q shown from the earliest to the latest CLK-to-Q, or None."""
        return None


@dataclass
class StuckAt(Fault):
    word: int
    bit: int
    level: int

    def cells(self):
        return {(self.word, self.bit)}

    def written(self, word, old, new, bwen):
        return with_bit(new, self.bit, self.level) if word == self.word else new

    def read(self, word, value):
        return with_bit(value, self.bit, self.level) if word == self.word else value


@dataclass
class Transition(Fault):
    word: int
    bit: int
    rising: bool

    def cells(self):
        return {(self.word, self.bit)}

    def written(self, word, old, new, bwen):
        before = bit_of(old, self.bit)
        if word == self.word and before == (0 if self.rising else 1) and bit_of(new, self.bit) != before:
            return with_bit(new, self.bit, before)
        return new


@dataclass
class Coupling(Fault):
    aggressor: tuple
    victim: tuple
    rising: bool
    forced: object  # None inverts the victim, 0 or 1 forces it

    def cells(self):
        return {self.victim}

    def coupled(self, words, word, old, new):
        aggressor_word, aggressor_bit = self.aggressor
        if word != aggressor_word:
            return
        before, after = bit_of(old, aggressor_bit), bit_of(new, aggressor_bit)
        if before == after or after != int(self.rising):
            return
        victim_word, victim_bit = self.victim
        level = 1 - bit_of(words[victim_word], victim_bit) if self.forced is None else self.forced
        words[victim_word] = with_bit(words[victim_word], victim_bit, level)


@dataclass
class Retention(Fault):
    word: int
    bit: int

    def cells(self):
        return {(self.word, self.bit)}

    def woken(self, words):
        words[self.word] ^= 1 << self.bit


@dataclass
class HalfSelect(Fault):
    word: int
    bit: int

    def cells(self):
        return {(self.word, self.bit)}

    def written(self, word, old, new, bwen):
        if word == self.word and bit_of(bwen, self.bit):
            return new ^ (1 << self.bit)
        return new


@dataclass
class WriteFail(Fault):
    word: int
    bit: int

    def cells(self):
        return {(self.word, self.bit)}

    def written(self, word, old, new, bwen):
        return with_bit(new, self.bit, bit_of(old, self.bit)) if word == self.word else new


@dataclass
class ReadFail(Fault):
    word: int
    bit: int

    def cells(self):
        return {(self.word, self.bit)}

    def read(self, word, value):
        return with_bit(value, self.bit, 0) if word == self.word else value


@dataclass
class StuckBwen(Fault):
    bit: int
    level: int

    def cells(self):
        return {(word, self.bit) for word in range(WORDS)}

    def bwen(self, bwen):
        return with_bit(bwen, self.bit, self.level)


@dataclass
class LateOutput(Fault):
    """Q shows the inverted word until the latest CLK-to-Q. The macro may do this, so the
    controller must pass."""

    def early(self, value):
        return ~value & MASK


MODEL_FAULTS = {"hold": Retention, "half_select": HalfSelect, "write": WriteFail, "read": ReadFail}


# Reference access sequence
BACKGROUNDS = (
    lambda word: 0x0000,
    lambda word: 0x5555 if word % 2 else 0xAAAA,
    lambda word: 0xFFFF if word % 2 else 0x0000,
    lambda word: 0x5555,
    lambda word: 0x3333,
)


def march_sequence(pause_cycles):
    up, down = range(WORDS), range(WORDS - 1, -1, -1)
    sequence = []
    for index, background in enumerate(BACKGROUNDS):
        def write(word, invert, bwen=0):
            sequence.append(("write", word, background(word) ^ (MASK if invert else 0), bwen))

        def read(word):
            sequence.append(("read", word))

        # any(w0)
        for word in up:
            write(word, False)

        # up(wm, rm, w0), BWEN high keeps a bit
        for word in up:
            write(word, True, 0xFF00 if (index + word) % 2 else 0x00FF)
            read(word)
            write(word, False)

        # up(r0, w1), up(r1, w0), down(r0, w1), down(r1, w0)
        for order, invert in ((up, True), (up, False), (down, True), (down, False)):
            for word in order:
                read(word)
                write(word, invert)

        # Standby pause, then any(r0)
        sequence.append(("standby", max(pause_cycles, 1)))
        for word in up:
            read(word)
    sequence.append(("standby", None))
    return sequence


def first_difference(trace, reference):
    for number, (got, wanted) in enumerate(zip(trace, reference)):
        if tuple(got) != wanted:
            return f"access {number} was {tuple(got)}, not {wanted}"
    if len(trace) != len(reference):
        return f"{len(trace)} accesses and pauses, not {len(reference)}"
    return None


# Macro model
class Memory:
    def __init__(self, faults):
        draw = random.Random(MEMORY_SEED)
        self.words = [draw.getrandbits(BITS) for _ in range(WORDS)]
        self.faults = faults

    def write(self, word, data, bwen):
        for fault in self.faults:
            bwen = fault.bwen(bwen)
        old = self.words[word]
        new = ((old & bwen) | (data & ~bwen)) & MASK
        for fault in self.faults:
            new = fault.written(word, old, new, bwen)
        self.words[word] = new
        for fault in self.faults:
            fault.coupled(self.words, word, old, new)

    def read(self, word):
        value = self.words[word]
        for fault in self.faults:
            value = fault.read(word, value)
        return value

    def wake(self):
        for fault in self.faults:
            fault.woken(self.words)

    def output(self, word, delay_ns):
        """(ns after CLK rises, value) of each change of Q that a read at word makes."""
        value = self.read(word)
        shown = [fault.early(value) for fault in self.faults]
        shown = [early for early in shown if early is not None]
        if shown:
            return [(macro.CLK_TO_Q_MIN_NS, shown[0]), (macro.CLK_TO_Q_MAX_NS, value)]
        return [(delay_ns, value)]


class OutputDelays:
    """CLK-to-Q of each read, from a fixed seed: either end of the range or a point within it."""

    def __init__(self, seed):
        self.draw = random.Random(seed)
        self.low, self.high = macro.CLK_TO_Q_MIN_NS, macro.CLK_TO_Q_MAX_NS
        self.counts = {"min": 0, "max": 0, "within": 0}

    def next(self):
        return round(self.draw.choice((self.low, self.high, self.draw.uniform(self.low, self.high))), 3)

    def count(self, delay_ns):
        self.counts["min" if delay_ns == self.low else "max" if delay_ns == self.high else "within"] += 1


@dataclass
class Case:
    name: str
    faults: list
    expected: object  # None for a pass, else the set of (word, bit) that may be reported
    note: str = ""


@dataclass
class Bench:
    memory: Memory = None
    delays: OutputDelays = None
    violations: list = field(default_factory=list)
    trace: list = field(default_factory=list)
    last_change: dict = field(default_factory=dict)
    cen_fall_ns: float = -1e9
    cen_rise_ns: float = -1e9
    rise_ns: float = -1e9
    q_epoch: int = 0


def resolved(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


def now_ns():
    return get_sim_time("ns")


def flag(bench, text):
    if len(bench.violations) < 10:
        bench.violations.append(f"{text} at {now_ns():.1f} ns")


# Bench processes
async def watch_input(dut, bench, name):
    signal = getattr(dut, name)
    while True:
        await signal.value_change
        time = now_ns()
        bench.last_change[name] = time
        if resolved(dut.macro_clk) == 1 and time > bench.rise_ns:
            flag(bench, f"{name} changed while CLK was high")

        # Log standby with its length in cycles. Q clears as CEN rises, the earliest the
        # macro may clear it, so a controller that reads Q after that fails.
        if name == "CEN" and resolved(dut.CEN) == 1:
            bench.cen_rise_ns = time
            bench.trace.append(["standby", None])
            bench.q_epoch += 1
            dut.Q.value = 0

        # Leaving standby is where retention faults show
        if name == "CEN" and resolved(dut.CEN) == 0:
            bench.cen_fall_ns = time
            if bench.trace and bench.trace[-1][0] == "standby":
                bench.trace[-1][1] = round((time - bench.cen_rise_ns) / macro.CYCLE_NS)
            bench.memory.wake()


async def watch_clock_hold(dut, bench):
    while True:
        await dut.clock_hold.value_change
        if resolved(dut.clk) != 0:
            flag(bench, "clock_hold changed while clk was high")


async def drive_q(dut, bench, value, epoch, delay_ns):
    # Count in whole ps, the simulator's step, which Timer needs
    await Timer(round(delay_ns * 1000), unit="ps")
    if bench.q_epoch == epoch:
        dut.Q.value = value


async def run_macro(dut, bench):
    while True:
        await RisingEdge(dut.macro_clk)
        bench.rise_ns = now_ns()
        if resolved(dut.clk) != 1:
            flag(bench, "macro CLK rose without clk")
        levels = {name: resolved(getattr(dut, name)) for name in MACRO_INPUTS}
        if None in levels.values():
            flag(bench, f"unknown macro input {levels}")
        elif levels["CEN"] == 1:
            flag(bench, "CLK rose in standby")
        else:
            if bench.rise_ns - bench.cen_fall_ns < macro.WAKE_NS:
                flag(bench, "CEN fell less than the wake-up time before CLK")
            for name in MACRO_INPUTS:
                if bench.rise_ns - bench.last_change.get(name, -1e9) < macro.SETUP_NS:
                    flag(bench, f"{name} changed within the setup time")
            if levels["WEN"] == 0:
                bench.trace.append(("write", levels["A"], levels["D"], levels["BWEN"]))
                bench.memory.write(levels["A"], levels["D"], levels["BWEN"])
            else:
                # Q holds the last word read until this read changes it
                bench.trace.append(("read", levels["A"]))
                bench.q_epoch += 1
                for delay_ns, value in bench.memory.output(levels["A"], bench.delays.next()):
                    bench.delays.count(delay_ns)
                    cocotb.start_soon(drive_q(dut, bench, value, bench.q_epoch, delay_ns))


# Case runner
async def cycles(dut, count):
    for _ in range(count):
        await FallingEdge(dut.clk)
    await Timer(1, unit="ns")


def outputs(dut):
    return tuple(resolved(getattr(dut, name)) for name in ("done", "fail", "fail_address", "fail_bit"))


async def run_case(dut, bench, case, limit):
    bench.memory = Memory(case.faults)
    bench.delays = OutputDelays(f"{TIMING_SEED}:{case.name}")
    bench.violations = []

    # Reset, then start with a one-cycle pulse
    dut.rst_n.value = 0
    dut.start_pulse.value = 0
    dut.pause_cycles.value = PAUSE_CYCLES
    await cycles(dut, 2)
    dut.rst_n.value = 1
    await cycles(dut, 2)
    bench.trace = []
    dut.start_pulse.value = 1
    await cycles(dut, 1)
    dut.start_pulse.value = 0

    # Wait for done by cycle count
    count = 0
    while resolved(dut.done) != 1 and count < limit:
        await cycles(dut, 1)
        count += 1
    if resolved(dut.done) != 1:
        return f"no done after {count} cycles", count
    result = outputs(dut)
    await cycles(dut, RESULT_HOLD_CYCLES)
    if outputs(dut) != result:
        return f"results not held: {result} then {outputs(dut)}", count

    # Check the order of accesses against the algorithm
    difference = first_difference(bench.trace, march_sequence(PAUSE_CYCLES))
    if difference:
        flag(bench, difference)
    for end in ("min", "max"):
        if not bench.delays.counts[end]:
            flag(bench, f"no read had the {end} CLK-to-Q")
    _, fail, address, bit = result
    return ("pass" if not fail else f"fail word {address} bit {bit}"), count


def judge(case, observed, violations):
    if violations:
        return False
    if case.expected is None:
        return observed == "pass"
    return any(observed == f"fail word {word} bit {bit}" for word, bit in case.expected)


def describe(expected):
    if expected is None:
        return "pass"
    cells = sorted(expected)
    if len(cells) == 1:
        return "fail word {} bit {}".format(*cells[0])
    bits = {bit for _, bit in cells}
    if len(cells) == WORDS and len(bits) == 1:
        return f"fail at bit {bits.pop()} of any word"
    if len(cells) > 6:
        words = sorted({word for word, _ in cells})
        return f"fail at one of {len(cells)} bits in words " + ",".join(str(word) for word in words)
    return "fail at one of " + ", ".join(f"word {word} bit {bit}" for word, bit in cells)


# Cases
def model_cases():
    vmin = model.vmin_256b_v()
    for offset_mv in range(30, 160, 10):
        vdd = round(vmin - offset_mv / 1000, 3)
        predicted = model.predicted_failures(vdd, MODEL_SEED)
        if predicted:
            break
    note = f"vmin {vmin:.3f} V, vdd {vdd:.3f} V, seed {MODEL_SEED}, {len(predicted)} bits"
    cases = []
    if predicted:
        faults = [MODEL_FAULTS[mechanism](word, bit) for word, bit, mechanism in predicted]
        cells = {(word, bit) for word, bit, _ in predicted}
        cases.append(Case("model_all_bits", faults, cells, note))
        for mechanism in MODEL_FAULTS:
            for word, bit, kind in predicted:
                if kind == mechanism:
                    cases.append(Case(f"model_{mechanism}_w{word}_b{bit}", [MODEL_FAULTS[kind](word, bit)],
                                      {(word, bit)}, note))
                    break
    else:
        cases.append(Case("model_all_bits", [], {(-1, -1)}, note + ": the model predicts no failing bit"))
    return cases


def coupling_cases():
    cases = []
    effects = [("inversion_up", True, None), ("inversion_down", False, None),
               ("idempotent_up_0", True, 0), ("idempotent_up_1", True, 1),
               ("idempotent_down_0", False, 0), ("idempotent_down_1", False, 1)]
    pairs = [("words_below", (5, 4), (6, 4)), ("words_above", (10, 11), (9, 11)),
             ("bits_below", (3, 5), (3, 6)), ("bits_above", (12, 15), (12, 14))]
    for place, aggressor, victim in pairs:
        for effect, rising, forced in effects:
            cases.append(Case(f"coupling_{place}_{effect}", [Coupling(aggressor, victim, rising, forced)], {victim}))
    return cases


def all_cases():
    cases = [
        Case("fault_free", [], None),
        Case("stuck_at_0_w5_b3", [StuckAt(5, 3, 0)], {(5, 3)}),
        Case("stuck_at_1_w10_b12", [StuckAt(10, 12, 1)], {(10, 12)}),
        Case("transition_up_w7_b9", [Transition(7, 9, True)], {(7, 9)}),
        Case("transition_down_w12_b0", [Transition(12, 0, False)], {(12, 0)}),
    ]
    cases += coupling_cases()
    cases += [
        Case("retention_w13_b7", [Retention(13, 7)], {(13, 7)}),
        Case("stuck_bwen_0_b2", [StuckBwen(2, 0)], StuckBwen(2, 0).cells()),
        Case("stuck_bwen_1_b13", [StuckBwen(13, 1)], StuckBwen(13, 1).cells()),
        Case("q_inverted_until_latest_clk_to_q", [LateOutput()], None,
             "Q is inverted from the earliest CLK-to-Q to the latest"),
    ]
    cases += model_cases()
    return cases


@cocotb.test()
async def march_c_minus(dut):
    # The clock below has a 50% duty cycle
    if macro.CLK_HIGH_NS * 2 != macro.CYCLE_NS:
        raise ValueError(f"CLK high {macro.CLK_HIGH_NS} ns in a {macro.CYCLE_NS} ns cycle")
    bench = Bench()
    results_path = os.environ["BIST_RESULTS"]
    cases = all_cases()
    limit = 5 * (260 + PAUSE_CYCLES) + 200

    dut.Q.value = 0
    dut.rst_n.value = 0
    dut.start_pulse.value = 0
    dut.pause_cycles.value = PAUSE_CYCLES
    Clock(dut.clk, macro.CYCLE_NS, unit="ns").start(start_high=False)
    for name in MACRO_INPUTS:
        cocotb.start_soon(watch_input(dut, bench, name))
    cocotb.start_soon(watch_clock_hold(dut, bench))
    cocotb.start_soon(run_macro(dut, bench))

    print(f"bist: CLK-to-Q {macro.CLK_TO_Q_MIN_NS:.3f} to {macro.CLK_TO_Q_MAX_NS:.3f} ns, cycle "
          f"{macro.CYCLE_NS:.1f} ns, setup {macro.SETUP_NS:.1f} ns, wake-up {macro.WAKE_NS:.1f} ns, "
          f"pause {PAUSE_CYCLES} cycles, {len(cases)} cases", flush=True)
    with open(results_path, "w") as results:
        results.write(json.dumps({"cases": len(cases)}) + "\n")
        for number, case in enumerate(cases, 1):
            observed, count = await run_case(dut, bench, case, limit)
            agrees = judge(case, observed, bench.violations)
            expected = describe(case.expected)
            verdict = "ok" if agrees else "MISS"
            text = f"bist: {number:2d}/{len(cases)} {case.name}: expected {expected}, got {observed} " \
                   f"in {count} cycles: {verdict}"
            counts = bench.delays.counts
            text += f", CLK-to-Q {counts['min']} at min, {counts['max']} at max, {counts['within']} within"
            if case.note:
                text += f" ({case.note})"
            for violation in bench.violations:
                text += f"\n      check: {violation}"
            print(text, flush=True)
            results.write(json.dumps({"name": case.name, "expected": expected, "observed": observed,
                                      "violations": bench.violations, "agrees": agrees}) + "\n")
            results.flush()
