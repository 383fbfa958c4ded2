#!/usr/bin/env python3
# ==================================================================================================
# plot_butterfly.py
# Read butterfly at tt and fs_hot, doc/read_butterfly.png
# ==================================================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True   # no __pycache__ beside the sources
sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import (ROOT, corner_line, corner_note, netlist_kind, read_meas,  # noqa: E402
                         run_dir, save_png, start_ngspice, start_signoff_sim, wait_all)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

# For each corner, signoff sim runs benches/rsnm.sp for its printed lobes, then ngspice reruns a
# copy of its deck that writes the curves. The squares are found as the bench finds them and must
# match its lobes within 2 mV.
SCRIPT = "scripts/plot_butterfly.py"
WORK = ROOT / "build" / "work" / "P"


def make_curves_deck(rdir):
    # curves.sp: run.sp with the curves written right after the DC sweep
    src = (rdir / "run.sp").read_text().splitlines()
    out, done = [], False
    for line in src:
        out.append(line)
        if not done and line.strip().lower().startswith("dc vu "):
            out.append("* added by scripts/plot_butterfly.py: the two transfer curves for the plot")
            out.append("set wr_singlescale")
            out.append("set wr_vecnames")
            out.append("wrdata curves.txt v(u) v(o1) v(o2)")
            done = True
    if not done:
        sys.exit(f"{rdir}/run.sp: no 'dc VU' sweep: the bench changed; update {SCRIPT}")
    deck = rdir / "curves.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck


def squares(u, o1, o2):
    # Seevinck's method: curve 1 is (u, o1), curve 2 (o2, u). Along each line of slope +1 half the
    # gap d in x + y is the side of the square. Returns c, d, curve 1's corner and the valid mask.
    c1, s1 = u - o1, u + o1
    c2, s2 = o2 - u, o2 + u
    order = np.argsort(c2)
    c2s, s2s = c2[order], s2[order]
    ok = (c1 >= c2s[0]) & (c1 <= c2s[-1])
    s2i = np.interp(c1, c2s, s2s)
    d = np.where(ok, s1 - s2i, 0.0)
    return c1, d, u, o1, ok


def lobes(u, o1, o2):
    # largest square of the lobes d > 0 and d < 0, [(side, x_low, y_low)], and the crossings
    c, d, x1, y1, ok = squares(u, o1, o2)
    sg = np.sign(d[ok])
    sg = sg[sg != 0]
    nx = int(np.sum(sg[1:] != sg[:-1]))
    res = []
    for s in (1, -1):
        m = ok & (s * d > 0)
        if not np.any(m):
            res.append(None)
            continue
        k = np.nonzero(m)[0][np.argmax(s * d[m])]
        side = abs(d[k]) / 2
        # curve 1's point is the upper-right corner when d > 0, else the lower-left
        xl, yl = (x1[k] - side, y1[k] - side) if s > 0 else (x1[k], y1[k])
        res.append((side, xl, yl))
    return res, nx


def main():
    ap = argparse.ArgumentParser(description="Draws the read butterfly of the datasheet.")
    ap.add_argument("corners", nargs="*", default=["tt", "fs_hot"])
    ap.add_argument("--reuse", action="store_true", help="keep finished runs of an earlier call")
    args = ap.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    outs = {c: WORK / f"rsnm_{c}" for c in args.corners}
    for c, out in outs.items():
        rdir = run_dir(out, "rsnm", c)
        def done(_name, rdir=rdir):
            return (rdir / "run.log").exists() and "rsnm_mv" in read_meas(rdir / "run.log")
        if not (args.reuse and done(c)):
            wait_all([(c, start_signoff_sim("rsnm", c, out, WORK / f"sim_rsnm_{c}.log"))],
                     "signoff sim rsnm", usable=done)
        deck = make_curves_deck(rdir)
        (rdir / "curves.txt").unlink(missing_ok=True)
        wait_all([(f"ngspice {c}", start_ngspice(out, deck, None, rdir / "curves.log"))], "ngspice")

    fig, axs = plt.subplots(1, len(outs), figsize=(4.3 * len(outs), 4.6), dpi=100, squeeze=False)
    for ax, (c, out) in zip(axs[0], outs.items()):
        rdir = run_dir(out, "rsnm", c)
        bench = read_meas(rdir / "run.log")
        tab = np.loadtxt(rdir / "curves.txt", skiprows=1)
        u, o1, o2 = tab[:, 1], tab[:, 2], tab[:, 3]
        (la, lb), nx = lobes(u, o1, o2)
        found = sorted(s[0] * 1e3 for s in (la, lb) if s)
        printed = sorted(v for v in (bench.get("rsnm_lobe1_mv"), bench.get("rsnm_lobe2_mv"))
                         if v is not None)
        kind = netlist_kind(out, "rf_half", "extracted cell")
        print(f"{c} ({corner_line(rdir / 'run.sp')}, {kind}): sign changes of the gap {nx} "
              f"(bench: {bench.get('rsnm_crossings')} crossings, the stable ends counted); "
              f"lobes {', '.join(f'{f:.1f}' for f in found)} mV "
              f"(bench {', '.join(f'{p:.1f}' for p in printed)}); rsnm_mv by the bench {bench.get('rsnm_mv')}")
        if len(found) != 2 or len(printed) != 2 or any(abs(f - p) > 2.0
                                                       for f, p in zip(found, printed)):
            sys.exit(f"{c}: the squares found here ({found}) are not the bench's ({printed})")
        ax.plot(u, o1, color="tab:blue", lw=1.4, label="half 1: IN = Q, OUT = QB")
        ax.plot(o2, u, color="tab:red", lw=1.4, label="half 2: IN = QB, OUT = Q")
        for sq, col in ((la, "tab:green"), (lb, "tab:purple")):
            side, xl, yl = sq
            ax.add_patch(Rectangle((xl, yl), side, side, fill=False, ec=col, lw=1.4))
            ax.text(xl + side / 2, yl + side / 2, f"{side * 1e3:.0f} mV", color=col, ha="center",
                    va="center", fontsize=8, fontweight="bold")
        vdd = max(u)
        ax.plot([0, vdd], [0, vdd], color="0.7", lw=0.6, ls=":")
        ax.set_xlim(0, vdd)
        ax.set_ylim(0, vdd)
        ax.set_aspect("equal")
        ax.set_xlabel("Q (V)")
        ax.set_ylabel("QB (V)")
        ax.grid(True, lw=0.3, alpha=0.5)
        ax.legend(loc="upper right", fontsize=7)
        ax.set_title(f"{c}: {corner_line(rdir / 'run.sp')}, {kind}\nread SNM {min(found):.0f} mV "
                     f"(lobes {found[0]:.0f} and {found[1]:.0f} mV)", fontsize=9)
    fig.suptitle("maprf cell read butterfly, both read ports on, read bitlines at VDD", fontsize=10)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    corner_note(fig, SCRIPT)
    png = ROOT / "doc" / "read_butterfly.png"
    save_png(fig, png, dpi=100)
    plt.close(fig)
    print(f"wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
