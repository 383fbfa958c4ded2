#!/usr/bin/env python3
# ==================================================================================================
# run_tests.py
# The project's own tests, run by make test
# ==================================================================================================

import contextlib
import importlib.util
import io
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import devcount  # noqa: E402
import gen_benches  # noqa: E402

spec = importlib.util.spec_from_file_location("model_run", ROOT / "benches/model/run.py")
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)

MAX_SLICE_DEVICES = 1700  # design review F9


# generated benches match their generator
def test_benches_current():
    with tempfile.TemporaryDirectory() as tmp:
        for name, make in (("rw", gen_benches.rw_deck), ("read", gen_benches.read_deck),
                           ("power", gen_benches.power_deck), ("leak", gen_benches.leak_deck),
                           ("model/access", gen_benches.access_deck), ("rowsel", gen_benches.rowsel_deck),
                           ("standby", gen_benches.standby_deck)):
            fresh = Path(tmp) / f"{name.replace('/', '_')}.sp"
            make().write(fresh)
            committed = ROOT / "benches" / f"{name}.sp"
            if not committed.exists():
                return f"benches/{name}.sp is missing"
            if committed.read_text() != fresh.read_text():
                return f"benches/{name}.sp differs from what gen_benches.py writes: run make benches"
    return None


# slice size and registers
def test_slice_devices():
    paths = sorted((ROOT / "circuits").glob("*.sp")) + [ROOT / "build/rtl/rf_ctrl.sp", devcount.KIT_CELLS]
    for p in paths:
        if not p.exists():
            return f"{p} is missing (run make first)"
    table = devcount.subckts(paths)
    by_block = devcount.count(table, "maprf_slice")
    total = sum(by_block.values())
    regs = sum(1 for _, c in table["rf_ctrl_ctl"] + table["rf_ctrl_data"] if c.startswith("sg13g2_dfrbp"))
    print(f"  maprf_slice: {total} devices, {regs} registers")
    if total > MAX_SLICE_DEVICES:
        return f"maprf_slice has {total} devices, more than {MAX_SLICE_DEVICES}"
    if regs != 16:
        return f"the slice's registers number {regs}, not 16"
    return None


# each planted fault applies, so that signoff can plant it
def test_fault_patches_apply():
    patches = sorted((ROOT / "tests/faults").glob("*.patch"))
    if not patches:
        return "no planted fault patch in tests/faults"
    for p in patches:
        head = p.read_text().splitlines()[:3]
        if not any("deliberate test bug" in line.lower() for line in head):
            return f"{p.name}: its first lines do not say it is a deliberate test bug"
        r = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(p)], cwd=ROOT,
                           capture_output=True, text=True)
        if r.returncode != 0:
            return f"{p.name} does not apply: {r.stdout.strip()} {r.stderr.strip()}"
    return None


# datasheet needs a finished run
def test_datasheet_needs_verdict():
    cases = {"no report.json": None, "garbled report.json": "{not json",
             "no verdict": '{"checks": []}', "empty verdict": '{"verdict": ""}'}
    with tempfile.TemporaryDirectory() as tmp:
        for what, text in cases.items():
            run = Path(tmp) / what.replace(" ", "_")
            (run / "spec").mkdir(parents=True)
            if text is not None:
                (run / "report.json").write_text(text)
            try:
                datasheet.verdict(run)
            except SystemExit:
                continue
            return f"datasheet.verdict accepted a run with {what}"
        run = Path(tmp) / "finished"
        (run / "spec").mkdir(parents=True)
        (run / "report.json").write_text('{"verdict": "PASS"}')
        if datasheet.verdict(run) != "PASS":
            return "datasheet.verdict misread a finished run's verdict"
    return None


# a call that must stop with the model bench's error
def stops(call, *args):
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            call(*args)
    except SystemExit:
        return True
    return False


# the model bench's RD stage: the slowest of four reads, RD turned over each way
def test_model_out_stage():
    levels = {"lva0": 0.0, "lva1": 1.2, "lva2": 0.0, "lvb0": 0.0, "lvb1": 1.2, "lvb2": 0.0}
    times = [250.0, 315.0, 190.0, 230.0]
    for order in (times, times[::-1]):
        got = model_run.read_out({**levels, **dict(zip(model_run.OUT_FIGURES, order))}, 1.2)
        if got != 315.0:
            return f"read_out gave {got} ps for the slowest of {order}, not 315"
    good = {**levels, **dict(zip(model_run.OUT_FIGURES, times))}
    for what, bad in (("RDA not turned over in cycle 1", {**good, "lva1": 0.1}),
                      ("RDB stuck high", {**good, "lvb0": 1.2, "lvb2": 1.2}),
                      ("RD crossing before the decision", {**good, "out_b_fall_ps": -5.0})):
        if not stops(model_run.read_out, bad, 1.2):
            return f"read_out accepted {what}"
    return None


# the model bench's check of the shipped table against its own run
def test_model_stale_params():
    p = {n: 1.0 + i / 7 for i, n in enumerate(model_run.NAMES)}
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "params.svh"

        def table(values, corner="tt"):
            model_run.write_params(path, [model_run.table_entry(corner, values)], ["test table"])

        table(p)
        if model_run.stale_params(path, "tt", p):
            return "stale_params flagged a table written from the same values"
        table({**p, "t_out_ns": p["t_out_ns"] * 1.0002})
        if model_run.stale_params(path, "tt", p):
            return "stale_params flagged a value 0.02% off (the table keeps six digits)"
        table({**p, "t_out_ns": p["t_out_ns"] * 1.01})
        if model_run.stale_params(path, "tt", p) != ["t_out_ns"]:
            return "stale_params missed t_out_ns 1% off"
        table({**p, "t_wl_ns": p["t_wl_ns"] / 2})
        if model_run.stale_params(path, "tt", p) != ["t_wl_ns"]:
            return "stale_params missed t_wl_ns halved"
        table(p, corner="ss_cold")
        if not stops(model_run.stale_params, path, "tt", p):
            return "stale_params accepted a table with no entry for the corner"
        table(p)
        path.write_text(path.read_text().replace("t_s_ns = ", "t_s_ns = x"))
        if not stops(model_run.stale_params, path, "tt", p):
            return "stale_params accepted a value that is not a number"
        table(p)
        path.write_text(path.read_text().replace("      t_out_ns", "      // t_out_ns"))
        if model_run.stale_params(path, "tt", p) != ["t_out_ns"]:
            return "stale_params did not flag a parameter that the entry lacks"
        if not stops(model_run.stale_params, Path(tmp) / "none.svh", "tt", p):
            return "stale_params accepted a missing table"
    return None


# each test returns None, or its reason for failing
def main():
    tests = [test_benches_current, test_slice_devices, test_fault_patches_apply,
             test_datasheet_needs_verdict, test_model_out_stage, test_model_stale_params]
    passed = failed = 0
    for t in tests:
        try:
            why = t()
        except Exception as e:  # a test that cannot run fails
            why = f"could not run: {e!r}"
        if why is None:
            print(f"PASS {t.__name__}")
            passed += 1
        else:
            print(f"FAIL {t.__name__}: {why}")
            failed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
