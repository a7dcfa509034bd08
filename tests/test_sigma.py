import math
import re
from pathlib import Path

import numpy as np
import pytest

from afmatch import kit, macro, request, sigma, spice

CASES = Path(__file__).parent / "cases"
TT = request.Point("tt", 0.7, 25.0)


# EQUATION (10)

@pytest.mark.parametrize("correlation, expected", [(0.5, 0.072111), (-0.5, 0.052915), (0.0, 0.063246)])
def test_equation_10_against_hand_calculation(correlation, expected):
    # (2.0 * 0.01)^2 + (3.0 * 0.02)^2 + 2 * 0.02 * 0.06 * correlation = 0.0040 + 0.0024 * correlation
    found = sigma.equation_10((2.0, 3.0, 0.0), (0.01, 0.02, 0.0), (correlation, 0.0, 0.0))
    assert found == pytest.approx(expected, rel=1e-5)


def test_equation_10_takes_each_correlation_with_its_pair():
    sensitivities, sigmas = (1.0, 2.0, 3.0), (1.0, 1.0, 1.0)
    # only the pair (|Vthp|, L) correlated: 1 + 4 + 9 + 2 * 2 * 3 * 0.5
    assert sigma.equation_10(sensitivities, sigmas, (0.0, 0.0, 0.5)) == pytest.approx(math.sqrt(20.0))
    # only the pair (Vthn, L): 14 + 2 * 1 * 3 * 0.5
    assert sigma.equation_10(sensitivities, sigmas, (0.0, 0.5, 0.0)) == pytest.approx(math.sqrt(17.0))


def test_sensitivities_are_central_differences():
    step_n, step_p, step_l = sigma.STEPS
    delays = [100.0, 100.0 - 5 * step_n, 100.0 + 5 * step_n, 100.0 - 3 * step_p, 100.0 + 3 * step_p,
              100.0 - 2e9 * step_l, 100.0 + 2e9 * step_l]
    assert sigma.sensitivities(delays) == pytest.approx([5.0, 3.0, 2e9])
    assert sigma.shift_runs()[2] == (step_n, 0.0, 0.0) and sigma.shift_runs()[5] == (0.0, 0.0, -step_l)


# CHECK

def entry(first_order, monte_carlo):
    return sigma.Entry("case", "mean", first_order, monte_carlo, monte_carlo / math.sqrt(198))


def test_bound_where_twenty_percent_governs():
    assert entry(11.99, 10.0).passed and not entry(12.01, 10.0).passed
    assert entry(8.01, 10.0).passed and not entry(7.99, 10.0).passed


def test_bound_where_half_a_picosecond_governs():
    # 20% of 1 ps is 0.2 ps, under the 0.5 ps floor
    assert entry(1.49, 1.0).passed and not entry(1.51, 1.0).passed
    assert entry(0.51, 1.0).passed and not entry(0.49, 1.0).passed


def test_non_finite_sigma_misses():
    assert not entry(math.nan, 1.0).passed and not entry(1.0, math.inf).passed


def test_sample_sigma_and_its_standard_error():
    values = [1.0, 2.0, 3.0, 4.0]
    spread, error = sigma.sample_sigma(values)
    assert spread == pytest.approx(math.sqrt(5 / 3)) and error == pytest.approx(spread / math.sqrt(6))
    for bad in ([1.0], [1.0, math.nan, 2.0]):
        with pytest.raises(sigma.SigmaError):
            sigma.sample_sigma(bad)


def _model():
    return macro.build(request.Line(20, "xp5", "A", "NAND2xp5"), "R", "tt")


def _row(number, tin_rise=1e-11, tout_rise=2.5e-10, tin_fall=6e-10, tout_fall=8.4e-10, held=0.0, end=0.7):
    return [number, tin_rise, tout_rise, tin_fall, tout_fall, held, end]


def test_monte_carlo_result_lines_are_read():
    deck = spice.Deck("mc", "", [], 2)
    delays = sigma.read_delays(deck, [_row(1), _row(2, tout_rise=2.6e-10)], "fall", 0.7)
    assert delays[1, 0] == pytest.approx(250.0) and delays[0, 1] == pytest.approx(240.0)


@pytest.mark.parametrize("rows", [
    [_row(1)],                                          # a run missing
    [_row(1), _row(2)[:6]],                             # a value short
    [_row(1), _row(3)],                                 # runs out of order
    [_row(1), _row(2, tout_fall=math.nan)],             # a measurement failed
    [_row(1), _row(2, tout_rise=7e-10)],                # the output came after the falling edge
    [_row(1), _row(2, held=0.3)],                       # not settled before the falling edge
    [_row(1), _row(2, end=0.6)],                        # not settled at the end
])
def test_missing_or_garbled_monte_carlo_result_fails(rows):
    with pytest.raises(sigma.SigmaError):
        sigma.read_delays(spice.Deck("mc", "", [], 2), rows, "fall", 0.7)


# DRAWS

def test_same_seed_same_samples_other_seed_other_samples():
    first = sigma.draw((0.02, 0.02, 1e-9), (-0.8, 0.1, 0.2), seed=1)
    assert np.array_equal(first, sigma.draw((0.02, 0.02, 1e-9), (-0.8, 0.1, 0.2), seed=1))
    assert not np.allclose(first, sigma.draw((0.02, 0.02, 1e-9), (-0.8, 0.1, 0.2), seed=2))
    assert first.shape == (sigma.SAMPLES, 3)


def test_draws_carry_the_requested_covariance():
    sigmas, correlations = (0.02, 0.015, 1e-9), (-0.8, 0.3, -0.2)
    wanted = request.correlation_matrix(correlations)
    many = sigma.draw(sigmas, correlations, seed=5, count=40000)
    assert np.std(many, axis=0, ddof=1) == pytest.approx(sigmas, rel=0.02)
    assert np.corrcoef(many.T) == pytest.approx(wanted, abs=0.02)
    # 100 draws: each sigma within three standard errors (7.1% each), each correlation within three of
    # (1 - rho^2) / sqrt(100)
    few = sigma.draw(sigmas, correlations, seed=5)
    assert np.all(np.abs(np.std(few, axis=0, ddof=1) / np.array(sigmas) - 1) < 3 / math.sqrt(198))
    assert np.all(np.abs(np.corrcoef(few.T) - wanted) <= 3 * (1 - wanted ** 2) / 10 + 1e-12)


def test_parameter_without_spread_stays_at_zero():
    shifts = sigma.draw((0.02, 0.02, 0.0), (-0.8, 0.0, 0.0), seed=1)
    assert np.all(shifts[:, 2] == 0.0)
    assert np.corrcoef(shifts[:, :2].T)[0, 1] < -0.6


def test_full_correlation_draws():
    shifts = sigma.draw((0.02, 0.01, 0.0), (1.0, 0.0, 0.0), seed=3)
    assert shifts[:, 1] == pytest.approx(shifts[:, 0] / 2)


# NETLIST

def test_varied_netlist_shifts_every_device():
    text = ("NM0 d g VSS VSS nmos_rvt L=2e-08 nfin=3\n"
            "NM2 d g VDD VDD pmos_rvt L=2e-08 nfin=2\n"
            "r1 a b 10\n")
    varied = sigma.varied_netlist(text).splitlines()
    assert varied[0] == "NM0 d g VSS VSS nmos_rvt L={2e-08+dl} nfin=3 delvtrand={-shiftn}"
    assert varied[1] == "NM2 d g VDD VDD pmos_rvt L={2e-08+dl} nfin=2 delvtrand={-shiftp}"
    assert varied[2] == "r1 a b 10"
    for bad in ("NM0 d g VSS VSS nmos_rvt nfin=3\nNM2 d g VDD VDD pmos_rvt L=2e-08 nfin=2\n",
                "NM0 d g VSS VSS nmos_rvt L=2e-08 nfin=3\n",
                "NM0 d g VSS VSS nmos_rvt L=2e-08 nfin=3 delvtrand=0\nNM2 d g VDD VDD pmos_rvt L=2e-08\n"):
        with pytest.raises(sigma.SigmaError):
            sigma.varied_netlist(bad)


# REQUEST KEYS

SPREAD = ("sigma_vthn = 0.015\nsigma_abs_vthp = 0.015\nsigma_l = 0.5e-9\ncorr_vthn_abs_vthp = 0.3\n"
          "corr_vthn_l = 0.2\ncorr_abs_vthp_l = 0.2\n")


def _request(tmp_path, spread=SPREAD, seed="seed = 1\n", point="slew_ps = 40\nload_ff = 5.76\n"):
    text = ('name = "s"\nkit = "asap7"\nflavour = "R"\nlength = 20\ndrive = "xp5"\nchain_pin = "A"\n'
            f'join = "NAND2xp5"\ncorners = ["tt"]\n{seed}\n[vdd]\ntt = [0.70]\n\n[spread]\n{spread}\n'
            f'[sigma]\n{point}')
    path = tmp_path / "s.toml"
    path.write_text(text)
    return path


def test_request_reads_the_spread(tmp_path):
    spread = request.load(_request(tmp_path)).spread
    assert spread.sigmas == (0.015, 0.015, 0.5e-9) and spread.correlations == (0.3, 0.2, 0.2)
    assert spread.seed == 1 and (spread.slew, spread.load) == (40.0, 5.76)


@pytest.mark.parametrize("change, key", [
    (("sigma_vthn = 0.015", "sigma_vthn = -0.001"), "spread.sigma_vthn"),
    (("sigma_l = 0.5e-9", "sigma_l = -1e-10"), "spread.sigma_l"),
    (("corr_vthn_l = 0.2", "corr_vthn_l = 1.2"), "spread.corr_vthn_l"),
    (("corr_abs_vthp_l = 0.2", "corr_abs_vthp_l = -1.01"), "spread.corr_abs_vthp_l"),
    (("corr_vthn_abs_vthp = 0.3\ncorr_vthn_l = 0.2\ncorr_abs_vthp_l = 0.2",
      "corr_vthn_abs_vthp = 0.9\ncorr_vthn_l = 0.9\ncorr_abs_vthp_l = -0.9"), "spread"),
    (("corr_vthn_l = 0.2\n", ""), "spread.corr_vthn_l"),
    (("sigma_vthn = 0.015", "sigma_vthn = \"15 mV\""), "spread.sigma_vthn"),
])
def test_request_refuses_a_bad_spread(tmp_path, change, key):
    with pytest.raises(request.RequestError, match=re.escape(key)):
        request.load(_request(tmp_path, spread=SPREAD.replace(*change)))


def test_request_refuses_a_missing_seed_or_point(tmp_path):
    with pytest.raises(request.RequestError, match="seed"):
        request.load(_request(tmp_path, seed=""))
    with pytest.raises(request.RequestError, match="seed"):
        request.load(_request(tmp_path, seed="seed = -1\n"))
    with pytest.raises(request.RequestError, match="sigma.slew_ps"):
        request.load(_request(tmp_path, point="slew_ps = 400\nload_ff = 5.76\n"))
    with pytest.raises(request.RequestError, match="sigma.load_ff"):
        request.load(_request(tmp_path, point="slew_ps = 40\n"))


def test_correlations_without_spread_need_not_fit(tmp_path):
    # with no L spread, only the Vthn and |Vthp| correlation enters the covariance
    spread = SPREAD.replace("sigma_l = 0.5e-9", "sigma_l = 0").replace(
        "corr_vthn_abs_vthp = 0.3\ncorr_vthn_l = 0.2\ncorr_abs_vthp_l = 0.2",
        "corr_vthn_abs_vthp = 0.9\ncorr_vthn_l = 0.9\ncorr_abs_vthp_l = -0.9")
    assert request.load(_request(tmp_path, spread=spread)).spread.sigmas[2] == 0.0


# AGAINST A SECOND NGSPICE RUN

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The seven sensitivity runs of the CI macro at 40 ps and 5.76 fF."""
    build = tmp_path_factory.mktemp("sigma")
    model = _model()
    _, plain = macro.write(model, build / "ci", build / "kit")
    netlist = build / "ci" / "varied.sp"
    netlist.write_text(sigma.varied_netlist(plain.read_text()))
    spread = request.Spread((0.0, 0.0, 0.0), (0.0, 0.0, 0.0), 1, 40.0, 5.76)
    deck = sigma.macro_deck(model, netlist, TT, spread, sigma.shift_runs(), 600e-12, "sensitivities", build)
    return build, sigma.read_delays(deck, spice.run(deck, build / "runs"), "fall", 0.7)


def test_threshold_increase_slows_the_line(runs):
    _, delays = runs
    nominal = delays[0]
    for index in (2, 4, 6):                 # Vthn, |Vthp| and L up
        assert np.all(delays[index] > nominal + 1.0), index
    for index in (1, 3, 5):                 # and down
        assert np.all(delays[index] < nominal - 1.0), index


def test_vthn_step_against_a_line_written_out(runs):
    """The Vthn step of the sensitivity deck against a deck with every instance written out and DELVTRAND set to
    -10 mV on each NMOS line of the cell, from a linear ramp at 40 ps."""
    build, delays = runs
    cell = kit.write_simulation_copy("NAND2xp5_ASAP7_75t_R", "R", build / "kit")
    shifted = build / "shifted" / cell.name
    shifted.parent.mkdir()
    shifted.write_text(re.sub(r"^(N\S+ .* nmos_rvt .*)$", r"\1 delvtrand=-0.01", cell.read_text(), flags=re.M))
    assert shifted.read_text().count("delvtrand=-0.01") == 2
    found = []
    for netlist in (cell, shifted):
        text = (CASES / "sigma" / "hand_macro_0p70.sp").read_text().format(models=kit.model_path("tt"), cell=netlist)
        (tin, tout), = spice.run(spice.Deck("hand macro", text, [kit.model_path("tt"), netlist], 1), build / "runs")
        found.append(1e12 * (tout - tin))
    assert delays[2][0] - delays[0][0] == pytest.approx(found[1] - found[0], rel=0.05)
