"""The trim FSM's timing parameters as rtl/trim_fsm.sv states them, for the Python benches and
tools that model its loop (benches/trim_rtl.py, tools/trim_draws.py)."""

import pathlib
import re

RTL = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "trim_fsm.sv"


def fsm_timing(path=RTL):
    """SETTLE, SEARCHES and READ (cycles) from the FSM's parameters, and STEP, the cycles of one
    step: SETTLE + SEARCHES - 1 + READ (DECIDE is read READ cycles after the last SLE rise)."""
    text = pathlib.Path(path).read_text()
    val = {}
    for name in ("SETTLE", "SEARCHES", "READ"):
        m = re.search(r"parameter\s+int\s+" + name + r"\s*=\s*(\d+)", text)
        if not m:
            raise RuntimeError(f"rtl/trim_fsm.sv: no parameter {name}")
        val[name] = int(m.group(1))
    step = val["SETTLE"] + val["SEARCHES"] - 1 + val["READ"]
    return val["SETTLE"], val["SEARCHES"], val["READ"], step
