import math

import numpy as np
import pytest

from brelay.sizing import measure

FREQUENCY = np.logspace(0, 10, 201)
GRID = np.linspace(0.1, 1.1, 201)
POINTS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125)]


def two_pole(gain_db, ugf_mhz, pm_deg):
    """Loop gain of a two-pole loop with the given DC gain, and the UGF and margin it has to first order."""
    p2 = ugf_mhz * 1e6 * math.tan(math.radians(pm_deg))
    p1 = ugf_mhz * 1e6 / 10 ** (gain_db / 20)
    s = 1j * FREQUENCY
    loop = 10 ** (gain_db / 20) / ((1 + s / p1) * (1 + s / p2))
    return loop


# LOOP FIGURES
def test_two_pole_loop_against_hand_figures():
    found = measure.loop_figures(FREQUENCY, two_pole(60, 200, 60))
    assert found["dc_gain_db"] == pytest.approx(60, abs=0.01)
    # exact crossing of the two-pole loop: |T| = 1 solved by hand, PM = 180 - atan(f/p1) - atan(f/p2)
    p1, p2 = 200e6 / 1000, 200e6 * math.tan(math.radians(60))
    f = 200e6
    for _ in range(50):
        f = 1000 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) * f
    margin = 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))
    assert found["ugf_mhz"] == pytest.approx(f / 1e6, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=1)


def recrossing(first, second):
    """A loop that crosses unity three times: margins set at the first and the last crossing."""
    magnitude = np.interp(np.log10(FREQUENCY), [0, 7, 8, 8.5, 10], [1e3, 2.0, 0.5, 2.0, 1e-3])
    phase = np.where(FREQUENCY < 1e8, first - 180, second - 180)  # the first crossing lies near 46 MHz
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(40, 70), (70, 40)])
def test_least_margin_over_every_crossing_in_both_orders(first, second):
    found = measure.loop_figures(FREQUENCY, recrossing(first, second))
    assert found["crossings"] == 3
    assert found["phase_margin_deg"] == pytest.approx(min(first, second), abs=0.5)


def test_phase_past_minus_180_gives_a_negative_margin():
    s = 1j * FREQUENCY
    loop = 1000 / ((1 + s / 1e6) * (1 + s / 120e6) * (1 + s / 150e6))
    assert measure.loop_figures(FREQUENCY, loop)["phase_margin_deg"] < 0


@pytest.mark.parametrize("loop, message", [
    (np.full(201, 0.5 + 0j), "no unity crossing"),
    (np.where(FREQUENCY > 1e6, np.nan, 10.0), "not finite"),
    (np.ones(5), "no frequency sweep"),
])
def test_loop_without_crossing_or_garbled_is_infeasible(loop, message):
    with pytest.raises(measure.Infeasible, match=message):
        measure.loop_figures(FREQUENCY, loop)


# WINDOW
def test_window_edges_are_interpolated():
    slack = 0.1 - np.abs(GRID - 0.5)  # zero at 0.4 and 0.6
    low, high = measure.window(GRID, slack)
    assert (low, high) == (pytest.approx(0.4, abs=1e-9), pytest.approx(0.6, abs=1e-9))


@pytest.mark.parametrize("first, second", [(0.05, 0.1), (0.1, 0.05)])
def test_widest_window_wins_in_both_orders(first, second):
    slack = np.maximum(first - np.abs(GRID - 0.3), second - np.abs(GRID - 0.8))
    low, high = measure.window(GRID, slack)
    assert high - low == pytest.approx(2 * max(first, second), abs=1e-6)
    assert (low + high) / 2 == pytest.approx(0.3 if first > second else 0.8, abs=1e-6)


def test_empty_window_is_none_and_garbled_sweep_fails():
    assert measure.window(GRID, np.full(201, -0.01)) is None
    with pytest.raises(measure.Infeasible):
        measure.window(GRID[::-1], np.zeros(201))
    with pytest.raises(measure.Infeasible):
        measure.window(GRID, np.full(201, np.nan))


# JUDGEMENT
def reduced(idd=1.0, saturation=0.1, mirror=1.0):
    return {"vcm": GRID, "saturation": np.full(201, saturation), "binding": ["pair.XM1_1"] * 201,
            "mirror": np.full(201, mirror), "floor": np.full(201, 0.25), "idd_ma": np.full(201, idd),
            "gm": {}, "gds": {}}


def small_signal(loop, supply_gain=0.01, output_noise=8e-9):
    return {"frequency": FREQUENCY, "loop": loop, "supply_gain": supply_gain, "output_noise": output_noise}


def judged(idd=1.0, saturation=0.1, width=0.2, needed=0.11, worst=None, loops=None, stretch=None):
    placed = {"vcm": 0.6, "low": 0.6 - width / 2, "high": 0.6 + width / 2, "needed": needed, "sigma_mv": 1.0,
              "best_slack": 0.05}
    sweeps = {point: reduced(idd, saturation) for point in POINTS}
    small = {point: small_signal(two_pole(70, 260, 70)) for point in POINTS}
    for point, (key, value) in (worst or {}).items():
        sweeps[point][key] = np.full(201, value)
    for point, loop in (loops or {}).items():
        small[point]["loop"] = loop
    for point, figures in (stretch or {}).items():
        small[point].update(figures)
    return measure.judge(placed, sweeps, small, 5000.0)


def test_sound_candidate_is_feasible():
    found = judged()
    assert found["feasible"], found["constraints"]
    assert found["objective"] > 0


@pytest.mark.parametrize("idd, feasible", [(1.501, False), (1.499, True)])
def test_supply_current_just_past_its_limit(idd, feasible):
    assert judged(idd=idd)["feasible"] is feasible


@pytest.mark.parametrize("saturation, feasible", [(0.049, False), (0.051, True)])
def test_saturation_margin_just_past_its_limit(saturation, feasible):
    assert judged(saturation=saturation)["feasible"] is feasible


@pytest.mark.parametrize("width, feasible", [(0.11 - 0.001, False), (0.11 + 0.001, True)])
def test_window_just_narrower_than_its_bound(width, feasible):
    assert judged(width=width, needed=0.11)["feasible"] is feasible


@pytest.mark.parametrize("points", [(("ss", -40), ("ff", 125)), (("ff", 125), ("ss", -40))])
def test_worst_of_nine_points_in_both_orders(points):
    worse, better = points
    found = judged(worst={worse: ("idd_ma", 1.4), better: ("idd_ma", 1.2)})
    assert found["worst"]["idd_ma"] == (pytest.approx(1.4), worse)


def test_point_without_a_unity_crossing_makes_the_candidate_infeasible():
    found = judged(loops={("ss", -40): np.full(201, 0.5 + 0j)})
    assert not found["feasible"]
    assert found["constraints"]["judged"] == 1
    assert "ss, -40 C: loop gain: no unity crossing" in found["unjudged"]


def test_low_phase_margin_is_infeasible_whatever_its_ugf():
    # finding R40: 17.6 degrees and a high UGF at one point
    found = judged(loops={("ss", -40): two_pole(70, 300, 17.6)})
    assert not found["feasible"]
    assert found["constraints"]["pm_margin"] > 0


# NOISE AND PSRR
def test_noise_and_psrr_against_hand_figures():
    loop = two_pole(70, 260, 70)
    # T at 1 MHz by hand, and the follower's gain T/(1+T) that refers the output noise to the input
    p2 = 260e6 * math.tan(math.radians(70))
    p1 = 260e6 / 10 ** (70 / 20)
    t = 10 ** (70 / 20) / ((1 + 1j * 1e6 / p1) * (1 + 1j * 1e6 / p2))
    found = measure.stretch(FREQUENCY, loop, 0.0316 + 0.01j, 8e-9)
    assert found["noise_nv_rthz"] == pytest.approx(8 / abs(t / (1 + t)), rel=1e-3)
    assert found["psrr_db"] == pytest.approx(-20 * math.log10(abs(0.0316 + 0.01j)), abs=1e-6)


@pytest.mark.parametrize("points", [(("ss", 125), ("ff", -40)), (("ff", -40), ("ss", 125))])
def test_worst_noise_and_psrr_in_both_orders(points):
    worse, better = points
    found = judged(stretch={worse: {"supply_gain": 0.05, "output_noise": 12e-9},
                            better: {"supply_gain": 0.02, "output_noise": 10e-9}})
    noise, at = found["worst"]["noise_nv_rthz"]
    assert at == worse and noise == pytest.approx(12, rel=0.01)
    psrr, at = found["worst"]["psrr_db"]
    assert at == worse and psrr == pytest.approx(-20 * math.log10(0.05), abs=1e-6)


@pytest.mark.parametrize("figures, message", [
    ({"supply_gain": complex(np.nan, 0)}, "psrr_db: not a finite figure"),
    ({"supply_gain": 0j}, "psrr_db: not a finite figure"),
    ({"output_noise": np.inf}, "noise_nv_rthz: not a finite figure"),
])
def test_garbled_noise_or_psrr_leaves_the_point_unjudged(figures, message):
    found = judged(stretch={("tt", 27): figures})
    assert not found["feasible"]
    assert found["unjudged"] == [f"tt, 27 C: {message}"]


def test_missing_noise_run_is_infeasible():
    placed = {"vcm": 0.6, "low": 0.5, "high": 0.7, "needed": 0.11, "sigma_mv": 1.0, "best_slack": 0.05}
    small = {point: small_signal(two_pole(70, 260, 70)) for point in POINTS}
    del small[("ff", 125)]["output_noise"]
    with pytest.raises(measure.Infeasible, match="no noise or PSRR run"):
        measure.judge(placed, {point: reduced() for point in POINTS}, small, 5000.0)
