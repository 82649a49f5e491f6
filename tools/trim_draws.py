#!/usr/bin/env python3
"""decml trim draws (make target, outside CI): the trim on the model over mismatch draws.

At tt and ss_cold: runs the ref4 and replica unit benches (benches/unit/ref4.sp, replica.sp,
schematic) through `signoff sim benches/unit/units.toml` with seeded mismatch samples, draws tap
errors and the replica rows' ML_b levels from those samples' means and covariance, the
comparator's offset from the word latch's sigma (latch_tb, 30 samples), and runs
rtl/trim_fsm.sv on model/replica_model.sv (benches/trim_draws_tb.sv, Icarus) once a draw. Writes
doc/trim_draws.md (generated; rerun this script to renew it). Fixed seeds throughout.
    python3 tools/trim_draws.py [--samples 10] [--draws 1000]
Exits non-zero when a simulation fails or a figure is missing.
"""
import argparse
import math
import pathlib
import random
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build/trim_draws"
DOC = ROOT / "doc/trim_draws.md"
N_BOTTOM, N_STRING = 18, 100     # ref4's string, as the model's
CN_STEP = 0.018                  # per VDD, the held reference's step (model default)
IDLE_SHIFT = (0.024, 0.031)      # V, the segment's midpoint after a long idle above back-to-back (R9)
# Corner: supply (V), comparator offset sigma (V, latch_tb at 30 samples), decision after SLE (ns)
CORNERS = {"tt": (1.20, 8.4e-3, 1.0), "ss_cold": (1.08, 4.5e-3, 3.2)}
SEED = 2027
sys.path.insert(0, str(ROOT))
from decml.fsm import fsm_timing  # noqa: E402


def cpu():
    return sum(getattr(resource.getrusage(w), a) for w in (resource.RUSAGE_SELF,
               resource.RUSAGE_CHILDREN) for a in ("ru_utime", "ru_stime"))


def figures(path):
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def samples(corner, n):
    """Per sample: 16 tap voltages, tau_ns; the rows' levels, mean of searches 2-4 (V)."""
    run = OUT / corner
    cmd = ["signoff", "sim", "benches/unit/units.toml", "ref4_tb", "replica_tb", "--corner",
           corner, "--samples", str(n), "-j", "2", "--out", str(run)]
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise RuntimeError(f"{' '.join(cmd)} failed; see {OUT / (corner + '.log')}")
    taps, taus, rows, rep_errors = [], [], [], 0
    for i in range(1, n + 1):
        f = figures(run / f"spec/ref4_tb/{corner}_sample_{i}/run.log")
        taps.append([f[f"tap_{k}"] for k in range(16)])
        taus.append(f["tau_ns"])
        f = figures(run / f"spec/replica_tb/{corner}_sample_{i}/run.log")
        rows.append([sum(f[f"v_{r}_{k}"] for k in (2, 3, 4)) / 3 for r in ("match", "miss")])
        rep_errors += f["decide_errors"] > 0
    return taps, taus, rows, rep_errors


def mean_dev(vectors):
    """Mean vector and deviations scaled so that sum(z_j dev_j) has the samples' covariance."""
    n, m = len(vectors), len(vectors[0])
    mean = [sum(v[k] for v in vectors) / n for k in range(m)]
    s = 1.0 / math.sqrt(n - 1)
    return mean, [[(v[k] - mean[k]) * s for k in range(m)] for v in vectors]


def draw(rng, mean, dev):
    z = [rng.gauss(0.0, 1.0) for _ in dev]
    return [mean[k] + sum(zj * d[k] for zj, d in zip(z, dev)) for k in range(len(mean))]


def stats(xs):
    xs = sorted(xs)
    n = len(xs)
    mu = sum(xs) / n
    sd = math.sqrt(sum((x - mu) ** 2 for x in xs) / (n - 1))
    pick = lambda p: xs[min(n - 1, max(0, round(p * (n - 1))))]
    return mu, sd, xs[0], pick(0.01), pick(0.5), pick(0.99), xs[-1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=10, help="transistor samples a corner")
    ap.add_argument("--draws", type=int, default=1000, help="model draws a corner")
    args = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    settle, searches, _, step = fsm_timing()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    run_name = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    src = [str(ROOT / f) for f in ("rtl/trim_fsm.sv", "model/replica_model.sv",
                                   "benches/trim_draws_tb.sv")]
    report = {}
    for ci, (corner, (vdd, sig_os, t_dec)) in enumerate(CORNERS.items()):
        c0 = cpu()
        taps, taus, rows, rep_errors = samples(corner, args.samples)
        c1 = cpu()
        ideal = [vdd * (N_BOTTOM + k) / N_STRING for k in range(16)]
        tap_mean, tap_dev = mean_dev([[t - i for t, i in zip(v, ideal)] for v in taps])
        row_mean, row_dev = mean_dev(rows)
        tau = sum(taus) / len(taus)
        rng = random.Random(SEED + ci)
        draws = []
        for _ in range(args.draws):
            vm, vx = draw(rng, row_mean, row_dev)
            err = draw(rng, tap_mean, tap_dev)
            draws.append((vm, vx, rng.gauss(0.0, sig_os), err))
        path = OUT / f"{corner}_draws.txt"
        path.write_text(f"{settle} {searches} {step} {len(draws)}\n" + "".join(
            f"{vm:.9f} {vx:.9f} {vos:.9f}\n" + " ".join(f"{e:.9f}" for e in err) + "\n"
            for vm, vx, vos, err in draws))
        vvp = OUT / f"{corner}_draws.vvp"
        build = ["iverilog", "-g2012", "-s", "trim_draws_tb", "-o", str(vvp),
                 f"-Ptrim_draws_tb.VDD={vdd}", f"-Ptrim_draws_tb.TAU={tau:.4f}",
                 f"-Ptrim_draws_tb.T_DECIDE={t_dec}"] + src
        res = subprocess.run(build, capture_output=True, text=True)
        if res.returncode != 0:
            raise RuntimeError("iverilog: " + res.stderr)
        res = subprocess.run(["vvp", "-n", str(vvp), f"+draws={path}"], capture_output=True,
                             text=True)
        (OUT / f"{corner}_draws.log").write_text(res.stdout + res.stderr)
        lines = [ln.split() for ln in res.stdout.splitlines() if ln.startswith("draw ")]
        if res.returncode != 0 or len(lines) != len(draws) or "tb_error" in res.stdout:
            raise RuntimeError(f"trim_draws_tb at {corner}: see {OUT / (corner + '_draws.log')}")
        e, e_set, e_idle, margin, codes, flags, moved = [], [], [], [], [], 0, 0
        for (vm, vx, _, _), ln in zip(draws, lines):
            code, flag, v_held, code_s, v_held_s = int(ln[2]), int(ln[3]), float(ln[4]), \
                int(ln[5]), float(ln[7])
            mid = 0.5 * (vm + vx)
            e.append(1e3 * (v_held - mid))
            e_set.append(1e3 * (v_held_s - mid))
            e_idle.append(max(abs(v_held - mid - s) for s in IDLE_SHIFT) * 1e3)
            margin.append(1e3 * min(vm - v_held, v_held - vx))
            codes.append(code)
            flags += flag
            moved += code != code_s
        c2 = cpu()
        report[corner] = dict(vdd=vdd, sig_os=sig_os, tau=tau, taus=(min(taus), max(taus)),
                              row_mean=row_mean, row_sd=[math.sqrt(sum(d[k] ** 2 for d in row_dev))
                                                         for k in range(2)],
                              tap_mean=tap_mean, tap_sd=[math.sqrt(sum(d[k] ** 2 for d in tap_dev))
                                                         for k in range(16)],
                              rep_errors=rep_errors, e=stats(e), e_set=stats(e_set),
                              e_search=stats([x - 1e3 * CN_STEP * vdd for x in e]),
                              worst_abs=stats([max(abs(a), b) for a, b in zip(e, e_idle)]),
                              over30=sum(1 for a, b in zip(e, e_idle) if max(abs(a), b) > 30),
                              margin=stats(margin), codes=(min(codes), max(codes)),
                              flags=flags, moved=moved, cpu_sim=c1 - c0, cpu_model=c2 - c1)
        print(f"{corner}: trim error {report[corner]['e'][0]:.1f} mV mean, "
              f"{report[corner]['e'][1]:.1f} sigma; cpu {c1 - c0:.0f} s transistors, "
              f"{c2 - c1:.1f} s model")
    write_doc(report, args, run_name, settle, searches, step)
    return 0


def row(name, s, unit="mV"):
    return (f"| {name} | {s[0]:.1f} | {s[1]:.1f} | {s[2]:.1f} | {s[3]:.1f} | {s[4]:.1f} | "
            f"{s[5]:.1f} | {s[6]:.1f} |")


def write_doc(rep, args, run_name, settle, searches, step):
    L = ["# Trim error over mismatch draws (model)", "",
         "Generated by tools/trim_draws.py (`python3 tools/trim_draws.py --samples "
         f"{args.samples} --draws {args.draws}`); rerun it to renew this page. Run: {run_name}.",
         "", "What was run: at each corner below, the ref4 and replica unit benches "
         "(benches/unit/ref4.sp, benches/unit/replica.sp) on the schematic through "
         f"`signoff sim benches/unit/units.toml` with {args.samples} seeded mismatch samples "
         "(seed 0); then rtl/trim_fsm.sv on model/replica_model.sv in Icarus "
         f"(benches/trim_draws_tb.sv), {args.draws} draws, seed {SEED} + corner index. Each draw "
         "takes the rows' ML_b levels (match and miss jointly) and the 16 tap errors from the "
         "samples' means and covariance, and the comparator offset from the word latch's sigma "
         "(latch_tb, 30 samples, schematic). The FSM steps are "
         f"{step} cycles at 2.5 ns ({settle} settling, {searches} searches, DECIDE read on the "
         "edge that starts the next step). Not run: the extracted ref4 and rows, the other "
         "corners, the replica's tracking error against the word's segment (pending, "
         "replica_tracking), the kick residue on the held reference.", "",
         "Trim error: VREF held by a search after the trim (settled on the trimmed code) minus "
         "the replica rows' midpoint (V_match + V_miss) / 2. The held reference's step "
         "(CN_STEP, 0.018 VDD) puts it above that back-to-back midpoint on purpose; 'search "
         "error' takes that step off. 'Worst of back-to-back and idle' is the larger of |error| "
         f"and |error - shift| for a long-idle midpoint shift of {IDLE_SHIFT[0] * 1e3:.0f} and "
         f"{IDLE_SHIFT[1] * 1e3:.0f} mV (replica.sp's figure), the specification's row taken on "
         "the model. Decision margin: min(V_match - VREF, VREF - V_miss), the room the word's "
         "latches have before offset. Figures in mV.", ""]
    for corner, r in rep.items():
        L += [f"## {corner} (VDD {r['vdd']:.2f} V)", "",
              "Inputs (schematic samples): rows' ML_b "
              f"{r['row_mean'][0] * 1e3:.1f} mV match and {r['row_mean'][1] * 1e3:.1f} mV miss, "
              f"sigma {r['row_sd'][0] * 1e3:.1f} and {r['row_sd'][1] * 1e3:.1f} mV; tap errors "
              f"{min(r['tap_mean']) * 1e3:.2f} to {max(r['tap_mean']) * 1e3:.2f} mV mean, sigma "
              f"{min(r['tap_sd']) * 1e3:.2f} to {max(r['tap_sd']) * 1e3:.2f} mV; VREF time constant "
              f"{r['tau']:.2f} ns (samples {r['taus'][0]:.2f}-{r['taus'][1]:.2f}); comparator "
              f"offset sigma {r['sig_os'] * 1e3:.1f} mV. Samples whose replica unit bench "
              f"printed decision errors in its own four searches (not used here): "
              f"{r['rep_errors']} of {args.samples}.", "",
              "| figure | mean | sigma | min | 1% | median | 99% | max |",
              "|---|---|---|---|---|---|---|---|",
              row("trim error", r["e"]),
              row("trim error, VREF settled at once", r["e_set"]),
              row("search error (less the step)", r["e_search"]),
              row("worst of back-to-back and idle, abs", r["worst_abs"]),
              row("decision margin", r["margin"]), "",
              f"Codes {r['codes'][0]}-{r['codes'][1]}; flags raised: {r['flags']}; draws whose "
              f"code moves when VREF settles at once: {r['moved']}; draws over 30 mV "
              f"(worst of back-to-back and idle): {r['over30']} of {args.draws}. CPU: "
              f"{r['cpu_sim']:.0f} s for the transistor samples, {r['cpu_model']:.1f} s for the "
              "model.", ""]
    DOC.write_text("\n".join(L))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, FileNotFoundError) as exc:
        sys.stderr.write(f"trim_draws.py: {exc}\n")
        sys.exit(1)
