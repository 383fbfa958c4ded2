#!/usr/bin/env python3
# ==================================================================================================
# plot_standby.py
# Standby entry and exit waveforms, doc/standby_wave.png
# ==================================================================================================

import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True   # no __pycache__ beside the sources
sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import (ROOT, corner_line, corner_note, deck_param, netlist_kind,  # noqa: E402
                         read_meas, read_raw, run_dir, save_png, start_ngspice, start_signoff_sim,
                         wait_all)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# signoff sim runs the standby bench at one corner, then ngspice reruns a copy of its deck, cut
# after the first wake's first reads, with the sequencer's and the rails' nodes saved and no
# measures (ngspice takes none in batch mode with -r).
SCRIPT = "scripts/plot_standby.py"
WORK = ROOT / "build" / "work" / "P"
NODES = {
    "clk": "v(clk)", "slp": "v(slp)", "pen": "v(xs.pen)", "sleep": "v(xs.sleep)",
    "rsti": "v(xs.rsti_n)", "vssa": "v(xs.xcore.vssa)", "vssp": "v(xs.vsspc)",
    "vddv": "v(xs.vddvp)", "vbp": "v(xs.vbp)", "rbl": "v(xs.xcore.rbla)", "wbl": "v(xs.wbl)",
    "rda": "v(rda)", "rwl": "v(xs.rwla0)",
}


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "benches" / "gen_benches.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    return gen


def make_wave_deck(rdir, t_stop_ns):
    # wave.sp: run.sp with the nodes saved, a plain .tran cut short, no measures, no control block
    src = (rdir / "run.sp").read_text().splitlines()
    out, in_control, tran = [], False, None
    for line in src:
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            if low.startswith("tran "):
                tran = line.split()
            continue
        if low.startswith(".meas") or low == ".end":
            continue
        out.append(line)
    if tran is None:
        sys.exit(f"{rdir}/run.sp: no tran in its control block: the bench changed; update {SCRIPT}")
    out.append(f"* cut short for the plot ({SCRIPT})")
    out.append(f".tran {tran[1]} {t_stop_ns:.3f}n 0 {tran[4] if len(tran) > 4 else tran[1]}")
    out += [f".save {n}" for n in NODES.values()]
    out += [".end", ""]
    deck = rdir / "wave.sp"
    deck.write_text("\n".join(out))
    return deck


def main():
    ap = argparse.ArgumentParser(description="Draws the standby entry and exit of the datasheet.")
    ap.add_argument("corner")
    ap.add_argument("--reuse", action="store_true", help="keep a finished run of an earlier call")
    ap.add_argument("--work", default=str(WORK))
    ap.add_argument("--png", default=str(ROOT / "doc" / "standby_wave.png"))
    args = ap.parse_args()
    gen = load_generator()
    ops, entries = gen.standby_sequence()
    deck_obj = gen.standby_deck()
    e1 = entries[0]
    t_entry = deck_obj.t(e1)
    t_fall = t_entry + gen.HOLD
    t_first = deck_obj.t(e1 + 1)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"standby_{args.corner}"
    rdir = run_dir(out, "standby", args.corner)

    if not (args.reuse and (rdir / "run.sp").exists()):
        p = start_signoff_sim("standby", args.corner, out, work / f"sim_standby_{args.corner}.log")
        wait_all([(args.corner, p)], "signoff sim standby",
                 usable=lambda c: (rdir / "run.log").exists() and "errors" in read_meas(rdir / "run.log"))
    meas = read_meas(rdir / "run.log")
    deck = make_wave_deck(rdir, t_first + 2 * gen.PERIOD)
    raw = rdir / "wave.raw"
    if not (args.reuse and raw.exists()):
        wait_all([("ngspice", start_ngspice(out, deck, raw, rdir / "wave.log"))], "ngspice")
    w = read_raw(raw)
    miss = [n for n in NODES.values() if n not in w]
    if miss:
        sys.exit(f"{raw} lacks {', '.join(miss)}")
    t = w["time"]
    v = {k: w[n] for k, n in NODES.items()}
    vdd = deck_param(deck, "vdd")

    fig, ax = plt.subplots(3, 2, figsize=(11.5, 7.6), dpi=90, sharex="col")
    spans = [(t_entry - 6.0, t_entry + 40.0, t_entry, "entry: from the rising CLK edge that takes SLP (ns)"),
             (t_fall - 10.0, t_first + 8.0, t_fall, "exit: from SLP falling (ns)")]
    for col, (a, b, t0, xl) in enumerate(spans):
        sel = (t >= a * 1e-9) & (t <= b * 1e-9)
        x = (t[sel] - t0 * 1e-9) * 1e9
        a0, a1, a2 = ax[:, col]
        for k, lab, c in (("clk", "CLK", "0.4"), ("slp", "SLP", "k"), ("pen", "PEN", "tab:orange"),
                          ("sleep", "SLEEP", "tab:red"), ("rsti", "RSTI_N", "tab:purple")):
            a0.plot(x, v[k][sel], color=c, lw=1.1, label=lab)
        for k, lab, c in (("vssp", "VSSPC (column periphery ground)", "tab:brown"),
                          ("vddv", "VDDV (periphery header)", "tab:cyan"),
                          ("vbp", "VBP (clamp bias)", "tab:green")):
            a1.plot(x, v[k][sel], color=c, lw=1.1, label=lab)
        for k, lab, c in (("vssa", "VSSA (array source)", "tab:blue"), ("rwl", "RWLA0", "tab:olive"),
                          ("rda", "RDA", "k"), ("rbl", "RBLA", "tab:green"), ("wbl", "WBL", "tab:pink")):
            a2.plot(x, v[k][sel], color=c, lw=1.1, label=lab)
        for a in (a0, a1, a2):
            a.grid(True, lw=0.3, alpha=0.5)
            a.axvline(0.0, color="0.5", lw=0.8, ls="--")
            a.set_ylim(-0.08, vdd + 0.12)
            a.set_ylabel("voltage (V)")
        a2.set_xlabel(xl)
        if col == 0:
            for a in (a0, a1, a2):
                a.legend(loc="center right", fontsize=7, framealpha=0.9)
    kind = netlist_kind(out)
    fig.suptitle(f"maprf standby, first entry and wake of the standby bench, {corner_line(deck)} "
                 f"({kind}); the hold of {gen.HOLD:.0f} ns between the two columns is not drawn",
                 fontsize=9)
    fig.tight_layout(rect=(0, 0.015, 1, 0.97))
    corner_note(fig, SCRIPT)
    save_png(fig, Path(args.png))
    plt.close(fig)
    print(f"{args.corner}: t_wake_ns {meas.get('t_wake_ns')}, errors {meas.get('errors')}; wrote {args.png}")


if __name__ == "__main__":
    main()
