# ==================================================================================================
# plot_common.py
# Shared parts of the datasheet plot scripts
# ==================================================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Nothing here writes outside build/ but the PNG each script names. Raw files and deck copies stay
# in the run folders under build/work/P.
ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/maprf.toml"


def run_dir(out, bench, corner):
    # where signoff sim leaves a bench's run.sp and run.log
    return Path(out) / "spec" / bench / corner


def start_signoff_sim(bench, corner, out, log):
    # one bench at one corner on one core, into its own folder, not waited for
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    print("run:", " ".join(cmd), flush=True)
    return subprocess.Popen(cmd, cwd=ROOT, stdout=open(log, "w"), stderr=subprocess.STDOUT)


def start_ngspice(out, deck, raw, log):
    # batch ngspice on a deck copied into a run folder, with that run's start-up file (the kit's
    # OSDI models, one thread)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(out).resolve() / "spice"))
    cmd = ["ngspice", "-b"] + (["-r", str(Path(raw).resolve())] if raw else []) + [str(Path(deck).resolve())]
    print("run:", " ".join(cmd), flush=True)
    return subprocess.Popen(cmd, cwd=Path(deck).parent, env=env, stdout=open(log, "w"),
                            stderr=subprocess.STDOUT)


def wait_all(procs, what, usable=None):
    # Stops with the names of the runs that failed. signoff sim exits non-zero for a row the bench
    # misses, and usable(name) tells whether such a run still left what the plot needs.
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
    # In the run's netlists/, NAME.spice is the extracted cell and NAME.schematic.spice the
    # schematic.
    nl = Path(out) / "netlists"
    if (nl / f"{cell}.spice").exists() and not (nl / f"{cell}.schematic.spice").exists():
        return extracted
    return "schematic"


def corner_line(deck):
    # '* run at tt, 1.2 V, 27 C', the first line signoff writes, to 'tt, 1.2 V, 27 C'
    first = Path(deck).read_text().splitlines()[0]
    m = re.match(r"\*\s*run at\s+(.*)", first)
    return m.group(1).strip() if m else "?"


def deck_param(deck, name):
    # signoff writes vdd and the like as plain numbers
    m = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(deck).read_text(), re.M)
    if not m:
        sys.exit(f"{deck}: no .param {name}")
    return float(m.group(1))


def read_meas(log):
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
    # binary or ascii ngspice raw file, real data, to {lower-case vector name: array}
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
            k += 1                              # point index
            vals.append([float(t) for t in tok[k:k + nvar]])
            k += nvar
        arr = np.array(vals)
    return {n: arr[:, j].copy() for j, n in enumerate(names)}


def crossing(t, v, level, rising, after):
    # first crossing after `after`, interpolated, or None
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
    fig.text(0.995, 0.004, f"generated by {script}", ha="right", va="bottom", fontsize=6, color="0.4")


def save_png(fig, path, dpi=None):
    # 128-colour palette (Pillow, which matplotlib needs), so each plot stays well under 200 kB
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=dpi)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    img.save(path, optimize=True)
