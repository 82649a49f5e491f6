#!/usr/bin/env python3
"""decml trim bench (sign-off command bench, row ref_centre).

Writes one ngspice deck into $SIGNOFF_DIR: a title line, .include of $SIGNOFF_HEADER (models,
temperature, vdd, seed) and of $SIGNOFF_NETLIST (segment with its children, ref4, sl_driver,
wl_driver, psel_cell, timing), then the body benches/trim.cir with its .include paths made
absolute (the deck runs in $SIGNOFF_DIR). Runs `ngspice -b` there, one thread. The body writes the
replica and the segment through their drivers, runs the trim search of benches/trim_loop.inc, then
searches the segment at the code found with the full-match key and the bit-0 miss, and prints
ref_error_mv = |VREFH - (V_match + V_miss)/2| at the segment's SAE.

Exits non-zero when ngspice fails or a figure is missing; prints the figures as "name = number".

By hand (no SIGNOFF_* set): python3 benches/trim.py [CORNER [RUNDIR [SEED]]] from the project root
builds the header as tools/sim does and a netlist of .includes of the schematic blocks.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
FIGURES = ["code", "code_swap0", "code_swap1", "ml_match_mv", "ml_miss_mv", "vmid_mv",
           "vrefh_mv", "vref_mv", "mid_vdd", "separation_vdd", "ref_error_mv",
           "rep_match_mv", "rep_miss_mv", "rep_mid_mv", "rep_held_mv", "rep_cp_mv", "rep_cn_mv"]
CORNERS = {  # as tools/sim: process, vdd, temp, res/cap corner
    "tt": ("tt", 1.20, 27, "typ"), "ss_cold": ("ss", 1.08, -20, "wcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"), "sf_hot": ("sf", 1.08, 85, "wcs"),
    "fs_cold": ("fs", 1.08, -20, "bcs"),
}
NETLIST_FILES = ["blocks/ref4.sp", "blocks/segment.sp"]  # the bench's cells in decml.toml


def by_hand(argv):
    """Header, netlist and start-up file for a run outside signoff (as tools/sim builds them)."""
    corner = argv[1] if len(argv) > 1 else "tt"
    rundir = pathlib.Path(argv[2] if len(argv) > 2 else f"runs/trim_{corner}").resolve()
    seed = argv[3] if len(argv) > 3 else ""
    p, v, t, r = CORNERS[corner]
    rundir.mkdir(parents=True, exist_ok=True)
    m = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    mm = "_mismatch" if seed else ""
    dio = p if p in ("ss", "ff") else "tt"
    (rundir / "header.sp").write_text(
        f".lib {m}/models/cornerMOSlv.lib mos_{p}{mm}\n"
        f".lib {m}/models/cornerMOShv.lib mos_{p}{mm}\n"
        f".lib {m}/models/cornerRES.lib res_{r}{mm}\n"
        f".lib {m}/models/cornerCAP.lib cap_{r}{mm}\n"
        f".lib {m}/models/cornerDIO.lib dio_{dio}\n"
        f".option seed={seed or 1}\n.temp {t}\n.param vdd={v}\n")
    (rundir / "netlist.sp").write_text(
        "".join(f".include {ROOT / f}\n" for f in NETLIST_FILES))
    osdi = "".join(f"osdi {f}\n" for f in sorted((m / "osdi").glob("*.osdi")))
    (rundir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\n{osdi}"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(rundir))
    return corner, rundir, rundir / "header.sp", rundir / "netlist.sp", env


def main(argv):
    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        rundir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        env = dict(os.environ)
    else:
        corner, rundir, header, netlist, env = by_hand(argv)
    body = (ROOT / "benches/trim.cir").read_text()
    body = re.sub(r"^(\s*\.include\s+)(\S+)",
                  lambda mt: mt.group(1) + str((ROOT / mt.group(2)).resolve()),
                  body, flags=re.M | re.I)
    deck = rundir / "trim.sp"
    deck.write_text(f"* decml trim bench at {corner}\n.include {header}\n.include {netlist}\n"
                    f"{body}\n.end\n")
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, env=env,
                         capture_output=True, text=True)
    log = res.stdout + res.stderr
    (rundir / "trim.log").write_text(log)
    found = {}
    for line in log.splitlines():
        mt = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if mt and mt.group(1) in FIGURES:
            found[mt.group(1)] = float(mt.group(2))
    for line in log.splitlines():
        if line.startswith("trim_step") or "CPU time" in line or "cpu time" in line.lower():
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
    sys.exit(main(sys.argv))
