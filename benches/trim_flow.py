#!/usr/bin/env python3
"""decml trim FSM through the stock OpenROAD flow on sg13g2_stdcell (command bench, no corners).

The flow (flow/trim_fsm/) writes only under $SIGNOFF_DIR/orfs (its WORK_HOME). The routed block is
then timed in OpenSTA, one Liberty corner a session, on the flow's OpenRCX SPEF with the committed
SDC, whose 5% derate (early 0.95, late 1.05, cells and nets) the flow's repairs saw too. By hand:
    signoff sim signoff/decml.toml trim_flow --out build/NAME
A missing tool, a failed step, or a report that is missing or unparsed prints no figure and exits 1.
"""
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path.cwd()
CONFIG = ROOT / "flow/trim_fsm/config.mk"
SDC = ROOT / "flow/trim_fsm/trim_fsm.sdc"
THREADS = "1"   # one thread: the CI machine runs benches side by side


def fail(msg):
    sys.stderr.write(f"trim_flow.py: {msg}\n")
    sys.exit(1)


def run(cmd, cwd, log):
    res = subprocess.run(cmd, cwd=cwd, env=dict(os.environ), capture_output=True, text=True)
    text = res.stdout + res.stderr
    log.write_text(text)
    if res.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        fail(f"{' '.join(cmd[:2])} ... exit {res.returncode}; see {log}\n{tail}")
    return text


def make_vars(make, names, work):
    text = run(make + [f"print-{n}" for n in names], work, work / "vars.log")
    found = {}
    for n in names:
        mt = re.search(rf"^{n}: (.*)$", text, flags=re.M)
        if not mt or not mt.group(1).strip():
            fail(f"the flow gives no {n}")
        found[n] = mt.group(1).split()
    return found


def sta_session(work, name, lib, odb, spef):
    """One Liberty corner loaded; prints the worst max and min slack over all path groups."""
    tcl = work / f"sta_{name}.tcl"
    tcl.write_text(
        f"read_liberty {lib}\n"
        f"read_db {odb}\n"
        f"read_sdc {SDC}\n"
        f"read_spef {spef}\n"
        "set_propagated_clock [all_clocks]\n"
        "puts \"check_setup begin\"\n"
        "check_setup -verbose\n"
        "puts \"check_setup done\"\n"
        "report_checks -path_delay max -fields {slew cap fanout} -digits 3\n"
        "report_checks -path_delay min -fields {slew cap fanout} -digits 3\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", THREADS, tcl.name],
               work, work / f"sta_{name}.log")
    pre = text.split("check_setup done")[0].split("check_setup begin")[-1]
    bad = re.search(r"warning|error|unconstrained|unclocked", pre, re.I)
    if "check_setup done" not in text or "check_setup begin" not in text or bad:
        fail(f"check_setup at {name} is not clean (see {work / f'sta_{name}.log'})")
    slack = {}
    for kind in ("max", "min"):
        mt = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, flags=re.M)
        if len(mt) != 1:
            fail(f"no worst {kind} slack at {name}")
        val = float(mt[0])
        if not math.isfinite(val) or abs(val) > 1e3:   # no path timed reads as infinite
            fail(f"worst {kind} slack at {name} is {mt[0]}: nothing timed")
        slack[kind] = val
    return slack


def route_checks(work, odb, lib, drc_rpt, route_log):
    if not drc_rpt.is_file():
        fail(f"no DRC report {drc_rpt}")
    drc = len(re.findall(r"^\s*violation type:", drc_rpt.read_text(), flags=re.M))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log.read_text())
    if not counts:
        fail(f"no violation count in {route_log}")
    if int(counts[-1]) != drc:
        fail(f"router's last count {counts[-1]} differs from {drc} markers in {drc_rpt}")
    tcl = work / "route_check.tcl"
    tcl.write_text(
        f"read_liberty {lib}\n"
        f"read_db {odb}\n"
        "check_antennas\n"
        "set nets 0; set unrouted 0\n"
        "foreach net [[ord::get_db_block] getNets] {\n"
        "  if {[$net getSigType] ne \"SIGNAL\"} continue\n"
        "  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue\n"
        "  incr nets\n"
        "  if {[$net getWire] eq \"NULL\"} { incr unrouted }\n"
        "}\n"
        "puts \"signal_nets $nets unrouted $unrouted\"\n")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", THREADS, tcl.name],
               work, work / "route_check.log")
    ant_nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    ant_pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    mt = re.search(r"^signal_nets (\d+) unrouted (\d+)$", text, flags=re.M)
    if len(ant_nets) != 1 or len(ant_pins) != 1 or not mt or int(mt.group(1)) == 0:
        fail(f"antenna or route check unparsed (see {work / 'route_check.log'})")
    return drc, int(ant_nets[0]), int(ant_pins[0]), int(mt.group(2)), int(mt.group(1))


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("runs under the sign-off: signoff sim signoff/decml.toml trim_flow --out build/NAME")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not name the OpenROAD-flow-scripts flow folder")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    v = make_vars(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "LOG_DIR", "RESULTS_DIR",
                         "REPORTS_DIR"], work)
    log_dir = pathlib.Path(v["LOG_DIR"][0])
    results = pathlib.Path(v["RESULTS_DIR"][0])
    reports = pathlib.Path(v["REPORTS_DIR"][0])
    # up to the final report (RCX, 6_final.odb); the GDS merge is not needed for these rows
    run(make + [str(log_dir / "6_report.log")], work, work / "flow.log")

    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for f in (odb, spef, log_dir / "5_2_route.log"):
        if not f.is_file():
            fail(f"the flow left no {f}")
    libs = {"slow": v["SLOW_LIB_FILES"], "fast": v["FAST_LIB_FILES"]}
    for name, files in libs.items():
        if len(files) != 1:
            fail(f"{name} corner has {len(files)} Liberty files, one expected (no macros)")

    drc, ant_nets, ant_pins, unrouted, nets = route_checks(
        work, odb, libs["slow"][0], reports / "5_route_drc.rpt", log_dir / "5_2_route.log")
    slack = {name: sta_session(work, name, files[0], odb, spef) for name, files in libs.items()}

    cells = re.search(r"Chip area for module .*?: ([0-9.]+)",
                      (reports / "synth_stat.txt").read_text())
    if cells:
        print(f"synth_area_um2 = {float(cells.group(1)):g}")
    print(f"signal_nets = {nets}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {ant_nets}")
    print(f"antenna_pins = {ant_pins}")
    print(f"unrouted_nets = {unrouted}")
    print(f"route_violations = {drc + ant_nets + unrouted}")   # DRC markers, antenna nets, opens
    for name in libs:
        print(f"setup_slack_{name}_ns = {slack[name]['max']:g}")
        print(f"hold_slack_{name}_ns = {slack[name]['min']:g}")
        print(f"worst_slack_{name}_ns = {min(slack[name].values()):g}")   # recovery, removal in them
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
