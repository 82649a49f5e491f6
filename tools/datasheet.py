#!/usr/bin/env python3
"""decml datasheet figures: `make datasheet-runs` simulates, `make datasheet` plots and tabulates.

runs: through the sign-off (`signoff sim`), so every figure comes from the project's benches on
the sign-off's netlists (the drawn segment and ref4 extracted): the model bench and the trim bench
at the typical process over 1.08, 1.2 and 1.32 V and -20, 27 and 85 C (--at), and the trim bench at
the five locked corners. Output in build/datasheet/ (never committed).
plot: reads each run's command.log ("name = number" lines), writes the PNG curves into doc/ and
the tables between the markers in doc/datasheet.md. Both name the commit of the tree they read.
"""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build/datasheet"
DOC = ROOT / "doc"
VDDS = [1.08, 1.2, 1.32]
TEMPS = [-20, 27, 85]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
RUNS = {   # folder: (bench, signoff sim options)
    "model_pvt": ("model", ["--corner", "tt", "--at", "vdd=1.08,1.2,1.32", "--at", "temp=-20,27,85"]),
    "trim_pvt": ("trim", ["--corner", "tt", "--samples", "0", "--at", "vdd=1.08,1.2,1.32",
                          "--at", "temp=-20,27,85"]),
    "trim_corners": ("trim", ["--corner", ",".join(CORNERS), "--samples", "0"]),
}
BEGIN, END = "<!-- tables: tools/datasheet.py -->", "<!-- end of tables -->"


def commit():
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return rev.stdout.strip() + ("+changes" if dirty else "")


def run(names):
    for name in names:
        bench, opts = RUNS[name]
        cmd = ["signoff", "sim", "signoff/decml.toml", bench, *opts, "-j", "3", "--out", str(OUT / name)]
        print(" ".join(cmd), flush=True)
        log = (OUT / f"{name}.log")
        OUT.mkdir(parents=True, exist_ok=True)
        with log.open("w") as fh:
            fh.write(f"tree {commit()}\n")
            fh.flush()
            if subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT).returncode:
                sys.exit(f"datasheet: {name} failed, see {log}")


def figures(name):
    """{point folder name: {figure: value}} of one run; a point without its log is an error."""
    base = OUT / name / "spec" / RUNS[name][0]
    if not base.is_dir():
        sys.exit(f"datasheet: no run {base}: make datasheet-runs first")
    res = {}
    for point in sorted(p for p in base.iterdir() if p.is_dir()):
        log = point / "command.log"
        if not log.exists():
            sys.exit(f"datasheet: {log} missing")
        vals = {}
        for line in log.read_text().splitlines():
            mt = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if mt:
                vals[mt.group(1)] = float(mt.group(2))
        res[point.name] = vals
    return res


def pvt(res, fig):
    """table[temp][vdd] of one figure from a --at sweep's point folders (tt_temp_T_vdd_V)."""
    tab = {}
    for point, vals in res.items():
        mt = re.match(r"^\w+?_temp_([-0-9.]+)_vdd_([0-9.]+)$", point)
        if not mt or fig not in vals:
            sys.exit(f"datasheet: {fig} missing at {point}")
        tab.setdefault(float(mt.group(1)), {})[float(mt.group(2))] = vals[fig]
    for t in TEMPS:
        for v in VDDS:
            if v not in tab.get(float(t), {}):
                sys.exit(f"datasheet: no point at {t} C, {v} V for {fig}")
    return tab


def md_table(title, tab, fmt):
    rows = [f"| {title} | " + " | ".join(f"{v:.2f} V" for v in VDDS) + " |",
            "|---|" + "---|" * len(VDDS)]
    for t in TEMPS:
        rows.append(f"| {t} C | " + " | ".join(fmt.format(tab[float(t)][v]) for v in VDDS) + " |")
    return "\n".join(rows)


def plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    head = (OUT / "trim_pvt.log").read_text().splitlines()[0].split()[-1]
    model = figures("model_pvt")
    trim = figures("trim_pvt")
    corners = figures("trim_corners")
    t_tr = pvt(model, "search_time_transistor_ns")
    t_md = pvt(model, "search_time_model_ns")
    e_ml = pvt(model, "ml_energy_fj_per_bit")
    code = pvt(trim, "code")
    err = pvt(trim, "ref_error_mv")

    fig, ax = plt.subplots(figsize=(3.4, 2.4), dpi=150)
    for t, c in zip(TEMPS, ["tab:blue", "tab:green", "tab:red"]):
        ax.plot(VDDS, [t_tr[float(t)][v] for v in VDDS], "o-", color=c, label=f"{t} C transistors")
        ax.plot(VDDS, [t_md[float(t)][v] for v in VDDS], "x--", color=c, label=f"{t} C model")
    ax.axhline(1.6, color="k", lw=0.8, ls=":")
    ax.set_xlabel("VDD (V)"); ax.set_ylabel("last-bit-miss search (ns)")
    ax.set_title("Search time, tt, extracted segments", fontsize=8)
    ax.legend(fontsize=5.5, ncol=2); fig.tight_layout()
    fig.savefig(DOC / "datasheet_search_time.png"); plt.close(fig)

    fig, ax = plt.subplots(figsize=(3.4, 2.4), dpi=150)
    x = range(len(CORNERS))
    for fig_name, lab, mk in [("ml_match_mv", "segment ML_b, match", "o-"), ("ml_miss_mv", "segment ML_b, one-bit miss", "s-"),
                              ("vmid_mv", "midpoint", "k:"), ("vrefh_mv", "held reference (trimmed)", "^-")]:
        ax.plot(x, [corners[c][fig_name] for c in CORNERS], mk, label=lab, ms=3)
    ax.set_xticks(list(x)); ax.set_xticklabels(CORNERS)
    ax.set_ylabel("at the segment's SAE (mV)"); ax.set_title("ML_b levels and trimmed reference", fontsize=8)
    ax.legend(fontsize=5.5); fig.tight_layout()
    fig.savefig(DOC / "datasheet_levels.png"); plt.close(fig)

    fig, ax = plt.subplots(figsize=(3.4, 2.4), dpi=150)
    for t, c in zip(TEMPS, ["tab:blue", "tab:green", "tab:red"]):
        ax.plot(VDDS, [e_ml[float(t)][v] for v in VDDS], "o-", color=c, label=f"{t} C")
    ax.set_xlabel("VDD (V)"); ax.set_ylabel("fJ/bit"); ax.legend(fontsize=6)
    ax.set_title("Match-line energy, full match, tt", fontsize=8); fig.tight_layout()
    fig.savefig(DOC / "datasheet_energy.png"); plt.close(fig)

    lev = ["| corner | code | ML_b match (mV) | ML_b miss (mV) | held reference (mV) | VREF error, worst case (mV) |",
           "|---|---|---|---|---|---|"]
    for c in CORNERS:
        v = corners[c]
        lev.append(f"| {c} | {v['code']:.0f} | {v['ml_match_mv']:.1f} | {v['ml_miss_mv']:.1f} | "
                   f"{v['vrefh_mv']:.1f} | {v['ref_error_mv']:.1f} |")
    text = "\n\n".join([
        f"Generated by tools/datasheet.py (`make datasheet`) from its runs of tree {head} (build/datasheet/).",
        "Search time, last-bit miss after matches, transistors (model bench's critical path, extracted "
        "segments; ns), typical process:\n\n" + md_table("ns", t_tr, "{:.3f}"),
        "The same search on the real-number model (model bench, parameters from its block simulations "
        "at the same point; ns):\n\n" + md_table("ns", t_md, "{:.3f}"),
        "Match-line energy of a full-match search (model bench, the transistor-characterised segment "
        "energy; fJ/bit):\n\n" + md_table("fJ/bit", e_ml, "{:.2f}"),
        "Trimmed code (trim bench, extracted segment, rows and ref4, FSM in the loop):\n\n" + md_table("code", code, "{:.0f}"),
        "VREF error, worst of the segment's stored patterns, back-to-back and after a long idle (trim "
        "bench; mV):\n\n" + md_table("mV", err, "{:.1f}"),
        "At the five locked corners (trim bench, nominal, extracted):\n\n" + "\n".join(lev),
    ])
    ds = DOC / "datasheet.md"
    body = ds.read_text()
    if BEGIN not in body or END not in body:
        sys.exit("datasheet: doc/datasheet.md lacks the table markers")
    pre, rest = body.split(BEGIN, 1)
    post = rest.split(END, 1)[1]
    ds.write_text(pre + BEGIN + "\n" + text + "\n" + END + post)


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else "plot"
    if what == "runs":
        run(sys.argv[2:] or list(RUNS))
    elif what == "plot":
        plot()
    else:
        sys.exit("usage: tools/datasheet.py runs [NAME ...] | plot")
