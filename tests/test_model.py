"""Model arithmetic against known answers."""

import math
from statistics import NormalDist

import pytest

from tetgate import model
from tetgate.model import AccessTerms, CornerModel, Gaussian, ModelError, ReadWindow, SupplyFit

TERMS = AccessTerms(t_wl_ns=1.0, c_rbl_ff=30.0, dv_v=0.3, read_ua=3.1, keeper_ua=0.1, t_sense_ns=2.0)
WIDE = Gaussian(1000.0, 1.0)
# DONE far later than any read, with a small spread
LATE = ReadWindow(done_ratio=100.0, setup_ratio=0.1, done_sigma_ns=0.1)


def test_gaussian_tail():
    assert Gaussian(0.0, 1.0).below(0.0) == pytest.approx(0.5)
    assert Gaussian(100.0, 10.0).below(70.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert Gaussian(100.0, 20.0).below(70.0) == pytest.approx(6.681e-2, rel=1e-3)
    assert Gaussian(100.0, 10.0).below(130.0) == pytest.approx(0.99865, rel=1e-4)


def test_gaussian_rejects_bad_sigma():
    with pytest.raises(ModelError):
        Gaussian(1.0, 0.0).below(0.0)
    with pytest.raises(ModelError):
        Gaussian(float("nan"), 1.0).below(0.0)


def test_fit():
    gaussian = model.fit([1.0, 2.0, 3.0, 4.0])
    assert gaussian.mean == pytest.approx(2.5)
    assert gaussian.sigma == pytest.approx(math.sqrt(5.0 / 3.0))
    with pytest.raises(ModelError):
        model.fit([1.0, 2.0])
    with pytest.raises(ModelError):
        model.fit([1.0, 2.0, float("nan")])


def test_access_time():
    # 30 fF x 0.3 V / 3 uA = 3 ns
    assert model.access_time_ns(TERMS) == pytest.approx(6.0)
    assert model.access_time_ns(TERMS, read_ua=1.6) == pytest.approx(9.0)
    assert model.access_time_ns(TERMS, read_ua=0.1) == math.inf


def test_hermite_rule_against_its_moments():
    for count in (2, 5, 64):
        rule = model.hermite_rule(count)
        assert len(rule) == count
        assert [node for node, _ in rule] == sorted(node for node, _ in rule)
        assert sum(weight for _, weight in rule) == pytest.approx(math.sqrt(math.pi), rel=1e-12)
        assert sum(weight * node ** 2 for node, weight in rule) == pytest.approx(math.sqrt(math.pi) / 2, rel=1e-12)
    # the two-point rule has nodes at +-1/sqrt(2)
    assert model.hermite_rule(2)[1][0] == pytest.approx(1.0 / math.sqrt(2.0), rel=1e-12)
    for count in (1, 0, 4.5):
        with pytest.raises(ModelError):
            model.hermite_rule(count)


@pytest.mark.parametrize("cell_sigma, done_sigma, z", [(1.0, 1.0, 3.0), (1.0, 1.0, 6.0), (0.3, 1.0, 5.0),
                                                        (1.0, 0.3, 5.0), (2.0, 0.1, 7.0)])
def test_expectation_of_two_gaussians_in_time(cell_sigma, done_sigma, z):
    # A Gaussian cell time outlasts a Gaussian DONE with a closed-form probability
    cell = Gaussian(10.0 - z * math.hypot(cell_sigma, done_sigma), cell_sigma)
    done = Gaussian(10.0, done_sigma)
    expected = NormalDist().cdf(-z)
    assert done.expect(lambda time: cell.above(time)) == pytest.approx(expected, rel=1e-4)
    assert cell.expect(lambda time: done.below(time)) == pytest.approx(expected, rel=1e-4)


def test_gaussian_upper_tail():
    assert Gaussian(100.0, 10.0).above(130.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert Gaussian(100.0, 10.0).above(70.0) == pytest.approx(0.99865, rel=1e-4)
    with pytest.raises(ModelError):
        Gaussian(1.0, -1.0).above(0.0)


def test_slowest_read_is_the_inverse_of_access():
    current = model.slowest_read_ua(TERMS, limit_ns=15.0)
    assert current == pytest.approx(0.1 + 30e-15 * 0.3 / 12e-9 * 1e6)
    assert model.access_time_ns(TERMS, read_ua=current) == pytest.approx(15.0)


def test_access_error():
    assert model.access_error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert model.access_error_pct(11.0, 10.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        model.access_error_pct(5.0, 0.0)
    with pytest.raises(ModelError):
        model.access_error_pct(math.inf, 5.0)


def test_array_of_one_bit_and_of_two():
    assert model.array_failure(1e-3, 1) == pytest.approx(1e-3)
    assert model.array_failure(1e-3, 2) == pytest.approx(1.999e-3)
    assert model.array_failure(1.0, 5) == 1.0
    with pytest.raises(ModelError):
        model.array_failure(1e-3, 0)


def test_bit_failure_combines_margins():
    assert model.bit_failure({"a": 0.1, "b": 0.2}) == pytest.approx(0.28)
    assert model.bit_failure({"a": 0.0, "b": 0.0}) == 0.0
    assert model.bit_failure({"a": 1e-20, "b": 3e-20}) == pytest.approx(4e-20)
    assert model.bit_failure({"a": 1.0, "b": 0.0}) == 1.0


def test_read_window():
    # a replica of twice the column's 3 ns discharge, spread 10% / sqrt(4)
    assert model.discharge_ns(TERMS) == pytest.approx(3.0)
    window = model.read_window(TERMS, Gaussian(3.0, 0.3), 1.5, 0.25, 2.0)
    assert window == ReadWindow(1.5, 0.25, pytest.approx(0.3, rel=1e-12))
    assert model.read_window(TERMS, Gaussian(3.0, 0.6), 1.5, 0.25, 1.0).done_sigma_ns == pytest.approx(0.3)
    # the latch's setup outlasting DONE, no replica, a keeper as strong as the stack, a garbled fit
    for ratios in ((0.25, 1.5, 2.0), (1.5, 0.25, 0.0), (1.5, 0.25, -1.0)):
        with pytest.raises(ModelError):
            model.read_window(TERMS, Gaussian(3.0, 0.3), *ratios)
    with pytest.raises(ModelError):
        model.read_window(AccessTerms(1.0, 30.0, 0.3, 0.1, 0.1, 2.0), Gaussian(3.0, 0.3), 1.5, 0.25, 2.0)
    with pytest.raises(ModelError):
        model.read_window(TERMS, Gaussian(-3.0, 0.3), 1.5, 0.25, 2.0)


def test_read_failure_against_a_fixed_done():
    # DONE 1.25 x 6 ns after RWL and the latch's setup needs 0.1 + 9 fC / 4.5 ns = 2.1 uA
    fixed = ReadWindow(1.5, 0.25, 1e-9)
    expected = NormalDist(3.1, 0.31).cdf(2.1)
    assert model.read_failure(TERMS, Gaussian(3.0, 0.3), fixed) == pytest.approx(expected, rel=1e-6)
    # a later DONE fails less, an earlier one more
    later = model.read_failure(TERMS, Gaussian(3.0, 0.3), ReadWindow(1.75, 0.25, 1e-9))
    earlier = model.read_failure(TERMS, Gaussian(3.0, 0.3), ReadWindow(1.25, 0.25, 1e-9))
    assert later < expected / 10 and earlier > expected * 10


def test_read_failure_with_done_spread_against_a_sum():
    window = ReadWindow(1.5, 0.25, 0.6)
    current = NormalDist(3.1, 0.31)
    done = NormalDist(7.5, 0.6)
    step = 0.6 / 200
    total = sum(done.pdf(7.5 + step * index) * current.cdf(model.slowest_read_ua(TERMS, 7.5 + step * index))
                for index in range(-2400, 2401)) * step
    failure = model.read_failure(TERMS, Gaussian(3.0, 0.3), window)
    assert failure == pytest.approx(total, rel=1e-5)
    assert failure > 2 * current.cdf(2.1)


def test_margin_failures_names_each_margin():
    fits = {"hold": Gaussian(30.0, 10.0), "half_select": WIDE, "write_wbl": Gaussian(60.0, 20.0),
            "write_wblb": Gaussian(60.0, 30.0), "read": Gaussian(3.0, 0.3)}
    failures = model.margin_failures(fits, TERMS, LATE)
    assert set(failures) == set(model.FAILURES)
    assert failures["hold"] == pytest.approx(1.3499e-3, rel=1e-3)
    assert failures["half_select"] == 0.0
    assert failures["read"] < 1e-20
    del fits["half_select"]
    with pytest.raises(ModelError):
        model.margin_failures(fits, TERMS, LATE)


@pytest.mark.parametrize("wbl, wblb", [(Gaussian(60.0, 20.0), Gaussian(60.0, 30.0)),
                                       (Gaussian(60.0, 30.0), Gaussian(60.0, 20.0))])
def test_write_adds_the_tails_of_both_sides(wbl, wblb):
    fits = {"hold": WIDE, "half_select": WIDE, "write_wbl": wbl, "write_wblb": wblb, "read": Gaussian(3.0, 0.3)}
    failure = model.margin_failures(fits, TERMS, LATE)["write"]
    # 3 sigma and 2 sigma tails
    assert failure == pytest.approx(NormalDist().cdf(-3.0) + NormalDist().cdf(-2.0), rel=1e-9)
    fits["write_wbl"] = fits["write_wblb"] = Gaussian(0.0, 10.0)
    assert model.margin_failures(fits, TERMS, LATE)["write"] == 1.0


def test_interpolation_in_any_order():
    points = [(0.72, 40.0), (0.56, 10.0), (0.64, 20.0)]
    assert model.interpolate(points, 0.60) == pytest.approx(15.0)
    assert model.interpolate(points, 0.68) == pytest.approx(30.0)
    assert model.interpolate(list(reversed(points)), 0.68) == pytest.approx(30.0)
    assert model.interpolate(points, 0.52) == pytest.approx(5.0)
    assert model.interpolate(points, 0.76) == pytest.approx(50.0)
    with pytest.raises(ModelError):
        model.interpolate([(0.6, 1.0)], 0.6)
    with pytest.raises(ModelError):
        model.interpolate([(0.6, 1.0), (0.6, 2.0)], 0.6)


def corner(sigma=10.0):
    """Hold margin of 1000 mV per volt above 0.5 V; the other margins never fail."""
    entries = []
    for supply in (0.56, 0.64, 0.72):
        fits = {"hold": Gaussian(1000.0 * (supply - 0.5), sigma), "half_select": WIDE, "write_wbl": WIDE,
                "write_wblb": WIDE, "read": Gaussian(100.0, 1.0)}
        entries.append(SupplyFit(supply, fits, AccessTerms(1.0, 30.0, 0.3, 100.0, 0.1, 2.0), LATE))
    return CornerModel(entries)


def test_lowest_supply_of_one_bit_and_of_256():
    one = 0.5 + 10.0 * NormalDist().inv_cdf(1.0 - 1e-3) / 1000.0
    assert corner().lowest_supply(1) == (pytest.approx(one, abs=1e-5), "found")
    p_bit = -math.expm1(math.log1p(-1e-3) / 256)
    many = 0.5 + 10.0 * NormalDist().inv_cdf(1.0 - p_bit) / 1000.0
    assert corner().lowest_supply(256) == (pytest.approx(many, abs=1e-5), "found")
    assert corner(sigma=20.0).lowest_supply(256) == (pytest.approx(0.5 + 2 * (many - 0.5), abs=1e-5), "found")


def test_terms_interpolate_as_logarithms():
    entries = []
    for supply, current in ((0.56, 1.0), (0.64, 2.0), (0.72, 4.0)):
        fits = {"hold": WIDE, "half_select": WIDE, "write_wbl": WIDE, "write_wblb": WIDE, "read": Gaussian(100.0, 1.0)}
        entries.append(SupplyFit(supply, fits, AccessTerms(1.0, 30.0, 0.3, current, 0.1, 2.0), LATE))
    terms = CornerModel(entries)._terms(0.48)
    assert terms.read_ua == pytest.approx(0.5)
    assert CornerModel(entries)._terms(0.60).read_ua == pytest.approx(math.sqrt(2.0))
    bad = [SupplyFit(entry.supply, entry.fits, AccessTerms(1.0, 30.0, 0.3, -1.0, 0.1, 2.0), LATE)
           for entry in entries]
    with pytest.raises(ModelError):
        CornerModel(bad)._terms(0.60)


def test_lowest_supply_out_of_range():
    assert corner(sigma=200.0).lowest_supply(256) == (pytest.approx(0.77), "above")
    assert corner(sigma=0.1).lowest_supply(256) == (pytest.approx(0.51), "at most")


def test_corner_needs_three_supplies():
    entries = corner().supplies[:2]
    with pytest.raises(ModelError):
        CornerModel(entries)


TABLE = """# generated by tools/model_table.py from a test
corner,supply_v,hold_mean,hold_sigma,half_select_mean,half_select_sigma,write_wbl_mean,write_wbl_sigma,write_wblb_mean,write_wblb_sigma,read_mean,read_sigma,t_wl_ns,c_rbl_ff,dv_v,read_ua,keeper_ua,t_sense_ns,done_ratio,setup_ratio,done_sigma_ns
{a},0.56,60,10,1000,1,1000,1,1000,1,100,1,1,30,0.3,3.1,0.1,2,100,0.1,0.1
{a},0.64,140,10,1000,1,1000,1,1000,1,100,1,1,30,0.3,3.1,0.1,2,100,0.1,0.1
{a},0.72,220,10,1000,1,1000,1,1000,1,100,1,1,30,0.3,3.1,0.1,2,100,0.1,0.1
"""


def test_table_columns_are_the_loaders():
    assert TABLE.splitlines()[1] == ",".join(model.table_fields())


def test_table_gives_vmin(tmp_path):
    path = tmp_path / "fits.csv"
    path.write_text(TABLE.format(a="slow"))
    # hold margin 1000 mV/V above 0.5 V with 10 mV sigma
    p_bit = -math.expm1(math.log1p(-1e-3) / 256)
    expected = 0.5 + 10.0 * NormalDist().inv_cdf(1.0 - p_bit) / 1000.0
    assert model.vmin_256b_v("slow", path) == pytest.approx(expected, abs=1e-5)


def test_predicted_failures_are_fixed_by_the_seed(tmp_path):
    path = tmp_path / "fits.csv"
    path.write_text(TABLE.format(a="slow"))
    # at 0.5 V the hold margin is 0, so half the bits fail
    first = model.predicted_failures(0.5, 7, "slow", path)
    assert first == model.predicted_failures(0.5, 7, "slow", path)
    assert 90 < len(first) < 166
    assert all(margin == "hold" for _, _, margin in first)
    assert model.predicted_failures(0.75, 7, "slow", path) == []


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(ModelError):
        model.load_fits(tmp_path / "none.csv")
    path = tmp_path / "fits.csv"
    path.write_text(TABLE.format(a="slow").replace("0.64,140", "0.64,abc"))
    with pytest.raises(ModelError):
        model.load_fits(path)
    path.write_text(TABLE.format(a="slow").replace(",done_sigma_ns", ",done_spread"))
    with pytest.raises(ModelError):
        model.load_fits(path)
    path.write_text("corner,supply_v\n")
    with pytest.raises(ModelError):
        model.load_fits(path)


@pytest.mark.parametrize("probability, dof, table", [
    (0.05, 31, 19.281), (0.05, 1, 0.00393), (0.95, 1, 3.841), (0.05, 2, 0.1026),
    (0.05, 10, 3.940), (0.95, 10, 18.307), (0.05, 100, 77.929), (0.95, 100, 124.342)])
def test_chi2_quantile_against_the_table(probability, dof, table):
    assert model.chi2_quantile(probability, dof) == pytest.approx(table, rel=2e-3)


def test_chi2_quantile_rejects_bad_input():
    with pytest.raises(ModelError):
        model.chi2_quantile(0.0, 31)
    with pytest.raises(ModelError):
        model.chi2_quantile(1.5, 31)
    with pytest.raises(ModelError):
        model.chi2_quantile(0.05, 0)


def test_sigma_bound_of_32_draws():
    assert model.sigma_bound_factor(32) == pytest.approx(math.sqrt(31 / 19.281), rel=1e-4)
    assert model.sigma_bound_factor(11) == pytest.approx(math.sqrt(10 / 3.940), rel=1e-3)
    assert model.sigma_bound_factor(101) < model.sigma_bound_factor(32) < model.sigma_bound_factor(11)
    for samples in (2, 0, -5, 31.5):
        with pytest.raises(ModelError):
            model.sigma_bound_factor(samples)


def test_widened_corner_scales_every_sigma_and_keeps_the_means():
    wide = corner().widened(1.5)
    for entry, original in zip(wide.supplies, corner().supplies):
        for name in model.MARGINS:
            assert entry.fits[name].mean == original.fits[name].mean
            assert entry.fits[name].sigma == pytest.approx(1.5 * original.fits[name].sigma)
        assert entry.window.done_sigma_ns == pytest.approx(1.5 * original.window.done_sigma_ns)
        assert entry.window.done_ratio == original.window.done_ratio
    with pytest.raises(ModelError):
        corner().widened(0.0)


def test_bound_lies_above_the_fitted_supply():
    factor = model.sigma_bound_factor(32)
    p_bit = -math.expm1(math.log1p(-1e-3) / 16384)
    z = NormalDist().inv_cdf(1.0 - p_bit)
    assert corner().lowest_supply(16384)[0] == pytest.approx(0.5 + 10.0 * z / 1000.0, abs=1e-5)
    assert corner().widened(factor).lowest_supply(16384)[0] == pytest.approx(0.5 + 10.0 * factor * z / 1000.0,
                                                                            abs=1e-5)


NAMED = TABLE.replace("from a test", "from the model bench of a test run on commit 0000000")


def command(tmp_path, capsys, *argv, table=NAMED):
    path = tmp_path / "fits.csv"
    path.write_text(table.format(a="slow"))
    code = model.main(["--fits", str(path), *argv])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out, name):
    return float(next(line.split("=")[1] for line in out.splitlines() if line.startswith(f"{name} =")))


def test_command_vmin(tmp_path, capsys):
    code, out, _ = command(tmp_path, capsys, "vmin", "--bits", "4096", "--corner", "slow")
    assert code == 0
    assert "fits.csv" in out and "a test run on commit 0000000" in out
    p_bit = -math.expm1(math.log1p(-1e-3) / 4096)
    z = NormalDist().inv_cdf(1.0 - p_bit)
    assert printed(out, "vmin_v") == pytest.approx(0.5 + 10.0 * z / 1000.0, abs=1e-4)
    factor = model.sigma_bound_factor(model.FIT_SAMPLES)
    assert printed(out, "vmin_bound_v") == pytest.approx(0.5 + 10.0 * factor * z / 1000.0, abs=1e-4)


def test_command_failure(tmp_path, capsys):
    code, out, _ = command(tmp_path, capsys, "failure", "--supply", "0.70", "--corner", "slow")
    assert code == 0
    # hold margin 200 mV with 10 mV sigma at 0.70 V
    assert printed(out, "hold_failure") == pytest.approx(NormalDist(200.0, 10.0).cdf(0.0), rel=1e-3)
    assert printed(out, "bit_failure") >= printed(out, "hold_failure")
    assert printed(out, "array_failure") == pytest.approx(model.array_failure(printed(out, "bit_failure"), 256),
                                                           rel=1e-3)


@pytest.mark.parametrize("argv, words", [
    (["vmin", "--corner", "nokit"], "no fit at corner"),
    (["failure", "--supply", "0.70", "--corner", "typical"], "no fit at corner"),
    (["failure", "--supply", "0.80", "--corner", "slow"], "outside the fitted range"),
    (["failure", "--supply", "0.50", "--corner", "slow"], "outside the fitted range")])
def test_command_refuses_what_has_no_fit(tmp_path, capsys, argv, words):
    code, _, err = command(tmp_path, capsys, *argv)
    assert code == 2
    assert words in err


def test_command_refuses_an_array_that_fails_beyond_the_fits(tmp_path, capsys):
    wide = NAMED.replace(",60,10,", ",60,300,").replace(",140,10,", ",140,300,").replace(",220,10,", ",220,300,")
    code, out, err = command(tmp_path, capsys, "vmin", "--bits", "256", table=wide)
    assert code == 2
    assert "no lowest supply" in err and "vmin_v" not in out


@pytest.mark.parametrize("bits", ["-5", "0", "4.5", "many"])
def test_command_refuses_a_size_that_makes_no_sense(tmp_path, capsys, bits):
    with pytest.raises(SystemExit) as stop:
        command(tmp_path, capsys, "vmin", "--bits", bits)
    assert stop.value.code == 2
    assert "bits" in capsys.readouterr().err


def test_command_needs_a_table_that_names_its_run(tmp_path, capsys):
    code, _, err = command(tmp_path, capsys, "vmin", table=TABLE)
    assert code == 2
    assert "names no run" in err
    assert model.main(["--fits", str(tmp_path / "none.csv"), "vmin"]) == 2
    assert "no table of fits" in capsys.readouterr().err


def test_command_line_of_the_committed_table():
    import subprocess
    import sys
    result = subprocess.run([sys.executable, "-m", "tetgate.model", "vmin", "--bits", "4096", "--corner", "fast"],
                            capture_output=True, text=True, cwd=model.FITS_FILE.parent.parent)
    assert result.returncode == 0, result.stderr
    assert "model_fits.csv" in result.stdout and "vmin_v = " in result.stdout
    result = subprocess.run([sys.executable, "-m", "tetgate.model", "failure", "--supply", "0.95"],
                            capture_output=True, text=True, cwd=model.FITS_FILE.parent.parent)
    assert result.returncode == 2 and "outside the fitted range" in result.stderr
