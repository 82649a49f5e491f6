#!/usr/bin/env python3
"""Writes the search patterns of the word, energy, glitch and slice benches into tests/cases/
(fixed seeds; the files are committed, and this script regenerates them exactly)."""

import json
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from decml import tcam  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def stored_word(rng, width, p_x, keep):
    bits = ["X" if rng.random() < p_x else rng.choice("01") for _ in range(width)]
    for index in keep:  # bits that a search flips must hold a value
        pos = width - 1 - index
        if bits[pos] == "X":
            bits[pos] = rng.choice("01")
    return "".join(bits)


def fill(word, value):
    return "".join(value if ch == "X" else ch for ch in word)


def word_cases():
    rng = random.Random(80)
    keep = [0, 10, 15, 79, 48, 58, 32, 42, 16, 26] + list(range(64, 80))
    word = stored_word(rng, 80, 0.15, keep)
    k0 = fill(word, "0")
    k1 = fill(word, "1")
    ps_many = k0
    for i in range(64, 80):
        ps_many = tcam.flip(ps_many, i)
    both = tcam.flip(tcam.flip(k0, 0), 10)
    every = k0
    for i in (0, 10, 16, 26, 32, 42, 48, 58):
        every = tcam.flip(every, i)
    held = tcam.flip(tcam.flip(tcam.flip(k0, 0), 48), 79)   # B2's and A1's ML_a and a pre-select bit
    every_ps = every
    for i in range(64, 80):
        every_ps = tcam.flip(every_ps, i)
    searches = [
        ("full_match", k0),
        ("dontcare_match", k1),
        ("last_bit_miss", tcam.flip(k1, 0)),            # after two matches: the search-time case
        ("preselect_miss_many", ps_many),
        ("full_match_after_preselect_miss", k0),        # slowest PS_MATCH rise (DR4)
        ("preselect_miss", tcam.flip(k0, 79)),
        ("last_bit_miss_after_preselect_miss", tcam.flip(k0, 0)),
        ("mlb_miss", tcam.flip(k0, 15)),
        ("both_halves_miss", both),
        ("full_match_after_both_halves_miss", k0),
        # RV2: B2 evaluates its ML_a miss, then a full match at once: ML_a of B2 at the SLE rise
        ("last_bit_miss_before_match", tcam.flip(k0, 0)),
        ("full_match_after_last_bit_miss", k0),
        # R12, RV1: a key at the datasheet's latest set-up that turns every pre-select bit and each
        # segment's ML_a and ML_b bits from miss to match; then a match during which the next key
        # (B2's and A1's ML_a and a pre-select bit flipped) arrives at the earliest time the hold allows
        ("preselect_and_segments_miss", every_ps),
        ("full_match_key_at_setup", k0, "setup"),
        ("full_match_next_key_at_hold", k0),
        ("miss_key_at_hold", held, "hold"),
    ]
    word_case = {
        "about": "80-bit critical word, MSB first; searches in order; replica rows take the trim key's bits 15..0; "
                 "each key reaches the KEY pins at the SLE pin's fall before its search unless key_at says 'setup' "
                 "(the datasheet's latest set-up) or 'hold' (the earliest time after the previous SLE rise that the "
                 "hold allows)",
        "stored": word,
        "trim_key": k0,
        "timed_search": "last_bit_miss",
        "precharge_search": "full_match_after_last_bit_miss",
        "searches": [dict({"name": n, "key": k, "match": tcam.matches(word, k)}, **({"key_at": a[0]} if a else {}))
                     for n, k, *a in searches],
    }
    energy_case = {
        "about": "energy: a key that misses both halves of every segment, held through precharge (DR2), then a full match",
        "stored": word,
        "trim_key": k0,
        "measured_search": "full_match_after_both_halves_miss",
        "idle_ns_before": [0, 3.0, 0],   # a long precharge before the measured search: DR2's DC path, if any, settles
        "searches": [{"name": n, "key": k, "match": tcam.matches(word, k)} for n, k in
                     [("both_halves_miss_every_segment", every), ("full_match_after_both_halves_miss", k0),
                      ("full_match_again", k0)]],
    }
    return word_case, energy_case


def slice_case():
    rng = random.Random(16)
    words = [stored_word(rng, 16, 0.2, []) for _ in range(16)]
    words[15] = words[14][:7] + "X" + words[14][8:]   # a second match for word 14's keys
    keys = []
    for k in range(16):
        base = "".join(rng.choice("01") if ch == "X" else ch for ch in words[k])
        kind = k % 4
        if kind == 1:   # one-bit ML_a miss on word k
            idx = rng.choice([i for i in range(6) if tcam.bit(words[k], i) != "X"] or [0])
            base = tcam.flip(base, idx)
        elif kind == 2:  # one-bit ML_b miss on word k
            idx = rng.choice([i for i in range(6, 16) if tcam.bit(words[k], i) != "X"] or [6])
            base = tcam.flip(base, idx)
        elif kind == 3:
            base = "".join(rng.choice("01") for _ in range(16))
        keys.append(base)
    return {
        "about": "16 words x segment A1 (key bits 63..48 as local bits 15..0), MSB first; the replica takes keys[0]",
        "words": words,
        "trim_key": keys[0],
        "keys": keys,
        "expected": [[int(m) for m in tcam.golden_vector(words, key)] for key in keys],
    }


def glitch_case():
    rng = random.Random(5)
    word = stored_word(rng, 16, 0.0, [])
    return {
        "about": "one segment; a full match, the one-bit ML_a miss at local bit 0, a full match again",
        "stored": word,
        "trim_key": word,
        "glitch_search": "mla_miss_bit0",
        "searches": [{"name": n, "key": k, "match": tcam.matches(word, k)} for n, k in
                     [("full_match", word), ("mla_miss_bit0", tcam.flip(word, 0)), ("full_match_again", word)]],
    }


def main():
    out = ROOT / "tests" / "cases"
    out.mkdir(parents=True, exist_ok=True)
    word, energy = word_cases()
    for name, data in (("word", word), ("energy", energy), ("slice", slice_case()), ("glitch", glitch_case())):
        (out / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    main()
