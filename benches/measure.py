"""Figures of the nascam benches from ngspice waveforms (wrdata with wr_singlescale and wr_vecnames)."""

import math
from pathlib import Path

import numpy as np

from pattern import BITS, WORDS


class WaveformError(ValueError):
    """A waveform file that is missing, garbled or lacks a signal that a figure needs."""


# WAVEFORMS
def read_waveforms(path, scale="time"):
    """{name: array} of a wrdata file; its scale first (time, or a sweep's v-sweep or frequency, which may
    restart in a nested sweep). Names are lower case, as ngspice writes them."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file (did the simulation run?)")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: the first line must name the columns, starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a value is not a number: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if scale == "time" and np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"the waveforms have no signal {name}") from None


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:.4g} s is outside the simulated time {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, values))


def crossings(time, values, level, direction="either", start=None, stop=None):
    """Times at which values cross level, by linear interpolation: 'rise', 'fall' or 'either'."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        v0, v1 = values[index], values[index + 1]
        t = time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        if (start is None or t >= start) and (stop is None or t <= stop):
            found.append(float(t))
    return found


def first_crossing(time, values, level, direction, start, stop, what):
    found = crossings(time, values, level, direction, start, stop)
    if not found:
        raise WaveformError(f"{what} does not {direction} through {level:.3g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[0]


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s is outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def worst(values, pick):
    """The least (pick=min) or greatest (pick=max) of values; fails on an empty list."""
    values = list(values)
    if not values:
        raise WaveformError("no value to take the worst of")
    return pick(values)


# ARRAY
def array_figures(waves, pattern, vdd, words=range(WORDS)):
    """Matchline margin, droop, distances to REF and wrong decisions of every measured search.

    The first search only sets up the matchlines' history and every later search is measured, unless the run
    starts from the operating point, where the first search is measured too. The margin is
    the lowest full-match ML at LAT less the highest single-miss ML at LAT over the measured searches; the
    precharge levels at the end of precharge are those of every word in them, whatever its history. LAT's rise
    is taken from 10 to 90% of the supply. MATCH is read 0.3 ns after LAT falls, when the output latch holds it.
    Signals: clk, pre, lat, slen, supply, and ml<w>, ref<w>, match<w> for each word in words.
    """
    time = signal(waves, "time")
    half = vdd / 2
    period = pattern.period_ns * 1e-9
    contents = pattern.contents()
    searches = [index for index, operation in enumerate(pattern.operations) if operation.kind == "search"]
    setup = 0 if pattern.start == "op" else 1
    if len(searches) < setup + 1:
        raise WaveformError("the array pattern needs a set-up search and at least one measured search" if setup else
                            "the array pattern needs at least one search")
    figures = {"errors": 0}
    full, single, droops, full_distances, miss_distances, levels, done, rises = [], [], [], [], [], [], [], []
    energy = None
    for count, index in enumerate(searches):
        edge = first_crossing(time, signal(waves, "clk"), half, "rise", pattern.edge_ns(index) * 1e-9 - period / 4,
                              pattern.edge_ns(index) * 1e-9 + period / 4, "CLK")
        precharge_end = first_crossing(time, signal(waves, "pre"), half, "fall", edge - period / 4, edge + period / 2, "PRE")
        lat = first_crossing(time, signal(waves, "lat"), half, "rise", edge, edge + period, "LAT")
        rises.append(first_crossing(time, signal(waves, "lat"), 0.9 * vdd, "rise", lat, edge + period, "LAT")
                     - first_crossing(time, signal(waves, "lat"), 0.1 * vdd, "rise", edge, lat, "LAT"))
        # A decision counts once the amplifier has been reset after LAT's fall and the output latch alone holds it.
        lat_fall = first_crossing(time, signal(waves, "lat"), half, "fall", lat, edge + period, "LAT")
        decided = min(lat_fall + 0.3e-9, edge + period - 0.05e-9, time[-1])
        if pattern.operations[index].energy:
            energy = -vdd * integral(time, signal(waves, "supply"), edge, edge + period)
        key = pattern.operations[index].data
        slen = signal(waves, "slen")
        slen_rise = first_crossing(time, slen, half, "rise", edge, edge + period / 2, "SLEN")
        done.append(first_crossing(time, slen, half, "fall", slen_rise, edge + period, "SLEN") - edge)
        for word in words:
            misses = bin(contents[index][word] ^ key).count("1")
            ml = signal(waves, f"ml{word}")
            at_lat, ref = value_at(time, ml, lat), value_at(time, signal(waves, f"ref{word}"), lat)
            matched = value_at(time, signal(waves, f"match{word}"), decided) > half
            figures["errors"] += matched != (misses == 0)
            if count < setup:
                continue
            start = value_at(time, ml, precharge_end)
            levels.append(start)
            if misses == 0:
                droops.append(start - at_lat)
                full.append(at_lat)
                full_distances.append(at_lat - ref)
            elif misses == 1:
                single.append(at_lat)
                miss_distances.append(ref - at_lat)
    if not full or not single:
        raise WaveformError("the measured searches need both a full match and a single miss")
    figures |= {
        "margin_mv": 1e3 * (worst(full, min) - worst(single, max)),
        "droop_mv": 1e3 * worst(droops, max),
        "dist_full_mv": 1e3 * worst(full_distances, min),
        "dist_miss_mv": 1e3 * worst(miss_distances, min),
        "vpre_min_mv": 1e3 * worst(levels, min),
        "vpre_max_mv": 1e3 * worst(levels, max),
        "vpre_spread_mv": 1e3 * (worst(levels, max) - worst(levels, min)),
        "edge_done_ns": 1e9 * worst(done, max),
        "lat_rise_ns": 1e9 * worst(rises, max),
    }
    if energy is not None:
        figures["energy_core_pj"] = 1e12 * energy
    return figures


# REPLICA
def replica_figures(waves, pattern, vdd, codes=range(8)):
    """Every code's figures from one replica search: the lines at that code's LAT, read from the waveforms.

    Word 0 matches in full and word 1 misses by one bit. The timer runs on the loaded delay line at the last
    code; lat_code<c> are unloaded copies, so each copy's LAT is moved by the load's delay, which the loaded
    line and the last copy give. DONE (SLEN falling) follows LAT by the decision replica, the same at every code.
    Returns {code: figures} with errors (lines on the wrong side of their REF), margin, distances and DONE.
    """
    time = signal(waves, "time")
    half = vdd / 2
    searches = [index for index, operation in enumerate(pattern.operations) if operation.kind == "search"]
    if len(searches) != 1:
        raise WaveformError("the replica pattern must hold exactly one search")
    nominal = pattern.edge_ns(searches[0]) * 1e-9
    period = pattern.period_ns * 1e-9
    edge = first_crossing(time, signal(waves, "clk"), half, "rise", nominal - period / 4, nominal + period / 4, "CLK")
    stop = time[-1]
    lat = first_crossing(time, signal(waves, "lat"), half, "rise", edge, stop, "LAT")
    slen_rise = first_crossing(time, signal(waves, "slen"), half, "rise", edge, stop, "SLEN")
    done = first_crossing(time, signal(waves, "slen"), half, "fall", slen_rise, stop, "SLEN")
    copies = {code: first_crossing(time, signal(waves, f"lat_code{code}"), half, "rise", edge, stop, f"LAT of code {code}")
              for code in codes}
    load = lat - copies[codes[-1]]
    matched, missed = (value_at(time, signal(waves, name), stop) > half for name in ("match0", "match1"))
    figures = {}
    for code in codes:
        at = copies[code] + load
        if at > stop:
            raise WaveformError(f"LAT of code {code} falls after the end of the run")
        full, miss = value_at(time, signal(waves, "ml0"), at), value_at(time, signal(waves, "ml1"), at)
        ref_full, ref_miss = value_at(time, signal(waves, "ref0"), at), value_at(time, signal(waves, "ref1"), at)
        figures[code] = {"errors": int(full <= ref_full) + int(miss >= ref_miss),
                         "margin_mv": 1e3 * (full - miss), "dist_full_mv": 1e3 * (full - ref_full),
                         "dist_miss_mv": 1e3 * (ref_miss - miss), "edge_lat_ns": 1e9 * (at - edge),
                         "edge_done_ns": 1e9 * (done - lat + at - edge)}
    figures[codes[-1]]["latch_errors"] = int(not matched) + int(missed)
    return figures


# MACRO
def _bus(waves, time, names, at, half):
    return sum((value_at(time, signal(waves, name), at) > half) << bit for bit, name in enumerate(names))


def macro_figures(waves, pattern, vdd, supply="supply"):
    """Output errors, search time, output hold time, energy and edge spacings of a whole-macro run.

    The hold time is the earliest change of any output after a search edge; the search time the latest.
    Every MATCH must be cleared below a quarter of the supply when LAT rises: clear_errors counts those that are not.
    Energy is taken over one period from the marked search's edge, from the supply and from every supply_<block>.

    errors counts wrong ADDR or HIT after reset and 4 ns after every search edge, and every stored bit of a
    written word that differs from its data at the end of the run.
    """
    time = signal(waves, "time")
    half = vdd / 2
    period = pattern.period_ns * 1e-9
    outputs = [f"addr{bit}" for bit in range(4)] + ["hit"]
    errors, lines, times, holds, energy = 0, [], [], [], None
    cleared, uncleared = [], 0
    spacings = {name: [] for name in ("pre_slen", "srst_slen", "srst_lat", "latlow_prehigh", "key_slen")}
    edge_slen, edge_lat, edge_done = [], [], []

    # RESET
    at = pattern.reset_check_ns * 1e-9
    if _bus(waves, time, outputs[:4], at, half) or value_at(time, signal(waves, "hit"), at) > half:
        errors += 1
        lines.append("reset: ADDR or HIT not 0 after reset")

    # SEARCHES
    expected = {index: (key, address, hit) for index, key, address, hit in pattern.expected()}
    for index, operation in enumerate(pattern.operations):
        if operation.kind != "search":
            continue
        nominal = pattern.edge_ns(index) * 1e-9
        edge = first_crossing(time, signal(waves, "clk"), half, "rise", nominal - period / 4, nominal + period / 4, "CLK")
        key, address, hit = expected[index]
        got = [(_bus(waves, time, outputs[:4], edge + when, half), int(value_at(time, signal(waves, "hit"), edge + when) > half))
               for when in (4e-9, period - 0.1e-9)]
        wrong = any(pair != (address, hit) for pair in got)
        errors += wrong
        last = [crossing for name in outputs for crossing in crossings(time, signal(waves, name), half, "either", edge, edge + period)]
        times.append(max(last, default=edge) - edge)
        if last:
            holds.append(min(last) - edge)
        lines.append(f"search {key:04X}: ADDR {got[0][0]:2d} HIT {got[0][1]} at 4 ns (expected {address:2d} {hit}), "
                     f"valid {1e9 * times[-1]:.3f} ns{'  WRONG' if wrong else ''}")
        pre_fall = first_crossing(time, signal(waves, "pre"), half, "fall", edge - period / 4, edge + period / 2, "PRE")
        srst_fall = first_crossing(time, signal(waves, "srst"), half, "fall", edge, edge + period / 2, "SRST")
        slen_rise = first_crossing(time, signal(waves, "slen"), half, "rise", edge, edge + period / 2, "SLEN")
        lat_rise = first_crossing(time, signal(waves, "lat"), half, "rise", edge, edge + period, "LAT")
        held = [value_at(time, signal(waves, f"match{word}"), lat_rise) for word in range(WORDS)]
        cleared.append(max(held))
        uncleared += sum(level > vdd / 4 for level in held)
        lat_fall = first_crossing(time, signal(waves, "lat"), half, "fall", lat_rise, edge + period, "LAT")
        slen_fall = first_crossing(time, signal(waves, "slen"), half, "fall", slen_rise, edge + period, "SLEN")
        pre_rise = first_crossing(time, signal(waves, "pre"), half, "rise", lat_fall - 0.5e-9, edge + period, "PRE")
        key_changes = [crossing for bit in range(BITS) for crossing in
                       crossings(time, signal(waves, f"keyq{bit}"), half, "either", edge - period / 2, slen_rise)]
        spacings["pre_slen"].append(slen_rise - pre_fall)
        spacings["srst_slen"].append(slen_rise - srst_fall)
        spacings["srst_lat"].append(lat_rise - srst_fall)
        spacings["latlow_prehigh"].append(pre_rise - lat_fall)
        spacings["key_slen"].append(slen_rise - max(key_changes, default=edge - period / 2))
        edge_slen.append(slen_rise - edge)
        edge_lat.append(lat_rise - edge)
        edge_done.append(slen_fall - edge)
        if operation.energy:
            energy = {name: -vdd * integral(time, signal(waves, name), edge, edge + period)
                      for name in [supply] + [other for other in waves if other.startswith(supply + "_")]}

    # IDLE: the supply current with PRE high just before the first edge, after reset
    first = pattern.edge_ns(0) * 1e-9
    idle = -integral(time, signal(waves, supply), first - 0.6e-9, first - 0.1e-9) / 0.5e-9

    # STORED WORDS
    final = pattern.contents()[-1]
    for word in pattern.written_words():
        for bit in range(BITS):
            stored = value_at(time, signal(waves, f"q{word}_{bit}"), time[-1]) > half
            if stored != bool((final[word] >> bit) & 1):
                errors += 1
                lines.append(f"word {word} bit {bit}: stored {int(stored)}, written {(final[word] >> bit) & 1}")

    figures = {"errors": errors, "t_search_ns": 1e9 * worst(times, max), "t_hold_ns": 1e9 * worst(holds, min)}
    figures["idle_ua"] = 1e6 * idle
    figures |= {"clear_errors": uncleared, "match_clear_mv": 1e3 * worst(cleared, max)}
    if energy is not None:
        figures["energy_pj"] = 1e12 * energy.pop(supply)
        figures |= {f"energy_{name.removeprefix(supply + '_')}_pj": 1e12 * value for name, value in energy.items()}
    figures |= {"edge_slen_ns": 1e9 * worst(edge_slen, max), "edge_lat_ns": 1e9 * worst(edge_lat, max),
               "edge_done_ns": 1e9 * worst(edge_done, max)}
    figures |= {f"spacing_{name}_ns": 1e9 * worst(values, min) for name, values in spacings.items()}
    return figures, lines


def write_figures(figures, stream):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise WaveformError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=stream)
