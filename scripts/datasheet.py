#!/usr/bin/env python3
# ==================================================================================================
# datasheet.py
# Figure tables of the datasheet from a signoff run
# ==================================================================================================

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "doc/datasheet.md"
README = ROOT / "README.md"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
USAGE = "usage: python3 scripts/datasheet.py RUN [COLRUN]"

# what each row's figure is simulated on
SOURCE = {
    "function_tt": "extracted column",
    "function_corners": "extracted column",
    "access": "extracted column",
    "swing": "extracted column",
    "mismatch_read": "schematic",
    "rsnm": "schematic",
    "power": "extracted column",
    "access_typ": "extracted column",
    "leakage": "extracted column",
    "model_access": "model against the extracted column",
    "model_shipped": "shipped model against the extracted column",
    "model_params_shipped": "shipped model's table against the model bench's block runs",
    "logic_bench": "RTL and model (Icarus)",
    "logic_reset": "RTL and kit-cell netlist (Icarus)",
    "flow_setup": "routed rf_ctrl (OpenROAD, OpenSTA)",
    "flow_hold": "routed rf_ctrl (OpenROAD, OpenSTA)",
    "flow_routing": "routed rf_ctrl (OpenROAD)",
    "column_swing": "extracted column alone",
    "bias_startup": "schematic (rf_bias, 64 clamp gates)",
    "bias_stability": "schematic (rf_bias, 64 clamp gates)",
    "row_select": "schematic (rf_rows alone)",
    "wordline_timing": "schematic (periphery block deck)",
    "sense_decision": "schematic (rf_sense alone, one rf_cell)",
    "retention": "schematic (one rf_cell, VSSA as a rail)",
    "standby_retention_rail": "schematic (one column's cells and rf_foot)",
    "standby_cells": "schematic (one column's cells and rf_foot)",
    "standby_sequence": "schematic (rf_sleep alone)",
    "bias_wake": "schematic (rf_bias, rf_sleep, 64 clamp gates)",
    "standby_function": "extracted column",
    "standby_wake": "extracted column",
    "standby_wordlines": "extracted column",
    "standby_rd_low": "extracted column",
    "standby_rd_hold": "extracted column",
}


# figures a bench printed, from run.log for a deck or command.log for a command bench
def figures(path):
    out = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            m = FIG.match(line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return out


def bench(run, name, corner):
    d = run / "spec" / name / corner
    f = figures(d / "run.log")
    f.update(figures(d / "command.log"))
    return f


# a figure the run does not hold is written "not run", never left out
def fmt(x, nd=3):
    if x is None:
        return "not run"
    if abs(x) >= 1000:
        return f"{x:,.0f}"
    return f"{x:.{nd}g}" if abs(x) < 1 else f"{x:.{nd + 1}g}"


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


# --- blocks ---------------------------------------------------------------------------------------

def rows_block(run, colrun, verdict, colverdict):
    limits = tomllib.loads((ROOT / "signoff/maprf.limits.toml").read_text())
    col = tomllib.loads((ROOT / "signoff/rf_colcore.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff/maprf.toml").read_text())  # the project's own rows
    specs = ([(s, run) for s in limits["spec"]] + [(s, run) for s in own.get("spec", [])]
             + [(s, colrun) for s in col.get("spec", [])])
    bench_of = {}
    out = []
    for s, r in specs:
        b, fig = s["figure"].split(".")
        corners = s.get("corners", CORNERS)
        vals = {}
        for c in corners:
            if s.get("samples"):
                v = [bench(r, b, f"{c}_sample_{k}").get(fig) for k in range(1, s["samples"] + 1)]
                v = [x for x in v if x is not None]
                vals[c] = (max(v) if "max" in s else min(v)) if len(v) == s["samples"] else None
            else:
                d = r / "spec" / b / c
                if not d.exists() and s.get("corners") == ["tt"]:
                    # a command bench with no_corners keeps one folder
                    subs = [p for p in (r / "spec" / b).glob("*") if p.is_dir()] if (r / "spec" / b).exists() else []
                    d = subs[0] if len(subs) == 1 else d
                f = figures(d / "run.log")
                f.update(figures(d / "command.log"))
                vals[c] = f.get(fig)
        lim = f"<= {s['max']}" if "max" in s else f">= {s['min']}"
        unit = s.get("unit", "")
        cells = []
        worst = None
        for c in CORNERS:
            if c not in corners:
                cells.append("")
                continue
            v = vals.get(c)
            cells.append(fmt(v))
            if v is not None:
                m = (s["max"] - v) if "max" in s else (v - s["min"])
                worst = m if worst is None else min(worst, m)
        met = "not run" if worst is None or any(vals.get(c) is None for c in corners) else (
            "met" if worst >= 0 else "missed")
        kind = "stretch" if s.get("stretch") else "binding"
        out.append([s["name"] + (f" ({s['samples']} samples, worst)" if s.get("samples") else ""),
                    f"{lim} {unit}".strip(), *cells,
                    "" if worst is None else f"{fmt(worst)} {unit}".strip(),
                    met + ("" if kind == "binding" else " (stretch)"), SOURCE.get(s["name"], "")])
    head = ["row", "limit", *CORNERS, "least margin", "", "simulated on"]
    return (f"Run: `{run}` (signoff's verdict: {verdict}) and `{colrun}` ({colverdict}).\n\n"
            + table(head, out))


def read_block(run):
    rows = []
    for c in CORNERS:
        f = bench(run, "read", c)
        rows.append([c, fmt(f.get("access_ns")), fmt(f.get("swing_mv")), fmt(f.get("margin_ps")),
                     fmt(f.get("margin_pct")),
                     fmt(f.get("sac_lag_ps")), fmt(f.get("clamp_ua")), fmt(f.get("ibias_v")),
                     fmt(f.get("sink_err_pct"))])
    return (f"Run: `{run}`, bench read (extracted column).\n\n" + table(
        ["corner", "access ns", "swing mV", "decision to wordline fall ps", "of the pulse %", "SAC after wordline ps",
         "clamp current uA", "IBIAS pin V", "sink error %"], rows))


def model_block(run):
    rows = []
    for c in CORNERS:
        f = bench(run, "model", c)
        rows.append([c, fmt(f.get("model_access_ns")), fmt(f.get("transistor_access_ns")),
                     fmt(f.get("access_error_pct")), fmt(f.get("shipped_access_ns")),
                     fmt(f.get("shipped_error_pct")),
                     f"{fmt(f.get('t_wl_ns'))} / {fmt(f.get('tr_t_wl_ns'))}",
                     f"{fmt(f.get('t_sac_ns'))} / {fmt(f.get('tr_t_sac_ns'))}",
                     f"{fmt(f.get('model_t_sense_ns'))} / {fmt(f.get('tr_t_sense_ns'))}",
                     f"{fmt(f.get('t_out_ns'))} / {fmt(f.get('tr_t_out_ns'))}",
                     f"{fmt(f.get('model_swing_mv'))}"])
    rows2 = []
    for c in CORNERS:
        f = bench(run, "model", c)
        rows2.append([c] + [fmt(f.get(k)) for k in (
            "i_cell_ua", "g_c_ms", "g_eq_ms", "c_bl_ff", "g_in_ms", "di_ua", "c_so_ff", "c_so_w_ff",
            "tau_r_ns", "t_s_ns")])
    return (f"Run: `{run}`, bench model (the model in Icarus; the transistors: the read deck on "
            "the extracted column).\n\n" + table(
                ["corner", "model access ns", "transistor access ns", "error %",
                 "shipped model ns", "shipped error %",
                 "wordline ns (model / transistors)", "SAC lag ns", "SAC to decision ns",
                 "decision to RD ns", "model swing at SAC mV"], rows)
            + "\n\nParameters from the block runs:\n\n" + table(
                ["corner", "i_cell uA", "g_c mS", "g_eq mS", "c_bl fF", "g_in mS", "di uA",
                 "c_so fF", "c_so_w fF", "tau_r ns", "t_s ns"], rows2))


def power_block(run):
    p = bench(run, "power", "tt")
    lk = bench(run, "leak", "ff_hot")
    rows = [["supply power, tt, 200 MHz, all ports, random data", fmt(p.get("power_mw")), "mW"],
            ["  of it: one column (VDDC), times 16", fmt(p.get("col_uw")), "uW a column"],
            ["  of it: shared periphery and bias (VDDP, VDDB)", fmt(p.get("shared_mw")), "mW"],
            ["standby leakage, ff_hot, a bit", fmt(lk.get("leakage_pa_per_bit")), "pA"],
            ["  IBIAS reference current (taken out)", fmt(lk.get("iref_ua")), "uA"]]
    for k, what in (("leak_cells_pa_per_bit", "the cells"),
                    ("leak_column_pa_per_bit", "the column periphery (two rf_sense, rf_wrdrv, data register, the column's switches)"),
                    ("leak_shared_pa_per_bit", "the shared periphery, its header, the sequencer and the bias"),
                    ("leak_bias_pa_per_bit", "of which rf_bias and the 60 other clamps' gates")):
        rows.append([f"  {what}", fmt(lk.get(k)), "pA a bit"])
    for k, what, unit in (("vssa_v", "VSSA at the end of the standby", "V"),
                          ("vssa_drift_mv_per_us", "  VSSA's drift then", "mV/us"),
                          ("vddvp_v", "shared header rail VDDV", "V"),
                          ("vddvc_v", "column header rail VDDV", "V"),
                          ("vsspc_v", "column footer rail VSSP", "V"),
                          ("vbp_v", "VBP, parked", "V"),
                          ("bitline_min_v", "lowest read or write bitline", "V"),
                          ("wordline_max_v", "highest wordline", "V"),
                          ("rd_max_v", "highest RD", "V")):
        rows.append([what, fmt(lk.get(k)), unit])
    return (f"Run: `{run}`, benches power (tt) and leak (ff_hot, after 100 us of standby), extracted "
            "column.\n\n") + table(
        ["figure", "value", "unit"], rows)


def standby_block(run):
    rows = []
    for c in CORNERS:
        sb = bench(run, "standby", c)
        cl = bench(run, "cellleak", c)
        wk = bench(run, "wake", c)
        rows.append([c, fmt(sb.get("errors")), fmt(sb.get("reads")), fmt(sb.get("t_wake_ns")),
                     fmt(wk.get("wake_settle_ns")), fmt(sb.get("vssa_peak_mv")),
                     fmt(sb.get("vssa_hold_v")), fmt(cl.get("vssa_v")), fmt(cl.get("retention_v")),
                     fmt(cl.get("leak_pa_per_bit")), fmt(sb.get("wordline_max_v")),
                     fmt(sb.get("rd_max_v")), fmt(sb.get("bitline_min_v")),
                     fmt(sb.get("first_swing_mv")), fmt(sb.get("first_access_ns"))])
    rt = run / "spec/retain"
    errs, holds, n = 0, [], 0
    for d in sorted(rt.glob("*_sample_*")) if rt.exists() else []:
        f = figures(d / "run.log")
        if "errors" in f:
            n += 1
            errs += f["errors"]
            if "hold_mv" in f:
                holds.append(f["hold_mv"])
    ret = (f"Retention (bench retain, {n} mismatch samples at sf_cold, schematic): {int(errs)} wrong "
           f"cells" + (f", smallest |Q - QB| held {min(holds):.1f} mV." if holds else ".")) if n else \
        "Retention: the bench retain did not run."
    return (f"Run: `{run}`: benches standby (the slice, extracted column; VSSA at the end of the "
            "1 us hold, still rising at the cold corners), cellleak (one column's cells and rf_foot, "
            "an operating point: the settled standby rail) and wake (rf_bias and rf_sleep).\n\n"
            + table(["corner", "wrong reads", "reads", "t_wake ns", "bias alone ns",
                     "VSSA peak at entry mV", "VSSA after 1 us V", "VSSA settled V", "VDD - VSSA V",
                     "cells pA a bit", "wordlines max V", "RD max V", "bitlines min V",
                     "first reads' swing mV", "first reads' access ns"], rows) + "\n\n" + ret)


def mc_block(run):
    d = run / "spec/mc"
    dec, sw, mar, err, n = [], [], [], 0, 0
    for k in range(1, 41):
        f = figures(d / f"ss_cold_sample_{k}" / "run.log")
        if "errors" in f:
            n += 1
            err += f["errors"]
            dec.append(f.get("decision_ps"))
            sw.append(f.get("swing_mv"))
            mar.append(f.get("margin_pct"))
    dec = [x for x in dec if x is not None]
    sw = [x for x in sw if x is not None]
    mar = [x for x in mar if x is not None]
    if not n:
        return f"Run: `{run}`: the mismatch bench mc did not run."
    mean = sum(dec) / len(dec)
    sd = (sum((x - mean) ** 2 for x in dec) / max(1, len(dec) - 1)) ** 0.5
    return (f"Run: `{run}`, bench mc, ss_cold (ss, 1.08 V, -20 C), {n} mismatch samples with fixed "
            f"seeds, schematic: {int(err)} wrong reads; decision (SAC at 50% to the split past VDD/2) "
            f"{min(dec):.0f} to {max(dec):.0f} ps, mean {mean:.0f} ps, sigma {sd:.0f} ps; bitline "
            f"swing {min(sw):.1f} to {max(sw):.1f} mV; least share of the wordline pulse left "
            f"after the decision " + (f"{min(mar):.1f}%." if mar else "not printed."))


def other_block(run, colrun):
    rows = []
    for c in CORNERS:
        rw = bench(run, "rw", c)
        cr = bench(colrun, "colread", c)
        se = bench(run, "sense", c)
        rows.append([c, fmt(rw.get("errors")), fmt(rw.get("reads")), fmt(rw.get("wsel_margin_ps")),
                     fmt(cr.get("swing_mv")), fmt(cr.get("decision_ps")),
                     fmt(se.get("errors")), fmt(se.get("decision_ps"))])
    return (f"Runs: `{run}` (rw, extracted column in the slice; sense, rf_sense alone on its "
            f"schematic) and `{colrun}` (colread, the extracted column alone).\n\n" + table(
                ["corner", "rw wrong reads", "rw reads", "write select margin ps",
                 "colread swing mV", "colread decision ps", "sense wrong reads",
                 "sense decision ps"], rows))


def logic_block(run):
    def one(name):
        base = run / "spec" / name
        subs = [p for p in base.glob("*") if p.is_dir()] if base.exists() else []
        return figures(subs[0] / "command.log") if len(subs) == 1 else {}
    lg, fl = one("logic"), one("flow")
    rows = [["logic bench failures", fmt(lg.get("failures"))],
            ["outputs unknown after reset", fmt(lg.get("reset_unknowns"))],
            ["setup slack, worst of slow and fast, 5% derate (ns)", fmt(fl.get("setup_slack_ns"))],
            ["hold slack, worst of slow and fast, 5% derate (ns)", fmt(fl.get("hold_slack_ns"))],
            ["routing violations", fmt(fl.get("route_violations"))]]
    return f"Run: `{run}`, benches logic and flow.\n\n" + table(["figure", "value"], rows)


def verdict(run):
    # report.json appears only when signoff run ends, so a run still going or one that crashed
    # gives no table
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        sys.exit(f"datasheet: {path} is missing: the run has not finished, so no table is written")
    except ValueError as e:
        sys.exit(f"datasheet: {path} is not JSON ({e}): no table is written")
    word = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(word, str) or not word.strip():
        sys.exit(f"datasheet: {path} holds no verdict: no table is written")
    return word


# RUN is a signoff/maprf.toml run's out folder, COLRUN that of signoff/rf_colcore.toml (RUN's
# sibling rf_colcore by default). Each block between the lines
# <!-- generated by scripts/datasheet.py: NAME --> and <!-- end NAME --> is replaced, and nothing
# else in the file is touched.
def main():
    if len(sys.argv) < 2:
        sys.exit(USAGE)
    run = Path(sys.argv[1])
    colrun = Path(sys.argv[2]) if len(sys.argv) > 2 else run.parent / "rf_colcore"
    if not (run / "spec").is_dir():
        sys.exit(f"datasheet: {run} holds no signoff run (no spec/ folder)")
    blocks = {"rows": rows_block(run, colrun, verdict(run), verdict(colrun)),
              "read": read_block(run), "model": model_block(run), "power": power_block(run),
              "mismatch": mc_block(run), "function": other_block(run, colrun),
              "standby": standby_block(run),
              "logic": logic_block(run)}
    for sheet, names in ((SHEET, list(blocks)), (README, ["rows"])):
        text = sheet.read_text()
        for name in names:
            pat = re.compile(rf"(<!-- generated by scripts/datasheet.py: {name} -->\n).*?(<!-- end {name} -->)",
                             re.S)
            if not pat.search(text):
                sys.exit(f"datasheet: {sheet.name} has no block {name}")
            text = pat.sub(lambda m: m.group(1) + blocks[name] + "\n" + m.group(2), text)
        sheet.write_text(text)
        print(f"datasheet: {len(names)} blocks of {sheet.relative_to(ROOT)} written from {run}")


if __name__ == "__main__":
    main()
