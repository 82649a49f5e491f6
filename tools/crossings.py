#!/usr/bin/env python3
"""Crossed corners, outside CI (the specification's corner rule): each block's shortest bench once
at ss 1.08 V 85 C, ff 1.08 V 85 C, and with the resistor and capacitor corners crossed against the
transistors' (ss with bcs, ff with wcs). Writes doc/crossings.md (`make crossings`).

Temperature and supply go through `signoff sim --at` on a locked corner. signoff sets the
resistor and capacitor corner with the process (it refuses --at on the kit's sheet parameters,
which no deck uses), so the two R/C crossings rerun the deck that signoff wrote for ss_cold or
ff_hot with its cornerRES and cornerCAP sections swapped, and nothing else changed."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/unit/units.toml"
OUT = ROOT / "build" / "crossings"

# bench: (what it holds, the figures that say whether the block still does its job)
BENCHES = {
    "segment_tb": ("one segment: searches, levels at SAE, kick, reset",
                   ["decisions_ok", "t_sense_ps", "t_en_to_out_ps", "sep_vdd", "sep_over_rule_mv",
                    "v0_match_vdd", "kick_residue_mv", "headroom_mv", "reset_ok"]),
    "latch_tb": ("the word latch alone: offset and delay against input",
                 ["latch_offset_mv", "t_latch_20mv_ps", "t_latch_50mv_ps", "latch_cin_ff"]),
    "preselect_tb": ("pre-select, key drivers and search timing",
                     ["search_ok", "meas_ok", "t_sle_to_en0_ps", "en0_sl_margin_ps", "eval_margin_ps"]),
    "ref4_tb": ("ref4 into the bank's hold caps", ["i_string_ua", "lsb_mv", "tau_ns", "err_12to11_mv"]),
}
# name: (corner, --at settings, R/C sections put in place of the corner's)
CROSSINGS = {
    "ss 1.08 V 85 C": ("ss_cold", "temp=85", None),
    "ff 1.08 V 85 C": ("ff_hot", "vdd=1.08", None),
    "ss, R and C bcs": ("ss_cold", None, "bcs"),
    "ff, R and C wcs": ("ff_hot", None, "wcs"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(log):
    found = {}
    for line in log.splitlines():
        mt = FIGURE.match(line)
        if mt:
            found[mt.group(1)] = float(mt.group(2))
    return found


def run_signoff(bench, corner, at, out):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    if at:
        cmd += ["--at", at]
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    runs = sorted((out / "spec" / bench).glob(f"{corner}*/run.log"))
    if not runs:
        raise RuntimeError(f"{' '.join(cmd)}: no run log\n{res.stdout}{res.stderr}")
    return runs[0]


def rerun_crossed(log, rc, out):
    """The deck signoff wrote, with cornerRES and cornerCAP set to `rc`; run where it was run."""
    src = log.parent
    dst = out / "spec" / f"{src.name}_rc_{rc}"
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst)
    deck = (dst / "run.sp").read_text()
    deck, n_res = re.subn(r"^(\.lib \S+cornerRES\.lib) res_\w+", rf"\1 res_{rc}", deck, flags=re.M)
    deck, n_cap = re.subn(r"^(\.lib \S+cornerCAP\.lib) cap_\w+", rf"\1 cap_{rc}", deck, flags=re.M)
    if n_res != 1 or n_cap != 1:
        raise RuntimeError(f"{src / 'run.sp'}: expected one cornerRES and one cornerCAP line")
    (dst / "run.sp").write_text(deck)
    env = {"SPICE_USERINIT_DIR": str(out / "spice"), "PDK": "ihp-sg13g2"}
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=dst, capture_output=True, text=True,
                         env={**os.environ, **env})
    (dst / "run.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise RuntimeError(f"ngspice failed in {dst}")
    return dst / "run.log"


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "blocks", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    jobs = int(os.environ.get("CROSSINGS_JOBS", "4"))
    refs = {(bench, corner): OUT / f"{bench}-{corner}" for bench in BENCHES for corner in ("ss_cold", "ff_hot")}
    ats = {(bench, name): (corner, at, OUT / f"{bench}-{corner}-{at}")
           for bench in BENCHES for name, (corner, at, rc) in CROSSINGS.items() if at}
    logs, errors = {}, {}

    def attempt(key, fn, *args):
        try:
            logs[key] = fn(*args)
        except RuntimeError as error:
            errors[key] = str(error)

    # the locked-corner references and the supply/temperature crossings, side by side
    with ThreadPoolExecutor(jobs) as pool:
        for (bench, corner), out in refs.items():
            pool.submit(attempt, (bench, corner), run_signoff, bench, corner, None, out)
        for (bench, name), (corner, at, out) in ats.items():
            pool.submit(attempt, (bench, name), run_signoff, bench, corner, at, out)
    # the R/C crossings rerun the reference's deck with the other resistor and capacitor sections
    with ThreadPoolExecutor(jobs) as pool:
        for bench in BENCHES:
            for name, (corner, at, rc) in CROSSINGS.items():
                if rc and (bench, corner) in logs:
                    pool.submit(attempt, (bench, name), rerun_crossed, logs[(bench, corner)], rc, refs[(bench, corner)])
                elif rc:
                    errors[(bench, name)] = f"its reference at {corner} did not run"

    lines = ["# Crossed corners", "",
             "Each block's shortest bench once outside the five locked corners (the specification's corner",
             "rule), on the schematic; made by `make crossings` (tools/crossings.py) at commit "
             f"{commit}{' with uncommitted changes' if dirty else ''}.",
             "Reference: the same bench at its locked corner (ss_cold or ff_hot). A figure that is",
             "missing means the bench did not print it there.", ""]
    cols = ["ss_cold", "ff_hot"] + list(CROSSINGS)
    for bench, (what, keys) in BENCHES.items():
        lines += [f"## {bench}: {what}", ""]
        for c in cols:
            if (bench, c) in errors:
                lines += [f"{c}: did not run: {errors[(bench, c)].splitlines()[0]}", ""]
        values = {c: figures(logs[(bench, c)].read_text(errors="replace")) for c in cols if (bench, c) in logs}
        lines += ["| figure | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
        for key in keys:
            row = [f"{values[c][key]:.4g}" if c in values and key in values[c] else "-" for c in cols]
            lines.append(f"| {key} | " + " | ".join(row) + " |")
        lines.append("")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    for key, error in errors.items():
        print(f"{key[0]} {key[1]}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
