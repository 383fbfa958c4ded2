"""Shared parts of the datasheet's plot scripts (scripts/plot_*.py): a reader of ngspice raw
files, the runs of `signoff sim` and of ngspice on a copy of a run folder's deck, and the
figure's corner note.

Nothing here writes outside build/ but the PNG each script names; the raw files and the deck
copies stay in the run folders under build/work/P (generated, never committed).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/maprf.toml"


def run_dir(out, bench, corner):
    """The folder where `signoff sim` leaves a bench's deck (run.sp) and log (run.log)."""
    return Path(out) / "spec" / bench / corner


def start_signoff_sim(bench, corner, out, log):
    """`signoff sim` on one bench at one corner, one core, into its own folder; returns the
    process (run it beside others, then wait)."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    print("run:", " ".join(cmd), flush=True)
    return subprocess.Popen(cmd, cwd=ROOT, stdout=open(log, "w"), stderr=subprocess.STDOUT)


def start_ngspice(out, deck, raw, log):
    """ngspice in batch mode on a deck copied into a run folder, with the start-up file signoff
    wrote for that run (the kit's OSDI models, one thread), writing the raw file `raw`."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(out).resolve() / "spice"))
    cmd = ["ngspice", "-b"] + (["-r", str(Path(raw).resolve())] if raw else []) + [str(Path(deck).resolve())]
    print("run:", " ".join(cmd), flush=True)
    return subprocess.Popen(cmd, cwd=Path(deck).parent, env=env, stdout=open(log, "w"),
                            stderr=subprocess.STDOUT)


def wait_all(procs, what, usable=None):
    """Wait for (name, process) pairs; stop with the names of those that failed. `usable(name)`,
    where given, tells whether a run that exited non-zero still left what the plot needs (signoff
    sim may exit non-zero for a row the bench misses at a corner; the plot still shows it)."""
    bad = []
    for name, p in procs:
        rc = p.wait()
        if rc != 0:
            if usable and usable(name):
                print(f"note: {name} exited {rc}, and left the figures the plot needs", flush=True)
            else:
                bad.append(name)
    if bad:
        sys.exit(f"{what} failed: {', '.join(bad)} (see the logs named above)")


def netlist_kind(out, cell="rf_colcore", extracted="extracted column"):
    """`extracted` when the run simulated the cell from its layout, else 'schematic'. signoff
    copies each listed cell's netlist into the run's netlists/: NAME.spice is the extracted one,
    NAME.schematic.spice the schematic."""
    nl = Path(out) / "netlists"
    if (nl / f"{cell}.spice").exists() and not (nl / f"{cell}.schematic.spice").exists():
        return extracted
    return "schematic"


def corner_line(deck):
    """The deck's first line as signoff writes it: '* run at tt, 1.2 V, 27 C' -> 'tt, 1.2 V, 27 C'."""
    first = Path(deck).read_text().splitlines()[0]
    m = re.match(r"\*\s*run at\s+(.*)", first)
    return m.group(1).strip() if m else "?"


def deck_param(deck, name):
    """A .param of the deck (signoff writes vdd and the like as plain numbers)."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(deck).read_text(), re.M)
    if not m:
        sys.exit(f"{deck}: no .param {name}")
    return float(m.group(1))


def read_meas(log):
    """The measures ngspice printed in a log: name -> value."""
    vals = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return vals


def read_raw(path):
    """An ngspice raw file (binary or ascii, real data) -> {vector name (lower case): array}."""
    data = Path(path).read_bytes()
    names, npts, nvar, i = [], None, None, 0
    lines_end = None
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvar = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line:
            sys.exit(f"{path}: complex data: not read here")
        elif key == "variables":
            for _ in range(nvar):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            lines_end = key
            break
    if lines_end == "binary":
        arr = np.frombuffer(data, dtype="<f8", count=npts * nvar, offset=pos).reshape(npts, nvar)
    else:
        tok = data[pos:].decode("latin-1").split()
        vals, k = [], 0
        for _ in range(npts):
            k += 1                              # the point's index
            vals.append([float(t) for t in tok[k:k + nvar]])
            k += nvar
        arr = np.array(vals)
    return {n: arr[:, j].copy() for j, n in enumerate(names)}


def crossing(t, v, level, rising, after):
    """The first time after `after` at which v crosses level in the given direction (linear
    interpolation), or None."""
    idx = np.nonzero(t >= after)[0]
    if len(idx) < 2:
        return None
    t, v = t[idx[0]:], v[idx[0]:]
    a, b = v[:-1], v[1:]
    hit = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if len(hit) == 0:
        return None
    k = hit[0]
    return t[k] + (level - a[k]) * (t[k + 1] - t[k]) / (b[k] - a[k])


def corner_note(fig, script):
    """The generated-by note in the figure's lower right corner."""
    fig.text(0.995, 0.004, f"generated by {script}", ha="right", va="bottom", fontsize=6, color="0.4")


def save_png(fig, path, dpi=None):
    """The figure as a small PNG: drawn by matplotlib, then reduced to a 128-colour palette
    (Pillow, which matplotlib itself needs), so each datasheet plot stays well under 200 kB."""
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=dpi)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    img.save(path, optimize=True)
