from pathlib import Path

import numpy as np
import pytest

import bench
import margin
import measure
import pattern

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


# NETLIST
@pytest.mark.parametrize("text, value", [("16f", 16e-15), ("0.3u", 0.3e-6), ("1e-15", 1e-15), ("2.5p", 2.5e-12), ("10", 10.0)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(bench.BenchError):
        bench.spice_number("f16")


def test_latch_inputs_and_replica_gate():
    ports, devices = bench.subcircuit((CASES / "model_sense.spice").read_text(), "sense")
    assert ports[0] == "line"
    assert bench.latch_inputs(ports, devices) == ("sideline", "sideref")
    # the bleed from ref is gated by PRE, a port: the replica's three-high chain is switched by gon
    assert bench.replica_gate(ports, devices) == "gon"


def test_ambiguous_latch_input_fails():
    ports, devices = bench.subcircuit((CASES / "model_sense_two_pairs.spice").read_text(), "sense")
    with pytest.raises(bench.BenchError):
        bench.latch_inputs(ports, devices)
    # the only chain from ref is switched by SLEN, a port
    with pytest.raises(bench.BenchError):
        bench.replica_gate(ports, devices)


def test_missing_subcircuit_fails():
    with pytest.raises(bench.BenchError):
        bench.subcircuit((CASES / "model_sense.spice").read_text(), "mlsa")


def test_wire_loads():
    loads = bench.wire_loads((CASES / "model_sense.spice").read_text() + "cl_open open 0 60f\n")
    assert loads == {"cw_ref": pytest.approx(11e-15), "cl_open": pytest.approx(60e-15)}
    with pytest.raises(bench.BenchError):
        bench.load(loads, "cw_lat")


# HEADERS
def test_mismatch_header():
    text = bench.mismatch_header((CASES / "model_header_tt.spice").read_text(), seed=42)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert ".option seed=42 klu" in text and "seed=1 " not in text


def test_mismatch_header_of_a_sample_keeps_its_sections():
    text = bench.mismatch_header((CASES / "header_ss_sample.spice").read_text(), seed=42)
    assert "mos_ss_mismatch_mismatch" not in text and "seed=42" in text


def test_mismatch_header_without_mos_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header((CASES / "model_header_no_mos.spice").read_text())


def test_noise_header_drops_klu():
    text = bench.noise_header((CASES / "model_header_tt.spice").read_text())
    assert ".option seed=1 method=gear reltol=1e-4\n" in text


# READING NGSPICE
def test_printed_values():
    values = bench.printed((CASES / "model_op.log").read_text(), ["v(xf.ml)", "v(xf.xsa.ref)", "v_refb0#branch"])
    assert values == {"v(xf.ml)": pytest.approx(0.68912345), "v(xf.xsa.ref)": pytest.approx(0.69012345),
                      "v_refb0#branch": pytest.approx(-2.1e-6)}


@pytest.mark.parametrize("case, names", [("model_op.log", ["v(xf.ml)", "v(xd.ml)"]), ("model_op_garbled.log", ["v(xf.ml)"])])
def test_missing_or_garbled_print_fails(case, names):
    with pytest.raises(bench.BenchError):
        bench.printed((CASES / case).read_text(), names)


def test_latch_offsets():
    offsets = bench.latch_offsets((CASES / "model_latch.log").read_text())
    assert offsets[0] == 0 and offsets[3] == pytest.approx(-0.003) and offsets[4] == pytest.approx(0.004)
    with pytest.raises(bench.BenchError):
        bench.latch_offsets((CASES / "model_latch_missing.log").read_text())


def test_current_table_from_a_nested_sweep():
    waves = measure.read_waveforms(CASES / "model_sweep.dat", "v-sweep")
    table = bench.current_table(waves, "v-sweep", "i(v_m)", "v(g)")
    assert list(table.gate) == [0.0, 0.6, 1.2]
    # the source's current is minus the pull-down's: 1e-5 * v * g out of the line
    assert table(0.4, 1.2) == pytest.approx(4.8e-6)
    assert table(0.2, 0.6) == pytest.approx(1.2e-6)
    # read as one sweep, the line axis restarts
    with pytest.raises(margin.ModelError):
        bench.current_table(waves, "v-sweep", "i(v_m)")


def test_current_table_of_one_sweep_has_no_gate_dependence():
    line = np.array([0.0, 0.3, 0.6])
    flat = bench.current_table({"v-sweep": line, "i(v_m)": -1e-9 * line}, "v-sweep", "i(v_m)")
    assert flat(0.3, 0.0) == flat(0.3, 1.2) == pytest.approx(0.3e-9)


def test_ragged_sweep_fails():
    waves = measure.read_waveforms(CASES / "model_sweep_ragged.dat", "v-sweep")
    with pytest.raises(bench.BenchError):
        bench.current_table(waves, "v-sweep", "i(v_m)", "v(g)")


def test_sweep_read_as_time_fails():
    with pytest.raises(measure.WaveformError):
        measure.read_waveforms(CASES / "model_sweep.dat")


def triangle(capacitance, leakage, top=1.2, ramp=0.5e-9):
    """A line forced up and down at top / ramp with a leakage of leakage * V; ngspice's i is minus the delivered current."""
    time = np.linspace(0, 2 * ramp, 401)
    slope = top / ramp
    volts = np.where(time <= ramp, slope * time, top - slope * (time - ramp))
    delivered = np.where(time <= ramp, capacitance * slope, -capacitance * slope) + leakage * volts
    return time, volts, -delivered


def test_ramp_capacitance():
    grid, c = bench.ramp_capacitance(*triangle(20e-15, 5e-6), 1.2)
    assert np.allclose(c, 20e-15, rtol=1e-3)
    assert grid[0] == pytest.approx(0.06) and grid[-1] == pytest.approx(1.14)


def test_ramp_capacitance_with_swapped_current_fails():
    time, volts, current = triangle(20e-15, 0.0)
    with pytest.raises(margin.ModelError):
        bench.ramp_capacitance(time, volts, -current, 1.2)


def test_ramp_that_never_turns_fails():
    time, volts, current = triangle(20e-15, 0.0)
    half = len(time) // 2
    with pytest.raises(bench.BenchError):
        bench.ramp_capacitance(time[:half], volts[:half], current[:half], 1.2)


def test_pin_capacitances():
    time = np.linspace(0, 1e-9, 1001)
    # 12 fF charged from 0 to 1.2 V at 0.2 ns; PRE discharged 1.2 V at 0.5 ns from 30 fF
    i_lat = np.where((time > 0.2e-9) & (time < 0.25e-9), -12e-15 * 1.2 / 0.05e-9, 0.0)
    i_pre = np.where((time > 0.5e-9) & (time < 0.55e-9), 30e-15 * 1.2 / 0.05e-9, 0.0)
    waves = {"time": time, "i(v_lat)": i_lat, "i(v_pre)": i_pre}
    c = bench.pin_capacitances(waves, {"lat": (0.2, 1), "pre": (0.5, 0)}, 1.2)
    assert c["lat"] == pytest.approx(12e-15, rel=0.02) and c["pre"] == pytest.approx(30e-15, rel=0.02)
    with pytest.raises(bench.BenchError):
        bench.pin_capacitances({"time": time, "i(v_lat)": -i_lat, "i(v_pre)": i_pre}, {"lat": (0.2, 1)}, 1.2)


def test_start_time_of_a_gate():
    time = np.linspace(0, 1e-9, 1001)
    gate = np.clip((time - 0.4e-9) / 0.1e-9, 0, 1) * 1.2
    assert bench.start_time(time, gate, 1.2, 0.0) == pytest.approx(0.402e-9, abs=1e-12)
    with pytest.raises(measure.WaveformError):
        bench.start_time(time, gate, 1.2, 0.6e-9)


def test_integration_window_takes_the_median_copy():
    time = np.linspace(0, 2e-9, 2001)
    waves = {"time": time, "v(lat)": np.clip((time - 0.5e-9) / 0.02e-9, 0, 1) * 1.2}
    for copy, delay in enumerate((0.10e-9, 0.20e-9, 0.30e-9)):
        waves[f"v(x{copy}.dm)"] = np.clip((time - 0.51e-9) / (2 * delay), 0, 1) * 1.2
        waves[f"v(x{copy}.dr)"] = np.zeros_like(time)
    assert bench.integration_window(waves, 1.2, ("dm", "dr"), copies=3) == pytest.approx(0.20e-9, abs=2e-12)
    del waves["v(x1.dm)"]
    with pytest.raises(measure.WaveformError):
        bench.integration_window(waves, 1.2, ("dm", "dr"), copies=3)


# THE SEARCH AND THE COMPARISON
def test_search_of_the_replica():
    search = bench.Search(pattern.load(ROOT / "benches" / "replica.pattern"))
    assert search.key == 0x6A59 and search.miss_data == 0xEA59 and search.bit == 15 and search.line == "slb15"


def test_search_missing_two_bits_fails():
    run = pattern.load(ROOT / "benches" / "replica.pattern")
    run.presets[1] = 0xEA58
    with pytest.raises(bench.BenchError):
        bench.Search(run)


def seen(smallest, done=(1.5, 1.6, 1.7, 1.8, 2.4, 2.5, 2.7, 2.9)):
    return {code: {"edge_done_ns": done[code], "margin_mv": 300.0 + 10 * code} for code in range(8)}


def test_compared_codes():
    assert bench.compared_codes(seen(2), 2, 3) == [2, 3, 4, 5]
    assert bench.compared_codes(seen(0), None, 7) == [7]


@pytest.mark.parametrize("worst", [0, 3])
def test_margin_error_takes_the_worst_code_in_either_place(worst):
    transistors = seen(0)
    model = {code: {"margin": 1e-3 * (transistors[code]["margin_mv"] + (25.0 if code == worst else -5.0))} for code in range(8)}
    assert bench.margin_error(model, transistors, [0, 3]) == pytest.approx(25.0)
    model[worst]["margin"] -= 0.050
    assert bench.margin_error(model, transistors, [0, 3]) == pytest.approx(25.0)
    with pytest.raises(bench.BenchError):
        bench.margin_error(model, transistors, [])


# TWO SEARCHES OF THE TIMING DECK
def ramp(time, at, rise=0.05e-9, top=1.2, fall_at=None):
    """0 V until at, up to top over rise, and down again over rise from fall_at."""
    up = np.clip((time - at) / rise, 0, 1) * top
    if fall_at is not None:
        up = up * (1 - np.clip((time - fall_at) / rise, 0, 1))
    return up


def two_searches():
    """CLK rising at 1 and 6 ns; PRE falls 50 ps after each edge and rises 2 ns after it; the searchline and the
    replica gate start 0.3 ns after the edge (the gate 10 ps later); LAT rises at 1.2 and 1.6 ns after the edges."""
    time = np.linspace(0, 9e-9, 9001)
    waves = {"time": time, "v(clk)": ramp(time, 1e-9, fall_at=3.5e-9) + ramp(time, 6e-9)}
    waves["v(pre)"] = 1.2 - ramp(time, 1.05e-9, fall_at=3e-9) - ramp(time, 6.05e-9)
    waves["v(slb15)"] = ramp(time, 1.3e-9, rise=0.1e-9, fall_at=2.6e-9) + ramp(time, 6.3e-9, rise=0.1e-9)
    waves["v(xsa.sld)"] = ramp(time, 1.31e-9, fall_at=2.6e-9) + ramp(time, 6.31e-9)
    waves["v(lat)"] = ramp(time, 2.2e-9, fall_at=2.4e-9) + ramp(time, 7.6e-9)
    return waves


def test_search_times_of_both_searches():
    waves = two_searches()
    first = bench.search_times(waves, 1.2, 0.0, "slb15", "sld")
    second = bench.search_times(waves, 1.2, first["edge"] + 2.5e-9, "slb15", "sld")
    assert first["edge"] == pytest.approx(1.025e-9, abs=2e-12) and second["edge"] == pytest.approx(6.025e-9, abs=2e-12)
    assert first["pre_begin"] == pytest.approx(1.051e-9, abs=2e-12) and second["pre_fall"] == pytest.approx(6.075e-9, abs=2e-12)
    # the searchline starts first; the gate's own start is kept apart
    assert second["start"] == pytest.approx(6.302e-9, abs=2e-12) and second["gate_start"] == pytest.approx(6.311e-9, abs=2e-12)
    assert second["top"] == pytest.approx(6.398e-9, abs=2e-12)
    assert first["lat"] == pytest.approx(2.225e-9, abs=2e-12) and second["lat"] == pytest.approx(7.625e-9, abs=2e-12)


def test_search_times_with_the_gate_first():
    waves = two_searches()
    waves["v(xsa.sld)"] = ramp(waves["time"], 1.28e-9)
    first = bench.search_times(waves, 1.2, 0.0, "slb15", "sld")
    assert first["start"] == first["gate_start"] == pytest.approx(1.281e-9, abs=2e-12)


def test_search_times_without_a_second_search_fail():
    waves = two_searches()
    waves["v(lat)"] = ramp(waves["time"], 2.2e-9, fall_at=2.4e-9)
    with pytest.raises(measure.WaveformError):
        bench.search_times(waves, 1.2, 3.5e-9, "slb15", "sld")


def test_search_times_without_pre_fail():
    waves = two_searches()
    del waves["v(pre)"]
    with pytest.raises(measure.WaveformError):
        bench.search_times(waves, 1.2, 0.0, "slb15", "sld")


def test_clock_of_the_timing_deck():
    points = bench.clock(5e-9).split()
    assert points[:2] == ["0.0000n", "0"]
    times = [float(value.rstrip("n")) for value in points[0::2]]
    assert times == pytest.approx([0, 1.0, 1.05, 3.5, 3.55, 6.0, 6.05])
    assert points[1::2] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]


def test_window_keeps_the_corners_of_a_ramp():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9])
    values = np.array([0.0, 0.0, 1.2, 1.2])
    times, kept = bench.window((time, values), 0.0, 2e-9)
    assert len(times) <= 6
    assert kept[0] == 0.0 and kept[-1] == pytest.approx(1.2)
    assert np.interp([1.0e-9, 1.05e-9, 1.1e-9], times, kept) == pytest.approx([0.0, 0.6, 1.2], abs=1e-4)


def test_window_holds_a_curve_within_its_tolerance():
    time = np.linspace(0, 2e-9, 2001)
    values = 0.6 * (1 - np.exp(-time / 0.3e-9))
    times, kept = bench.window((time, values), 0.0, 2e-9, tolerance=1e-4)
    grid = np.arange(0.0, 2e-9, 2e-12)
    assert len(times) < len(grid) / 5
    assert np.max(np.abs(np.interp(grid, times, kept) - np.interp(grid, time, values))) <= 1.01e-4
