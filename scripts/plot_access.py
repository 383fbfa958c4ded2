#!/usr/bin/env python3
# ==================================================================================================
# plot_access.py
# Read access over the corners, doc/access_corners.png
# ==================================================================================================

import argparse
import csv
import sys
import tomllib
from pathlib import Path

sys.dont_write_bytecode = True   # no __pycache__ beside the sources
sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import ROOT, corner_note, netlist_kind, save_png  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Runs nothing. Reads a signoff report folder's spec/values.csv and the model bench's logs, and
# draws the limit of signoff/maprf.limits.toml beside the plan's budget.
SCRIPT = "scripts/plot_access.py"
CORNERS = ["tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot"]   # slow to fast, as signoff names them
PLAN_NS = 1.7                                                 # plan, worst corner


def access_limit():
    lim = tomllib.loads((ROOT / "signoff" / "maprf.limits.toml").read_text())
    for row in lim.get("spec", []):
        if row.get("name") == "access":
            return float(row["max"]), row.get("about", "")
    sys.exit("signoff/maprf.limits.toml: no spec row 'access'")


def main():
    ap = argparse.ArgumentParser(description="Draws the read access over the five corners for the datasheet.")
    ap.add_argument("folder", help="a signoff report folder (holding spec/values.csv)")
    ap.add_argument("--out", default=str(ROOT / "doc" / "access_corners.png"))
    args = ap.parse_args()
    folder = Path(args.folder)
    csv_path = folder / "spec" / "values.csv"
    if not csv_path.exists():
        sys.exit(f"{csv_path}: not found (is {folder} a signoff report folder?)")
    rows = list(csv.DictReader(csv_path.open()))
    acc = {}
    model_ns, model_pct = {}, {}
    for r in rows:
        name, where = r["row"], r["where"]
        try:
            val = float(r["value"])
        except (TypeError, ValueError):
            continue
        if name == "access":
            acc[where] = val
        elif name.startswith("model") and r.get("unit") == "ns":
            model_ns[where] = val
        elif name.startswith("model") and r.get("unit") == "%":
            model_pct[where] = val
    if not acc:
        sys.exit(f"{csv_path}: no 'access' row")
    # model's own access, from spec/model/CORNER/command.log
    for c in acc:
        log = folder / "spec" / "model" / c / "command.log"
        if log.exists() and c not in model_ns:
            for line in log.read_text(errors="replace").splitlines():
                p = line.split("=")
                if len(p) == 2 and p[0].strip() == "model_access_ns":
                    try:
                        model_ns[c] = float(p[1])
                    except ValueError:
                        pass
    corners = [c for c in CORNERS if c in acc] + sorted(c for c in acc if c not in CORNERS)
    missing = [c for c in CORNERS if c not in acc]
    limit, about = access_limit()
    # values.csv says "schematic" even for the extracted column, so netlists/ tells whether
    # rf_colcore ran from its layout
    kind = netlist_kind(folder)

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    xs = range(len(corners))
    wdt = 0.36 if model_ns else 0.6
    off = wdt / 2 if model_ns else 0.0
    bars = ax.bar([x - off for x in xs], [acc[c] for c in corners], width=wdt, color="tab:blue",
                  label="transistors (read bench)")
    for b, c in zip(bars, corners):
        ax.text(b.get_x() + b.get_width() / 2, b.get_height() + 0.03, f"{acc[c]:.3f}", ha="center",
                va="bottom", fontsize=7)
        if c in model_pct:      # model's error, inside the bar
            ax.text(b.get_x() + b.get_width() / 2, 0.05, f"model\n{model_pct[c]:.1f}% off", ha="center",
                    va="bottom", fontsize=7, color="white")
    if model_ns:
        mb = [model_ns.get(c, float("nan")) for c in corners]
        bars2 = ax.bar([x + off for x in xs], mb, width=wdt, color="tab:orange", label="model")
        for b, c in zip(bars2, corners):
            if c in model_ns:
                ax.text(b.get_x() + b.get_width() / 2, b.get_height() + 0.03, f"{model_ns[c]:.3f}",
                        ha="center", va="bottom", fontsize=7)
    ax.axhline(limit, color="tab:red", lw=1.4, label=f"limit {limit:g} ns")
    ax.axhline(PLAN_NS, color="tab:green", lw=1.2, ls="--", label=f"plan {PLAN_NS:g} ns")
    ax.set_xticks(list(xs))
    ax.set_xticklabels(corners)
    ax.set_xlabel("corner")
    ax.set_ylabel("read access, falling CLK to RD at VDD/2 (ns)")
    ax.set_ylim(0, max(limit, max(acc.values()), *(model_ns.values() or [0])) * 1.22)
    ax.legend(loc="upper left", fontsize=7, ncol=2)
    ax.grid(True, axis="y", lw=0.3, alpha=0.5)
    title = f"maprf read access over the corners ({kind})"
    if missing:
        title += f"\nnot in the report: {', '.join(missing)}"
    ax.set_title(title, fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    try:
        shown = csv_path.resolve().relative_to(ROOT)
    except ValueError:
        shown = csv_path
    corner_note(fig, f"{SCRIPT} from {shown}")
    save_png(fig, args.out, dpi=100)
    plt.close(fig)
    worst = max(corners, key=lambda c: acc[c])
    print(f"access ({kind}): " + ", ".join(f"{c} {acc[c]:.4f} ns" for c in corners)
          + f"; worst {worst} {acc[worst]:.4f} ns against the limit {limit:g} and the plan {PLAN_NS:g}")
    if model_ns or model_pct:
        nan = float("nan")
        print("model: " + ", ".join(f"{c} {model_ns.get(c, nan):.4f} ns {model_pct.get(c, nan):.1f}% off"
                                    for c in corners))
    print(f"wrote {args.out} ({Path(args.out).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
