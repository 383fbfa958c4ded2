#!/usr/bin/env python3
# ==================================================================================================
# run.py
# The model bench, model against transistors at one corner
# ==================================================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
DVC_MV = 20.0  # sensechar's .param dvc


def fail(msg):
    print(f"model: ERROR {msg}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def spice(name, deck_path, work, params=None, need=()):
    # title line, the corner's header, the cells, then the deck's own text
    lines = deck_path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = lines[1:]
    for key, val in (params or {}).items():  # a .param the deck declares
        pat = re.compile(rf"(^\.param\b.*?\b{key}=)(\S+)")
        hits = [i for i, l in enumerate(body) if pat.search(l)]
        if not hits:
            fail(f"{deck_path}: no .param {key} to set")
        body[hits[0]] = pat.sub(lambda m: m.group(1) + val, body[hits[0]])
    deck = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"] + body
    path = work / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"{name}: ngspice exited {r.returncode} (log {work / (name + '.log')})")
    if re.search(r"^\s*error\s*:|fatal error", r.stdout + r.stderr, re.M | re.I):
        fail(f"{name}: ngspice printed an error (log {work / (name + '.log')})")
    f = figures(r.stdout)
    missing = [k for k in need if k not in f]
    if missing:
        fail(f"{name}: no figure {', '.join(missing)} (log {work / (name + '.log')})")
    return f


def so_wiring_ff(netlist):
    # mean capacitance on port A's SO and SOB in the extracted rf_colcore, fF
    text = netlist.read_text()
    m = re.search(r"^\.subckt\s+rf_colcore\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        fail("rf_colcore is not in the netlist")
    tot = {"xsa_so": 0.0, "xsa_sob": 0.0}
    for line in m.group(0).splitlines():
        p = line.split()
        if len(p) >= 4 and p[0][0] in "Cc":
            for n in tot:
                if n in (p[1], p[2]):
                    tot[n] += float(p[3])
    if not all(tot.values()):
        fail("the extracted rf_colcore has no capacitance on xsa_so or xsa_sob: is it extracted?")
    return (tot["xsa_so"] + tot["xsa_sob"]) / 2 * 1e15


def solve_tau(t_dec, c_ff, vdd, di_ua):
    # tau_r with t_dec = tau ln(1 + c vdd/2 / (tau di)), by bisection, in ns
    q = c_ff * vdd / 2

    def f(tau):
        return tau * math.log(1 + q / (tau * di_ua)) - t_dec

    lo, hi = 1e-4, 10.0
    if f(lo) > 0 or f(hi) < 0:
        fail(f"the decision equation has no root for t_dec {t_dec} ns")
    for _ in range(200):
        mid = (lo + hi) / 2
        if f(mid) > 0:
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


# outchar's reads: decision to RD at VDD/2 on each port and direction, and RD's level at the end
# of cycles 0 (reads 0), 1 (reads 1) and 2 (reads 0)
OUT_FIGURES = ("out_a_rise_ps", "out_a_fall_ps", "out_b_rise_ps", "out_b_fall_ps")
RD_LEVELS = ("lva0", "lva1", "lva2", "lvb0", "lvb1", "lvb2")


def read_out(out, vdd):
    # the slowest of outchar's four decision-to-RD times, ps, once RD has turned over each way
    for port in "ab":
        high = [out[f"lv{port}{k}"] > vdd / 2 for k in range(3)]
        if high != [False, True, False]:
            fail(f"outchar: RD{port.upper()} did not turn over each way (high at the cycles' ends: {high})")
    times = {k: out[k] for k in OUT_FIGURES}
    if min(times.values()) <= 0:
        fail(f"outchar: RD crossed VDD/2 before the decision ({times})")
    return max(times.values())


NAMES = ["vdd_v", "t_wl_ns", "t_sac_ns", "i_cell_ua", "i_cell1_ua", "g_c_ms", "g_eq_ms",
         "c_bl_ff", "t_s_ns", "g_in_ms", "c_so_ff", "c_so_w_ff", "tau_r_ns", "t_out_ns"]


def table_entry(corner, p):
    vals = "".join(f"\n      {n} = {p[n]:.6g};" for n in NAMES)
    return f'    "{corner}": begin{vals}\n    end'


def write_params(path, rows, note):
    lines = [f"// {l}" for l in note] + [
        "task load_params();",
        "  case (CORNER)"] + rows + [
        '    default: begin $display("maprf: no parameters for corner %s", CORNER); $finish(1); end',
        "  endcase",
        "endtask", ""]
    path.write_text("\n".join(lines))


def tree_commit():
    # the commit the bench runs on, marked where the work tree differs from it
    r = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if r.returncode:
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return r.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run_model(work, corner, name, params):
    # model_tb on the parameters given, or on the shipped table where params is None
    vvp = work / f"{name}.vvp"
    defines = [f'-DMAPRF_PARAMS="{params}"'] if params else []
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-I", str(ROOT / "model"), *defines,
                        f'-DMODEL_CORNER="{corner}"',
                        str(ROOT / "benches/model/model_tb.sv"), str(ROOT / "model/maprf.sv"),
                        str(ROOT / "rtl/rf_ctrl.sv")], capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(r.stdout + r.stderr)
    if r.returncode:
        fail(f"iverilog failed on the {name} model: {r.stderr.strip()[-400:]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(r.stdout + r.stderr)
    mod = figures(r.stdout)
    if r.returncode or "model_access_ns" not in mod:
        fail(f"the {name} model's run failed: {r.stdout[-400:]} {r.stderr[-400:]}")
    if mod.get("model_wrong", 1) != 0 or mod.get("model_reads", 0) < 10 or mod["model_access_ns"] <= 0:
        fail(f"the {name} model read wrong or not at all ({mod})")
    return mod


def corner_entry(text, corner):
    # one corner's entry of a parameter table, from its "corner": begin to its end
    m = re.search(r'^\s*"' + re.escape(corner) + r'": begin\n.*?^\s*end$', text, re.M | re.S)
    return m.group(0) if m else None


def stale_params(path, corner, p):
    # names whose shipped value differs from this run's by more than 0.1% (the table keeps six
    # digits), or that the shipped entry lacks
    if not path.exists():
        fail(f"{path} is missing")
    entry = corner_entry(path.read_text(), corner)
    if entry is None:
        fail(f"{path} has no entry for {corner}")
    shipped = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([^;\s]+)\s*;", entry, re.M):
        try:
            shipped[m.group(1)] = float(m.group(2))
        except ValueError:
            fail(f"{path}: {corner}: {m.group(1)} = {m.group(2)} is not a number")
    return [n for n in NAMES
            if n not in shipped or abs(shipped[n] - p[n]) > 1e-3 * max(abs(p[n]), 1e-12)]


def main():
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(v):
            fail(f"{v} is not set: run by signoff (signoff sim signoff/maprf.toml model)")
    for t in ("ngspice", "iverilog", "vvp"):
        if subprocess.run(["sh", "-c", f"command -v {t}"], capture_output=True).returncode:
            fail(f"{t} not found")
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # 1. block runs: periphery, extracted column, sense amplifier
    per = spice("periph", ROOT / "tests/cases/periph.sp", work,
                need=("rwl_far_ps", "sac_lag_ps", "sac_lag_b_ps"))
    col = spice("colchar", ROOT / "benches/model/colchar.sp", work,
                need=("d1_ab_mv", "d2_ab_mv", "icell_ab_ua", "icell_b_ua", "tau_bl_ps", "vbl_ab_v"))
    if col["icell_ab_ua"] <= 0 or col["tau_bl_ps"] <= 0 or col["d1_ab_mv"] <= col["d2_ab_mv"]:
        fail("colchar: the cell did not act")
    sen = spice("sensechar", ROOT / "benches/model/sensechar.sp", work,
                params={"vbl": f"{col['vbl_ab_v']:.5f}"},
                need=("t_s_ps", "t_dec_ps", "t_dec2_ps", "isa_ua", "disa_ua", "dvso_vns"))
    if sen["t_dec_ps"] <= 0 or sen["disa_ua"] <= 0 or sen["dvso_vns"] <= 0:
        fail("sensechar: the amplifier did not decide")
    out = spice("outchar", ROOT / "benches/model/outchar.sp", work, need=OUT_FIGURES + RD_LEVELS)
    t_out_ps = read_out(out, vdd)

    # 2. the corner's parameters, tau_r solved at sensechar's operating point
    p = {"vdd_v": vdd,
         "t_wl_ns": per["rwl_far_ps"] / 1e3,
         "t_sac_ns": max(per["sac_lag_ps"], per["sac_lag_b_ps"]) / 1e3,
         "i_cell_ua": col["icell_ab_ua"],
         "i_cell1_ua": col["icell_b_ua"]}
    g_c = col["icell_ab_ua"] / (col["d1_ab_mv"] + col["d2_ab_mv"])   # uA / mV = mS
    g_bl = col["icell_ab_ua"] / (col["d1_ab_mv"] - col["d2_ab_mv"])
    p["g_c_ms"] = g_c
    p["g_eq_ms"] = (g_bl - g_c) / 2
    p["c_bl_ff"] = col["tau_bl_ps"] * g_bl                            # ps x mS = fF
    p["t_s_ns"] = sen["t_s_ps"] / 1e3
    p["g_in_ms"] = sen["disa_ua"] / DVC_MV
    p["c_so_ff"] = sen["isa_ua"] / sen["dvso_vns"]                    # uA / (V/ns) = fF
    p["c_so_w_ff"] = so_wiring_ff(netlist)
    p["tau_r_ns"] = solve_tau(sen["t_dec_ps"] / 1e3, p["c_so_ff"], vdd, sen["disa_ua"])
    p["t_out_ns"] = t_out_ps / 1e3
    # decision equation at sensechar's second point (twice the differential), as a check
    q = p["c_so_ff"] * vdd / 2
    t2 = p["tau_r_ns"] * math.log(1 + q / (p["tau_r_ns"] * 2 * sen["disa_ua"])) * 1e3
    params = work / "params.svh"
    write_params(params, [table_entry(corner, p)],
                 [f"maprf model parameters at {corner}: written by benches/model/run.py from its "
                  f"block runs in this folder, on commit {tree_commit()}"])

    # 3. the model in Icarus, its worst access on RDA and RDB: on this run's parameters, and as
    # shipped (model/maprf_params.svh), whose entry for the corner must be this run's
    mod = run_model(work, corner, "model", params)
    shipped = run_model(work, corner, "shipped", None)
    stale = stale_params(ROOT / "model/maprf_params.svh", corner, p)

    # 4. the read deck's access case on transistors, extracted column
    rd = spice("access", ROOT / "benches/model/access.sp", work, need=("access_ns",))
    t_tr = rd["access_ns"]
    if t_tr <= 0:
        fail(f"the transistor read bench printed access_ns = {t_tr} (a wrong read)")

    # 5. figures, access_error_pct = 100 |model - transistors| / transistors
    t_mod = mod["model_access_ns"]
    t_shipped = shipped["model_access_ns"]
    for k in NAMES:
        print(f"{k} = {p[k]:.6g}")
    for k in ("t_dec_ns", "di_ua", "model_swing_mv", "eq_access_ns"):
        print(f"{k} = {mod[k]}")
    print(f"sense_t_dec2_ps = {sen['t_dec2_ps']:.4g}")
    print(f"eq_t_dec2_ps = {t2:.4g}")
    if "swing_mv" in rd:
        print(f"transistor_swing_mv = {rd['swing_mv']}")
    # transistor stages of the read that sets access_ns, in ps from falling CLK (strwl wordline,
    # stsac SAC, stdec split)
    reads = [(v, k[4:]) for k, v in rd.items() if re.fullmatch(r"accn[ab]\d+", k)]
    if reads:
        acc, key = max(reads)
        try:
            wl, sac, dec = rd["strwl" + key], rd["stsac" + key], rd["stdec" + key]
            print(f"tr_t_wl_ns = {wl / 1e3:.4f}")
            print(f"tr_t_sac_ns = {(sac - wl) / 1e3:.4f}")
            print(f"tr_t_sense_ns = {(dec - sac) / 1e3:.4f}")
            print(f"tr_t_out_ns = {acc - dec / 1e3:.4f}")
            print(f"model_t_sense_ns = {p['t_s_ns'] + mod['t_dec_ns']:.4f}")
        except KeyError:
            print("model: the read deck's stage figures are missing; stages not compared")
    print(f"model_access_ns = {t_mod:.4f}")
    print(f"transistor_access_ns = {t_tr:.4f}")
    print(f"access_error_pct = {100 * abs(t_mod - t_tr) / t_tr:.3f}")
    for name in stale:
        print(f"model: shipped {name} is not this run's {p[name]:.6g}")
    print(f"shipped_access_ns = {t_shipped:.4f}")
    print(f"shipped_error_pct = {100 * abs(t_shipped - t_tr) / t_tr:.3f}")
    print(f"params_stale = {len(stale)}")


def table():
    # model/maprf_params.svh from each corner's params.svh in the run folders given (a whole run's
    # out folder, or one signoff sim folder a corner)
    runs = [Path(a) for a in sys.argv[2:]]
    rows, found = [], []
    for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"):
        hits = [r for r in runs if (r / "spec/model" / corner / "params.svh").exists()]
        if not hits:
            fail(f"no params.svh for {corner} in {', '.join(map(str, runs))}: run the model bench there")
        f = hits[0] / "spec/model" / corner / "params.svh"
        text = f.read_text()
        entry = corner_entry(text, corner)
        if entry is None:
            fail(f"{f} has no entry for {corner}")
        m = re.search(r"on commit (.+)$", text.splitlines()[0])
        if not m:
            fail(f"{f} does not name the commit it ran on")
        rows.append(entry)
        found.append(f"{corner}: commit {m.group(1)}")
    write_params(ROOT / "model/maprf_params.svh", rows, [
        "=" * 97,
        "maprf_params.svh",
        "Model stage parameters, one entry a corner",
        "=" * 97,
        "Written by python3 benches/model/run.py --table RUN... from the model bench's runs. Do not",
        "edit by hand. Runs (signoff sim signoff/maprf.toml model --corner C, or signoff run):"]
        + [f"  {x}" for x in found])


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--table":
        table()
    else:
        main()
