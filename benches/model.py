#!/usr/bin/env python3
"""decml model bench (sign-off command bench; rows model_agreement and lfsr_energy_stretch).

At the corner that the sign-off gives ($SIGNOFF_HEADER: models, temperature, vdd; $SIGNOFF_NETLIST:
the extracted segment, the schematic timing block, key latches and word-line driver), in $SIGNOFF_DIR:

1. Block characterisation, two ngspice runs.
   benches/model_char.cir: one segment X behind the timing block on the SLE pin and the word's EN0
   gate (as B1), its MATCH into B2's enable gate and a segment B2, its MISS into the NOR5's input
   nearest Word_out (as B2's). Timing searches with SLE high 2.4 ns; energy searches at the
   datasheet's cycle, each outcome's VDDML charge read on X's own source after a search that missed
   both halves (the plan's energy definition). They give SLE to EVALB, EVALB to EN0 and
   to PS_MISS, t_sense, the match and one-bit-miss ML_b levels at SAE, the held reference's offset,
   EN_IN to MATCH/MISS, MATCH to B2's EN_IN, MISS and PS_MISS to Word_out and the energies.
   benches/model_latch.cir: the latch alone, for its regeneration time against its input.
   The model's parameters are computed here and written to word_model_params.svh.
2. The model (model/word_model.sv) in Icarus: the word's last-bit-miss search after two matching
   searches (benches/model_search_tb.sv), and an LFSR stream of 10,000 keys on a 16-word
   longest-prefix table (benches/model_lfsr_tb.sv, tests/cases/lpm_table.txt).
3. The transistor critical path (benches/model_path.cir): SLE pin -> timing -> EVALB -> EN0 -> B1 (match)
   -> B2's enable gate -> B2 (bit 0 misses) -> NOR5 -> Word_out, the same three searches, VREF from
   a source at the midpoint of the levels of step 1 (no result of the trim bench is used). SLE stays
   high for the model's search time plus a quarter and 0.4 ns (at least 1.6 ns): at ss_cold the
   word needs more than the datasheet's 1.6 ns for Word_out to fall. The model runs the same SLE.

Every time is taken at the SLE pin (node sle_pin, driven as the word bench drives it), the model's
own SLE. The key latches pass the key during precharge, so the search lines are settled at the SLE
rise: the model's T_SL is 0 (its search lines take the key at the rise), not a measure.

Prints search_time_error_pct, search_time_model_ns, search_time_transistor_ns,
lfsr_energy_fj_per_bit, the critical path's stages, the model's parameters (p_*) and cpu_s
(ngspice, Icarus and this script). A simulation that fails, a measure that cannot be taken, a
search that decides wrong or a Word_out that never falls prints no row figure and exits non-zero.
By hand, only through the sign-off:
    signoff sim signoff/decml.toml model --corner CORNER --out build/NAME
"""
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
from decml.wave import MeasureError, at, cross, integral, load, must_cross, signal  # noqa: E402

T0 = 1.4e-9            # first search's SLE source rise (power-up clock and write before it)
CHAR_CY, CHAR_HI = 2.5e-9, 1.6e-9        # the datasheet's cycle: energy searches
TIME_CY, TIME_HI = 3.4e-9, 2.4e-9        # timing searches: one segment and B2's gate at any corner
PATH_PRECHARGE = 1.0e-9   # SLE low between the critical path's searches
EDGE = 40e-12          # source edges into the bench's buffers
SETUP = 0.75e-9        # key and pre-select result change this long before the SLE rise: the datasheet's set-up
LFSR_KEYS = 10000
VDD = None             # the corner's supply (V), set by main()

# Characterisation searches: (name, key bit 0, key bit 10, pre-select miss). Stored bit i = i mod 2,
# so key bit 0 or 10 at 1 misses (SL-D1 stack): bit 0 sits on ML_a, bit 10 on ML_b. Two runs of
# benches/model_char.cir. Timing (B2 a segment on B2's enable gate): SLE high 2.4 ns of 3.4, so that
# one segment decides and B2's gate follows within SLE high at any corner, with 1 ns of precharge
# as the critical path's. Energy (B2's EN_IN a lumped load): the datasheet's cycle, 2.5 ns with
# SLE high 1.6 ns; each outcome follows a search that missed both halves, and the idle one (not
# evaluated) follows another, as most of a search stream's segments do.
TIMING = [("match0", 0, 0, 0),      # first match after the write
          ("match", 0, 0, 0),       # after a match: V0, t_sense, latch, MATCH to B2's EN_IN
          ("miss_a", 1, 0, 0)]      # one-bit ML_a miss after matches: its level, latch, NOR5, SL
ENERGY = [("both0", 1, 1, 0),
          ("e_both", 1, 1, 0),      # both halves miss
          ("e_match", 0, 0, 0),     # match
          ("both1", 1, 1, 0),
          ("e_miss_a", 1, 0, 0),    # one-bit ML_a miss
          ("both2", 1, 1, 0),
          ("e_miss_b", 0, 1, 0),    # one-bit ML_b miss
          ("idle0", 0, 1, 1),       # pre-select miss: EN0 stays low; PS_MISS to Word_out
          ("idle", 0, 1, 1)]        # not evaluated after not evaluated: leakage
# VREF sits near the midpoint of the levels that the schematic and layout gave (match 0.31-0.35
# VDD, one-bit miss 0.11-0.14 VDD at SAE), the same in every search, the hold caps starting settled
# there; the critical path then takes the midpoint of the levels measured here.
VREF_SHARE = 0.235
PATH = [("match0", 0), ("match1", 0), ("last_bit_miss", 1)]   # (name, key bit 0)

CHAR_SAVE = ["v(vd)", "v(sle_pin)", "v(evalb)", "v(en0)", "v(sae_x)", "v(mlb_x)", "v(vrefh_x)",
             "v(vref)", "v(match_x)", "v(miss_x)", "v(ps_miss)", "v(word_out)"]
LATCH_SAVE = ["v(vd)", "v(sae)", "v(match)", "v(miss)"]
PATH_SAVE = ["v(vd)", "v(sle_pin)", "v(evalb)", "v(en0)", "v(sae_b1)", "v(match_b1)", "v(miss_b1)",
             "v(en_b2)", "v(sae_b2)", "v(mlb_b2)", "v(vrefh_b2)", "v(match_b2)", "v(miss_b2)",
             "v(word_out)"]


class BenchError(Exception):
    """A simulation, a build or a measure failed: the bench prints no row figure."""


# ---- the word's own gates, taken from its files so that the bench follows them
def subckt_text(path, name):
    text = (ROOT / path).read_text()
    mt = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not mt:
        raise BenchError(f"{path} has no subckt {name}")
    return mt.group(0)


def instance(path, subckt, name, nets):
    """Instance line NAME of SUBCKT in PATH, its nets renamed by NETS (others kept, lower case)."""
    body = subckt_text(path, subckt)
    mt = re.search(rf"^{name}\s+([^;\n]*)", body, flags=re.M)
    if not mt:
        raise BenchError(f"{path}: subckt {subckt} has no instance {name}")
    tokens = mt.group(1).split()
    plain = [i for i, tok in enumerate(tokens) if "=" not in tok]
    cell = plain[-1]
    out = [nets.get(tok.upper(), tok.lower()) if i < cell else tok for i, tok in enumerate(tokens)]
    return f"{name} {' '.join(out)}"


def word_parts(char):
    """The word's gates. In the characterisation, segment X's MATCH drives B2's enable gate (as
    B1's does) and its MISS the NOR5's input nearest Word_out (as B2's, the last segment's, does)."""
    nets = {"VDD": "vd", "VDDC": "vd", "VSS": "0", "EVALB": "evalb", "EN0": "en0",
            "PS_MISS": "ps_miss", "WORD_OUT": "word_out",
            "MATCH_A1": "0", "MISS_A1": "0", "MATCH_A2": "0", "MISS_A2": "0"}
    if char:
        nets.update({"MATCH_B1": "match_x", "MISS_B1": "0", "MATCH_B2": "0", "MISS_B2": "miss_x"})
    lines = ["* The word's own gates (blocks/word.sp, blocks/preselect.sp) and the macro's SLE tree",
             "* (blocks/sle_tree.sp), written by benches/model.py.",
             "* Outputs of segments that a deck does not hold are held low.",
             subckt_text("blocks/word.sp", "word_nor5"), subckt_text("blocks/word.sp", "word_and3"),
             subckt_text("blocks/sle_tree.sp", "sle_tree")]
    # the pre-select's result is the bench's static !PS_MATCH (psmb); PS_MATCH, which the word's
    # tree takes from its group misses (XPS, a nor4), is its inverse here
    lines.append("XPSI psmb ps_match vd 0 inv wn=0.9u wp=2.4u   ; PS_MATCH = !psmb (the tree's output in the word)")
    for inst in ("XCWT", "XCWN", "XEN", "XCWE", "XPM"):
        lines.append(instance("blocks/preselect.sp", "preselect", inst, nets))
    for inst in ("XGA2", "XGB2", "XGB2D", "XEVI", "XOUT", "XCWO", "XCAP"):
        lines.append(instance("blocks/word.sp", "word", inst, nets))
    return "\n".join(lines) + "\n"


# ---- stimulus
def pwl(name, node, start, changes, vdd=None):
    """PWL source from a start level and (time, level) changes with EDGE ramps; levels are volts,
    or 0/1 logic levels when vdd is given."""
    scale = (lambda v: v * vdd) if vdd is not None else (lambda v: v)
    points, level = [f"0 {scale(start):.6g}"], start
    for when, value in changes:
        if value == level:
            continue
        points += [f"{when:.6g} {scale(level):.6g}", f"{when + EDGE:.6g} {scale(value):.6g}"]
        level = value
    return f"{name} {node} 0 PWL({' '.join(points)})"


def sle_changes(pulses):
    """SLE source: the power-up clock (key flops and timing set), then (rise, high) pulses."""
    changes = [(0.15e-9, 1), (0.45e-9, 0)]
    for r, high in pulses:
        changes += [(r, 1), (r + high, 0)]
    return changes


def write_sources():
    # one word-line pulse with SLE low, bit lines static
    return [pwl("VSEL", "sels", 0, [(0.45e-9, 1), (1.0e-9, 0)], VDD),
            pwl("VWE", "wes", 0, [(0.45e-9, 1), (1.0e-9, 0)], VDD)]


def char_deck(searches, timing):
    cycle, high = (TIME_CY, TIME_HI) if timing else (CHAR_CY, CHAR_HI)
    rises = [T0 + k * cycle for k in range(len(searches))]
    lines = [f".param b2seg={int(timing)}",
             pwl("VSLE", "sles", 0, sle_changes([(r, high) for r in rises]), VDD)] + write_sources()
    for src, node, col in (("VK0", "k0s", 1), ("VK10", "k10s", 2), ("VPS", "psms", 3)):
        lines.append(pwl(src, node, 0, [(r - SETUP, c[col]) for r, c in zip(rises, searches)], VDD))
    # VREF: one value for every search; the hold caps start settled there, as after the trim
    lines.append(f"VRS vrs 0 {VREF_SHARE * VDD:.6g}")
    held = ["vrefh_x", "vrefh_l"] if timing else ["vrefh_x"]
    lines.append(".ic " + " ".join(f"v({n})={VREF_SHARE * VDD:.6g}" for n in held))
    stop = rises[-1] + cycle + 0.6e-9    # the last search's cycle and its reset
    return lines, rises, cycle, stop


def path_deck(vmid, high):
    rises = [T0 + k * (high + PATH_PRECHARGE) for k in range(len(PATH))]
    lines = [pwl("VSLE", "sles", 0, sle_changes([(r, high) for r in rises]), VDD)] + write_sources()
    lines.append(pwl("VK0", "k0s", 0, [(r - SETUP, c[1]) for r, c in zip(rises, PATH)], VDD))
    lines.append(pwl("VPS", "psms", 0, [], VDD))
    lines.append(f"VRS vrs 0 {vmid:.6g}                     ; VREF at the characterised midpoint")
    lines.append(f".ic v(vrefh_b1)={vmid:.6g} v(vrefh_b2)={vmid:.6g}    ; hold caps settled, as after the trim")
    stop = rises[-1] + high + PATH_PRECHARGE
    return lines, rises, stop


def run_deck(rundir, name, body_file, sources, saves, stop, header, netlist, parts):
    body = (ROOT / body_file).read_text()
    body = re.sub(r"^(\s*\.include\s+)(\S+)",
                  lambda mt: mt.group(1) + (str((ROOT / mt.group(2)).resolve())
                                            if (ROOT / mt.group(2)).exists() else mt.group(2)),
                  body, flags=re.M | re.I)
    body = body.replace("word_parts.sp", f"{name}_parts.sp")
    (rundir / f"{name}_parts.sp").write_text(parts)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}",
               f"tran 10p {stop:.6g} 0 50p", f"wrdata {name}.dat {' '.join(saves)}", ".endc"]
    deck = rundir / f"{name}.sp"
    deck.write_text(f"* decml model bench: {name}\n.include {header}\n.include {netlist}\n{body}\n"
                    + "\n".join(sources) + "\n" + "\n".join(control) + "\n.end\n")
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, env=dict(os.environ),
                         capture_output=True, text=True)
    (rundir / f"{name}.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not (rundir / f"{name}.dat").exists():
        raise BenchError(f"ngspice failed on {name}.sp (exit {res.returncode}); see {name}.log")
    if re.search(r"^\s*(Error|ERROR)\b", res.stdout + res.stderr, flags=re.M):
        raise BenchError(f"ngspice reported an error on {name}.sp; see {name}.log")
    return load(rundir / f"{name}.dat")


def main():
    global VDD
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    if not all(os.environ.get(v) for v in needed):
        sys.stderr.write("model.py runs under the sign-off, which supplies the corner: "
                         "signoff sim signoff/decml.toml model --corner CORNER --out build/NAME\n")
        return 2
    VDD = float(os.environ["SIGNOFF_VDD"])
    rundir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        figures = bench(rundir, header, netlist)
    except (BenchError, MeasureError) as error:
        sys.stderr.write(f"model.py: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def edge(t, y, rising, start, stop, what):
    return must_cross(t, y, VDD / 2, rising, start, stop, what)


def measure(waves, searches, rises, cycle, timing):
    """Each search's edges, levels at SAE, decision and VDDML charge over its cycle."""
    t = signal(waves, "time")
    names = ["sle", "evalb", "en0", "sae_x", "mlb_x", "vrefh_x", "vref", "match_x", "miss_x",
             "ps_miss", "word_out"] + (["en_b2"] if timing else [])
    v = {name: signal(waves, f"v({name})") for name in names if name != "sle"}
    v["sle"] = signal(waves, "v(sle_pin)")
    i_ml = None if timing else signal(waves, "i(vddmx)")
    out = {}
    for k, (name, _, _, ps_miss) in enumerate(searches):
        lo, hi = rises[k], rises[k] + cycle          # the pin lags its source by its RC
        r = edge(t, v["sle"], True, lo, hi, f"SLE in search {name}")
        f = edge(t, v["sle"], False, r, hi, f"SLE in search {name}")
        m = {"sle": r, "sle_fall": f}
        m["evalb"] = edge(t, v["evalb"], False, r, f, f"EVALB in search {name}")
        up_match = cross(t, v["match_x"], VDD / 2, True, r, hi)
        up_miss = cross(t, v["miss_x"], VDD / 2, True, r, hi)
        m["out_fall"] = cross(t, v["word_out"], VDD / 2, False, r, f)
        if ps_miss:
            m["ps_miss"] = edge(t, v["ps_miss"], True, r, f, f"PS_MISS in search {name}")
            if up_match is not None or up_miss is not None or cross(t, v["en0"], VDD / 2, True, r, hi):
                raise BenchError(f"search {name}: a pre-select miss let segment X evaluate")
            if m["out_fall"] is None:
                raise BenchError(f"search {name}: Word_out did not fall on a pre-select miss")
        else:
            m["en0"] = edge(t, v["en0"], True, r, f, f"EN0 in search {name}")
            m["sae"] = edge(t, v["sae_x"], True, m["en0"], hi, f"SAE in search {name}")
            for node in ("mlb_x", "vrefh_x", "vref"):
                m[node] = at(t, v[node], m["sae"])
            want = "miss" if name.startswith(("miss", "both", "e_miss", "e_both")) else "match"
            fired = {"match": up_match, "miss": up_miss}
            if fired[want] is None or fired["miss" if want == "match" else "match"] is not None:
                raise BenchError(f"search {name}: segment X did not decide a {want} alone")
            if want == "miss" and m["out_fall"] is None:
                raise BenchError(f"search {name}: Word_out did not fall on a miss")
            m["match"], m["miss"] = up_match, up_miss
            if timing and up_match is not None:
                m["en_b2"] = edge(t, v["en_b2"], True, up_match, hi, f"B2's EN in search {name}")
        if not timing:     # charge over the search's cycle, from its SLE rise to the next
            end = r + cycle if k + 1 == len(searches) else edge(t, v["sle"], True, f, hi + cycle / 2, "next SLE")
            if abs((end - r) - cycle) > 20e-12:
                raise BenchError(f"search {name}: its cycle is {(end - r) * 1e9:.3f} ns, not the datasheet's")
            m["charge"] = -integral(t, i_ml, r, end)
        out[name] = m
    return out


def characterise(st, se):
    """The model's parameters from the timing (st) and energy (se) searches."""
    p = {"VDD": VDD}
    mt, ms, idle = st["match"], st["miss_a"], se["idle0"]
    p["T_SL"] = 0.0          # key latches: the search lines settle in precharge, before the SLE rise
    p["T_EVAL"] = mt["evalb"] - mt["sle"]
    p["T_EN0"] = mt["en0"] - mt["evalb"]
    p["T_PSMISS"] = idle["ps_miss"] - idle["evalb"]
    p["T_NOR5_PS"] = idle["out_fall"] - idle["ps_miss"]
    p["T_SENSE"] = (mt["sae"] - mt["en0"] + ms["sae"] - ms["en0"]) / 2
    p["T_GATE"] = mt["en_b2"] - mt["match"]
    p["T_NOR5"] = ms["out_fall"] - ms["miss"]
    v0, v1 = mt["mlb_x"], ms["mlb_x"]
    p["V_HOLD"] = mt["vrefh_x"] - mt["vref"]           # the reference settled: switch charge
    for key, name in (("E_MATCH", "e_match"), ("E_MISS_A", "e_miss_a"), ("E_MISS_B", "e_miss_b"),
                      ("E_BOTH", "e_both"), ("E_IDLE", "idle")):
        p[key] = se[name]["charge"] * VDD * 1e15
    # capacitances as the precharge sees them: a match's charge refills ML_a from V0, and
    # V0 = VDD C_A / (C_A + C_B)
    q_match = p["E_MATCH"] / VDD                        # fC
    p["C_A"] = q_match / (VDD - v0)                     # fF
    p["C_B"] = p["C_A"] * (VDD - v0) / v0
    p["I_MISS"] = (p["C_A"] + p["C_B"]) * (v0 - v1) / (p["T_SENSE"] * 1e9)   # fC/ns = uA
    # latch offsets: T_LM0 and T_LX0 each through its side's search after matches, as the critical
    # path's segments decide (a miss's ML_b keeps falling after SAE, which T_LX0 takes in); TAU
    # from the latch deck (latch_fit), applied in bench()
    dv_m, dv_x = mt["mlb_x"] - mt["vrefh_x"], ms["vrefh_x"] - v1
    if dv_m <= 0 or dv_x <= 0:
        raise BenchError("the match or the one-bit miss lies on the wrong side of the held reference")
    p["_lat"] = ((mt["match"] - mt["sae"], dv_m), (ms["miss"] - ms["sae"], dv_x))
    info = {"V0": v0, "V1": v1, "VMID_H": (v0 + v1) / 2, "VMID": (v0 + v1) / 2 - p["V_HOLD"]}
    return p, info


NS_KEYS = ("T_SL", "T_EVAL", "T_EN0", "T_PSMISS", "T_NOR5_PS", "T_SENSE", "T_GATE", "T_NOR5",
           "T_LM0", "TAU_L", "T_LX0")


LATCH_DV = (0.020, 0.050, 0.120)     # latch deck: |ML_b - reference| (V), each sign
LATCH_CY, LATCH_HI = 1.2e-9, 0.6e-9


def latch_deck(mid):
    """SAE pulses into the latch alone; before each, ML_b's side set at mid +- dV."""
    cases = [sign * dv for dv in LATCH_DV for sign in (1, -1)]
    rises = [0.6e-9 + k * LATCH_CY for k in range(len(cases))]
    lines = [pwl("VSAE", "saes", 0, [c for r in rises for c in ((r, 1), (r + LATCH_HI, 0))], VDD),
             pwl("VP", "vps", mid + cases[0], [(r - 0.3e-9, mid + c) for r, c in zip(rises, cases)]),
             f"VN vns 0 {mid:.6g}"]
    return lines, cases, rises, rises[-1] + LATCH_CY


def latch_fit(waves, cases, rises):
    """TAU, one for both sides, each side with its own offset: least squares over the pulses."""
    t = signal(waves, "time")
    v = {n: signal(waves, f"v({n})") for n in ("sae", "match", "miss")}
    sides = {1: [], -1: []}
    for dv, r in zip(cases, rises):
        up = edge(t, v["sae"], True, r, r + LATCH_HI, "the latch deck's SAE")
        out, other = ("match", "miss") if dv > 0 else ("miss", "match")
        fired = edge(t, v[out], True, up, r + LATCH_CY, f"{out.upper()} at dV = {dv * 1e3:.0f} mV")
        if cross(t, v[other], VDD / 2, True, up, fired) is not None:
            raise BenchError(f"latch deck: {other.upper()} fired first at dV = {dv * 1e3:.0f} mV")
        sides[1 if dv > 0 else -1].append((math.log((VDD / 2) / abs(dv)), fired - up))
    num = den = 0.0
    for pts in sides.values():
        xm = sum(x for x, _ in pts) / len(pts)
        ym = sum(y for _, y in pts) / len(pts)
        num += sum((x - xm) * (y - ym) for x, y in pts)
        den += sum((x - xm) ** 2 for x, _ in pts)
    tau = num / den
    if tau <= 0:
        raise BenchError(f"latch deck: regeneration time {tau:g} s")
    return tau


def write_params(rundir, p, vmid, corner, high):
    lines = [f"// decml word model parameters at {corner}: benches/model.py, from its block",
             "// simulations (char.sp) in this run folder. Units: ns, V, fF, uA, fJ."]
    for key, value in p.items():
        if key.startswith("_"):
            continue
        value = value * 1e9 if key in NS_KEYS else value
        lines.append(f"`define WM_{key} {value:.6g}")
    lines += ["// the bench's searches (as the transistor critical path, path.sp)",
              f"`define WMTB_VREF {vmid:.6g}", f"`define WMTB_T0 {T0 * 1e9:.6g}",
              f"`define WMTB_CY {(high + PATH_PRECHARGE) * 1e9:.6g}", f"`define WMTB_HI {high * 1e9:.6g}",
              f"`define WMTB_SETUP {SETUP * 1e9:.6g}", f"`define WMTB_KEYS {LFSR_KEYS}"]
    (rundir / "word_model_params.svh").write_text("\n".join(lines) + "\n")


def lpm_images(rundir):
    rows = [line.strip() for line in (ROOT / "tests/cases/lpm_table.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) != 16 or any(len(r) != 80 or set(r) - set("01X") for r in rows):
        raise BenchError("tests/cases/lpm_table.txt: 16 words of 80 symbols 0, 1, X expected")
    for name, symbol in (("lpm_d1.mem", "0"), ("lpm_d2.mem", "1")):   # stored 0: D1; stored 1: D2
        (rundir / name).write_text("".join(f"{int(''.join('1' if c == symbol else '0' for c in r), 2):020x}\n"
                                           for r in rows))


def icarus(rundir, tb, wanted):
    exe = rundir / f"{tb}.vvp"
    res = subprocess.run(["iverilog", "-g2012", "-I", str(rundir), "-o", str(exe),
                          str(ROOT / "model/word_model.sv"), str(ROOT / f"benches/{tb}.sv")],
                         capture_output=True, text=True)
    log = res.stdout + res.stderr
    if res.returncode == 0:
        run = subprocess.run(["vvp", "-n", str(exe)], cwd=rundir, capture_output=True, text=True)
        log += run.stdout + run.stderr
    (rundir / f"{tb}.log").write_text(log)
    if res.returncode != 0:
        raise BenchError(f"Icarus could not build {tb}; see {tb}.log")
    found = dict((mt.group(1), float(mt.group(2))) for mt in
                 re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, flags=re.M))
    missing = [w for w in wanted if w not in found]
    if run.returncode != 0 or missing:
        raise BenchError(f"{tb}: exit {run.returncode}, missing {missing}; see {tb}.log")
    return found


def critical_path(waves, rises, high):
    t = signal(waves, "time")
    v = {n: signal(waves, f"v({n})") for n in ("en0", "match_b1", "miss_b1", "en_b2",
                                              "match_b2", "miss_b2", "word_out")}
    v["sle"] = signal(waves, "v(sle_pin)")
    out = {}
    for k, (name, miss) in enumerate(PATH):
        lo, hi = rises[k], min(rises[k] + high + PATH_PRECHARGE, t[-1])
        r = edge(t, v["sle"], True, lo, hi, f"SLE in search {name}")
        f = edge(t, v["sle"], False, r, hi, f"SLE in search {name}")
        if cross(t, v["match_b1"], VDD / 2, True, r, f) is None or cross(t, v["miss_b1"], VDD / 2, True, r, f):
            raise BenchError(f"transistor path, search {name}: B1 did not decide a match")
        fall = cross(t, v["word_out"], VDD / 2, False, r, f)
        b2 = "miss_b2" if miss else "match_b2"
        if cross(t, v[b2], VDD / 2, True, r, f) is None:
            raise BenchError(f"transistor path, search {name}: B2 never fired {b2[:-3].upper()}")
        if not miss:
            if fall is not None or cross(t, v["miss_b2"], VDD / 2, True, r, f) is not None:
                raise BenchError(f"transistor path, search {name}: a match read as a miss")
            continue
        if fall is None:
            raise BenchError(f"transistor path, search {name}: Word_out never falls while SLE is high")
        en0 = edge(t, v["en0"], True, r, f, "EN0")
        mb1 = edge(t, v["match_b1"], True, en0, f, "MATCH_B1")
        enb2 = edge(t, v["en_b2"], True, mb1, f, "EN_B2")
        xb2 = edge(t, v["miss_b2"], True, enb2, f, "MISS_B2")
        out.update({"search_time_transistor_ns": (fall - r) * 1e9,
                    "path_sle_to_en0_ps": (en0 - r) * 1e12, "path_b1_ps": (mb1 - en0) * 1e12,
                    "path_gate_ps": (enb2 - mb1) * 1e12, "path_b2_ps": (xb2 - enb2) * 1e12,
                    "path_nor5_ps": (fall - xb2) * 1e12})
    return out


def cpu():
    own, child = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime


def bench(rundir, header, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    spent = {}
    runs = {}
    for timing, searches in ((True, TIMING), (False, ENERGY)):
        src, rises, cycle, stop = char_deck(searches, timing)
        name = "char_timing" if timing else "char_energy"
        waves = run_deck(rundir, name, "benches/model_char.cir", src,
                         CHAR_SAVE + (["v(en_b2)"] if timing else ["i(vddmx)"]),
                         stop, header, netlist, word_parts(True))
        runs[timing] = measure(waves, searches, rises, cycle, timing)
    p, info = characterise(runs[True], runs[False])
    src, cases, lrises, lstop = latch_deck(info["VMID_H"])
    tau = latch_fit(run_deck(rundir, "latch", "benches/model_latch.cir", src, LATCH_SAVE, lstop,
                             header, netlist, ""), cases, lrises)
    (t_m, dv_m), (t_x, dv_x) = p.pop("_lat")
    p["TAU_L"] = tau
    p["T_LM0"] = t_m - tau * math.log((VDD / 2) / dv_m)
    p["T_LX0"] = t_x - tau * math.log((VDD / 2) / dv_x)
    spent["cpu_char_s"] = cpu()
    lpm_images(rundir)
    # SLE high for the critical path and the model's searches: the model's own search time with
    # a quarter to spare and 0.4 ns more, at least the datasheet's 1.6 ns (first model run with
    # 5 ns of SLE high, which any corner's word meets)
    write_params(rundir, p, info["VMID"], corner, 5e-9)
    first = icarus(rundir, "model_search_tb", ["search_time_model_ns", "model_search_errors"])
    high = max(CHAR_HI, round((1.25 * first["search_time_model_ns"] + 0.4) * 10) / 10 * 1e-9)
    write_params(rundir, p, info["VMID"], corner, high)
    model = icarus(rundir, "model_search_tb", ["search_time_model_ns", "model_search_errors"])
    if model["model_search_errors"] != 0:
        raise BenchError("the model decided a search wrong; see model_search_tb.log")
    lfsr = icarus(rundir, "model_lfsr_tb", ["lfsr_energy_fj_per_bit", "lfsr_unknown_captures"])
    if lfsr["lfsr_unknown_captures"] != 0:
        raise BenchError("the model captured an unknown match in the LFSR stream")
    spent["cpu_model_s"] = cpu() - spent["cpu_char_s"]
    src, prises, pstop = path_deck(info["VMID"], high)
    path = critical_path(run_deck(rundir, "path", "benches/model_path.cir", src, PATH_SAVE, pstop,
                                  header, netlist, word_parts(False)), prises, high)
    t_model, t_tr = model["search_time_model_ns"], path["search_time_transistor_ns"]
    figures = {"search_time_error_pct": abs(t_model - t_tr) / t_tr * 100,
               "search_time_model_ns": t_model, "search_time_transistor_ns": t_tr,
               "lfsr_energy_fj_per_bit": lfsr["lfsr_energy_fj_per_bit"]}
    figures.update(path)
    figures.update({"v0_mv": info["V0"] * 1e3, "v_miss_mv": info["V1"] * 1e3,
                    "vref_mid_mv": info["VMID"] * 1e3, "sle_high_ns": high * 1e9})
    for key, value in p.items():
        if key == "VDD":
            continue
        unit = "ns" if key in NS_KEYS else {"C": "ff", "I": "ua", "E": "fj", "V": "mv"}[key[0]]
        figures[f"p_{key.lower()}_{unit}"] = value * (1e9 if unit == "ns" else 1e3 if unit == "mv" else 1)
    figures["cpu_s"] = cpu()
    spent["cpu_path_s"] = figures["cpu_s"] - spent["cpu_char_s"] - spent["cpu_model_s"]
    figures.update(spent)
    return figures


if __name__ == "__main__":
    sys.exit(main())
