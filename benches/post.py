#!/usr/bin/env python3
"""Post script of the word, energy, slice and glitch benches: reads the waveform file that the deck
wrote into the run folder ($SIGNOFF_DIR, or the folder given) and prints the bench's figures as
'name = number'. Exits non-zero when a figure cannot be measured."""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from decml import post, wave  # noqa: E402

FIGURES = {"word": post.word_figures, "energy": post.energy_figures, "slice": post.slice_figures,
           "glitch": post.glitch_figures}


def cpu_seconds(log):
    """ngspice's own count of CPU time over all the deck's analyses (rusage in the deck)."""
    found = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
    if not found:
        raise wave.MeasureError("run.log holds no 'Total analysis time': the deck's rusage did not run")
    return sum(map(float, found))


def main(argv):
    if len(argv) < 2 or argv[1] not in FIGURES:
        sys.exit(f"usage: post.py {'|'.join(FIGURES)} [RUNDIR]")
    bench = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    case = json.loads((ROOT / "tests" / "cases" / f"{bench}.json").read_text())
    try:
        waves = wave.load(folder / f"{bench}.dat")
        measured = post.supply(waves)
        if measured is not None and not vdd == vdd:
            vdd = measured
        if not vdd == vdd:
            raise wave.MeasureError("no supply: set SIGNOFF_VDD or save v(vdd)")
        figures, misses = FIGURES[bench](waves, case, vdd)
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
        figures["cpu_s"] = cpu_seconds(log) if log else float("nan")
    except wave.MeasureError as error:
        print(f"post.py {bench}: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"# miss: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
