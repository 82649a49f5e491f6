"""Waveform reading and the measurements the benches' figures rest on."""

import numpy as np
import pytest

from decml import wave


def write(tmp_path, header, rows):
    path = tmp_path / "w.dat"
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def ramp(tmp_path):
    t = np.linspace(0, 1e-9, 101)
    up = np.clip((t - 0.2e-9) / 0.2e-9, 0, 1) * 1.2          # 0 -> 1.2 V between 0.2 and 0.4 ns
    down = 1.2 - np.clip((t - 0.5e-9) / 0.1e-9, 0, 1) * 1.2   # 1.2 -> 0 between 0.5 and 0.6 ns
    return write(tmp_path, ["time", "v(a)", "v(b)"], np.column_stack([t, up, down]))


def test_crossings_known_answer(tmp_path):
    w = wave.load(ramp(tmp_path))
    t = w["time"]
    assert wave.cross(t, w["v(a)"], 0.6, True) == pytest.approx(0.3e-9, rel=1e-6)
    assert wave.cross(t, w["v(b)"], 0.6, False) == pytest.approx(0.55e-9, rel=1e-6)
    # a swapped edge finds nothing
    assert wave.cross(t, w["v(a)"], 0.6, False) is None
    assert wave.cross(t, w["v(b)"], 0.6, True) is None


def test_window_and_integral(tmp_path):
    w = wave.load(ramp(tmp_path))
    t = w["time"]
    assert max(wave.window(t, w["v(a)"], 0.0, 0.25e-9)) == pytest.approx(0.3, rel=1e-6)
    # the integral of a 1.2 V level over 0.5 ns is 0.6 nVs; a factor of 2 or a sign would show
    assert wave.integral(t, w["v(a)"], 0.45e-9, 0.95e-9) == pytest.approx(0.6e-9, rel=1e-6)
    assert wave.at(t, w["v(b)"], 0.55e-9) == pytest.approx(0.6, rel=1e-6)


def test_windows_outside_the_run_fail(tmp_path):
    w = wave.load(ramp(tmp_path))
    with pytest.raises(wave.MeasureError):
        wave.window(w["time"], w["v(a)"], 0.5e-9, 2e-9)
    with pytest.raises(wave.MeasureError):
        wave.integral(w["time"], w["v(a)"], 0, 2e-9)
    with pytest.raises(wave.MeasureError):
        wave.must_cross(w["time"], w["v(a)"], 0.6, False, what="a")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.load(tmp_path / "absent.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(wave.MeasureError):
        wave.load(bad)
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 0\n1e-9\n")
    with pytest.raises(wave.MeasureError):
        wave.load(short)
    nohead = tmp_path / "nohead.dat"
    nohead.write_text("0 0\n1e-9 1\n")
    with pytest.raises(wave.MeasureError):
        wave.load(nohead)
    with pytest.raises(wave.MeasureError):
        wave.signal({"time": np.zeros(2)}, "v(x)")
