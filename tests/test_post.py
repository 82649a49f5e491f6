"""The benches' figures from synthetic waveforms with known answers."""

import numpy as np
import pytest

from decml import post
from decml.wave import MeasureError

VDD = 1.2
T = np.arange(0, 8e-9, 5e-12)


def pulse(t0, t1, rise=30e-12):
    return VDD * np.clip((T - t0) / rise, 0, 1) * np.clip((t1 + rise - T) / rise, 0, 1)


def sle():
    return pulse(0.2e-9, 0.6e-9) + pulse(1e-9, 2.6e-9) + pulse(3.5e-9, 5.1e-9)


CASE = {"timed_search": "miss", "searches": [{"name": "hit", "match": True}, {"name": "miss", "match": False}]}


def word_waves(out_falls_at=4.3e-9, match_hi=(2.7e-9, 3.6e-9), a2_rise=2.0e-9, dip=None):
    """SLE pin pulses at 0.2 (power-up), 1.0 and 3.5 ns (SLE high 1.6 ns); times are from the pin."""
    out = VDD - pulse(out_falls_at, 5.8e-9) - (pulse(*dip) if dip else 0)
    match = pulse(*match_hi)
    return {"time": T, "v(sle_pin)": sle(), "v(word_out)": out, "v(match)": match,
            "v(xw.match_a2)": pulse(a2_rise, 2.8e-9), "v(xw.match_b2)": pulse(a2_rise - 0.1e-9, 2.8e-9),
            "v(xw.xps.ps_match)": pulse(1.2e-9, 2.8e-9),
            "v(evalb)": VDD - pulse(1.4e-9, 2.7e-9) - pulse(3.9e-9, 5.2e-9),
            "v(xw.en0)": pulse(1.3e-9, 2.7e-9) + pulse(3.8e-9, 5.0e-9),
            "v(xw.en_b2)": pulse(1.5e-9, 2.7e-9) + pulse(4.0e-9, 5.0e-9), "v(xw.miss_b2)": pulse(4.2e-9, 5.0e-9)}


def test_word_figures_known_answer():
    figures, misses = post.word_figures(word_waves(), CASE, VDD)
    assert figures["search_errors"] == 0 and misses == []
    # Word_out reaches VDD/2 15 ps after it starts falling; SLE's 50% is 15 ps after 3.5 ns
    assert figures["search_time_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["capture_margin_ps"] == pytest.approx(600, abs=2)
    assert figures["eval_margin_ps"] == pytest.approx(200, abs=2)


def test_stage_delays_add_up_to_the_search_time():
    figures, _ = post.word_figures(word_waves(), CASE, VDD)
    assert figures["sle_to_en0_ps"] == pytest.approx(300, abs=2)
    assert figures["segment1_ps"] == pytest.approx(200, abs=2)
    assert figures["segment2_ps"] == pytest.approx(200, abs=2)
    assert figures["miss_to_out_ps"] == pytest.approx(100, abs=2)
    total = sum(figures[k] for k in ("sle_to_en0_ps", "segment1_ps", "segment2_ps", "miss_to_out_ps"))
    assert total == pytest.approx(figures["search_time_ns"] * 1e3, abs=1)
    # a segment that never decides within SLE high: the stages after it have no figure
    waves = word_waves(out_falls_at=7.9e-9)
    waves["v(xw.miss_b2)"] = 0 * T
    figures, _ = post.word_figures(waves, CASE, VDD)
    assert "segment2_ps" not in figures and "miss_to_out_ps" not in figures and "segment1_ps" in figures


def test_word_out_dip_on_a_match_is_an_error():
    figures, misses = post.word_figures(word_waves(dip=(2.0e-9, 2.1e-9)), CASE, VDD)
    assert figures["search_errors"] >= 1 and "dips" in misses[0]


def test_false_miss_captured_is_an_error():
    figures, misses = post.word_figures(word_waves(match_hi=(7.5e-9, 7.6e-9)), CASE, VDD)
    assert figures["search_errors"] == 1 and "captured MATCH = 0" in misses[0]


def test_missing_search_or_edge_fails():
    waves = word_waves()
    waves["v(sle_pin)"] = pulse(0.2e-9, 0.6e-9) + pulse(1e-9, 2.6e-9)
    with pytest.raises(MeasureError):
        post.word_figures(waves, CASE, VDD)
    # a timed miss that Word_out never shows: an error, and no search time is printed
    figures, misses = post.word_figures(word_waves(out_falls_at=7.9e-9), CASE, VDD)
    assert figures["search_errors"] == 1 and "search_time_ns" not in figures


def test_energy_known_charge_and_sign():
    case = {"measured_search": "b", "searches": [{"name": n, "match": True} for n in "abc"]}
    s = pulse(0.1e-9, 0.2e-9) + pulse(0.3e-9, 0.45e-9) + pulse(3e-9, 3.5e-9) + pulse(5e-9, 5.5e-9)
    # the source delivers 64 uA from 3 ns to 5 ns: 128 fC, times 1.2 V over 64 bits = 2.4 fJ/bit
    current = np.where((T > 3.015e-9) & (T < 5.015e-9), -64e-6, 0.0)
    figures, _ = post.energy_figures({"time": T, "v(sle_pin)": s, "i(vddml)": current}, case, VDD)
    assert figures["ml_energy_fj_per_bit"] == pytest.approx(2.4, rel=0.01)
    assert figures["precharge_current_ua"] == pytest.approx(0, abs=1e-6)
    figures, _ = post.energy_figures({"time": T, "v(sle_pin)": s, "i(vddml)": -current}, case, VDD)
    assert figures["ml_energy_fj_per_bit"] < 0


def test_slice_counts_wrong_bits():
    case = {"keys": ["k0", "k1"], "expected": [[1, 0], [0, 0]]}
    waves = {"time": T, "v(sle_pin)": sle(),
             "v(match0)": pulse(1.5e-9, 2.7e-9), "v(miss0)": pulse(4e-9, 5.2e-9),
             "v(match1)": pulse(4e-9, 5.2e-9), "v(miss1)": pulse(1.5e-9, 2.7e-9)}
    figures, misses = post.slice_figures(waves, case, VDD)
    assert figures["match_errors"] == 1 and "search 1 word 1" in misses[0]
    # a latch that never decides is wrong whatever was expected
    waves["v(miss0)"] = 0 * T
    figures, misses = post.slice_figures(waves, case, VDD)
    assert figures["match_errors"] == 2


def test_energy_needs_a_settled_precharge():
    case = {"measured_search": "b", "searches": [{"name": n, "match": True} for n in "abc"]}
    s = pulse(0.2e-9, 0.6e-9) + pulse(1e-9, 2.5e-9) + pulse(3e-9, 3.5e-9) + pulse(5e-9, 5.5e-9)
    with pytest.raises(MeasureError):
        post.energy_figures({"time": T, "v(sle_pin)": s, "i(vddml)": 0 * T}, case, VDD)


GLITCH = {"glitch_search": "miss", "searches": [{"name": "hit", "match": True}, {"name": "miss", "match": False}]}


def glitch_waves(miss_fires=True, match_peak=0.1):
    # searches at 1 ns and 3.5 ns (SLE high 1.6 ns); EN 0.3 ns and SAE 0.6 ns after each SLE rise
    en = pulse(1.3e-9, 2.6e-9) + pulse(3.8e-9, 5.1e-9)
    sae = pulse(1.6e-9, 2.6e-9) + pulse(4.1e-9, 5.1e-9)
    mlb = np.where(T < 3e-9, 0.45, 0.20)
    match = pulse(1.8e-9, 2.6e-9) + match_peak / VDD * pulse(4.0e-9, 4.2e-9)
    miss = pulse(4.3e-9, 5.1e-9) if miss_fires else 0 * T
    return {"time": T, "v(sle_pin)": sle(), "v(en)": en, "v(sae)": sae, "v(match)": match, "v(miss)": miss,
            "v(mlb)": mlb, "v(vrefh)": 0.32 + 0 * T}


def test_glitch_known_answer():
    figures, misses = post.glitch_figures(glitch_waves(), GLITCH, VDD)
    assert figures["enable_glitch_vdd"] == pytest.approx(0.1 / VDD, rel=0.02)
    assert figures["separation_mv"] == pytest.approx(250, abs=1)
    assert figures["decision_margin_mv"] == pytest.approx(120, abs=1)   # the miss: 0.32 - 0.20 V
    assert figures["decision_errors"] == 0 and misses == []


def test_glitch_counts_a_latch_that_never_decides():
    figures, misses = post.glitch_figures(glitch_waves(miss_fires=False), GLITCH, VDD)
    assert figures["decision_errors"] == 1 and "miss" in misses[0]   # no MISS on the judged search
    # the latch fires MATCH on the one-bit miss: that is the glitch, at full swing
    waves = glitch_waves(miss_fires=False, match_peak=VDD)
    figures, _ = post.glitch_figures(waves, GLITCH, VDD)
    assert figures["enable_glitch_vdd"] == pytest.approx(1.0, rel=0.02) and figures["decision_errors"] == 1
    waves = glitch_waves()
    waves["v(mlb)"] = np.where(T < 3e-9, 0.30, 0.20)   # the match level below the held reference
    waves["v(match)"] = pulse(4.0e-9, 4.2e-9) * 0.1 / VDD
    waves["v(miss)"] = pulse(1.8e-9, 2.6e-9) + pulse(4.3e-9, 5.1e-9)
    figures, misses = post.glitch_figures(waves, GLITCH, VDD)
    assert figures["decision_errors"] == 1 and "hit" in misses[0]
    assert figures["decision_margin_mv"] == pytest.approx(-20, abs=1)


def test_power_up_edges_are_not_clocks():
    waves = word_waves()
    ramp = np.clip(T / 0.1e-9, 0, 1) * VDD
    waves["v(vd)"] = ramp
    waves["v(sle_pin)"] = waves["v(sle_pin)"] + pulse(0.02e-9, 0.05e-9, rise=10e-12)   # a pulse while the supply ramps
    figures, misses = post.word_figures(waves, CASE, VDD)
    assert figures["search_errors"] == 0 and figures["search_time_ns"] == pytest.approx(0.8, abs=2e-3)


def test_eval_margin_takes_the_later_preselect_output_either_way():
    waves = word_waves()
    # !PS_MATCH (the EN0 gate's input) falls 100 ps after PS_MATCH rises: the margin is from it
    waves["v(xw.xps.psmb)"] = VDD - pulse(1.3e-9, 2.8e-9)
    figures, _ = post.word_figures(waves, CASE, VDD)
    assert figures["eval_margin_ps"] == pytest.approx(100, abs=2)
    # a PS_MATCH that falls late on the miss search (EVALB falls at 3.9 ns there) counts too
    waves["v(xw.xps.ps_match)"] = pulse(1.2e-9, 3.9e-9)
    waves["v(evalb)"] = VDD - pulse(1.4e-9, 2.7e-9) - pulse(3.8e-9, 5.0e-9)
    figures, _ = post.word_figures(waves, CASE, VDD)
    assert figures["eval_margin_ps"] == pytest.approx(-100, abs=2)


def test_latch_clocks_against_the_pin_and_en0():
    waves = word_waves()
    # KCKP opens 100 ps after the pin's fall before the timed search (2.6 ns) and closes 150 ps
    # after its rise (3.5 ns); KCK closes 250 ps after; EN0 rises 300 ps after the pin
    waves["v(kckp)"] = pulse(0.2e-9, 0.7e-9) + pulse(1.15e-9, 2.7e-9) + pulse(3.65e-9, 5.2e-9)
    waves["v(kck)"] = pulse(0.2e-9, 0.8e-9) + pulse(1.25e-9, 2.8e-9) + pulse(3.75e-9, 5.3e-9)
    figures, _ = post.word_figures(waves, CASE, VDD)
    assert figures["kckp_open_ps"] == pytest.approx(100, abs=2)
    assert figures["kckp_close_ps"] == pytest.approx(150, abs=2)
    assert figures["kck_close_ps"] == pytest.approx(250, abs=2)
    assert figures["latch_close_to_en0_ps"] == pytest.approx(50, abs=2)


def test_mla_droop_at_the_sle_rise():
    case = dict(CASE, precharge_search="miss")
    waves = word_waves()
    waves["v(vddml)"] = VDD + 0 * T
    # ML_a 1% low at the first search's rise, 2% low at the second's
    waves["v(xw.xb2.mla)"] = np.where(T < 3e-9, 0.99 * VDD, 0.98 * VDD)
    figures, _ = post.word_figures(waves, case, VDD)
    assert figures["mla_b2_droop_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["mla_b2_droop_worst_pct"] == pytest.approx(2.0, abs=1e-6)
    figures, _ = post.word_figures(waves, CASE, VDD)
    assert "mla_b2_droop_pct" not in figures and figures["mla_b2_droop_worst_pct"] == pytest.approx(2.0, abs=1e-6)


def test_times_are_from_the_pin_not_a_buffered_net():
    waves = word_waves()
    # a buffered SLE 300 ps later, as the macro's own tree would give, is not what times the search
    waves["v(sle)"] = np.roll(waves["v(sle_pin)"], int(300e-12 / 5e-12))
    figures, _ = post.word_figures(waves, CASE, VDD)
    assert figures["search_time_ns"] == pytest.approx(0.8, abs=2e-3)
    del waves["v(sle_pin)"]
    with pytest.raises(MeasureError):
        post.word_figures(waves, CASE, VDD)
