#!/usr/bin/env python3
"""decml trim_rtl bench (sign-off command bench, rows trim_rtl_bench and trim_rtl_reset).

Writes the cases and their expected results into $SIGNOFF_DIR (cases.txt), builds and runs
benches/trim_rtl_tb.sv around rtl/trim_fsm.sv and model/replica_model.sv in Icarus and in
Verilator there, and the reset test benches/trim_reset_tb.sv in Icarus. The expected CODE, FLAG
and each step's code come from the search as the plan states it (architecture section 2), worked
here on the model's equations with the bench's timing: two 4-bit binary searches on DECIDE, the
second with SWAP high, CODE = floor((c0 + c1 + 1) / 2) (the mean, rounded half up), FLAG when
either search ends on code 0 or 15 (low from START, the first search's from its end).
Prints failures (both simulators' failed checks; a simulator that does not build or run counts
all its checks as failed), reset_unknown_outputs, cpu_s. Exits non-zero when a tool fails.
By hand: signoff sim signoff/decml.toml trim_rtl --out build/NAME
"""
import math
import os
import pathlib
import random
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from decml.fsm import fsm_timing  # noqa: E402
RTL = ["rtl/trim_fsm.sv", "model/replica_model.sv"]

# As benches/trim_rtl_tb.sv instantiates the model and clocks the loop.
VDD = 1.2          # V
N_BOTTOM = 18      # string units under tap 0
N_STRING = 100     # units in the string
T_HOLD = 0.4       # ns, SLE rise to the held reference
K_JOIN = 0.1       # VREF preset share left on CP and CQ
CN_STEP = 0.018    # per VDD, CN's step down at the rows' SAE
LOOPS = [(2.0, 1.0), (4.0, 1.0), (6.5, 1.0), (9.1, 1.0), (10.0, 1.0), (9.1, 3.2)]   # ns: TAU, T_DECIDE
TCY = 2.5          # ns, cycle
IDLE = 40          # cycles from a trim's end to the next START
GUARD = 20e-6      # V: no read decision of a case lies closer than this to the comparator's threshold

LSB = VDD / N_STRING
OFFSETS = [0.0, LSB, -LSB, 3 * LSB, -3 * LSB, 0.020, -0.020]   # V, comparator offset


SETTLE, SEARCHES, READ, STEP = fsm_timing()   # cycles; DECIDE read READ cycles after the last SLE rise
CHECKS_PER_LOOP = 8 * STEP + 3 * 8 + 4   # DONE each cycle, CODE, SWAP, FLAG each step, 4 at the end


def tap(c, err):
    return VDD * (N_BOTTOM + c) / N_STRING + err[c]


class Loop:
    """The trim loop for one TAU: VREF's lag, the replica's decision, the search."""

    def __init__(self, tau, t_dec):
        if (SETTLE + SEARCHES - 1) * TCY + t_dec >= STEP * TCY:
            raise RuntimeError(f"a decision {t_dec} ns after SLE comes after the read")
        self.tau = tau
        self.t_c = 0.0       # ns, CODE's last change
        self.v_c = None      # V at that change; None: settled on sel
        self.sel = 8         # reset code

    def vref(self, t, err):
        if self.v_c is None:
            return tap(self.sel, err)
        target = tap(self.sel, err)
        return target + (self.v_c - target) * math.exp(-(t - self.t_c) / self.tau)

    def set_code(self, t, code, err):
        if code != self.sel:
            self.v_c = self.vref(t, err)
            self.t_c = t
            self.sel = code

    def decide(self, t_sle, swap, vm, vx, vos, err):
        v_cn = self.vref(t_sle + T_HOLD, err) - CN_STEP * VDD
        dv = (1.0 - K_JOIN) * (0.5 * (vm + vx) - v_cn)
        vin = -dv if swap else dv
        match = vin > vos
        return (not match) if swap else match, abs(vin - vos)

    def trim(self, t0, vm, vx, vos, err):
        """A trim whose first edge is t0 (ns): CODE, FLAG, step codes, the closest decision, and
        FLAG during the second search (the first search's end)."""
        steps, results, margin = [], [], float("inf")
        for half in (0, 1):
            acc = 0
            for b in range(4):
                s = 4 * half + b
                trial = acc | (8 >> b)
                steps.append(trial)
                t_step = t0 + s * STEP * TCY
                self.set_code(t_step, trial, err)
                # DECIDE is read from the step's last search
                t_sle = t_step + (SETTLE + SEARCHES - 1) * TCY
                dec, m = self.decide(t_sle, half == 1, vm, vx, vos, err)
                margin = min(margin, m)
                if dec:
                    acc = trial
            results.append(acc)
        code = (results[0] + results[1] + 1) // 2
        flag = int(any(r in (0, 15) for r in results))
        self.set_code(t0 + 8 * STEP * TCY, code, err)
        return code, flag, steps, margin, int(results[0] in (0, 15))


def cases():
    """Levels (V_MATCH, V_MISS as shares of VDD), offsets and tap errors of the sweep."""
    out = []
    zero = [0.0] * 16
    grid = [(m, x) for m in (0.30, 0.335, 0.37, 0.40) for x in (0.10, 0.14, 0.18, 0.22)]
    # midpoints at and past each end of the range (code 0 below 0.172 VDD, code 15 above 0.312)
    ends = [(mid + 0.08, mid - 0.08) for mid in
            (0.1503, 0.1617, 0.1683, 0.1747, 0.1813, 0.2987, 0.3063, 0.3147, 0.3221, 0.3403)]
    for vm, vx in grid + ends:
        for vos in OFFSETS:
            out.append([vm * VDD, vx * VDD, vos, list(zero)])
    rng = random.Random(4242)   # fixed seed: tap errors of 3 mV sigma on six grid points
    for vm, vx in grid[1::3][:6]:
        err = [rng.gauss(0.0, 0.003) for _ in range(16)]
        for vos in (0.0, LSB):
            out.append([vm * VDD, vx * VDD, vos, err])
    return out


def expected(sweep):
    """Per case and loop: CODE, FLAG, step codes. Cases near a threshold move 0.37 mV down."""
    loops = [Loop(tau, t_dec) for tau, t_dec in LOOPS]
    t = 0.0    # the first trim's first edge; VREF settled on the reset code before it
    rows = []
    for case in sweep:
        for _ in range(10):
            state = [(lp.t_c, lp.v_c, lp.sel) for lp in loops]
            res = [lp.trim(t, case[0], case[1], case[2], case[3]) for lp in loops]
            if min(r[3] for r in res) > GUARD:
                break
            for lp, st in zip(loops, state):
                lp.t_c, lp.v_c, lp.sel = st
            case[1] -= 0.37e-3
        else:
            raise RuntimeError(f"case {case[:3]} stays within {GUARD} V of a threshold")
        rows.append(res)
        t += (8 * STEP + IDLE + 1) * TCY
    return rows


def write_cases(path, sweep, rows):
    lines = [f"{len(LOOPS)} " + " ".join(f"{tau:.1f} {t_dec:.1f}" for tau, t_dec in LOOPS),
             f"{SETTLE} {SEARCHES} {STEP}", str(len(sweep))]
    for case, res in zip(sweep, rows):
        lines.append(f"{case[0]:.9f} {case[1]:.9f} {case[2]:.9f}")
        lines.append(" ".join(f"{e:.9f}" for e in case[3]))
        for code, flag, steps, _, flag1 in res:
            lines.append(f"{code} {flag} {flag1} " + " ".join(str(s) for s in steps))
    path.write_text("\n".join(lines) + "\n")


def run(cmd, cwd, log):
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    with open(log, "a") as f:
        f.write("$ " + " ".join(str(c) for c in cmd) + "\n" + res.stdout + res.stderr)
    return res


def figures(text):
    return {m.group(1): int(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*(-?\d+)\s*$", text, flags=re.M)}


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.stderr.write("trim_rtl.py runs under the sign-off: "
                         "signoff sim signoff/decml.toml trim_rtl --out build/NAME\n")
        return 2
    rundir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    log = rundir / "trim_rtl.log"
    log.write_text("")
    src = [str(ROOT / f) for f in RTL]
    broken = []

    sweep = cases()
    rows = expected(sweep)
    write_cases(rundir / "cases.txt", sweep, rows)
    n_checks = len(sweep) * len(LOOPS) * CHECKS_PER_LOOP
    flag_cases = sum(1 for r in rows if r[0][1])
    settle_moved = sum(1 for r in rows if any(x[0] != r[0][0] for x in r))
    print(f"cases = {len(sweep)}")
    print(f"checks_per_simulator = {n_checks}")
    print(f"flag_cases = {flag_cases}")
    print(f"settling_moved_code = {settle_moved}")

    tb = [str(ROOT / "benches/trim_rtl_tb.sv")]
    plus = "+cases=" + str(rundir / "cases.txt")
    total = 0
    for sim in ("icarus", "verilator"):
        simdir = rundir / sim
        simdir.mkdir(exist_ok=True)
        if sim == "icarus":
            build = ["iverilog", "-g2012", "-Wall", "-s", "trim_rtl_tb", "-o", "tb.vvp"] + src + tb
            exe = ["vvp", "-n", "tb.vvp", plus]
        else:
            build = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME",
                     "--top-module", "trim_rtl_tb", "--Mdir", "obj", "-o", "tb",
                     "--build-jobs", "1", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"] \
                + src + tb
            exe = ["obj/tb", plus]
        got = {}
        if run(build, simdir, log).returncode == 0:
            res = run(exe, simdir, log)
            got = figures(res.stdout) if res.returncode == 0 else {}
        if "tb_failures" in got and "tb_checks" in got:
            fails = got["tb_failures"] + max(0, n_checks - got["tb_checks"])
        else:
            fails = n_checks
            broken.append(sim)
        print(f"{sim}_failures = {fails}")
        total += fails
    print(f"failures = {total}")

    resdir = rundir / "reset"
    resdir.mkdir(exist_ok=True)
    got = {}
    if run(["iverilog", "-g2012", "-Wall", "-s", "trim_reset_tb", "-o", "reset.vvp",
            src[0], str(ROOT / "benches/trim_reset_tb.sv")], resdir, log).returncode == 0:
        res = run(["vvp", "-n", "reset.vvp"], resdir, log)
        got = figures(res.stdout) if res.returncode == 0 else {}
    if "reset_unknown_outputs" in got and got.get("reset_samples", 0) > 0:
        print(f"reset_samples = {got['reset_samples']}")
        print(f"reset_unknown_outputs = {got['reset_unknown_outputs']}")
    else:
        broken.append("reset test")

    cpu = sum(getattr(resource.getrusage(w), a) for w in (resource.RUSAGE_SELF,
              resource.RUSAGE_CHILDREN) for a in ("ru_utime", "ru_stime"))
    print(f"cpu_s = {cpu:.1f}")
    if broken:
        sys.stderr.write(f"trim_rtl.py: {', '.join(broken)} did not build or run; see {log}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
