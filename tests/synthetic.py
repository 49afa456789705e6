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


def array_waves(run, vdd, full=0.6, miss=0.3, ref=0.45, droop=0.01, lat_ns=1.2, levels=None, wrong=(), match_ns=None):
    """Matchlines that sit at full (less droop at LAT) when matching and fall to miss at LAT when missing.

    levels: {word: full-match level} overrides full; wrong: words whose MATCH is inverted in every search.
    LAT falls 1.9 ns after each edge; MATCH settles match_ns after it (default 0.2 ns after LAT rises).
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
            settle = lat_ns + 0.2 if match_ns is None else match_ns
            after = (time >= edge + settle * 1e-9) & (time < run.edge_ns(index + 1) * 1e-9 + 0.2e-9)
            match = np.where(after, vdd * decided, match)
        waves[f"ml{word}"] = ml
        waves[f"ref{word}"] = np.full_like(time, ref)
        waves[f"match{word}"] = match
    return waves


def macro_waves(run, vdd, valid_ns=None, wrong_search=None, srst_late=False, stored_wrong=None, clear_ns=None, blocks=None,
                held_match=None):
    """A whole-macro run whose outputs clear clear_ns[i] (default 0.5 ns) and settle valid_ns[i] (default 2.0 ns)
    after search i's edge. blocks: {name: supply current} of block supplies, which also make up the total.
    Each matching word's MATCH rises with the outputs and falls 0.2 ns after the next edge, before LAT rises;
    held_match = (i, word) keeps that word's MATCH at half the supply until after search i's LAT has risen."""
    time = grid(run)
    waves = {"time": time, "clk": clock(run, time, vdd), "supply": np.full_like(time, -1e-3)}
    for name, current in (blocks or {}).items():
        waves[f"supply_{name}"] = np.full_like(time, current)
    if blocks:
        waves["supply"] = np.full_like(time, sum(blocks.values()))
    expected = run.expected()
    outputs = {name: [] for name in ("addr0", "addr1", "addr2", "addr3", "hit")}
    pre, srst, slen, lat = [], [], [], []
    keys = {bit: [] for bit in range(patterns.BITS)}
    for number, (index, key, address, hit) in enumerate(expected):
        edge = run.edge_ns(index) * 1e-9
        settle = edge + (valid_ns[number] if valid_ns else 2.0) * 1e-9
        clear = edge + (clear_ns[number] if clear_ns else 0.5) * 1e-9
        if number == wrong_search:
            address ^= 1
        for bit in range(4):
            outputs[f"addr{bit}"] += [(clear, 0), (settle, (address >> bit) & 1)]
        outputs["hit"] += [(clear, 0), (settle, hit)]
        pre += [(edge + 0.1e-9, 0), (edge + 2.3e-9, 1)]
        srst += [(edge + 0.15e-9, 1), (edge + (0.5 if srst_late else 0.3) * 1e-9, 0)]
        slen += [(edge + 0.4e-9, 1), (edge + 1.8e-9, 0)]
        lat += [(edge + 1.2e-9, 1), (edge + 2.0e-9, 0)]
        for bit in range(patterns.BITS):
            keys[bit].append((edge - run.period_ns * 0.5e-9, (key >> bit) & 1))
    for name, changes in outputs.items():
        waves[name] = steps(time, changes, 0, vdd)
    contents = run.contents()
    for word in range(patterns.WORDS):
        changes = []
        for number, (index, key, _, _) in enumerate(expected):
            edge = run.edge_ns(index) * 1e-9
            fall = edge + (1.4 if held_match == (number, word) else 0.2) * 1e-9
            changes += [(fall, 0), (edge + (valid_ns[number] if valid_ns else 2.0) * 1e-9, int(contents[index][word] == key))]
        waves[f"match{word}"] = steps(time, changes, 0, vdd)
        if held_match and held_match[1] == word:
            edge = run.edge_ns(expected[held_match[0]][0]) * 1e-9
            window = (time >= edge + 0.2e-9) & (time < edge + 1.4e-9)
            waves[f"match{word}"] = np.where(window, vdd / 2, waves[f"match{word}"])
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


def replica_waves(run, vdd, copy_ns=0.9, code_step_ns=0.05, lat_ns=1.4, done_ns=1.75, swapped_match=False):
    """One replica search: word 0 holds 0.6 V, word 1 falls 0.5 V/ns and both REFs 0.25 V/ns from SLEN rising.

    The unloaded LAT copies start rising copy_ns + code_step_ns * code after the edge, the loaded LAT at lat_ns;
    every edge takes 50 ps, so each crosses half the supply 25 ps after its start.
    """
    time = grid(run)
    edge = run.edge_ns(0) * 1e-9
    slen_at = edge + 0.3e-9
    waves = {"time": time, "clk": clock(run, time, vdd), "supply": np.full_like(time, -1e-3)}
    waves["pre"] = steps(time, [(edge + 0.1e-9, 0), (edge + 2.2e-9, 1)], 1, vdd)
    waves["slen"] = steps(time, [(slen_at, 1), (edge + done_ns * 1e-9, 0)], 0, vdd)
    waves["lat"] = steps(time, [(edge + lat_ns * 1e-9, 1), (edge + 1.9e-9, 0)], 0, vdd)
    for code in range(8):
        waves[f"lat_code{code}"] = steps(time, [(edge + (copy_ns + code_step_ns * code) * 1e-9, 1)], 0, vdd)
    since = np.clip(time - slen_at, 0, None) * 1e9
    waves["ml0"] = np.full_like(time, 0.6)
    waves["ml1"] = np.clip(0.6 - 0.5 * since, 0, None)
    waves["ref0"] = waves["ref1"] = np.clip(0.6 - 0.25 * since, 0, None)
    decided = time >= edge + (lat_ns + 0.2) * 1e-9
    waves["match0"] = np.where(decided, 0.0 if swapped_match else vdd, 0.0)
    waves["match1"] = np.where(decided, vdd if swapped_match else 0.0, 0.0)
    return waves
