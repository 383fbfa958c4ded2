#!/usr/bin/env python3
# ==================================================================================================
# plot_read_wave.py
# Read waveform of the access case, doc/read_wave.png
# ==================================================================================================

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True   # no __pycache__ beside the sources
sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import (ROOT, corner_line, corner_note, crossing, deck_param,  # noqa: E402
                         netlist_kind, read_meas, read_raw, run_dir, save_png, start_ngspice,
                         start_signoff_sim, wait_all)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# For each corner, side by side, signoff sim runs the read bench, then ngspice reruns a copy of its
# deck with SAC saved and no measures, because ngspice takes none in batch mode with -r. The read
# sequence and its times come from benches/gen_benches.py, and the plotted read is the both-port
# read of row 15 with the longest port-A access. A read at ss_cold takes about 13 minutes a step.
SCRIPT = "scripts/plot_read_wave.py"
WORK = ROOT / "build" / "work" / "P"
# port A's probes, flat names of the extracted core
NODES = {
    "clk": "v(clk)", "rwl": "v(xs.rwla15)", "sac": "v(xs.saca)",
    "rbl": "v(xs.xcore.rbla)", "rblb": "v(xs.xcore.rblab)",
    "so": "v(xs.xcore.xsa_so)", "sob": "v(xs.xcore.xsa_sob)", "rd": "v(rda)",
}


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "benches" / "gen_benches.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    return gen


def access_cycles(gen):
    # port A's scored reads of the critical row with port B on it, [(cycle, bit, write-through)]
    ops = gen.read_sequence()
    deck = gen.Deck("read", ops)
    out = []
    for n, port, row, exp, scored in deck.scored_reads():
        op = ops[n]
        if port == "a" and scored and row == gen.CRIT_ROW and op.b and op.b[0] == gen.CRIT_ROW:
            out.append((n, exp, bool(op.write and op.write[0] == gen.CRIT_ROW)))
    return out


def signoff_done(out, corner):
    log = run_dir(out, "read", corner) / "run.log"
    return log.exists() and "access_ns" in read_meas(log)


def make_wave_deck(rdir, n, t_stop_ns):
    # wave.sp: run.sp with SAC saved, the transient cut short and no measures, and the run's access
    # measure of read n for its start time
    src = (rdir / "run.sp").read_text().splitlines()
    out, tran_done, acc_line = [], False, None
    for line in src:
        low = line.lower()
        if low.startswith(".meas"):
            if re.match(rf"\.meas\s+tran\s+acca{n}\s", low):
                acc_line = line
            continue
        if low.startswith(".tran"):
            step = line.split()[1]
            out.append(f"* cut short for the plot ({SCRIPT}): read {n} ends before {t_stop_ns:.3f} ns")
            out.append(f".tran {step} {t_stop_ns:.3f}n")
            tran_done = True
            continue
        if low.strip() == ".end":
            continue
        out.append(line)
    if not tran_done or acc_line is None:
        sys.exit(f"{rdir}/run.sp: no .tran or no acca{n} measure: the bench changed; update {SCRIPT}")
    saved = {l.split(None, 1)[1].strip().lower() for l in out if l.lower().startswith(".save")}
    for node in NODES.values():
        if node not in saved:
            out.append(f".save {node}")
    out += [".end", ""]
    deck = rdir / "wave.sp"
    deck.write_text("\n".join(out))
    return deck, acc_line


def analyse(corner, out, gen, n, exp, wt, acc_bench):
    rdir = run_dir(out, "read", corner)
    deck = rdir / "wave.sp"
    vdd = deck_param(deck, "vdd")
    w = read_raw(rdir / "wave.raw")
    t = w["time"]
    miss = [v for v in NODES.values() if v not in w]
    if miss:
        sys.exit(f"{rdir}/wave.raw lacks {', '.join(miss)}")
    v = {k: w[name] for k, name in NODES.items()}
    tf_sched = gen.T0 + gen.PERIOD * n + gen.PERIOD / 2          # falling edge of cycle n
    t_clk = crossing(t, v["clk"], vdd / 2, rising=False, after=(tf_sched - 1.0) * 1e-9)
    t_rd = crossing(t, v["rd"], vdd / 2, rising=bool(exp), after=(tf_sched - 1.0) * 1e-9)
    if t_clk is None or t_rd is None:
        sys.exit(f"{corner}: no CLK fall or no RD {'rise' if exp else 'fall'} through VDD/2 "
                 f"after {tf_sched - 1.0} ns")
    acc = t_rd - t_clk
    t_next = (gen.T0 + gen.PERIOD * (n + 1)) * 1e-9            # next rising edge
    t_next_rd = t_next + gen.PERIOD / 2 * 1e-9                  # next read phase

    # after the read: RD's crossings of VDD/2 (one expected), its stray after settling, SO, SOB and
    # the bitlines before the next read phase
    sel = (t >= t_clk) & (t <= t_next_rd)
    rd = v["rd"][sel]
    nx = int(np.sum(np.diff(np.sign(rd - vdd / 2)) != 0))
    after = (t >= t_rd + 0.3e-9) & (t <= t_next_rd)
    stray = float(np.max(vdd - v["rd"][after]) if exp else np.max(v["rd"][after]))
    k = np.searchsorted(t, t_next_rd - 0.05e-9)
    so_gap = v["so"][k] - v["sob"][k]
    bl_gap = v["rbl"][k] - v["rblb"][k]
    k0 = np.searchsorted(t, t_clk - 0.05e-9)
    bl_gap0 = v["rbl"][k0] - v["rblb"][k0]
    bl_swing = float(np.max(np.abs(v["rbl"] - v["rblb"])[(t >= t_clk) & (t <= t_next)]))
    kind = netlist_kind(out)
    cl = corner_line(deck)
    what = f"read of {exp}{', write-through' if wt else ''}"
    print(f"{corner} ({cl}, {kind}): cycle {n}, {what}: access {acc * 1e12:.1f} ps from the waveform, "
          f"{acc_bench * 1e12:.1f} ps by the bench's measure in the signoff run")
    st = {"RWL rises": crossing(t, v["rwl"], vdd / 2, True, t_clk),
          "SAC rises": crossing(t, v["sac"], vdd / 2, True, t_clk),
          "RWL falls": crossing(t, v["rwl"], vdd / 2, False, t_clk),
          "SAC falls": crossing(t, v["sac"], vdd / 2, False, t_clk)}
    print("  from the falling CLK edge: " + ", ".join(
        f"{k} {(tt - t_clk) * 1e12:.0f} ps" if tt else f"{k}: not seen" for k, tt in st.items()))
    print(f"  RD crossings of VDD/2 from the falling edge to the next read phase: {nx}; RD's largest"
          f" stray from its rail after settling: {stray * 1e3:.1f} mV; RD over the window from"
          f" {rd.min() * 1e3:.0f} to {rd.max() * 1e3:.0f} mV (rails 0 and {vdd * 1e3:.0f})")
    print(f"  bitline swing (largest |RBLA-RBLAB| in the cycle): {bl_swing * 1e3:.1f} mV; RBLA-RBLAB"
          f" at this read's start {bl_gap0 * 1e3:+.1f} mV, at the next read's start {bl_gap * 1e3:+.1f} mV")
    print(f"  SO, SOB just before the next read phase (held at VSS between reads): "
          f"{v['so'][k] * 1e3:.0f} mV, {v['sob'][k] * 1e3:.0f} mV (difference {so_gap * 1e3:+.0f} mV)")
    if abs(acc - acc_bench) > 2e-12:
        print(f"  WARNING: the rerun's access differs from the bench's by {(acc - acc_bench) * 1e12:.1f} ps")

    return dict(corner=corner, t=t, v=v, vdd=vdd, t_clk=t_clk, t_rd=t_rd, acc=acc,
                t_next_rd=t_next_rd, bl_swing=bl_swing, kind=kind, cl=cl, what=what, n=n)


def draw(col, d):
    # one corner in a column of three axes, from the read's rising edge to the next read phase
    t, v, vdd, t_clk = d["t"], d["v"], d["vdd"], d["t_clk"]
    x = (t - t_clk) * 1e9
    win = (t >= t_clk - 2.6e-9) & (t <= d["t_next_rd"] + 0.7e-9)
    a0, a1, a2 = col
    a0.plot(x[win], v["clk"][win], color="0.3", lw=1.2, label="CLK")
    a0.plot(x[win], v["rwl"][win], color="tab:blue", lw=1.2, label="RWLA15 (read wordline)")
    a0.plot(x[win], v["sac"][win], color="tab:orange", lw=1.2, label="SACA (sense enable)")
    a0.set_ylabel("voltage (V)")
    a0.legend(loc="center", bbox_to_anchor=(0.74, 0.5), fontsize=7, framealpha=0.9)
    a1.plot(x[win], v["rbl"][win] * 1e3, color="tab:green", lw=1.2, label="RBLA")
    a1.plot(x[win], v["rblb"][win] * 1e3, color="tab:red", lw=1.2, label="RBLAB")
    a1.set_ylabel("read bitlines (mV)")
    a1.legend(loc="lower right", fontsize=7, ncol=2)
    a1.text(0.01, 0.05, f"largest |RBLA - RBLAB| {d['bl_swing'] * 1e3:.1f} mV", transform=a1.transAxes,
            fontsize=7)
    a2.plot(x[win], v["so"][win], color="tab:purple", lw=1.2, label="SO")
    a2.plot(x[win], v["sob"][win], color="tab:brown", lw=1.2, label="SOB")
    a2.plot(x[win], v["rd"][win], color="k", lw=1.6, label="RDA (at its load)")
    a2.set_ylabel("voltage (V)")
    a2.set_xlabel("time from CLK falling through VDD/2 (ns)")
    a2.legend(loc="center", bbox_to_anchor=(0.74, 0.5), fontsize=7, framealpha=0.9)
    xr = (d["t_rd"] - t_clk) * 1e9
    for a in col:
        a.axvline(0.0, color="0.5", lw=0.8, ls="--")
        a.axvline(xr, color="k", lw=0.8, ls=":")
        a.grid(True, lw=0.3, alpha=0.5)
    a2.axhline(vdd / 2, color="0.6", lw=0.6, ls=":")
    a2.annotate("", xy=(xr, vdd / 2), xytext=(0.0, vdd / 2),
                arrowprops=dict(arrowstyle="<->", color="tab:red", lw=1.2))
    a2.text(xr / 2, vdd / 2 + 0.05 * vdd, f"access {d['acc'] * 1e9:.3f} ns", color="tab:red",
            ha="center", va="bottom", fontsize=8, fontweight="bold")
    cl = d["cl"][len(d["corner"]) + 2:] if d["cl"].startswith(d["corner"] + ", ") else d["cl"]
    a0.set_title(f"{d['corner']}: {cl}\n{d['kind']}; cycle {d['n']}, {d['what']}", fontsize=9)


def main():
    ap = argparse.ArgumentParser(description="Draws the read waveform of the datasheet.")
    ap.add_argument("corners", nargs="+")
    ap.add_argument("--reuse", action="store_true", help="keep finished runs of an earlier call")
    ap.add_argument("--work", default=str(WORK), help="the runs' parent folder (default build/work/P)")
    ap.add_argument("--png", default=str(ROOT / "doc" / "read_wave.png"))
    args = ap.parse_args()
    work = Path(args.work).resolve()
    gen = load_generator()
    cycles = access_cycles(gen)
    if not cycles:
        sys.exit("benches/gen_benches.py: no read of row 15 with both ports on it")
    work.mkdir(parents=True, exist_ok=True)
    outs = {c: work / f"read_{c}" for c in args.corners}

    # 1. the bench through signoff, corners side by side
    procs = []
    for c, out in outs.items():
        if args.reuse and signoff_done(out, c):
            print(f"{c}: reusing {out}")
            continue
        procs.append((c, start_signoff_sim("read", c, out, work / f"sim_read_{c}.log")))
    wait_all(procs, "signoff sim read", usable=lambda c: signoff_done(outs[c], c))

    # 2. the chosen read's waveform from a copy of each run's deck
    chosen, procs = {}, []
    for c, out in outs.items():
        rdir = run_dir(out, "read", c)
        meas = read_meas(rdir / "run.log")
        if meas.get("errors") != 0:
            sys.exit(f"{c}: the bench counted {meas.get('errors')} wrong reads (None: not measured); "
                     f"its access is no figure to plot (see {rdir}/run.log)")
        acc = {n: meas.get(f"acca{n}") for n, _, _ in cycles}
        if any(a is None for a in acc.values()):
            sys.exit(f"{c}: {rdir}/run.log lacks an access measure of cycles {list(acc)}")
        n, exp, wt = max(cycles, key=lambda cy: acc[cy[0]])
        chosen[c] = (n, exp, wt, acc[n])
        t_stop = gen.T0 + gen.PERIOD * (n + 1) + 3.2
        deck, acc_line = make_wave_deck(rdir, n, t_stop)
        td = float(re.search(r"td=([0-9.]+)n", acc_line).group(1))
        if abs(td - (gen.T0 + gen.PERIOD * n + gen.PERIOD / 2 - 1.0)) > 1e-6:
            sys.exit(f"{c}: the deck's acca{n} starts at {td} ns, not where benches/gen_benches.py puts "
                     f"cycle {n}: run `make benches` or update {SCRIPT}")
        if args.reuse and (rdir / "wave.raw").exists() and "time" in read_raw(rdir / "wave.raw"):
            print(f"{c}: reusing {rdir / 'wave.raw'}")
            continue
        procs.append((f"ngspice {c}", start_ngspice(out, deck, rdir / "wave.raw", rdir / "wave.log")))
    wait_all(procs, "ngspice")

    # 3. the plot, one column a corner
    data = [analyse(c, out, gen, *chosen[c]) for c, out in outs.items()]
    fig, ax = plt.subplots(3, len(data), figsize=(5.6 * len(data), 7.4), dpi=90, squeeze=False,
                           gridspec_kw={"height_ratios": [1.0, 1.0, 1.2]})
    for k, d in enumerate(data):
        draw(ax[:, k], d)
    fig.suptitle("maprf read of row 15, port A, both read ports on the row (the access case)",
                 fontsize=10)
    fig.tight_layout(rect=(0, 0.015, 1, 1))
    corner_note(fig, SCRIPT)
    png = Path(args.png)
    save_png(fig, png)
    plt.close(fig)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
