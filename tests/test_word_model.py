"""The word's real-number model (model/word_model.sv) in Icarus, with round parameters that stand
for no corner: its search time is the sum of its equations, and over an LFSR stream on the
longest-prefix table it matches exactly the words that the ternary rule of decml.tcam matches."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from decml import tcam

ROOT = Path(__file__).resolve().parents[1]
P = {"VDD": 1.2, "C_A": 12.0, "C_B": 24.0, "I_MISS": 40.0, "T_SENSE": 0.3, "V_HOLD": 0.003,
     "TAU_L": 0.02, "T_LM0": 0.1, "T_LX0": 0.09, "E_MATCH": 25.0, "E_MISS_A": 40.0,
     "E_MISS_B": 38.0, "E_BOTH": 45.0, "E_IDLE": 0.1, "T_SL": 0.2, "T_EVAL": 0.3, "T_EN0": 0.1,
     "T_PSMISS": 0.1, "T_GATE": 0.1, "T_NOR5": 0.07, "T_NOR5_PS": 0.15}
TB = {"VREF": 0.25, "T0": 1.4, "CY": 3.5, "HI": 2.5, "SETUP": 0.5, "KEYS": 1000}



def run(tmp_path, tb):
    lines = [f"`define WM_{k} {v}" for k, v in P.items()] + [f"`define WMTB_{k} {v}" for k, v in TB.items()]
    (tmp_path / "word_model_params.svh").write_text("\n".join(lines) + "\n")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(exe),
                    str(ROOT / "model/word_model.sv"), str(ROOT / f"benches/{tb}.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], cwd=tmp_path, check=True, capture_output=True,
                         text=True).stdout
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out, flags=re.M)}


def test_search_time_is_the_sum_of_the_equations(tmp_path):
    got = run(tmp_path, "model_search_tb")
    assert got["model_search_errors"] == 0
    v0 = P["VDD"] * P["C_A"] / (P["C_A"] + P["C_B"])
    v1 = v0 - P["I_MISS"] * P["T_SENSE"] / (P["C_A"] + P["C_B"])
    held = TB["VREF"] + P["V_HOLD"]
    b1 = P["T_SENSE"] + P["T_LM0"] + P["TAU_L"] * math.log(P["VDD"] / 2 / (v0 - held))
    b2 = P["T_SENSE"] + P["T_LX0"] + P["TAU_L"] * math.log(P["VDD"] / 2 / (held - v1))
    want = P["T_EVAL"] + P["T_EN0"] + b1 + P["T_GATE"] + b2 + P["T_NOR5"]
    assert got["search_time_model_ns"] == pytest.approx(want, abs=0.004)   # 1 ps steps


def lfsr_keys(count):
    state, mask = 0x9E3779B97F4A7C152612, (1 << 80) - 1
    for _ in range(count):
        for _ in range(80):
            bit = (state >> 79 ^ state >> 78 ^ state >> 42 ^ state >> 41) & 1
            state = (state << 1 | bit) & mask
        yield format(state, "080b")


def test_lfsr_stream_matches_the_ternary_rule(tmp_path):
    rows = [r for r in (ROOT / "tests/cases/lpm_table.txt").read_text().split() if not r.startswith("#")]
    rows = [r for r in rows if len(r) == 80]
    assert len(rows) == 16
    for name, symbol in (("lpm_d1.mem", "0"), ("lpm_d2.mem", "1")):
        (tmp_path / name).write_text("".join(
            f"{int(''.join('1' if c == symbol else '0' for c in r), 2):020x}\n" for r in rows))
    got = run(tmp_path, "model_lfsr_tb")
    want = sum(tcam.matches(r, k) for k in lfsr_keys(TB["KEYS"]) for r in rows)
    assert got["lfsr_unknown_captures"] == 0
    assert got["lfsr_word_matches"] == want
    assert got["lfsr_energy_fj_per_bit"] > 0


def test_table_regenerates_exactly():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_lpm_table", ROOT / "tools/make_lpm_table.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    rows = [r for r in (ROOT / "tests/cases/lpm_table.txt").read_text().splitlines() if not r.startswith("#")]
    assert rows == mod.table()
