#!/usr/bin/env python3
# ==================================================================================================
# sweeps.py
# Benches read and rw off the signoff corners
# ==================================================================================================

import concurrent.futures
import datetime
import glob
import os
import re
import signal
import subprocess
import sys
import time
import tomllib

CONFIG = "signoff/maprf.toml"
LIMITS = "signoff/maprf.limits.toml"
CORNERS = "signoff/corners.toml"
BENCHES = ["read", "rw"]
# Each point is a corner of signoff/corners.toml with only its temperature replaced (--at).
# name, corner, --at, words
POINTS = [
    ("ss_1v08_100c", "ss_cold", "temp=100", "ss, 1.08 V, 100 C"),
    ("ff_1v32_m20c", "ff_hot", "temp=-20", "ff, 1.32 V, -20 C"),
]
CORES = 2
# A point still running after this long is stopped and recorded as not finished. rw takes about 20
# minutes a corner on one core, and its bench allows 30.
TIMEOUT_S = 75 * 60
OUT_ROOT = "build/sweeps"
DOC = "doc/sweeps.md"
# SWEEPS_BENCHES and SWEEPS_POINTS narrow a trial run, which writes PARTIAL_DOC, never DOC
PARTIAL_DOC = "build/sweeps/partial.md"


def git(*args):
    try:
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def spec_rows():
    # rows that hold at every corner, by figure: [(row, min, max, unit)]
    with open(LIMITS, "rb") as f:
        limits = tomllib.load(f)
    rows = {}
    for s in limits.get("spec", []):
        if s.get("corners") or s.get("stretch") or s.get("samples"):
            continue  # rows of named corners, stretch and mismatch rows do not bind a sweep point
        rows.setdefault(s["figure"], []).append((s["name"], s.get("min"), s.get("max"), s.get("unit", "")))
    return rows


def corner_table():
    with open(CORNERS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def parse_output(text, benches):
    # Whether signoff sim's line for each bench ('BENCH WHERE: name=value, ...') gave figures, or
    # what went wrong. signoff cuts the line short, so the figures come from the run's log.
    valid, notes = {}, {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) ([^:]+): (.*)$", line)
        if not m or m.group(1) not in benches:
            continue
        bench, body = m.group(1), m.group(3)
        pairs = re.findall(r"(\w+)=([^,\s]+)", body)
        if pairs and all(re.fullmatch(r"[-+0-9.eE]+|nan|inf", v) for _, v in pairs):
            valid[bench] = True
        else:
            notes.setdefault(bench, []).append(body)
    return valid, notes


def log_figures(out, bench):
    # every 'name = value' the run printed, the last of a name kept, and the count of intermediate
    # measures (names ending in a digit)
    figs, inner = {}, 0
    for path in sorted(glob.glob(os.path.join(out, "spec", bench, "*", "run.log"))):
        with open(path, errors="replace") as f:
            for line in f:
                m = re.match(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf))(.*)$", line)
                # A figure's line ends there or goes on with its measure's from=, at=, targ= and so
                # on. ngspice's own statistics ('Stack = 0 bytes.') are not figures.
                if not m or not re.match(r"^\s*($|\w+=)", m.group(3)):
                    continue
                name = m.group(1).lower()
                if name[-1].isdigit():
                    inner += 1
                    continue
                figs[name] = float(m.group(2))
    return list(figs.items()), inner


def deck_facts(out):
    # model libraries, temperature, supply and iclamp of each run deck signoff wrote
    facts = {}
    for path in sorted(glob.glob(os.path.join(out, "spec", "*", "*", "run.sp"))):
        bench = path.split(os.sep)[-3]
        libs, temp, vdd, iclamp, head = [], None, None, None, ""
        with open(path) as f:
            for line in f:
                low = line.strip().lower()
                if low.startswith("* run at") and not head:
                    head = line.strip()[2:]
                elif low.startswith(".lib "):
                    parts = line.split()
                    libs.append(f"{os.path.basename(parts[1])} {parts[2]}")
                elif low.startswith(".temp"):
                    temp = line.split()[1]
                elif low.startswith(".param vdd="):
                    vdd = low.split("=", 1)[1]
                elif low.startswith(".param iclamp="):
                    iclamp = low.split("=", 1)[1]
                elif low.startswith(".subckt"):
                    break
        log = os.path.join(os.path.dirname(path), "run.log")
        secs = None
        if os.path.exists(log):
            secs = os.stat(log).st_mtime - os.stat(path).st_mtime
        facts[bench] = {"libs": libs, "temp": temp, "vdd": vdd, "iclamp": iclamp, "secs": secs,
                        "head": head}
    return facts


def judge(value, lo, hi):
    if value != value:  # nan
        return False
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def limit_words(lo, hi, unit):
    parts = []
    if lo is not None:
        parts.append(f">= {lo:g}")
    if hi is not None:
        parts.append(f"<= {hi:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def run_point(name, corner, at, benches):
    out = os.path.join(OUT_ROOT, name)
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--at", at,
           "--out", out, "-j", str(CORES)]
    print("sweeps: " + " ".join(cmd), flush=True)
    start = time.time()
    try:
        # own process group, so that a point stopped at the time-out takes its ngspice runs along
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             start_new_session=True)
        try:
            text, _ = p.communicate(timeout=TIMEOUT_S)
            rc, finished = p.returncode, True
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGTERM)
            text, _ = p.communicate()
            rc, finished = None, False
    except OSError as e:
        text, rc, finished = f"could not start signoff: {e}", None, False
    secs = time.time() - start
    print(text, flush=True)
    return {"name": name, "corner": corner, "at": at, "cmd": " ".join(cmd), "out": out,
            "text": text, "rc": rc, "finished": finished, "secs": secs}


# Exit status 0 when every run finished and every figure with a limit is within it. The record is
# written either way.
def main():
    benches = os.environ.get("SWEEPS_BENCHES", "").split() or BENCHES
    only = os.environ.get("SWEEPS_POINTS", "").split()
    points = [p for p in POINTS if not only or p[0] in only]
    unknown = [b for b in benches if b not in BENCHES] + [n for n in only if n not in [p[0] for p in POINTS]]
    if unknown or not points:
        sys.exit(f"sweeps: unknown bench or point: {' '.join(unknown) or '(none left)'}")
    partial = benches != BENCHES or len(points) != len(POINTS)
    rows = spec_rows()
    corners = corner_table()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = git("rev-parse", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", "circuits", "benches", "signoff", "layout", "rtl")

    # points at once, each on its own cores and --out folder
    with concurrent.futures.ThreadPoolExecutor(len(points)) as pool:
        results = list(pool.map(lambda pt: run_point(pt[0], pt[1], pt[2], benches), points))

    bad = []
    L = []
    L.append("# maprf sweeps: read and rw off the signoff corners (design review F7)")
    L.append("")
    L.append("GENERATED by scripts/sweeps.py (`make sweeps`): do not edit; rerun `make sweeps`.")
    if partial:
        L.append("")
        L.append(f"PARTIAL RUN (benches: {' '.join(benches)}; points: {' '.join(p[0] for p in points)}): "
                 "not the record of `make sweeps`.")
    L.append("")
    env = "".join(f"{k}='{os.environ[k]}' " for k in ("SWEEPS_BENCHES", "SWEEPS_POINTS") if os.environ.get(k))
    L.append(f"- Command: `{env}make sweeps` (python3 scripts/sweeps.py), one `signoff sim` per point, below")
    L.append(f"- Date: {date}")
    L.append(f"- Commit: {commit}" + (" with uncommitted changes in circuits/, benches/, signoff/, layout/ or rtl/"
                                      if dirty else ""))
    L.append("")
    L.append("At 1.08 V the sg13_lv devices sit near their zero-temperature-coefficient point, so the slow")
    L.append("corner is also run hot; at 1.32 V cold is faster, so the fast corner is also run cold. Each")
    L.append("point is a corner of signoff/corners.toml with only its temperature replaced (`--at temp=`):")
    L.append("the process corner, the resistor, capacitor and HBT corners, the supply and iclamp are that")
    L.append("corner's. The limits are the specification's rows that hold at every corner")
    L.append(f"({LIMITS}); the sweep points are not signoff corners, so no row is judged here by signoff.")
    L.append("")
    L.append("| point | signoff corner | --at | process | res | cap | hbt | vdd | temp | iclamp |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    for n, c, a, _ in points:
        k = corners[c]
        L.append(f"| {n} | {c} | {a} | {k.get('process')} | {k.get('res', 'typical')} | "
                 f"{k.get('cap', 'typical')} | {k.get('hbt', 'typical')} | {k.get('vdd')} V | "
                 f"{a.split('=')[1]} C (corner: {k.get('temp')} C) | "
                 f"{k.get('params', {}).get('iclamp', 0) * 1e6:g} uA |")
    L.append("")

    for number, r in enumerate(results, 1):
        n, c, a = r["name"], r["corner"], r["at"]
        words = next(p[3] for p in POINTS if p[0] == n)
        L.append(f"## {number}. {n}: {words}")
        L.append("")
        L.append(f"`{r['cmd']}`")
        L.append("")
        state = ("finished" if r["finished"] else
                 f"DID NOT FINISH (stopped after {r['secs'] / 60:.0f} min)" if r["rc"] is None and r["secs"] >= TIMEOUT_S
                 else "DID NOT RUN")
        L.append(f"- signoff sim: {state}, exit status {r['rc']}, {r['secs'] / 60:.1f} min wall time with -j {CORES}")
        for ln in r["text"].splitlines():
            if ln.startswith("Not a sign-off."):
                L.append(f"- signoff: {ln}")
        core = sorted(os.path.basename(x) for x in glob.glob(os.path.join(r["out"], "netlists", "rf_colcore.*")))
        if not core:
            L.append("- The column's netlist: none found in the run folder")
        elif all(".schematic." in x for x in core):
            L.append(f"- The column rf_colcore ran as its SCHEMATIC ({', '.join(core)}), not extracted: "
                     "F7 asks for the extracted column, so these figures do not stand for it")
        else:
            L.append(f"- The column rf_colcore ran from: {', '.join(core)}")
        facts = deck_facts(r["out"])
        valid, notes = parse_output(r["text"], benches)
        for sub, b in enumerate(benches, 1):
            f = facts.get(b)
            L.append("")
            L.append(f"### {number}.{sub} {b}")
            L.append("")
            if f:
                t = f"{f['secs']:.0f} s" if f["secs"] is not None else "unknown"
                L.append(f"- Ran on ({f['head']}): {'; '.join(f['libs'])}; .temp {f['temp']}; vdd {f['vdd']} V; "
                         f"iclamp {f['iclamp']} A (read from its run.sp); run time about {t}")
            else:
                L.append("- No run deck found: the bench did not start")
            for note in notes.get(b, []):
                L.append(f"- FAILED: {note}")
                bad.append(f"{n} {b}: {note}")
            figs, inner = log_figures(r["out"], b) if valid.get(b) else ([], 0)
            if not figs:
                L.append("- No figures: the run failed, did not finish or printed nothing")
                bad.append(f"{n} {b}: no figures")
                continue
            L.append(f"- {len(figs)} figures below; {inner} intermediate measures (one per read) in its run.log")
            L.append("")
            L.append("| figure | value | limit (specification row) | verdict |")
            L.append("|---|---|---|---|")
            have = dict(figs)
            for fig, lims in rows.items():
                fb, fk = fig.split(".", 1)
                if fb == b and fk not in have:
                    for row, lo, hi, unit in lims:
                        L.append(f"| {fig} | NOT PRINTED | {limit_words(lo, hi, unit)} ({row}) | FAILED |")
                        bad.append(f"{n} {fig} not printed ({row})")
            for k, v in figs:
                lims = rows.get(f"{b}.{k}", [])
                if not lims:
                    if k == "errors" or k.endswith("_errors"):
                        # a count of wrong reads holds no row here, but any is a failure
                        ok = v == 0
                        if not ok:
                            bad.append(f"{n} {b}.{k} = {v:g}: wrong reads")
                        L.append(f"| {b}.{k} | {v:g} | 0 (wrong reads) | {'within' if ok else 'WRONG READS'} |")
                        continue
                    L.append(f"| {b}.{k} | {v:g} | none (information) | |")
                    continue
                for row, lo, hi, unit in lims:
                    ok = judge(v, lo, hi)
                    if not ok:
                        bad.append(f"{n} {b}.{k} = {v:g} outside {limit_words(lo, hi, unit)} ({row})")
                    L.append(f"| {b}.{k} | {v:g} {unit} | {limit_words(lo, hi, unit)} ({row}) | "
                             f"{'within' if ok else 'OUTSIDE THE LIMIT'} |")
        L.append("")
        L.append("signoff's output:")
        L.append("")
        L.append("```")
        L.extend(ln for ln in r["text"].splitlines() if ln.strip())
        L.append("```")
        L.append("")
        if not r["finished"]:
            bad.append(f"{n}: signoff sim did not finish")

    L.append(f"## {len(results) + 1}. Summary")
    L.append("")
    if bad:
        L.append("Failures and runs that did not finish:")
        L.append("")
        L.extend(f"- {b}" for b in bad)
    else:
        L.append("Every run finished; every figure with a limit is within it.")
    L.append("")

    doc = PARTIAL_DOC if partial else DOC
    os.makedirs(os.path.dirname(doc), exist_ok=True)
    with open(doc, "w") as f:
        f.write("\n".join(L))
    print(f"sweeps: wrote {doc}" + (" (partial run)" if partial else ""))
    for b in bad:
        print(f"sweeps: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
