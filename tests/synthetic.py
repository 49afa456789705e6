"""Synthetic waveforms with known figures, for the measurement tests."""

import numpy as np

import pattern as patterns

STEP = 10e-12


def grid(run):
    return np.arange(0, run.stop_ns * 1e-9 + STEP / 2, STEP)


def steps(time, changes, start, vdd, edge=50e-12):
    """A signal from (time, level) changes, each a linear edge of the given length."""
    values = np.full_like(time, start * vdd)
    level = start
    for at, new in sorted(changes):
        ramp = np.clip((time - at) / edge, 0, 1)
        values = np.where(time >= at, (level + (new - level) * ramp) * vdd, values)
        level = new
    return values


def clock(run, time, vdd):
    changes = []
    for index in range(len(run.operations)):
        edge = run.edge_ns(index) * 1e-9
        changes += [(edge, 1), (edge + run.period_ns * 0.5e-9, 0)]
    return steps(time, changes, 0, vdd)


def array_waves(run, vdd, full=0.6, miss=0.3, ref=0.45, droop=0.01, lat_ns=1.2, levels=None, wrong=()):
    """Matchlines that sit at full (less droop at LAT) when matching and fall to miss at LAT when missing.

    levels: {word: full-match level} overrides full; wrong: words whose MATCH is inverted in every search.
    """
    time = grid(run)
    waves = {"time": time, "clk": clock(run, time, vdd), "supply": np.full_like(time, -1e-3)}
    pre, lat, slen = [], [], []
    contents = run.contents()
    for index, operation in enumerate(run.operations):
        edge = run.edge_ns(index) * 1e-9
        pre += [(edge + 0.1e-9, 0), (edge + 2.2e-9, 1)]
        slen += [(edge + 0.3e-9, 1), (edge + 1.8e-9, 0)]
        lat += [(edge + lat_ns * 1e-9, 1), (edge + 1.9e-9, 0)]
    waves["pre"] = steps(time, pre, 1, vdd)
    waves["slen"] = steps(time, slen, 0, vdd)
    waves["lat"] = steps(time, lat, 0, vdd)
    for word in range(patterns.WORDS):
        top = (levels or {}).get(word, full)
        ml = np.full_like(time, top)
        match = np.zeros_like(time)
        for index, operation in enumerate(run.operations):
            edge = run.edge_ns(index) * 1e-9
            window = (time >= edge + 0.3e-9) & (time < edge + 2.2e-9)
            ramp = np.clip((time - edge - 0.3e-9) / ((lat_ns - 0.3) * 1e-9), 0, 1)
            misses = bin(contents[index][word] ^ operation.data).count("1")
            low = top - droop if misses == 0 else miss
            ml = np.where(window, top + (low - top) * ramp, ml)
            decided = (misses == 0) != (word in wrong)
            after = (time >= edge + (lat_ns + 0.2) * 1e-9) & (time < run.edge_ns(index + 1) * 1e-9 + 0.2e-9)
            match = np.where(after, vdd * decided, match)
        waves[f"ml{word}"] = ml
        waves[f"ref{word}"] = np.full_like(time, ref)
        waves[f"match{word}"] = match
    return waves


def macro_waves(run, vdd, valid_ns=None, wrong_search=None, srst_late=False, stored_wrong=None):
    """A whole-macro run whose outputs settle valid_ns[i] after search i's edge (default 2.0 ns)."""
    time = grid(run)
    waves = {"time": time, "clk": clock(run, time, vdd), "supply": np.full_like(time, -1e-3)}
    expected = run.expected()
    outputs = {name: [] for name in ("addr0", "addr1", "addr2", "addr3", "hit")}
    pre, srst, slen, lat = [], [], [], []
    keys = {bit: [] for bit in range(patterns.BITS)}
    for number, (index, key, address, hit) in enumerate(expected):
        edge = run.edge_ns(index) * 1e-9
        settle = edge + (valid_ns[number] if valid_ns else 2.0) * 1e-9
        if number == wrong_search:
            address ^= 1
        for bit in range(4):
            outputs[f"addr{bit}"] += [(edge + 0.5e-9, 0), (settle, (address >> bit) & 1)]
        outputs["hit"] += [(edge + 0.5e-9, 0), (settle, hit)]
        pre += [(edge + 0.1e-9, 0), (edge + 2.3e-9, 1)]
        srst += [(edge + 0.15e-9, 1), (edge + (0.5 if srst_late else 0.3) * 1e-9, 0)]
        slen += [(edge + 0.4e-9, 1), (edge + 1.8e-9, 0)]
        lat += [(edge + 1.2e-9, 1), (edge + 2.0e-9, 0)]
        for bit in range(patterns.BITS):
            keys[bit].append((edge - run.period_ns * 0.5e-9, (key >> bit) & 1))
    for name, changes in outputs.items():
        waves[name] = steps(time, changes, 0, vdd)
    for name, changes in (("pre", pre), ("srst", srst), ("slen", slen), ("lat", lat)):
        waves[name] = steps(time, changes, 1 if name == "pre" else 0, vdd)
    for bit, changes in keys.items():
        waves[f"keyq{bit}"] = steps(time, changes, 0, vdd)
    final = run.contents()[-1]
    for word in run.written_words():
        for bit in range(patterns.BITS):
            value = (final[word] >> bit) & 1
            if stored_wrong == (word, bit):
                value ^= 1
            waves[f"q{word}_{bit}"] = np.full_like(time, value * vdd)
    return waves
