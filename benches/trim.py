#!/usr/bin/env python3
"""decml trim bench (sign-off command bench, row ref_centre).

Writes one ngspice deck into $SIGNOFF_DIR: a title line, .include of $SIGNOFF_HEADER (models,
temperature, vdd, seed) and of $SIGNOFF_NETLIST (the bench's cells), then the body benches/trim.cir
with its .include paths and $ROOT made absolute (the deck runs in $SIGNOFF_DIR). Runs `ngspice -b` there, one
thread. The body writes the replica through its drivers and runs the trim search with
rtl/trim_fsm.sv in the loop (d_cosim), then writes the segment at its worst stored patterns and searches them
back-to-back and after a long idle at the code found, and prints ref_error_mv, the worst of
|held reference - (V_match + V_miss)/2| at the segment's SAE over those cases, each case beside it,
and decision_errors (row r7): each of the six latches' MATCH and MISS just before its search's SLE
fall, as the word's capture takes them, listed one a line, with the decision margin at SAE.

The sign-off supplies the corner, so a run by hand goes through it:
    signoff sim signoff/decml.toml trim --corner CORNER --out build/NAME
Exits non-zero when ngspice fails or a figure is missing; prints the figures as "name = number".
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
CASES = ["own", "own_idle", "dc_a", "dc_a_idle", "dc_b", "dc_b_idle"]
FIGURES = (["code", "code_swap0", "code_swap1", "ref_error_mv"]
           + [f"ref_error_{c}_mv" for c in CASES]
           + [f"ml_match_{c}_mv" for c in CASES] + [f"ml_miss_{c}_mv" for c in CASES]
           + [f"vrefh_{c}_mv" for c in CASES]
           + ["ml_match_mv", "ml_miss_mv", "vmid_mv", "vrefh_mv", "vref_mv", "mid_vdd",
              "separation_vdd", "rep_match_mv", "rep_miss_mv", "rep_match_err_mv",
              "rep_miss_err_mv", "rep_held_mv", "rep_cp_mv", "rep_cn_mv", "rep_decide_ns",
              "rep_decide_margin_ps", "decision_errors", "decision_margin_mv", "decision_late_wrong",
              "decision_slack_ps"])


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    if not all(os.environ.get(v) for v in needed):
        sys.stderr.write("trim.py runs under the sign-off, which supplies the corner: "
                         "signoff sim signoff/decml.toml trim --corner CORNER --out build/NAME\n")
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    rundir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    body = (ROOT / "benches/trim.cir").read_text()
    body = re.sub(r"^(\s*\.include\s+)(\S+)",
                  lambda mt: mt.group(1) + str((ROOT / mt.group(2)).resolve()),
                  body, flags=re.M | re.I)
    body = re.sub(r"\$ROOT\b", str(ROOT.resolve()), body)
    if re.search(r"^\.subckt segment .*\n(?:(?!\.ends).*\n)*?.*\bx0_d1\b", netlist.read_text(), flags=re.M):
        # the extracted segment names its cells' nodes flat (x0_d1, not x0.d1)
        body = re.sub(r"v\((xs\w+)\.(x\d+)\.(d[12]b?)\)", r"v(\1.\2_\3)", body)
    deck = rundir / "trim.sp"
    deck.write_text(f"* decml trim bench at {corner}\n.include {header}\n.include {netlist}\n"
                    f"{body}\n.end\n")
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, env=dict(os.environ),
                         capture_output=True, text=True)
    log = res.stdout + res.stderr
    (rundir / "trim.log").write_text(log)
    found = {}
    for line in log.splitlines():
        mt = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if mt and mt.group(1) in FIGURES:
            found[mt.group(1)] = float(mt.group(2))
    for line in log.splitlines():
        if line.startswith("trim_step") or line.startswith("decision "):
            print(line.strip())
    missing = [f for f in FIGURES if f not in found]
    for f in FIGURES:
        if f in found:
            print(f"{f} = {found[f]:g}")
    analyses = re.findall(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)", log)
    if analyses:   # ngspice's own CPU count over the deck's analyses (rusage in the body)
        print(f"cpu_s = {sum(map(float, analyses)):g}")
    else:
        missing.append("cpu_s (no rusage output)")
    if res.returncode != 0 or missing:
        sys.stderr.write(f"trim.py: ngspice exit {res.returncode}, missing {missing}; "
                         f"see {rundir / 'trim.log'}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
