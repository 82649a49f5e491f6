"""The one reader of the trim FSM's timing parameters (decml/fsm.py)."""

import pytest

from decml.fsm import fsm_timing


def test_reads_the_parameters_and_the_step(tmp_path):
    sv = tmp_path / "fsm.sv"
    sv.write_text("module m #(parameter int SETTLE = 4, parameter int SEARCHES = 2,\n"
                  "  parameter int READ = 2) ();\nendmodule\n")
    assert fsm_timing(sv) == (4, 2, 2, 7)


def test_a_missing_parameter_is_an_error(tmp_path):
    sv = tmp_path / "fsm.sv"
    sv.write_text("module m #(parameter int SETTLE = 4, parameter int READ = 2) ();\nendmodule\n")
    with pytest.raises(RuntimeError):
        fsm_timing(sv)


def test_the_product_fsm_has_a_step():
    settle, searches, read, step = fsm_timing()
    assert step == settle + searches - 1 + read
