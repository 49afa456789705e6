import math

import numpy as np
import pytest

import margin


def flat_table(current, top=1.5):
    """A pull-down that draws the same current at every line and gate voltage above zero gate."""
    line = np.array([0.0, top])
    gate = np.array([0.0, 0.1, top])
    return margin.CurrentTable(line, gate, np.array([[0.0, 0.0], [current, current], [current, current]]))


def step(at, top=1.2):
    return margin.Waveform(np.array([0.0, at, at + 1e-15, 1e-8]), np.array([0.0, 0.0, top, top]))


# TABLES
def test_current_table_interpolates_both_axes():
    table = margin.CurrentTable(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([[0.0, 1.0], [2.0, 4.0]]))
    assert table(0.5, 0.0) == pytest.approx(0.5)
    assert table(0.5, 1.0) == pytest.approx(3.0)
    assert table(0.5, 0.5) == pytest.approx(1.75)
    assert table(2.0, 2.0) == pytest.approx(4.0)         # clamped at the corner


@pytest.mark.parametrize("line, gate, current", [
    ([0.0, 1.0], [0.0, 1.0], [[0.0, 1.0, 2.0], [0.0, 1.0, 2.0]]),   # shape
    ([1.0, 0.0], [0.0, 1.0], [[0.0, 1.0], [0.0, 1.0]]),             # falling axis
    ([0.0, 1.0], [0.0, 1.0], [[0.0, np.nan], [0.0, 1.0]]),          # not finite
])
def test_bad_current_table_fails(line, gate, current):
    with pytest.raises(margin.ModelError):
        margin.CurrentTable(np.array(line), np.array(gate), np.array(current))


# PRECHARGE AND CAPACITANCE
def test_evaluation_level_adds_the_step():
    assert margin.evaluation_level(0.50, -0.015) == pytest.approx(0.485)


def test_kt_over_c():
    # k T / C at 27 C on 30 fF: 0.3717 mV
    assert margin.kt_over_c_noise(30e-15, 27) == pytest.approx(3.717e-4, rel=1e-3)
    with pytest.raises(margin.ModelError):
        margin.kt_over_c_noise(0.0, 27)


def test_line_capacitance_cancels_the_dc_current():
    # 20 fF ramped at 2 V/ns both ways, with 5 uA of leakage in both directions
    slope, leakage = 2e9, 5e-6
    up, down = 20e-15 * slope + leakage, -20e-15 * slope + leakage
    assert margin.line_capacitance([up], [down], slope)[0] == pytest.approx(20e-15)
    with pytest.raises(margin.ModelError):
        margin.line_capacitance([down], [up], slope)


# LINES
def test_constant_current_discharges_linearly():
    # 30 uA out of 30 fF: 1 V/ns from the moment the gate rises at 0.2 ns
    times, volts = margin.line_voltage(0.0, 0.6e-9, 0.5, flat_table(30e-6), lambda v: 30e-15, step(0.2e-9))
    assert margin.level_at(times, volts, 0.2e-9) == pytest.approx(0.5, abs=2e-3)
    assert margin.level_at(times, volts, 0.5e-9) == pytest.approx(0.2, abs=3e-3)


def test_resistive_pull_down_is_exponential():
    line = np.linspace(0, 1, 101)
    table = margin.CurrentTable(line, np.array([0.0, 1.0]), np.vstack([line / 10e3, line / 10e3]))
    times, volts = margin.line_voltage(0.0, 0.5e-9, 0.8, table, lambda v: 20e-15, margin.Waveform(np.array([0.0, 1.0]), np.array([1.0, 1.0])))
    # tau = 10 kOhm x 20 fF = 0.2 ns
    assert margin.level_at(times, volts, 0.4e-9) == pytest.approx(0.8 * math.exp(-2), rel=2e-3)


def test_coupling_follows_the_searchline_swing():
    swing = margin.Waveform(np.array([0.0, 0.1e-9, 0.2e-9, 1e-9]), np.array([0.0, 0.0, 1.0, 1.0]))
    times, volts = margin.line_voltage(0.0, 0.4e-9, 0.5, flat_table(0.0), lambda v: 30e-15, step(1.0), 0.004, swing)
    assert margin.level_at(times, volts, 0.05e-9) == pytest.approx(0.5)
    assert margin.level_at(times, volts, 0.3e-9) == pytest.approx(0.504)


def test_excess_current_scales_with_the_line():
    # 15 uA measured at 0.6 V draws V / 0.6 V of it: from 0.3 V over 0.1 ns on 30 fF, V = 0.3 exp(-t I / (0.6 C))
    excess = margin.Waveform(np.array([0.0, 0.1e-9, 0.1e-9 + 1e-15, 1e-8]), np.array([15e-6, 15e-6, 0.0, 0.0]))
    times, volts = margin.line_voltage(0.0, 0.2e-9, 0.3, flat_table(0.0), lambda v: 30e-15, step(1.0),
                                       excess=excess, hold=0.6)
    assert margin.level_at(times, volts, 0.2e-9) == pytest.approx(0.3 * math.exp(-0.1e-9 * 15e-6 / (0.6 * 30e-15)), rel=2e-3)


def test_level_outside_the_run_fails():
    times, volts = np.array([0.0, 1e-9]), np.array([0.5, 0.4])
    with pytest.raises(margin.ModelError):
        margin.level_at(times, volts, 2e-9)


def test_margin_and_distances_signs():
    assert margin.margin(0.48, 0.18) == pytest.approx(0.30)
    assert margin.distances(0.48, 0.18, 0.33) == pytest.approx((0.15, 0.15))
    assert margin.distances(0.48, 0.10, 0.40) == pytest.approx((0.08, 0.30))
    assert margin.current_sensitivity(0.19, 0.20, 0.01) == pytest.approx(-1.0)


# OFFSET AND NOISE
def test_sigmas():
    assert margin.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert margin.relative_sigma([9e-6, 11e-6]) == pytest.approx(math.sqrt(2) * 1e-6 / 10e-6)
    assert margin.combined_sigma(3.0, 4.0) == pytest.approx(5.0)
    with pytest.raises(margin.ModelError):
        margin.sample_sigma([1.0])
    with pytest.raises(margin.ModelError):
        margin.relative_sigma([-1e-6, -2e-6])


def test_white_noise_over_an_integration_window():
    # S = 20 nV/sqrt(Hz) over T = 100 ps: sigma^2 = S^2 / (2 T)
    frequency = np.logspace(5, 13, 4000)
    sigma = margin.integrated_noise(frequency, np.full_like(frequency, 20e-9), 100e-12)
    assert sigma == pytest.approx(20e-9 / math.sqrt(2 * 100e-12), rel=0.02)
    assert margin.integrated_noise(frequency, np.full_like(frequency, 20e-9), 400e-12) == pytest.approx(sigma / 2, rel=0.02)


def test_noise_spectrum_too_short_fails():
    frequency = np.logspace(5, 9, 50)
    with pytest.raises(margin.ModelError):
        margin.integrated_noise(frequency, np.full_like(frequency, 20e-9), 100e-12)


# ERROR RATE
@pytest.mark.parametrize("x, expected", [(0.0, math.log10(0.5)), (6.0, math.log10(9.8659e-10)), (8.0, math.log10(6.2210e-16))])
def test_gaussian_tail(x, expected):
    assert margin.q_log10(x) == pytest.approx(expected, abs=1e-3)


def test_gaussian_tail_is_continuous_where_the_branch_changes():
    assert margin.q_log10(30.0 - 1e-9) == pytest.approx(margin.q_log10(30.0 + 1e-9), abs=1e-6)
    assert margin.q_log10(40.0) < margin.q_log10(30.0)


def test_decision_error_counts_the_offset_against_the_distance():
    # 60 mV from REF with 10 mV sigma is 6 sigma; a 20 mV offset towards the line leaves 4 sigma
    assert margin.decision_error_log10(0.060, 0.0, 0.010) == pytest.approx(margin.q_log10(6.0))
    assert margin.decision_error_log10(0.060, 0.020, 0.010) == pytest.approx(margin.q_log10(4.0))
    assert margin.decision_error_log10(0.060, -0.020, 0.010) == pytest.approx(margin.q_log10(8.0))


def test_search_error_adds_sixteen_decisions():
    assert margin.search_error_log10(-12.0, -12.0) == pytest.approx(math.log10(16e-12))
    assert margin.search_error_log10(-12.0, -40.0) == pytest.approx(-12.0)
    assert margin.search_error_log10(-40.0, -12.0) == pytest.approx(math.log10(15e-12))
    assert margin.search_error_log10(math.log10(0.1), math.log10(0.1)) == pytest.approx(math.log10(1 - 0.9**16))


def test_guard_counts_codes_above_the_smallest():
    rates = {0: -5.0, 1: -8.0, 2: -9.5, 3: -12.0}
    assert margin.guard(0, rates) == 2
    assert margin.guard(2, rates) == 0
    assert margin.guard(0, {0: -5.0, 1: -6.0}) is None
    with pytest.raises(margin.ModelError):
        margin.guard(4, rates)


# THE WHOLE MODEL
def parameters():
    """Flat pull-downs: the miss falls at 1 V/ns and REF at 0.25 V/ns from 0.1 ns; leakage 0.03 V/ns."""
    c = 30e-15
    return margin.Parameters(
        temp_c=27.0, v_pre_ml=0.70, v_pre_ref=0.69, feedthrough_ml=-0.02, feedthrough_ref=-0.01, coupling_ml=0.0,
        capacitance_ml=lambda v: c, capacitance_ref=lambda v: c,
        full=flat_table(0.9e-6), miss=flat_table(30e-6), replica=flat_table(7.5e-6),
        searchline=step(0.1e-9), replica_gate=step(0.1e-9),
        replica_excess=margin.Waveform(np.array([0.0, 1e-8]), np.array([0.0, 0.0])), replica_hold=0.6, start=0.0, lat={0: 0.3e-9, 1: 0.4e-9},
        sigma_precharge=0.004, sigma_latch=0.003, offset_latch=0.0, spread_stack=0.02, spread_replica=0.05,
        noise_latch=0.001)


def test_levels_and_margin_of_every_code():
    figures = margin.levels(parameters())
    # code 0: 0.2 ns of discharge; full 0.68 - 0.006, miss 0.68 - 0.2, REF 0.68 - 0.05
    assert figures[0]["full"] == pytest.approx(0.674, abs=2e-3)
    assert figures[0]["miss"] == pytest.approx(0.48, abs=3e-3)
    assert figures[0]["ref"] == pytest.approx(0.63, abs=2e-3)
    assert figures[1]["margin"] - figures[0]["margin"] == pytest.approx(0.097, abs=3e-3)


def test_predicted_sigmas():
    figures = margin.predict(parameters())
    # the miss has fallen 0.3 V at code 1: 2% of the stack current moves it 6 mV; REF's 5% of 0.075 V is 3.75 mV
    assert figures[1]["sigma_stack"] == pytest.approx(0.006, rel=0.03)
    assert figures[1]["sigma_replica"] == pytest.approx(0.00375, rel=0.03)
    assert figures[1]["sigma_s3"] == pytest.approx(math.sqrt(0.004**2 + 0.003**2 + 0.006**2 + 0.00375**2), rel=0.02)
    assert figures[1]["ser_log10"] < figures[0]["ser_log10"] < 0
    # noise alone: 1 mV latch noise and both lines' kT/C (0.37 and 0.37 mV) against the nearer line
    noise = math.sqrt(0.001**2 + 2 * (3.717e-4) ** 2)
    assert figures[1]["noise"] == pytest.approx(noise, rel=1e-3)
    nearer = min(figures[1]["dist_full"], figures[1]["dist_miss"])
    assert figures[1]["noise_log10"] == pytest.approx(margin.q_log10(nearer / noise) + math.log10(15 if nearer == figures[1]["dist_miss"] else 1), abs=0.5)
    assert figures[1]["ser_log10"] >= figures[1]["offset_log10"] > figures[1]["noise_log10"]


def prediction(rate, distance, sigma):
    return {"ser_log10": rate, "offset_log10": rate - 1.0, "noise_log10": -100.0 - rate, "distance_sigmas": distance,
            "sigma_s3": sigma}


@pytest.mark.parametrize("swap", [False, True])
def test_worse_of_two_searches_takes_either_order(swap):
    clocked = {0: prediction(-8.0, 5.0, 0.030), 1: prediction(-12.0, 7.0, 0.028)}
    idle = {0: prediction(-9.0, 4.5, 0.025), 1: prediction(-11.0, 7.5, 0.031)}
    first, second = (idle, clocked) if swap else (clocked, idle)
    figures = margin.worse(first, second)
    assert figures[0]["ser_log10"] == -8.0 and figures[1]["ser_log10"] == -11.0
    assert figures[0]["offset_log10"] == -9.0 and figures[0]["noise_log10"] == -91.0
    # the nearer search's distance comes with its own sigma
    assert figures[0]["distance_sigmas"] == 4.5 and figures[0]["sigma_s3"] == 0.025
    assert figures[1]["distance_sigmas"] == 7.0 and figures[1]["sigma_s3"] == 0.028


def test_worse_of_searches_over_other_codes_fails():
    with pytest.raises(margin.ModelError):
        margin.worse({0: prediction(-8.0, 5.0, 0.03)}, {1: prediction(-8.0, 5.0, 0.03)})
    with pytest.raises(margin.ModelError):
        margin.worse()
