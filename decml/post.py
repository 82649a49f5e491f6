"""Figures of the word, energy, slice and glitch benches, from the waveforms each deck writes.

Every search is found from the edges of the SLE pin itself (node sle_pin, the input of the macro's
SLE tree and timing block), and every time is taken from them (R19): the first SLE pulse is the
power-up clock, and each later one is a search of the case, in order. A count that does
not agree with the case, a signal missing from the file or an edge that never comes raises
MeasureError, which the bench's post script turns into a failed run.
"""

import math

import numpy as np

from .wave import MeasureError, at, cross, integral, must_cross, signal, window

CAPTURE_SETTLE = 0.8e-9   # after the SLE pin's fall: the capture branch (two stages), the flop's clock-to-Q
                          # (0.4 ns read the flop before it switched at ss_cold), before the next rise
PIN = "v(sle_pin)"        # the SLE pin


def last_cross(t, y, level, start, stop):
    """Last time in [start, stop] at which y crosses level either way (linear), or None."""
    above = y > level
    when = None
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, y0, y1 = t[i], t[i + 1], y[i], y[i + 1]
        x = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        if start <= x <= stop:
            when = x
    return when


def search_edges(waves, vdd, count):
    """Rises and falls of the SLE pin: the searches' time origins."""
    t, sle = signal(waves, "time"), signal(waves, PIN)
    rises, falls, start = [], [], powered(waves, vdd)
    while True:
        up = cross(t, sle, vdd / 2, True, start)
        if up is None:
            break
        down = cross(t, sle, vdd / 2, False, up)
        if down is None:
            raise MeasureError(f"SLE rises at {up:g} s and never falls")
        rises.append(up)
        falls.append(down)
        start = down
    if len(rises) != count + 1:
        raise MeasureError(f"{len(rises)} SLE pulses, expected the power-up clock and {count} searches")
    return rises[1:], falls[1:]


def powered(waves, vdd):
    """End of the power-up ramp: the first time the core supply reaches 95% of VDD. Edges before
    it are the clock driver powering up, not clocks."""
    t = signal(waves, "time")
    if "v(vd)" not in waves:
        return t[0]
    up = cross(t, signal(waves, "v(vd)"), 0.95 * vdd, True)
    return t[0] if up is None else up


def supply(waves):
    return float(np.max(signal(waves, "v(vd)"))) if "v(vd)" in waves else None


def word_figures(waves, case, vdd):
    """search_errors, search_time_ns, capture_margin_ps, eval_margin_ps, the stage delays, the key
    latches' closing against EN0, ML_a of B2 at the SLE rise, and the list of misses; every time
    from the SLE pin."""
    searches = case["searches"]
    t = signal(waves, "time")
    word_out, match = signal(waves, "v(word_out)"), signal(waves, "v(match)")
    a2, b2 = signal(waves, "v(xw.match_a2)"), signal(waves, "v(xw.match_b2)")
    # the pre-select's outputs: PS_MATCH (the PS_MISS gate's input) and !PS_MATCH (the EN0 gate's)
    pre = [signal(waves, "v(xw.xps.ps_match)")] + ([signal(waves, "v(xw.xps.psmb)")] if "v(xw.xps.psmb)" in waves else [])
    evb = signal(waves, "v(evalb)")
    rises, falls = search_edges(waves, vdd, len(searches))
    errors, misses, margins, eval_margins, search_time, stages = 0, [], [], [], None, {}
    for k, (s, r, f) in enumerate(zip(searches, rises, falls)):
        low = float(np.min(window(t, word_out, r, f)))
        if s["match"] and low < vdd / 2:
            errors += 1
            misses.append(f"{s['name']}: Word_out dips to {low:.3f} V on a match")
        if not s["match"] and low >= vdd / 2:
            errors += 1
            misses.append(f"{s['name']}: Word_out stays high on a miss")
        captured = at(t, match, f + CAPTURE_SETTLE) > vdd / 2
        if captured != s["match"]:
            errors += 1
            misses.append(f"{s['name']}: captured MATCH = {int(captured)}, expected {int(s['match'])}")
        if s["name"] == case["timed_search"]:
            fall = cross(t, word_out, vdd / 2, False, r, f)
            search_time = None if fall is None else fall - r
            stages = stage_delays(waves, vdd, r, f)
        if s["match"]:
            ups = [cross(t, sig, vdd / 2, True, r, f) for sig in (a2, b2)]
            margins.append(f - max(ups) if None not in ups else -math.inf)
        # the pre-select resolves during precharge, once the key latches open after the previous SLE
        # fall: its last edge, either way, on either output, before EVALB falls (DR4)
        lasts = [last_cross(t, y, vdd / 2, falls[k - 1] if k else r - 0.8e-9, f) for y in pre]
        lasts = [x for x in lasts if x is not None]
        if lasts:
            eval_margins.append(must_cross(t, evb, vdd / 2, False, r, f, "EVALB") - max(lasts))
    if not eval_margins:
        raise MeasureError("PS_MATCH never changes in a search, so the EVAL margin (DR4) is not shown")
    figures = {"search_errors": errors, "eval_margin_ps": min(eval_margins) * 1e12}
    if search_time is not None:   # a timed miss that Word_out never shows is an error above, and no time
        figures["search_time_ns"] = search_time * 1e9
    figures.update(stages)
    if margins and all(math.isfinite(m) for m in margins):   # a match that never arrives has no margin
        figures["capture_margin_ps"] = min(margins) * 1e12
    figures.update(latch_figures(waves, case, vdd, rises, falls))
    figures.update(precharge_figures(waves, case, vdd, rises))
    return figures, misses


def latch_figures(waves, case, vdd, rises, falls):
    """The key latches' clocks against the pin (RV1), on the timed search: the pre-select's branch
    (KCKP) opening after the previous pin fall, each branch closing after the pin rise, and EN0's
    rise less the later closing (> 0 when every latch has closed before evaluation starts). The
    branches are single nets here, so their 50% crossing stands for the far latch's."""
    if "v(kck)" not in waves or "v(kckp)" not in waves:
        return {}
    t = signal(waves, "time")
    j = [s["name"] for s in case["searches"]].index(case["timed_search"])
    r, f, before = rises[j], falls[j], falls[j - 1] if j else None
    close = [must_cross(t, signal(waves, n), vdd / 2, True, r, f, n) for n in ("v(kckp)", "v(kck)")]
    out = {"kckp_close_ps": (close[0] - r) * 1e12, "kck_close_ps": (close[1] - r) * 1e12}
    if before is not None:
        out["kckp_open_ps"] = (must_cross(t, signal(waves, "v(kckp)"), vdd / 2, False, before, r, "KCKP") - before) * 1e12
    en0 = cross(t, signal(waves, "v(xw.en0)"), vdd / 2, True, r, f)
    if en0 is not None:
        out["latch_close_to_en0_ps"] = (en0 - max(close)) * 1e12
    return out


def precharge_figures(waves, case, vdd, rises):
    """ML_a of B2 against VDDML at each SLE pin rise, as a droop in % of VDDML (RV2: within 1.5%
    after a miss): the worst over the searches, and the one of the case's precharge_search."""
    if "v(xw.xb2.mla)" not in waves or "v(vddml)" not in waves:
        return {}
    t, mla, vml = signal(waves, "time"), signal(waves, "v(xw.xb2.mla)"), signal(waves, "v(vddml)")
    droop = [(at(t, vml, r) - at(t, mla, r)) / at(t, vml, r) * 100 for r in rises]
    out = {"mla_b2_droop_worst_pct": max(droop)}
    name = case.get("precharge_search")
    if name:
        out["mla_b2_droop_pct"] = droop[[s["name"] for s in case["searches"]].index(name)]
    return out


STAGES = (("sle_to_en0_ps", "v(xw.en0)"), ("segment1_ps", "v(xw.en_b2)"), ("segment2_ps", "v(xw.miss_b2)"))


def stage_delays(waves, vdd, rise, fall):
    """The last-bit miss's path, 50% to 50%: SLE to EN0; EN0 to B2's enable (segment B1 with its
    match and the EN gate of B2); B2's enable to its MISS; MISS_B2 to Word_out falling. They add up
    to the search time. A stage whose edge never comes within SLE high is left out (no figure)."""
    t, out = signal(waves, "time"), {}
    start = rise
    for name, node in STAGES:
        up = cross(t, signal(waves, node), vdd / 2, True, start, fall)
        if up is None:
            return out
        out[name] = (up - start) * 1e12
        start = up
    down = cross(t, signal(waves, "v(word_out)"), vdd / 2, False, start, fall)
    if down is not None:
        out["miss_to_out_ps"] = (down - start) * 1e12
    return out


def energy_figures(waves, case, vdd, bits=64):
    """Match-line energy of the measured search: charge from VDDML over its cycle (SLE rise to the
    next SLE rise) times VDD, per match-line bit; and the mean VDDML current over the last ns of the
    preceding (long) precharge, with the both-halves-miss key still on the search lines (DR2)."""
    searches = case["searches"]
    names = [s["name"] for s in searches]
    j = names.index(case["measured_search"])
    if j == 0 or j + 1 >= len(searches):
        raise MeasureError("the measured search needs a search before it and one after it")
    t, i_ml = signal(waves, "time"), signal(waves, "i(vddml)")
    rises, falls = search_edges(waves, vdd, len(searches))
    charge = -integral(t, i_ml, rises[j], rises[j + 1])     # a source's current is negative when it delivers
    start, stop = rises[j] - 1.0e-9, rises[j] - 0.05e-9
    if start < falls[j - 1] + 1.5e-9:
        raise MeasureError("the precharge before the measured search is too short to show a settled VDDML current")
    idle = -integral(t, i_ml, start, stop) / (stop - start)
    return {"ml_energy_fj_per_bit": charge * vdd / bits * 1e15, "precharge_current_ua": abs(idle) * 1e6}, []


def slice_figures(waves, case, vdd, settle=50e-12):
    """Wrong match-vector bits: each word's latch is read just before the SLE fall, as a capture
    would take it; a word whose MATCH and MISS agree (neither or both high) counts as wrong."""
    keys, expected = case["keys"], case["expected"]
    t = signal(waves, "time")
    rises, falls = search_edges(waves, vdd, len(keys))
    errors, misses = 0, []
    for j, f in enumerate(falls):
        for w, want in enumerate(expected[j]):
            hit = at(t, signal(waves, f"v(match{w})"), f - settle) > vdd / 2
            miss = at(t, signal(waves, f"v(miss{w})"), f - settle) > vdd / 2
            if hit == miss or hit != bool(want):
                errors += 1
                misses.append(f"search {j} word {w}: MATCH {int(hit)} MISS {int(miss)}, expected match {want}")
    return {"match_errors": errors}, misses


def glitch_figures(waves, case, vdd):
    searches = case["searches"]
    names = [s["name"] for s in searches]
    j = names.index(case["glitch_search"])
    t = signal(waves, "time")
    rises, falls = search_edges(waves, vdd, len(searches))
    r, f = rises[j], falls[j]
    # The glitch is judged from the segment's own EN rise: before it, MATCH may still be resetting
    # from the previous search, which the next segment sees as the end of its last enable.
    en_up = must_cross(t, signal(waves, "v(en)"), vdd / 2, True, r, f, "the segment's EN")
    if at(t, signal(waves, "v(match)"), en_up) > vdd / 2:
        raise MeasureError("MATCH is still high from the previous search when EN rises")
    # a latch that decides the miss wrong is a decision error below, and its MATCH is the glitch
    peak = float(np.max(window(t, signal(waves, "v(match)"), en_up, f)))
    figures = {"enable_glitch_vdd": peak / vdd}
    sae = signal(waves, "v(sae)")
    levels, margins, errors, misses = {}, [], 0, []
    for k, s in enumerate(searches):
        when = must_cross(t, sae, vdd / 2, True, rises[k], falls[k], "SAE")
        mlb, ref = at(t, signal(waves, "v(mlb)"), when), at(t, signal(waves, "v(vrefh)"), when)
        figures[f"mlb_at_sae_{s['name']}_v"] = mlb
        figures[f"vrefh_at_sae_{s['name']}_v"] = ref
        levels.setdefault(s["match"], []).append(mlb)
        # the latch's input on the right side of the held reference, and how far (R7)
        margins.append((mlb - ref) if s["match"] else (ref - mlb))
        # its decision, read just before SLE falls as the capture takes it
        hit = at(t, signal(waves, "v(match)"), falls[k] - 50e-12) > vdd / 2
        miss = at(t, signal(waves, "v(miss)"), falls[k] - 50e-12) > vdd / 2
        if hit == miss or hit != s["match"]:
            errors += 1
            misses.append(f"{s['name']}: MATCH {int(hit)} MISS {int(miss)}, expected match {int(s['match'])}")
    if True not in levels or False not in levels:
        raise MeasureError("the glitch case needs a matching and a missing search")
    figures["separation_mv"] = (min(levels[True]) - max(levels[False])) * 1e3
    figures["decision_margin_mv"] = min(margins) * 1e3
    figures["decision_errors"] = errors
    return figures, misses
