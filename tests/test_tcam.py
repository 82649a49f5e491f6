"""The match semantics that the slice's golden vector and the benches' expectations rest on."""

import json
from pathlib import Path

import pytest

from decml import tcam

CASES = Path(__file__).parent / "cases"


def test_cell_encoding():
    assert tcam.cell_bits("X") == (0, 0)
    assert tcam.cell_bits("0") == (1, 0)   # stored 0: D1 = 1, missed by SL = 1
    assert tcam.cell_bits("1") == (0, 1)


def test_bit_misses_follow_the_cell():
    assert tcam.bit_misses("0", "1") and tcam.bit_misses("1", "0")
    assert not tcam.bit_misses("0", "0") and not tcam.bit_misses("1", "1")
    assert not tcam.bit_misses("X", "0") and not tcam.bit_misses("X", "1")


def test_matches_and_bit_order():
    assert tcam.matches("1X0", "110") and tcam.matches("1X0", "100")
    assert not tcam.matches("1X0", "101")           # the last character is bit 0
    assert tcam.bit("1X0", 0) == "0" and tcam.bit("1X0", 2) == "1"
    assert tcam.flip("100", 0) == "101" and tcam.flip("100", 2) == "000"


def test_golden_vector_known_table():
    words = ["0000", "XXXX", "1XX1", "0001"]
    assert tcam.golden_vector(words, "0001") == [False, True, False, True]   # 1XX1 misses on bit 3
    assert tcam.golden_vector(words, "1001") == [False, True, True, False]
    assert tcam.golden_vector(words, "0000") == [True, True, False, False]


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        tcam.check_word("01Z", 3)
    with pytest.raises(ValueError):
        tcam.check_key("01X", 3)
    with pytest.raises(ValueError):
        tcam.matches("01", "011")


def test_slice_case_expectations_are_the_golden_vector():
    case = json.loads((CASES / "slice.json").read_text())
    assert len(case["words"]) == 16 and len(case["keys"]) == 16
    for key, row in zip(case["keys"], case["expected"]):
        assert row == [int(m) for m in tcam.golden_vector(case["words"], key)]
    assert any("X" in word for word in case["words"])            # don't cares are written
    assert 0 < sum(map(sum, case["expected"])) < 256


def test_word_case_covers_the_plan_sequences():
    case = json.loads((CASES / "word.json").read_text())
    names = [s["name"] for s in case["searches"]]
    for needed in ("full_match", "dontcare_match", "last_bit_miss", "full_match_after_preselect_miss",
                   "last_bit_miss_after_preselect_miss", "mlb_miss", "both_halves_miss"):
        assert needed in names
    for s in case["searches"]:
        assert s["match"] == tcam.matches(case["stored"], s["key"])
