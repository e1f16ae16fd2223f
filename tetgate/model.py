"""Margin and access-time model of the tetgate macro."""

import csv
import math
import random
from dataclasses import dataclass
from pathlib import Path

ACCESS_LIMIT_NS = 15.0
ARRAY_FAILURE = 1e-3
MACRO_BITS = 256
WORDS = 16
BITS = 16
FITS_FILE = Path(__file__).resolve().parent / "model_fits.csv"

# Margins whose Gaussian tails make a bit fail; a margin fails at or below 0
MARGINS = ("hold", "half_select", "write", "read")


class ModelError(ValueError):
    """A figure that the model needs is missing or cannot be used."""


@dataclass(frozen=True)
class Gaussian:
    mean: float
    sigma: float

    def below(self, threshold):
        """Probability that a draw lies at or below threshold."""
        if not (math.isfinite(self.mean) and math.isfinite(self.sigma)) or self.sigma <= 0:
            raise ModelError(f"a Gaussian needs a finite mean and a positive sigma, not {self}")
        return 0.5 * math.erfc((self.mean - threshold) / (self.sigma * math.sqrt(2.0)))


@dataclass(frozen=True)
class AccessTerms:
    """Block terms of a read, all at one corner and supply."""
    t_wl_ns: float
    c_rbl_ff: float
    dv_v: float
    read_ua: float
    keeper_ua: float
    t_sense_ns: float


def fit(values):
    """Mean and sample standard deviation of a list of draws."""
    values = [float(value) for value in values]
    if len(values) < 3 or not all(math.isfinite(value) for value in values):
        raise ModelError(f"a fit needs three or more finite draws, got {values[:5]}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Gaussian(mean, sigma)


def access_time_ns(terms, read_ua=None):
    """t_wl + C_RBL dV / (I_read - I_keeper) + t_sense."""
    read = terms.read_ua if read_ua is None else read_ua
    net_ua = read - terms.keeper_ua
    if net_ua <= 0:
        return math.inf
    discharge_ns = terms.c_rbl_ff * 1e-15 * terms.dv_v / (net_ua * 1e-6) * 1e9
    return terms.t_wl_ns + discharge_ns + terms.t_sense_ns


def slowest_read_ua(terms, limit_ns=ACCESS_LIMIT_NS):
    """Stack current that reads in exactly limit_ns."""
    window_ns = limit_ns - terms.t_wl_ns - terms.t_sense_ns
    if window_ns <= 0:
        return math.inf
    return terms.keeper_ua + terms.c_rbl_ff * 1e-15 * terms.dv_v / (window_ns * 1e-9) * 1e6


def access_error_pct(model_ns, transistor_ns):
    """Absolute error of the model against the transistors."""
    if not (transistor_ns > 0 and math.isfinite(model_ns)):
        raise ModelError(f"cannot compare {model_ns} ns with {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def margin_failures(fits, terms):
    """Probability of each failure of one bit at one supply.

    fits holds Gaussians of hold SNM (the worse state of each draw),
    half-select SNM and write trip point in mV, and of the read stack
    current in uA. The stack's spread is taken relative to its mean and
    applied to the stack current of the block terms, which carries the
    footer's drop of a whole row of ones.
    """
    missing = [name for name in MARGINS if name not in fits]
    if missing:
        raise ModelError(f"no fit for {', '.join(missing)}")
    read = fits["read"]
    if read.mean <= 0:
        raise ModelError(f"read stack current must be positive, not {read.mean} uA")
    spread = Gaussian(terms.read_ua, terms.read_ua * read.sigma / read.mean)
    return {
        "hold": fits["hold"].below(0.0),
        "half_select": fits["half_select"].below(0.0),
        "write": fits["write"].below(0.0),
        "read": spread.below(slowest_read_ua(terms)),
    }


def bit_failure(failures):
    """A bit fails when any one of its margins fails."""
    if any(probability >= 1.0 for probability in failures.values()):
        return 1.0
    # summed as logarithms, so that tails far below 1e-16 keep their size
    return -math.expm1(sum(math.log1p(-probability) for probability in failures.values()))


def array_failure(p_bit, bits):
    """An array fails when any one of its bits fails."""
    if bits < 1:
        raise ModelError(f"an array needs one bit or more, not {bits}")
    return -math.expm1(bits * math.log1p(-p_bit)) if p_bit < 1.0 else 1.0


def interpolate(points, supply):
    """Piecewise-linear value at supply, extended along the end segments."""
    points = sorted(points)
    if len(points) < 2:
        raise ModelError("interpolation needs two supplies or more")
    if len({x for x, _ in points}) != len(points):
        raise ModelError("two fits share one supply")
    index = 1
    while index < len(points) - 1 and supply > points[index][0]:
        index += 1
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (supply - x0) / (x1 - x0)


@dataclass(frozen=True)
class SupplyFit:
    """Margin fits and access terms of one corner at one supply."""
    supply: float
    fits: dict
    terms: AccessTerms


class CornerModel:
    """Bit failure of one corner at any supply, from fits at three or more."""

    def __init__(self, supplies):
        if len(supplies) < 3:
            raise ModelError(f"the lowest working supply needs fits at three supplies or more, got {len(supplies)}")
        self.supplies = sorted(supplies, key=lambda entry: entry.supply)

    def _gaussian(self, name, supply):
        means = [(entry.supply, entry.fits[name].mean) for entry in self.supplies]
        sigmas = [(entry.supply, entry.fits[name].sigma) for entry in self.supplies]
        return Gaussian(interpolate(means, supply), max(interpolate(sigmas, supply), 1e-12))

    def _terms(self, supply):
        # Near threshold currents and delays move exponentially with the
        # supply, so the terms are interpolated as logarithms.
        values = {}
        for field in AccessTerms.__dataclass_fields__:
            points = [(entry.supply, getattr(entry.terms, field)) for entry in self.supplies]
            if any(value <= 0 for _, value in points):
                raise ModelError(f"{field} must be positive at every supply, got {points}")
            values[field] = math.exp(interpolate([(x, math.log(y)) for x, y in points], supply))
        return AccessTerms(**values)

    def failures(self, supply):
        fits = {name: self._gaussian(name, supply) for name in MARGINS}
        return margin_failures(fits, self._terms(supply))

    def bit_failure(self, supply):
        return bit_failure(self.failures(supply))

    def lowest_supply(self, bits, low=None, high=None, steps=60):
        """Supply at which an array of bits fails with probability 0.1%.

        The search stays within 50 mV of the fitted supplies. Returns the
        supply and how it bounds the lowest working one: "found", "at most"
        (the array works at the bottom of the range) or "above" (it fails
        at the top). Either bound keeps a row of the form "at most" honest.
        """
        low = self.supplies[0].supply - 0.05 if low is None else low
        high = self.supplies[-1].supply + 0.05 if high is None else high

        def fails(supply):
            return array_failure(self.bit_failure(supply), bits) > ARRAY_FAILURE

        if fails(high):
            return high, "above"
        if not fails(low):
            return low, "at most"
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if fails(middle):
                low = middle
            else:
                high = middle
        return high, "found"


# Figures for the self-test bench, from a committed table of a sign-off run

def load_fits(path=FITS_FILE):
    """CornerModel for each corner in the committed table of fits."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no table of fits at {path}")
    rows = {}
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        try:
            corner, supply = row["corner"], float(row["supply_v"])
            fits = {name: Gaussian(float(row[f"{name}_mean"]), float(row[f"{name}_sigma"])) for name in MARGINS}
            terms = AccessTerms(**{field: float(row[field]) for field in AccessTerms.__dataclass_fields__})
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: unreadable row {row}: {error}") from error
        rows.setdefault(corner, []).append(SupplyFit(supply, fits, terms))
    if not rows:
        raise ModelError(f"{path} holds no fits")
    return {corner: CornerModel(entries) for corner, entries in rows.items()}


def load_timing(path=FITS_FILE):
    """(corner, supply) -> (model access ns, CLK-fall-to-Q ns) from the table's notes."""
    timing = {}
    with Path(path).open() as handle:
        for line in handle:
            if line.startswith("# timing,"):
                _, corner, supply, access, q_hold = line.strip().split(",")
                timing[(corner, float(supply))] = (float(access), float(q_hold))
    if not timing:
        raise ModelError(f"{path} holds no timing lines")
    return timing


@dataclass(frozen=True)
class BistTiming:
    access_ns: float
    q_clear_ns: float


def bist_timing(path=FITS_FILE):
    """Latest model access time and shortest CLK-fall-to-Q delay over the corners."""
    timing = load_timing(path).values()
    return BistTiming(max(access for access, _ in timing), min(q_hold for _, q_hold in timing))


def vmin_256b_v(corner="slow", path=FITS_FILE):
    """Lowest working supply of the macro at one corner."""
    supply, bound = load_fits(path)[corner].lowest_supply(MACRO_BITS)
    if bound == "above":
        raise ModelError(f"the macro does not work within the fitted supplies at {corner}")
    return supply


def predicted_failures(vdd, seed, corner="slow", path=FITS_FILE):
    """(word, bit, margin) of each bit drawn to fail at vdd."""
    failures = load_fits(path)[corner].failures(vdd)
    draw = random.Random(seed)
    found = []
    for word in range(WORDS):
        for bit in range(BITS):
            for name in MARGINS:
                if draw.random() < failures[name]:
                    found.append((word, bit, name))
                    break
    return found
