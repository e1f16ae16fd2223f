"""Margin and access-time model of the tetgate macro."""

import argparse
import csv
import math
import random
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ARRAY_FAILURE = 1e-3
MACRO_BITS = 256
WORDS = 16
BITS = 16
FIT_SAMPLES = 32
SIGMA_CONFIDENCE = 0.95
REPLICA_STACKS = 4
HERMITE_NODES = 64
FITS_FILE = Path(__file__).resolve().parent / "model_fits.csv"

# Fitted margins, and the ways a bit fails
MARGINS = ("hold", "half_select", "write_wbl", "write_wblb", "read")
FAILURES = ("hold", "half_select", "write", "read")


class ModelError(ValueError):
    """A figure that the model needs is missing or cannot be used."""


@dataclass(frozen=True)
class Gaussian:
    mean: float
    sigma: float

    def _check(self):
        if not (math.isfinite(self.mean) and math.isfinite(self.sigma)) or self.sigma <= 0:
            raise ModelError(f"a Gaussian needs a finite mean and a positive sigma, not {self}")

    def below(self, threshold):
        """Probability that a draw lies at or below threshold."""
        self._check()
        return 0.5 * math.erfc((self.mean - threshold) / (self.sigma * math.sqrt(2.0)))

    def above(self, threshold):
        """Probability that a draw lies above threshold."""
        self._check()
        return 0.5 * math.erfc((threshold - self.mean) / (self.sigma * math.sqrt(2.0)))

    def expect(self, function, nodes=HERMITE_NODES):
        """Mean of function over this Gaussian, by Gauss-Hermite quadrature."""
        self._check()
        scale = math.sqrt(2.0) * self.sigma
        total = sum(weight * function(self.mean + scale * node) for node, weight in hermite_rule(nodes))
        return total / math.sqrt(math.pi)


@dataclass(frozen=True)
class AccessTerms:
    """Block terms of a read, all at one corner and supply."""
    t_wl_ns: float
    c_rbl_ff: float
    dv_v: float
    read_ua: float
    keeper_ua: float
    t_sense_ns: float


@dataclass(frozen=True)
class ReadWindow:
    """Time that DONE leaves a read, against the model's own access time.

    done_ratio is RWL-to-DONE and setup_ratio the output latch's setup, each
    over the read access of the transistor column at the corner's supply.
    done_sigma_ns is DONE's own spread at one supply.
    """
    done_ratio: float
    setup_ratio: float
    done_sigma_ns: float


_HERMITE = {}


def _hermite(count, x):
    """Normalized Hermite function of order count at x, and its slope."""
    previous, current = 0.0, math.pi ** -0.25
    for order in range(1, count + 1):
        previous, current = current, x * math.sqrt(2.0 / order) * current - math.sqrt((order - 1.0) / order) * previous
    return current, math.sqrt(2.0 * count) * previous


def hermite_rule(count):
    """Nodes and weights of the count-point Gauss-Hermite rule (weight exp(-x^2))."""
    if count in _HERMITE:
        return _HERMITE[count]
    if count < 2 or int(count) != count:
        raise ModelError(f"a Hermite rule needs a whole number of two nodes or more, not {count}")

    # Find the positive roots from the largest down by Newton's method
    roots = []
    for index in range(count // 2):
        if index == 0:
            x = math.sqrt(2.0 * count + 1.0) - 1.85575 * (2.0 * count + 1.0) ** (-1.0 / 6.0)
        elif index == 1:
            x = roots[0][0] - 1.14 * count ** 0.426 / roots[0][0]
        elif index == 2:
            x = 1.86 * roots[1][0] - 0.86 * roots[0][0]
        elif index == 3:
            x = 1.91 * roots[2][0] - 0.91 * roots[1][0]
        else:
            x = 2.0 * roots[index - 1][0] - roots[index - 2][0]
        for _ in range(100):
            value, slope = _hermite(count, x)
            x -= value / slope
            if abs(value / slope) < 1e-14:
                break
        else:
            raise ModelError(f"the {count}-point Hermite rule did not converge")
        _, slope = _hermite(count, x)
        roots.append((x, 2.0 / (slope * slope)))

    middle = []
    if count % 2:
        _, slope = _hermite(count, 0.0)
        middle = [(0.0, 2.0 / (slope * slope))]
    rule = [(-x, weight) for x, weight in roots] + middle + [(x, weight) for x, weight in reversed(roots)]
    _HERMITE[count] = rule
    return rule


def fit(values):
    """Mean and sample standard deviation of a list of draws."""
    values = [float(value) for value in values]
    if len(values) < 3 or not all(math.isfinite(value) for value in values):
        raise ModelError(f"a fit needs three or more finite draws, got {values[:5]}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Gaussian(mean, sigma)


def _lower_gamma_series(a, x):
    """Regularized lower incomplete gamma P(a, x) by its series, for x < a + 1."""
    term = total = 1.0 / a
    for count in range(1, 1000):
        term *= x / (a + count)
        total += term
        if abs(term) < abs(total) * 1e-15:
            break
    return total * math.exp(-x + a * math.log(x) - math.lgamma(a))


def _upper_gamma_fraction(a, x):
    """Regularized upper incomplete gamma Q(a, x) by Lentz's continued fraction, for x >= a + 1."""
    tiny = 1e-300
    b = x + 1.0 - a
    c = 1.0 / tiny
    d = 1.0 / b
    product = d
    for count in range(1, 1000):
        an = -count * (count - a)
        b += 2.0
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        step = d * c
        product *= step
        if abs(step - 1.0) < 1e-15:
            break
    return product * math.exp(-x + a * math.log(x) - math.lgamma(a))


def chi2_cdf(x, dof):
    """Probability that a chi-square variable of dof degrees of freedom lies at or below x."""
    if dof <= 0:
        raise ModelError(f"a chi-square distribution needs positive degrees of freedom, not {dof}")
    if x <= 0:
        return 0.0
    a, half = dof / 2.0, x / 2.0
    if half < a + 1.0:
        return _lower_gamma_series(a, half)
    return 1.0 - _upper_gamma_fraction(a, half)


def chi2_quantile(probability, dof):
    """Point below which a chi-square variable lies with the given probability."""
    if not 0.0 < probability < 1.0:
        raise ModelError(f"a quantile needs a probability between 0 and 1, not {probability}")
    low, high = 0.0, max(1.0, 2.0 * dof)
    while chi2_cdf(high, dof) < probability:
        high *= 2.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sigma_bound_factor(samples, confidence=SIGMA_CONFIDENCE):
    """Ratio of the upper confidence limit of a normal sigma to the sigma fitted to samples draws."""
    if samples < 3 or int(samples) != samples:
        raise ModelError(f"a sigma bound needs a whole number of three draws or more, not {samples}")
    dof = samples - 1
    return math.sqrt(dof / chi2_quantile(1.0 - confidence, dof))


def discharge_ns(terms):
    """C_RBL dV / (I_read - I_keeper), the bitline's part of a read."""
    net_ua = terms.read_ua - terms.keeper_ua
    if net_ua <= 0:
        return math.inf
    return terms.c_rbl_ff * 1e-15 * terms.dv_v / (net_ua * 1e-6) * 1e9


def access_time_ns(terms, read_ua=None):
    """t_wl + C_RBL dV / (I_read - I_keeper) + t_sense."""
    if read_ua is not None:
        terms = replace(terms, read_ua=read_ua)
    return terms.t_wl_ns + discharge_ns(terms) + terms.t_sense_ns


def slowest_read_ua(terms, limit_ns):
    """Stack current that reads in exactly limit_ns."""
    window_ns = limit_ns - terms.t_wl_ns - terms.t_sense_ns
    if window_ns <= 0:
        return math.inf
    return terms.keeper_ua + terms.c_rbl_ff * 1e-15 * terms.dv_v / (window_ns * 1e-9) * 1e6


def read_window(terms, read, done_ratio, setup_ratio, replica_ratio):
    """DONE's timing at one supply, from the stack current's fit there.

    done_ratio and setup_ratio are measured at the corner's own supply and
    scaled with the model's nominal access time at every other supply, on
    the assumption that the replica, the latch and the read column slow
    down alike. replica_ratio is the replica's discharge over the column's
    (discharge_ns), scaled likewise with the column's discharge.

    The replica's four stacks average their currents, so its discharge
    spreads by the stack's relative sigma over sqrt(4). The own mismatch of
    the replica's wide sense inverter and DONE buffer is left out.
    """
    if not (done_ratio > 0 and setup_ratio >= 0 and done_ratio > setup_ratio):
        raise ModelError(f"DONE must follow the latch's setup, not ratios {done_ratio} and {setup_ratio}")
    if not replica_ratio > 0:
        raise ModelError(f"the replica's discharge must be positive, not {replica_ratio} column discharges")
    if not (read.mean > 0 and read.sigma > 0):
        raise ModelError(f"the stack current needs a positive mean and sigma, not {read}")
    replica_ns = replica_ratio * discharge_ns(terms)
    if not math.isfinite(replica_ns):
        raise ModelError(f"the keeper is as strong as the stack in {terms}")
    sigma_ns = replica_ns * read.sigma / read.mean / math.sqrt(REPLICA_STACKS)
    return ReadWindow(done_ratio, setup_ratio, sigma_ns)


def read_failure(terms, read, window):
    """Probability that a bit's access outlasts the time that DONE allows.

    The cell reads in access_time_ns(terms, I) with I drawn from the stack
    current's fit. DONE after RWL, less the latch's setup, is a Gaussian
    around the window's ratios times the nominal access.
    """
    if read.mean <= 0:
        raise ModelError(f"read stack current must be positive, not {read.mean} uA")
    current = Gaussian(terms.read_ua, terms.read_ua * read.sigma / read.mean)
    nominal_ns = access_time_ns(terms)
    allowed = Gaussian((window.done_ratio - window.setup_ratio) * nominal_ns, window.done_sigma_ns)
    return allowed.expect(lambda allowed_ns: current.below(slowest_read_ua(terms, allowed_ns)))


def access_error_pct(model_ns, transistor_ns):
    """Absolute error of the model against the transistors."""
    if not (transistor_ns > 0 and math.isfinite(model_ns)):
        raise ModelError(f"cannot compare {model_ns} ns with {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def margin_failures(fits, terms, window):
    """Probability of each failure of one bit at one supply.

    fits holds Gaussians of hold SNM (the worse state of each draw),
    half-select SNM and the write trip point of each side in mV, and of the
    read stack current in uA. The stack's spread is taken relative to its
    mean and applied to the stack current of the block terms, which carries
    the footer's drop of a whole row of ones.
    """
    missing = [name for name in MARGINS if name not in fits]
    if missing:
        raise ModelError(f"no fit for {', '.join(missing)}")

    # Add the two write sides' tails, an upper bound on either side failing
    write = fits["write_wbl"].below(0.0) + fits["write_wblb"].below(0.0)
    return {
        "hold": fits["hold"].below(0.0),
        "half_select": fits["half_select"].below(0.0),
        "write": min(write, 1.0),
        "read": read_failure(terms, fits["read"], window),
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
    """Margin fits, access terms and DONE's timing of one corner at one supply."""
    supply: float
    fits: dict
    terms: AccessTerms
    window: ReadWindow


class CornerModel:
    """Bit failure of one corner at any supply, from fits at three or more."""

    def __init__(self, supplies):
        if len(supplies) < 3:
            raise ModelError(f"the lowest working supply needs fits at three supplies or more, got {len(supplies)}")
        self.supplies = sorted(supplies, key=lambda entry: entry.supply)

    @property
    def supply_range(self):
        return self.supplies[0].supply, self.supplies[-1].supply

    def widened(self, factor):
        """The same corner with every fitted sigma multiplied by factor."""
        if not factor > 0:
            raise ModelError(f"a sigma factor must be positive, not {factor}")
        return CornerModel([
            replace(entry, fits={name: Gaussian(fit.mean, fit.sigma * factor) for name, fit in entry.fits.items()},
                    window=replace(entry.window, done_sigma_ns=entry.window.done_sigma_ns * factor))
            for entry in self.supplies])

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

    def _window(self, supply):
        ratios = {field: interpolate([(entry.supply, getattr(entry.window, field)) for entry in self.supplies],
                                     supply) for field in ("done_ratio", "setup_ratio")}
        sigmas = [(entry.supply, entry.window.done_sigma_ns) for entry in self.supplies]
        if any(sigma <= 0 for _, sigma in sigmas):
            raise ModelError(f"DONE's sigma must be positive at every supply, got {sigmas}")
        sigma = math.exp(interpolate([(x, math.log(y)) for x, y in sigmas], supply))
        return ReadWindow(ratios["done_ratio"], ratios["setup_ratio"], sigma)

    def failures(self, supply):
        fits = {name: self._gaussian(name, supply) for name in MARGINS}
        return margin_failures(fits, self._terms(supply), self._window(supply))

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

def table_fields():
    """Columns of a table of fits, one row for each corner and supply."""
    fields = ["corner", "supply_v"] + [f"{name}_{part}" for name in MARGINS for part in ("mean", "sigma")]
    return fields + list(AccessTerms.__dataclass_fields__) + list(ReadWindow.__dataclass_fields__)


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
            window = ReadWindow(**{field: float(row[field]) for field in ReadWindow.__dataclass_fields__})
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: unreadable row {row}: {error}") from error
        rows.setdefault(corner, []).append(SupplyFit(supply, fits, terms, window))
    if not rows:
        raise ModelError(f"{path} holds no fits")
    return {corner: CornerModel(entries) for corner, entries in rows.items()}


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
            for name in FAILURES:
                if draw.random() < failures[name]:
                    found.append((word, bit, name))
                    break
    return found


# Command line

def fits_run(path=FITS_FILE):
    """The run that made a table of fits, as its first line names it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no table of fits at {path}")
    with path.open() as handle:
        first = handle.readline().strip()
    marker = "from the model bench of "
    if not first.startswith("#") or marker not in first:
        raise ModelError(f"{path} names no run in its first line")
    return first.split(marker, 1)[1].split("; do not edit", 1)[0].strip()


def _corner(path, corner):
    corners = load_fits(path)
    if corner not in corners:
        raise ModelError(f"{path} has no fit at corner {corner!r}; it has {', '.join(sorted(corners))}")
    return corners[corner]


def _bits(text):
    try:
        bits = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"bits must be a whole number, not {text!r}") from None
    if bits < 1:
        raise argparse.ArgumentTypeError(f"an array needs one bit or more, not {bits}")
    return bits


def _describe_bound(bits, supply, bound):
    if bound == "above":
        return f"model: {bits} bits fail at every supply up to {supply:.2f} V; that supply is a lower bound"
    if bound == "at most":
        return f"model: {bits} bits work at {supply:.2f} V, the bottom of the search; that supply is an upper bound"
    return None


def command_vmin(arguments):
    corner_model = _corner(arguments.fits, arguments.corner)
    factor = sigma_bound_factor(FIT_SAMPLES)
    supply, bound = corner_model.lowest_supply(arguments.bits)
    if bound == "above":
        raise ModelError(f"{arguments.bits} bits fail at every supply up to {supply:.2f} V at {arguments.corner}, "
                         f"50 mV above the fitted range, so the model has no lowest supply for them")
    print(f"bits = {arguments.bits}")
    for name, fitted in (("vmin_v", corner_model), ("vmin_bound_v", corner_model.widened(factor))):
        supply, bound = fitted.lowest_supply(arguments.bits)
        note = _describe_bound(arguments.bits, supply, bound)
        if note:
            print(note)
        print(f"{name} = {supply:.4f}")
    print(f"model: the bound raises every sigma by {factor:.4f}, the upper {SIGMA_CONFIDENCE:.0%} "
          f"confidence limit of a sigma fitted to {FIT_SAMPLES} draws")
    return 0


def command_failure(arguments):
    corner_model = _corner(arguments.fits, arguments.corner)
    low, high = corner_model.supply_range
    if not low <= arguments.supply <= high:
        raise ModelError(f"supply {arguments.supply} V is outside the fitted range of {low} to {high} V at "
                         f"{arguments.corner}")
    failures = corner_model.failures(arguments.supply)
    for name in FAILURES:
        print(f"{name}_failure = {failures[name]:.4g}")
    p_bit = bit_failure(failures)
    print(f"bit_failure = {p_bit:.4g}")
    print(f"bits = {arguments.bits}")
    print(f"array_failure = {array_failure(p_bit, arguments.bits):.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tetgate.model",
                                     description="Lowest working supply and failure probability from the model's fits.")
    parser.add_argument("--fits", type=Path, default=FITS_FILE, help="table of fits (default: %(default)s)")
    commands = parser.add_subparsers(dest="command", required=True)
    vmin = commands.add_parser("vmin", help="lowest supply at which an array fails with a probability of 0.1%%")
    vmin.add_argument("--bits", type=_bits, default=MACRO_BITS)
    vmin.add_argument("--corner", default="slow")
    vmin.set_defaults(handler=command_vmin)
    failure = commands.add_parser("failure", help="failure probability of each margin, a bit and an array at one supply")
    failure.add_argument("--supply", type=float, required=True, help="supply in V, within the fitted range")
    failure.add_argument("--corner", default="slow")
    failure.add_argument("--bits", type=_bits, default=MACRO_BITS)
    failure.set_defaults(handler=command_failure)
    arguments = parser.parse_args(argv)

    try:
        run = fits_run(arguments.fits)
        print(f"model: fits from {arguments.fits}, made by {run}")
        print(f"model: corner {arguments.corner}")
        return arguments.handler(arguments)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
