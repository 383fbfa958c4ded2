#!/usr/bin/env python3
# ==================================================================================================
# gen_benches.py
# Writes the slice benches and the model's access deck
# ==================================================================================================

import random
import re
import sys
from pathlib import Path

# --- timing and geometry --------------------------------------------------------------------------

# T0: VBP settles within 3 mV 50 ns after the supply ramp at fs_hot, so the first scored read
# (cycle 1, near 47 ns) sees the settled clamp bias.
PERIOD = 5.0          # ns
T0 = 40.0             # first rising edge, ns
EDGE = 0.05           # PWL edges, ns
TMAX = "50p"          # largest solver step
ROWS = 16
COLUMN = 15           # last column, farthest from the wordline drivers
CRIT_ROW = 15         # farthest row from the sense amplifiers

# Port A's sense amplifier sits in the extracted core, and signoff renames schematic probes only
# in a cell the deck instantiates itself. Its probes use the flat extracted names, so a
# --schematic run of these decks does not find them.
SO = {"a": ("xs.xcore.xsa_so", "xs.xcore.xsa_sob"), "b": ("xs.xsb.so", "xs.xsb.sob")}
CLAMP_B = "xs.xsb.xmcl"  # port B's clamp on RBLB
RBL = {"a": ("xs.xcore.rbla", "xs.xcore.rblab"), "b": ("xs.rblb", "xs.rblbb")}
VSSA = "xs.xcore.vssa"   # the column's raised source rail, a labelled net of the drawn core


def checker(row):
    return (row + COLUMN) % 2


class Op:
    # one cycle: a write (row, bit) and reads on A and B (row, scored), each or None

    def __init__(self, write=None, a=None, b=None):
        self.write, self.a, self.b = write, a, b


# --- sequences ------------------------------------------------------------------------------------

def rw_sequence():
    # warm-up: row 15 written and read, not scored (the latches start unknown)
    ops = [Op(write=(15, checker(15)), a=(15, False), b=(15, False))]
    # checkerboard, rows 0 to 15, both ports read the row written (write-through)
    for r in range(ROWS):
        ops.append(Op(write=(r, checker(r)), a=(r, True), b=(r, True)))
    # inverse in the order 1, 0, 3, 2, ..., 15, 14, A on the row written, B mostly on the one
    # written before
    order = [p ^ 1 for p in range(ROWS)]
    for p, k in enumerate(order):
        if p in (0, 1, 3):
            b = k                                      # rows 1, 0, 2: write-through on both ports
        elif p == 2:
            # Row 8 still holds the checkerboard one cycle after row 0 took its inverse. A write
            # that also lands on row 8 (row 0's partner in A3) makes this read wrong.
            b = 8
        else:
            b = p - 1                                  # rows 3 to 14
        ops.append(Op(write=(k, 1 - checker(k)), a=(k, True), b=(b, True)))
    ops.append(Op(a=(15, True), b=(15, True)))
    return ops


def read_sequence():
    # The critical cell at both values: both ports on it (the least cell current), one port alone,
    # and the ports on different rows (the largest swing). Rows 0 and 8 hold the opposite value,
    # so each scored read follows an opposite read. Cycle 13 writes row 0 while B reads row 8, so a
    # write that also lands on row 8 shows as a wrong read.
    c = CRIT_ROW
    return [
        Op(write=(c, 0), a=(c, False), b=(c, False)),   # 0 warm-up: latches to 0
        Op(write=(c, 1), a=(c, True), b=(c, True)),     # 1 both ports, write-through read of 1
        Op(write=(8, 0), a=(8, True), b=(8, True)),     # 2 opposite value from row 8
        Op(a=(c, True), b=(c, True)),                   # 3 both ports, pure read of 1
        Op(write=(c, 0), a=(c, True), b=(c, True)),     # 4 both ports, write-through read of 0
        Op(write=(0, 1), a=(0, True), b=(0, True)),     # 5 opposite value from row 0
        Op(a=(c, True), b=(c, True)),                   # 6 both ports, pure read of 0
        Op(write=(8, 1), a=(8, True)),                  # 7 row 8 to 1, A alone on it
        Op(a=(c, True), b=(0, True)),                   # 8 A on the cell (0), B on row 0
        Op(b=(c, True)),                                # 9 B alone on the cell (0)
        Op(a=(0, True), b=(8, True)),                   # 10 A on row 0, B on row 8 (1)
        Op(a=(c, True)),                                # 11 A alone on the cell (0)
        Op(a=(0, True), b=(c, True)),                   # 12 B on the cell (0), A on row 0
        Op(write=(0, 0), a=(0, True), b=(8, True)),     # 13 row 0 to 0, B reads row 8 (still 1)
        Op(write=(c, 1), a=(c, True), b=(0, True)),     # 14 A on the cell (writes 1), B on row 0
        Op(b=(c, True)),                                # 15 B alone on the cell (1)
        Op(a=(0, True), b=(0, True)),                   # 16 both on row 0 (0)
        Op(a=(c, True)),                                # 17 A alone on the cell (1)
        Op(a=(0, True), b=(c, True)),                   # 18 B on the cell (1), A on row 0
    ]


def power_sequence(seed=20261222, cycles=12):
    rng = random.Random(seed)
    ops = []
    for _ in range(cycles):
        ops.append(Op(write=(rng.randrange(ROWS), rng.randrange(2)),
                      a=(rng.randrange(ROWS), False), b=(rng.randrange(ROWS), False)))
    return ops


def leak_sequence():
    # the checkerboard, then an idle cycle in which SLP rises (the pin rule) and the entry edge
    return [Op(write=(r, checker(r))) for r in range(ROWS)] + [Op(), Op()]


def standby_sequence():
    # the checkerboard, standby, every row read back on both ports; standby again from a read
    # cycle, then rows 0 and 15 (the rows read as it was entered) read back on both ports. Each
    # read-back opens with an unscored read on each port, because RD is held low in standby and
    # the latch wakes in no set state.
    ops = [Op(write=(r, checker(r))) for r in range(ROWS)]
    entries = []
    for rows in (range(ROWS), (0, ROWS - 1)):
        ops.append(Op())                                    # entry edge, SLP sampled high
        entries.append(len(ops) - 1)
        ops.append(Op(a=(ROWS - 1, False), b=(0, False)))   # first cycle after the wake
        for r in rows:
            ops.append(Op(a=(r, True), b=(ROWS - 1 - r, True)))
    return ops, entries


# --- the slice deck -------------------------------------------------------------------------------

class Deck:
    def __init__(self, title, ops, stop_clock=False, tail_ns=0.0, tmax=TMAX, rd_wire_ff=10):
        self.title = title
        self.ops = ops
        self.stop_clock = stop_clock
        self.tail_ns = tail_ns
        self.tmax = tmax
        self.rd_wire_ff = rd_wire_ff  # wire on each RD beside its flip-flop's D pin
        self.gaps = {}         # cycle: clock stopped low for this long (ns) before its rising edge
        self.clock_high = []   # (from, to) ns: CLK held high inside a gap
        self.slp = []          # (rise, fall) ns of the SLP pin
        self.pulses = {}       # pin: [(from, to)] ns held high over its cycle value
        self.rd_low = set()    # cycles after a standby: the ports' RD was held low before them
        self.control = None    # control-language lines run after the transient, if any
        self.lines = []
        self.meas = []
        self.saves = set()
        self.pct = []          # decision margin, % of the wordline pulse

    # --- stimulus ---------------------------------------------------------------------------------
    def t(self, n):
        return T0 + PERIOD * n + sum(g for m, g in self.gaps.items() if m <= n)

    def pwl(self, name, values, initial=0):
        # inputs of cycle n change at the falling edge before it, 2.5 ns from setup and hold
        pts = [(0.0, initial)]
        cur = initial
        for n, v in enumerate(values):
            if v != cur:
                tc = self.t(n) - PERIOD / 2
                pts.append((tc, cur))
                pts.append((tc + EDGE, v))
                cur = v
        for t1, t2 in self.pulses.get(name, []):
            # a pulse inside a gap, where the cycle value is 0
            pts += [(t1, 0), (t1 + EDGE, 1), (t2, 1), (t2 + EDGE, 0)]
        pts.sort(key=lambda p: p[0])
        text = " ".join(f"{tt:.3f}n {'{vdd}' if v else '0'}" for tt, v in pts)
        return f"V{name} {name}_in 0 PWL({text})"

    def stimulus(self):
        ops = self.ops
        n = len(ops)
        seq = {k: [] for k in ["we", "wd", "rea", "reb"] + [f"{p}{i}" for p in ("wa", "raa", "rab") for i in range(4)]}
        last = {"wa": 0, "raa": 0, "rab": 0, "wd": 0}
        for op in ops:
            if op.write:
                last["wa"], last["wd"] = op.write
            if op.a:
                last["raa"] = op.a[0]
            if op.b:
                last["rab"] = op.b[0]
            seq["we"].append(1 if op.write else 0)
            seq["wd"].append(last["wd"])
            seq["rea"].append(1 if op.a else 0)
            seq["reb"].append(1 if op.b else 0)
            for p in ("wa", "raa", "rab"):
                for i in range(4):
                    seq[f"{p}{i}"].append((last[p] >> i) & 1)
        # after the last cycle: enables low, addresses held
        for k in seq:
            seq[k].append(0 if k in ("we", "rea", "reb") else seq[k][-1])
        out = []
        for k, vals in seq.items():
            out.append(self.pwl(k, vals))
            out.append(f"XB{k} {k} {k}_in vio 0 sg13g2_buf_2")
        return out, n

    # --- measures ---------------------------------------------------------------------------------
    def add(self, line):
        self.meas.append(line)

    def scored_reads(self):
        # (cycle, port, row, expected bit, scored) of every read, from a model of the array
        mem = {}
        for n, op in enumerate(self.ops):
            if op.write:
                mem[op.write[0]] = op.write[1]
            for port in ("a", "b"):
                rd = getattr(op, port)
                if rd is None:
                    continue
                row, scored = rd
                exp = mem.get(row)
                if scored and exp is None:
                    sys.exit(f"{self.title}: cycle {n} reads row {row} before it was written")
                yield n, port, row, exp, scored

    def check_reads(self):
        # A read is wrong unless SO and SOB split past VDD/2 the right way before the read
        # wordline falls through VDD/2, and the load flip-flop then holds the expected bit. After
        # the wordline falls the equalizer flattens the bitlines, so a later split is only offset.
        errs = []
        last = {"a": None, "b": None}
        nreads = 0
        woken = None
        for n, port, row, exp, scored in self.scored_reads():
            so, sob = SO[port]
            rwl = f"xs.rwl{port}{row}"
            q = f"q{port}"
            if n in self.rd_low and n != woken:
                woken = n
                last = {"a": None, "b": None}
            prev = last[port]
            last[port] = exp
            if not scored:
                continue
            if prev is None or prev == exp:
                sys.exit(f"{self.title}: cycle {n} port {port}: scored read not preceded by the opposite value")
            s = 1 if exp else -1
            # Search from a time, not an edge count, because glitches in the supply ramp would
            # shift a count.
            self.add(f".meas tran d{port}{n} find v(sd{port}) when v({rwl})={{vdd/2}} fall=1 td={self.t(n) + PERIOD / 2:.3f}n")
            self.add(f".meas tran q{port}{n} find v({q}) at={self.t(n + 1) + 1.0:.3f}n")
            qbad = f"(q{port}{n} < vdd/2)" if exp else f"(q{port}{n} > vdd/2)"
            self.add(f".meas tran e{port}{n} param='max(({s}*d{port}{n} < vdd/2), {qbad})'")
            errs.append(f"e{port}{n}")
            nreads += 1
            self.saves.update({f"v({so})", f"v({sob})", f"v({rwl})", f"v({q})"})
            # margin_pct: wordline fall less the decision, over the pulse width, all at VDD/2
            td = f"{self.t(n) + PERIOD / 2:.3f}n"
            self.add(f".meas tran kdc{port}{n} when v(asd{port})={{vdd/2}} rise=1 td={td}")
            self.add(f".meas tran kwr{port}{n} when v({rwl})={{vdd/2}} rise=1 td={td}")
            self.add(f".meas tran kwf{port}{n} when v({rwl})={{vdd/2}} fall=1 td={td}")
            self.add(f".meas tran kpc{port}{n} param='(kwf{port}{n}-kdc{port}{n})/(kwf{port}{n}-kwr{port}{n})*100'")
            self.pct.append(f"kpc{port}{n}")
        return errs, nreads

    def sum_param(self, name, terms, fn="+"):
        # sum, max or min of many measures, in chunks that ngspice's parser takes
        if not terms:
            sys.exit(f"{self.title}: nothing to sum for {name}")
        chunk = 12
        parts = []
        for i in range(0, len(terms), chunk):
            part = f"{name}_p{i // chunk}"
            if fn == "+":
                expr = "+".join(terms[i:i + chunk])
            else:
                expr = terms[i]
                for tt in terms[i + 1:i + chunk]:
                    expr = f"{fn}({expr},{tt})"
            self.add(f".meas tran {part} param='{expr}'")
            parts.append(part)
        if fn == "+":
            expr = "+".join(parts)
        else:
            expr = parts[0]
            for p in parts[1:]:
                expr = f"{fn}({expr},{p})"
        self.add(f".meas tran {name} param='{expr}'")

    def wsel_margin(self):
        # F11: PW opening less the slower SEL edge (new row rising, old row falling), for each
        # write that changes the address. The write decoder decodes the registered WA every
        # cycle, WE or not, and the registered address is 0 after reset.
        cur = 0
        margins = []
        for n, op in enumerate(self.ops):
            new = op.write[0] if op.write else cur
            if op.write and new != cur:
                tn = f"{self.t(n):.3f}n"
                self.add(f".meas tran tpw{n} when v(xs.pw)={{vdd/2}} rise=1 td={tn}")
                self.add(f".meas tran tsr{n} when v(xs.xrows.selw{new})={{vdd/2}} rise=1 td={tn}")
                self.add(f".meas tran tsf{n} when v(xs.xrows.selw{cur})={{vdd/2}} fall=1 td={tn}")
                self.add(f".meas tran m{n} param='(tpw{n}-max(tsr{n},tsf{n}))*1e12'")
                margins.append(f"m{n}")
                self.saves.update({"v(xs.pw)", f"v(xs.xrows.selw{new})", f"v(xs.xrows.selw{cur})"})
            cur = new
        return margins

    # --- the deck ---------------------------------------------------------------------------------
    def frame(self):
        stim, n = self.stimulus()
        t_end = self.t(n) + 2.0 + self.tail_ns
        clk_stop = self.t(n) - PERIOD / 2 if self.stop_clock else None
        name = self.title.split(":")[0]
        L = self.lines
        L.append(f"* maprf bench {self.title}")
        L.extend(banner(f"{name}.sp", BANNER[name]))
        L.append(GENERATED)
        L.append(".include $ROOT/build/rtl/rf_ctrl.sp")
        L.append(".include $ROOT/circuits/maprf_slice.sp")
        L.append(".include $ROOT/benches/ibias_sink.inc")
        L.append("")
        L.append(rule("supplies"))
        L.append("* VDDC columns, VDDP shared periphery, VDDB rf_bias, VDDL row 15's loads, VIO bench")
        for s in ("vddc", "vddp", "vddb", "vddl", "vio"):
            L.append(f"V{s} {s} 0 PWL(0 0 1n {{vdd}})")
        L.append("")
        L.append(rule("clamp reference"))
        L.append("* NMOS mirror sink fed with {iclamp}, its current read by VMIB")
        L.append("VMIB ibias ibs 0")
        L.append("XSINK ibs vio 0 ibias_sink")
        L.append("")
        L.append(rule("clock, reset and inputs"))
        L.append("* CLK at 200 MHz, 50 ps edges")
        # the clock starts one cycle before cycle 0: while the bias settles nothing else moves,
        # and the solver takes long steps
        t_ck = T0 - PERIOD
        if clk_stop is None and not self.gaps:
            L.append(f"VCLK clk_in 0 PULSE(0 {{vdd}} {t_ck:.3f}n 50p 50p 2.45n 5n)")
        else:
            # one pulse a cycle, none in a gap but the windows CLK is held high in
            edges = [t_ck] + [self.t(k) for k in range(n + (0 if clk_stop is not None else 1))]
            highs = sorted([(t, t + PERIOD / 2) for t in edges] + self.clock_high)
            pts = ["0 0"]
            for t1, t2 in highs:
                pts.append(f"{t1:.3f}n 0 {t1 + EDGE:.3f}n {{vdd}} {t2:.3f}n {{vdd}} {t2 + EDGE:.3f}n 0")
            L.append(f"VCLK clk_in 0 PWL({' '.join(pts)})")
        L.append("XBCLK clk clk_in vio 0 sg13g2_buf_8")
        L.append("VRST rst_in 0 PWL(0 0 7.5n 0 7.55n {vdd})")
        L.append("XBRST rst_n rst_in vio 0 sg13g2_buf_2")
        pts = ["0 0"]
        for t1, t2 in self.slp:
            pts.append(f"{t1:.3f}n 0 {t1 + EDGE:.3f}n {{vdd}} {t2:.3f}n {{vdd}} {t2 + EDGE:.3f}n 0")
        L.append(f"VSLP slp_in 0 PWL({' '.join(pts)})")
        L.append("XBSLP slp slp_in vio 0 sg13g2_buf_2")
        L.extend(stim)
        L.append("")
        L.append(rule("slice and its loads"))
        L.append("XS clk rst_n slp we wa0 wa1 wa2 wa3 wd rea raa0 raa1 raa2 raa3 reb rab0 rab1 rab2 rab3")
        L.append("+ ibias rda rdb vddc vddp vddb vddl 0 maprf_slice")
        L.append(f"* RD loads: a flip-flop's D pin and {self.rd_wire_ff:g} fF of wire")
        L.append("XLA qa qan clk rda vio vio 0 sg13g2_dfrbp_1")
        L.append("XLB qb qbn clk rdb vio vio 0 sg13g2_dfrbp_1")
        L.append(f"XCWA rda 0 cparasitic c={self.rd_wire_ff:g}f")
        L.append(f"XCWB rdb 0 cparasitic c={self.rd_wire_ff:g}f")
        L.append("")
        L.append(rule("measuring nodes"))
        L.append("* The differences are B sources on nodes of their own, which load nothing. They keep the")
        L.append("* measures within ngspice's limit of 99 par() expressions.")
        for port in ("a", "b"):
            so, sob = SO[port]
            b1, b2 = RBL[port]
            L.append(f"Bsd{port} sd{port} 0 V=v({so})-v({sob})")
            L.append(f"Basd{port} asd{port} 0 V=abs(v({so})-v({sob}))")
            L.append(f"Bbld{port} bld{port} 0 V=abs(v({b1})-v({b2}))")
            self.saves.update({f"v(sd{port})", f"v(asd{port})", f"v(bld{port})"})
        L.append("")
        L.append(rule("transient"))
        # TMAX: with the default, the 10 ps output step, the quiet part of each cycle about
        # doubled the run time
        L.append(f".tran 10p {t_end:.3f}n 0 {self.tmax}")
        return t_end

    def write(self, path):
        saves = sorted(f".save {s}" for s in self.saves)
        lines = list(self.lines)
        tail = []
        if self.control is not None:
            # The transient runs from the control block, so that its figures can use the
            # waveforms; a .tran line as well would run it twice.
            i = next(i for i, line in enumerate(lines) if line.startswith(".tran "))
            tran = lines.pop(i)
            # quit: in batch mode a deck with .meas cards runs its transient a second time after
            # the control block
            tail = [".control", tran[1:]] + self.control + ["quit", ".endc"]
        Path(path).write_text("\n".join(lines + ["", rule("saves and measures")] + saves + self.meas
                                        + tail + [".end", ""]))


def rule(title):
    head = f"* --- {title} "
    return head + "-" * (100 - len(head))


def banner(name, what):
    line = "* " + "=" * 98
    return [line, f"* {name}", f"* {what}", line]


GENERATED = "* Written by benches/gen_benches.py. Edit the generator and run make benches."
BANNER = {
    "rw": "Write and read, checkerboard and inverse",
    "read": "Read access, swing and margins, critical cell",
    "power": "Supply power, all ports every cycle",
    "leak": "Standby leakage by parts",
    "access": "The read deck's access case, for the model",
    "rowsel": "Row periphery alone, one-hot wordline check",
    "standby": "Standby entry, retention and wake on the slice",
}


# --- the benches ----------------------------------------------------------------------------------

def rw_deck():
    d = Deck("rw: write-read checkerboard and inverse, both read ports, 200 MHz", rw_sequence())
    d.frame()
    errs, nreads = d.check_reads()
    d.sum_param("errors", errs)
    d.add(f".meas tran reads param='{nreads}'")
    d.sum_param("margin_pct", d.pct, fn="min")
    margins = d.wsel_margin()
    d.sum_param("wsel_margin_ps", margins, fn="min")
    return d


def read_deck(title="read: access, bitline swing, decision margin, SAC lag, clamp and bias currents (critical cell)",
              ops=None):
    d = Deck(title, read_sequence() if ops is None else ops)
    d.frame()
    errs, nreads = d.check_reads()
    d.sum_param("errors", errs)
    acc, swing, margin, lag = [], [], [], []
    stages = {"rwl": [], "sac": [], "dec": []}
    wl = {"a": "xs.rwla", "b": "xs.rwlb"}
    d.lines += ["", rule("access windows"),
                "* RD, held at the old value before the falling edge and at the new one from the next",
                "* rising edge"]
    for n, port, row, exp, scored in d.scored_reads():
        if not scored:
            continue
        so, sob = SO[port]
        sac = f"xs.sac{port}"
        tf = d.t(n) + PERIOD / 2
        rd = f"rd{port}"
        # access: CLK falling to RD at its load, both at VDD/2 (F10)
        # The target is RD seen through a window: the old value before the falling edge, RD until
        # the next rising edge, the new value after it. An RD that never moves then still gives a
        # crossing, at the next rising edge or at the falling edge, so the figure fails, not the
        # measure.
        edge = "rise" if exp else "fall"
        te = tf + PERIOD / 2
        if exp:
            expr = f"(time>={tf:.3f}n)*((time<{te:.3f}n)*v({rd})+(time>={te:.3f}n)*{{vdd}})"
        else:
            expr = f"(time<{tf:.3f}n)*{{vdd}}+(time>={tf:.3f}n)*(time<{te:.3f}n)*v({rd})"
        d.lines.append(f"Bacc{port}{n} racc{port}{n} 0 V={expr}")
        d.saves.add(f"v(racc{port}{n})")
        d.add(f".meas tran acc{port}{n} trig v(clk) val={{vdd/2}} fall=1 td={tf - 1.0:.3f}n "
              f"targ v(racc{port}{n}) val={{vdd/2}} {edge}=1 td={tf - 1.0:.3f}n")
        d.add(f".meas tran accn{port}{n} param='acc{port}{n}*1e9'")
        acc.append(f"accn{port}{n}")
        # swing: largest bitline difference while the port reads
        b1, b2 = RBL[port]
        d.add(f".meas tran sw{port}{n} max v(bld{port}) from={tf:.3f}n to={tf + PERIOD / 2:.3f}n")
        d.add(f".meas tran swm{port}{n} param='sw{port}{n}*1e3'")
        swing.append(f"swm{port}{n}")
        d.saves.update({f"v({b1})", f"v({b2})", f"v({rd})", "v(clk)"})
        # margin: decision to the read wordline falling through VDD/2 (F8), from check_reads'
        # measures. SAC falls 130 to 220 ps later, after the bitlines have flattened.
        d.add(f".meas tran mg{port}{n} param='(kwf{port}{n}-kdc{port}{n})*1e12'")
        margin.append(f"mg{port}{n}")
        # SAC lag behind the far-column wordline (F12)
        d.add(f".meas tran tsr{port}{n} when v({sac})={{vdd/2}} rise=1 td={tf:.3f}n")
        d.add(f".meas tran lag{port}{n} param='(tsr{port}{n}-kwr{port}{n})*1e12'")
        lag.append(f"lag{port}{n}")
        d.saves.add(f"v({wl[port]}{row})")
        # stage times from the falling CLK edge at the pin
        d.add(f".meas tran tck{port}{n} when v(clk)={{vdd/2}} fall=1 td={tf - 1.0:.3f}n")
        for st, tm in (("rwl", "kwr"), ("sac", "tsr"), ("dec", "kdc")):
            d.add(f".meas tran st{st}{port}{n} param='({tm}{port}{n}-tck{port}{n})*1e12'")
            stages[st].append(f"st{st}{port}{n}")
    # Any wrong read prints the access negative, so the access row fails on a write that lands
    # on another row.
    d.sum_param("access_max_ns", acc, fn="max")
    d.add(".meas tran access_ns param='access_max_ns*(1-2*(errors > 0))'")
    d.sum_param("swing_mv", swing, fn="max")
    d.sum_param("margin_ps", margin, fn="min")
    d.sum_param("margin_pct", d.pct, fn="min")
    d.sum_param("sac_lag_ps", lag, fn="min")
    d.sum_param("sac_lag_max_ps", lag, fn="max")
    # the slowest read's stages: far wordline at 50%, SAC at 50%, |SO - SOB| = VDD/2
    for st, terms in stages.items():
        d.sum_param(f"t_{st}_ps", terms, fn="max")
    # clamp current (F1): port B's clamp on RBLB, over the pure read of Q = 0 with both ports on
    # the cell (cycle 6), where the cell draws its current
    n_clamp = 6
    assert d.ops[n_clamp].b == (CRIT_ROW, True) and d.ops[n_clamp].write is None
    tf = d.t(n_clamp) + PERIOD / 2
    d.saves.add(f"@n.{CLAMP_B}.nsg13_lv_pmos[ids]")
    d.add(f".meas tran iclb avg @n.{CLAMP_B}.nsg13_lv_pmos[ids] from={tf + 0.6:.3f}n to={tf + 1.2:.3f}n")
    d.add(".meas tran clamp_ua param='abs(iclb)*1e6'")
    # IBIAS pin and sink, cycle 1 to the end. A sink pushed out of saturation by the pin delivers
    # less than {iclamp}.
    t1, t2 = d.t(1), d.t(len(d.ops))
    d.add(f".meas tran ibias_v avg v(ibias) from={t1:.3f}n to={t2:.3f}n")
    d.add(f".meas tran ibias_min_v min v(ibias) from={t1:.3f}n to={t2:.3f}n")
    d.add(f".meas tran isink avg i(vmib) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran isink_ua param='isink*1e6'")
    d.add(".meas tran sink_err_pct param='(isink/iclamp-1)*100'")
    d.saves.update({"v(ibias)", "i(vmib)"})
    return d


def access_deck():
    # the read deck's first seven cycles: both ports on the critical cell at both values, as the
    # model's bench reads the model
    return read_deck("access: the read deck's access case (both ports on the critical cell), for the model bench",
                     read_sequence()[:7])


def power_deck():
    d = Deck("power: all three ports every cycle, seeded random addresses and data, 200 MHz",
             power_sequence())
    d.frame()
    n = len(d.ops)
    # the last 10 cycles, after the latches and the array settle
    t1, t2 = d.t(2), d.t(n)
    for s in ("vddc", "vddp", "vddb"):
        d.add(f".meas tran i{s} avg i(v{s}) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran power_mw param='-vdd*(16*ivddc+ivddp+ivddb)*1e3'")
    d.add(".meas tran col_uw param='-vdd*ivddc*1e6'")
    d.add(".meas tran shared_mw param='-vdd*ivddp*1e3'")
    return d


# standby timing, ns
HOLD = 1000.0         # standby hold in the standby bench
HOLD_READ = 200.0     # the second standby, entered from a read: its hazard is at the entry edge
LEAK_HOLD = 100000.0  # standby before the leak bench's average, for VSSA and VSSP to settle at ff_hot
T_WAKE = 100.0        # SLP falling to the next rising CLK edge: the datasheet's t_wake
SLP_AFTER_PW = 1.7    # SLP rising after the rising edge: >= 0.2 ns after PW opens at every corner
SLP_AFTER_RWL = 3.5   # SLP rising after the rising edge: >= 0.2 ns after RWL rises at every corner
STANDBY_TMAX = "100p"  # largest step of the standby bench: 200 ps, 500 ps and 2 ns stopped it at IBIAS
LEAK_TMAX = "10n"      # largest step of the leak bench, for its 100 us of standby
STANDBY_RD_WIRE = 30  # fF on each RD in the standby bench, the heaviest load the datasheet names
ENTRY_WINDOW = 40.0   # ns after the entry edge within which SLEEP must rise and a high RD fall
MODEL_TIMING = Path(__file__).resolve().parent.parent / "model/maprf_timing.svh"


def model_constant(name):
    # a localparam of the model's timing, read so that the bench holds the macro to the model
    m = re.search(rf"localparam\s+real\s+{name}\s*=\s*([-+0-9.eE]+)\s*;", MODEL_TIMING.read_text())
    if m is None:
        sys.exit(f"{MODEL_TIMING}: no localparam real {name}")
    return float(m.group(1))


def leak_deck():
    d = Deck("leak: standby leakage after a checkerboard, SLP high, clock stopped low, by parts",
             leak_sequence(), stop_clock=True, tail_ns=LEAK_HOLD, tmax=LEAK_TMAX)
    entry = len(d.ops) - 1
    d.slp.append((d.t(entry) - PERIOD + 1.0, d.t(entry) + LEAK_HOLD + 100.0))
    t_end = d.frame()
    # the last 100 ns of the hold
    t1, t2 = t_end - 100.0, t_end
    for s in ("vddc", "vddp", "vddb"):
        d.add(f".meas tran i{s} avg i(v{s}) from={t1:.3f}n to={t2:.3f}n")
    # current drawn out of IBIAS, read by VMIB in series with the sink
    d.add(f".meas tran vibias avg v(ibias) from={t1:.3f}n to={t2:.3f}n")
    d.add(f".meas tran iibias avg i(vmib) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran iref_ua param='iibias*1e6'")
    d.saves.update({"v(ibias)", "i(vmib)"})
    # Supply currents are negative in ngspice's sign. The reference current, drawn from VDDB
    # through rf_bias and out of IBIAS, is taken off (F6).
    d.add(".meas tran leakage_pa_per_bit param='(-(16*ivddc+ivddp+ivddb)-iibias)/256*1e12'")
    # Parts, from 0 V sources in series inside maprf_slice, in pA a bit and summing to the
    # figure. The extracted core's inner devices cannot be read by name.
    #   cells   I(core) less port A's rf_sense, plus the clamps' and the write driver's feed:
    #           I(core) - (I(SB) - Ibl_B) + Ibl_B + Iwbl_in, over 16 bits. Port A's rf_sense
    #           draws what port B's does (VMSB) less port B's clamp feed (VMRBLB, VMRBLBB).
    #           Only the write bitline that flows into the core counts.
    #   column  the rest of VDDC, over 16 bits
    #   shared  VDDP and VDDB less the IBIAS current, over 256 bits
    #   bias    VDDB less the IBIAS current, over 256 bits
    for n, src in (("icore", "vmcore"), ("isb", "vmsb"), ("iblb", "vmrblb"), ("iblbb", "vmrblbb"),
                   ("iwbl", "vmwbl"), ("iwblb", "vmwblb")):
        d.add(f".meas tran {n} avg i(v.xs.{src}) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran icells param='icore-isb+2*(iblb+iblbb)+max(iwbl,0)+max(iwblb,0)'")
    d.add(".meas tran leak_cells_pa_per_bit param='icells/16*1e12'")
    d.add(".meas tran leak_column_pa_per_bit param='(-ivddc-icells)/16*1e12'")
    d.add(".meas tran leak_shared_pa_per_bit param='(-ivddp-ivddb-iibias)/256*1e12'")
    d.add(".meas tran leak_bias_pa_per_bit param='(-ivddb-iibias)/256*1e12'")
    # the standby state: VSSA and its drift over the last 100 ns, the rails, the bitlines, the
    # highest wordline and RD
    d.add(f".meas tran vssa_v find v({VSSA}) at={t2 - 1.0:.3f}n")
    d.add(f".meas tran vssa_t1 find v({VSSA}) at={t1:.3f}n")
    d.add(".meas tran vssa_drift_mv_per_us param='(vssa_v-vssa_t1)/(99e-9)*1e-3'")
    d.saves.add(f"v({VSSA})")
    # the column's footer rail settles last (tens of us at ff_hot), so its drift is printed too
    d.add(f".meas tran vsspc_t1 find v(xs.vsspc) at={t1:.3f}n")
    d.add(f".meas tran vsspc_t2 find v(xs.vsspc) at={t2 - 1.0:.3f}n")
    d.add(".meas tran vssp_drift_mv_per_us param='(vsspc_t2-vsspc_t1)/(99e-9)*1e-3'")
    for name, node in (("vddvp", "xs.vddvp"), ("vsspc", "xs.vsspc"), ("vddvc", "xs.vddvc"),
                       ("vbp", "xs.vbp")):
        d.add(f".meas tran {name}_v find v({node}) at={t2 - 1.0:.3f}n")
        d.saves.add(f"v({node})")
    bls = [RBL["a"][0], RBL["a"][1], RBL["b"][0], RBL["b"][1], "xs.wbl", "xs.wblb"]
    for i, node in enumerate(bls):
        d.add(f".meas tran bl{i} find v({node}) at={t2 - 1.0:.3f}n")
        d.saves.add(f"v({node})")
    d.sum_param("bitline_min_v", [f"bl{i}" for i in range(len(bls))], fn="min")
    t_quiet = d.t(entry) + 20.0
    wls = [f"xs.{w}{r}" for w in ("wwl", "rwla", "rwlb") for r in range(ROWS)]
    for w in wls:
        d.add(f".meas tran mx_{w.split('.')[1]} max v({w}) from={t_quiet:.3f}n to={t2:.3f}n")
        d.saves.add(f"v({w})")
    d.sum_param("wordline_max_v", [f"mx_{w.split('.')[1]}" for w in wls], fn="max")
    for p in ("a", "b"):
        d.add(f".meas tran rd{p}_max max v(rd{p}) from={t_quiet:.3f}n to={t2:.3f}n")
        d.saves.add(f"v(rd{p})")
    d.add(".meas tran rd_max_v param='max(rda_max,rdb_max)'")
    return d


def standby_deck():
    ops, entries = standby_sequence()
    d = Deck("standby: checkerboard, standby, every row read back on both ports; standby from a read (S3 cases)",
             ops, tmax=STANDBY_TMAX, rd_wire_ff=STANDBY_RD_WIRE)
    e1, e2 = entries
    # gap before the first cycle after each entry: the hold and the wake
    d.gaps[e1 + 1] = HOLD + T_WAKE - PERIOD
    d.gaps[e2 + 1] = HOLD_READ + T_WAKE - PERIOD
    # first entry: SLP rises 0.2 ns or more after PW opens in the last write. The exit comes with
    # CLK high, RST_N high and WE high, so a register waking at 1 would write a row.
    t_fall1 = d.t(e1) + HOLD
    d.slp.append((d.t(e1 - 1) + SLP_AFTER_PW, t_fall1))
    d.clock_high.append((t_fall1 - 5.0, t_fall1 + 20.0))
    d.pulses["we"] = [(t_fall1 - 10.0, t_fall1 + 20.0)]
    # second entry: SLP rises 0.2 ns or more after the read wordlines rise; the exit with CLK low
    t_fall2 = d.t(e2) + HOLD_READ
    d.slp.append((d.t(e2 - 1) + SLP_AFTER_RWL, t_fall2))
    d.rd_low.update({e1 + 1, e2 + 1})
    t_end = d.frame()
    errs, nreads = d.check_reads()
    d.sum_param("errors", errs)
    d.add(f".meas tran reads param='{nreads}'")
    # per standby: VSSA's peak over the entry, VSSA at the end of the hold, the highest wordline
    # and RD and the lowest bitline over the hold, the first reads' swing and access
    wls = [f"xs.{w}{r}" for w in ("wwl", "rwla", "rwlb") for r in range(ROWS)]
    bls = [RBL["a"][0], RBL["a"][1], RBL["b"][0], RBL["b"][1], "xs.wbl", "xs.wblb"]
    d.saves.update({f"v({w})" for w in wls} | {f"v({b})" for b in bls} | {f"v({VSSA})", "v(xs.vbp)",
                    "v(slp)", "v(rda)", "v(rdb)"})
    peaks, holds, wlmax, rdmax, blmin, first_sw, first_acc = [], [], [], [], [], [], []
    for k, (e, tf) in enumerate(((e1, t_fall1), (e2, t_fall2)), 1):
        te = d.t(e)
        tq = te + 1.0
        tw = d.t(e + 1)
        d.add(f".meas tran vpk{k} max v({VSSA}) from={te - PERIOD:.3f}n to={te + 20.0:.3f}n")
        d.add(f".meas tran vssa_peak{k}_mv param='vpk{k}*1e3'")
        peaks.append(f"vssa_peak{k}_mv")
        d.add(f".meas tran vssa_hold{k}_v find v({VSSA}) at={tf:.3f}n")
        holds.append(f"vssa_hold{k}_v")
        for w in wls:
            n = f"w{k}_{w.split('.')[1]}"
            d.add(f".meas tran {n} max v({w}) from={tq:.3f}n to={tw:.3f}n")
            wlmax.append(n)
        for p in ("a", "b"):
            d.add(f".meas tran r{k}{p} max v(rd{p}) from={te + 20.0:.3f}n to={tf:.3f}n")
            rdmax.append(f"r{k}{p}")
        for i, b in enumerate(bls):
            d.add(f".meas tran b{k}_{i} min v({b}) from={tq:.3f}n to={tw:.3f}n")
            blmin.append(f"b{k}_{i}")
        # the first two read cycles after the wake: swing of each, access of the scored one
        for n in (e + 1, e + 2):
            for p in ("a", "b"):
                t1 = d.t(n) + PERIOD / 2
                d.add(f".meas tran fs{p}{n} max v(bld{p}) from={t1:.3f}n to={t1 + PERIOD / 2:.3f}n")
                d.add(f".meas tran fsm{p}{n} param='fs{p}{n}*1e3'")
                first_sw.append(f"fsm{p}{n}")
        n = e + 2
        for p, exp in (("a", checker(0)), ("b", checker(ROWS - 1))):
            tf2 = d.t(n) + PERIOD / 2
            te2 = tf2 + PERIOD / 2
            if exp:
                expr = f"(time>={tf2:.3f}n)*((time<{te2:.3f}n)*v(rd{p})+(time>={te2:.3f}n)*{{vdd}})"
            else:
                expr = f"(time<{tf2:.3f}n)*{{vdd}}+(time>={tf2:.3f}n)*(time<{te2:.3f}n)*v(rd{p})"
            d.lines.append(f"Bfacc{p}{n} facc{p}{n} 0 V={expr}")
            d.saves.update({f"v(facc{p}{n})", "v(clk)", f"v(rd{p})"})
            edge = "rise" if exp else "fall"
            d.add(f".meas tran fa{p}{n} trig v(clk) val={{vdd/2}} fall=1 td={tf2 - 1.0:.3f}n "
                  f"targ v(facc{p}{n}) val={{vdd/2}} {edge}=1 td={tf2 - 1.0:.3f}n")
            d.add(f".meas tran fan{p}{n} param='fa{p}{n}*1e9'")
            first_acc.append(f"fan{p}{n}")
    d.sum_param("vssa_peak_mv", peaks, fn="max")
    d.sum_param("vssa_hold_v", holds, fn="max")
    d.sum_param("wordline_max_v", wlmax, fn="max")
    d.sum_param("rd_max_v", rdmax, fn="max")
    d.sum_param("bitline_min_v", blmin, fn="min")
    d.sum_param("first_swing_mv", first_sw, fn="max")
    d.sum_param("first_access_ns", first_acc, fn="max")
    entry_timing(d, entries)
    # t_wake: VBP back within 5 mV of its awake value (taken just before each entry, in cycles
    # with no read) after SLP falls; a VBP still outside the band at the next rising edge prints
    # 2000 ns, which the row fails
    d.control = []
    for k, (e, tf) in enumerate(((e1, t_fall1), (e2, t_fall2)), 1):
        tn = d.t(e + 1)
        d.control += [
            f"meas tran vref{k} find v(xs.vbp) at={d.t(e) - 0.5:.3f}n",
            f"let dv{k} = abs(v(xs.vbp) - vref{k})",
            f"let out{k} = time * (dv{k} gt 0.005) * (time gt {tf:.3f}e-9) * (time lt {tn:.3f}e-9)",
            f"let tw{k} = (vecmax(out{k}) - {tf:.3f}e-9) * 1e9",
            f"if tw{k} lt 0",
            f"  let tw{k} = 0",
            "end",
            f"meas tran vend{k} find v(xs.vbp) at={tn:.3f}n",
            f"if abs(vend{k} - vref{k}) gt 0.005",
            f"  let tw{k} = 2000",
            "end",
        ]
    d.control += ["let t_wake_ns = max(tw1, tw2)", 'echo "t_wake_ns = $&t_wake_ns"']
    return d


def rd_levels(d, entries, k):
    # each port's RD at entry k: the value of its last read since the previous entry, else None
    start = entries[k - 1] if k > 0 else -1
    level = {"a": None, "b": None}
    for n, port, row, exp, scored in d.scored_reads():
        if start < n < entries[k]:
            level[port] = exp
    return level


def entry_timing(d, entries):
    # The entry edge (CLK at VDD/2) to SLEEP rising through VDD/2, and to a high RD falling through
    # VDD/2 and leaving 90% of VDD. Each target is seen through a window that forces its edge
    # ENTRY_WINDOW after the entry edge, so a SLEEP that never rises or an RD that never falls
    # prints a late time, which the margins fail. An RD that is not high at the entry edge crosses
    # at once and fails the hold margin.
    d.lines += ["", rule("standby entry timing"),
                "* the model's delays from the entry edge: RD unknown from the first, low from the second",
                f".param t_sleep_min_ns={model_constant('T_SLEEP_MIN_NS'):g} "
                f"t_sleep_max_ns={model_constant('T_SLEEP_MAX_NS'):g}"]
    sleeps, falls, leaves = [], [], []
    for k, e in enumerate(entries, 1):
        te = d.t(e)
        tw = te + ENTRY_WINDOW
        td = f"td={te - 1.0:.3f}n"
        trig = f"trig v(clk) val={{vdd/2}} rise=1 {td}"
        d.lines.append(f"Bslw{k} slw{k} 0 V=(time>={te:.3f}n)*((time<{tw:.3f}n)*v(xs.sleep)+(time>={tw:.3f}n)*{{vdd}})")
        d.add(f".meas tran tsl{k} {trig} targ v(slw{k}) val={{vdd/2}} rise=1 {td}")
        d.add(f".meas tran sleep{k}_ns param='tsl{k}*1e9'")
        sleeps.append(f"sleep{k}_ns")
        d.saves.update({f"v(slw{k})", "v(xs.sleep)", "v(clk)"})
        for p, level in rd_levels(d, entries, k - 1).items():
            if level != 1:
                continue
            d.lines.append(f"Brdw{k}{p} rdw{k}{p} 0 V=(time<{te:.3f}n)*{{vdd}}+(time>={te:.3f}n)*(time<{tw:.3f}n)*v(rd{p})")
            d.add(f".meas tran trf{k}{p} {trig} targ v(rdw{k}{p}) val={{vdd/2}} fall=1 {td}")
            d.add(f".meas tran trl{k}{p} {trig} targ v(rdw{k}{p}) val={{0.9*vdd}} fall=1 {td}")
            d.add(f".meas tran rd_fall{k}{p}_ns param='trf{k}{p}*1e9'")
            d.add(f".meas tran rd_leave{k}{p}_ns param='trl{k}{p}*1e9'")
            falls.append(f"rd_fall{k}{p}_ns")
            leaves.append(f"rd_leave{k}{p}_ns")
            d.saves.update({f"v(rdw{k}{p})", f"v(rd{p})"})
    if not falls:
        sys.exit(f"{d.title}: no standby is entered with an RD high")
    d.sum_param("sleep_ns", sleeps, fn="max")
    d.sum_param("sleep_min_ns", sleeps, fn="min")
    d.sum_param("rd_fall_ns", falls, fn="max")
    d.sum_param("rd_leave_ns", leaves, fn="min")
    # RD must be low by the model's second delay and must hold its level until the first. SLEEP
    # rises before RD falls, so its late edge fails the first margin too.
    d.add(".meas tran rd_low_margin_ns param='t_sleep_max_ns-max(rd_fall_ns,sleep_ns)'")
    d.add(".meas tran rd_hold_margin_ns param='rd_leave_ns-t_sleep_min_ns'")


def rowsel_deck():
    # cycle k: write row k, A row 15 - k, B row k XOR 5, three different rows every cycle
    n = ROWS
    T0, P = 5.0, PERIOD
    addr = {"wa": [k for k in range(n)], "raa": [15 - k for k in range(n)], "rab": [k ^ 5 for k in range(n)]}
    for k in range(n):
        assert len({addr["wa"][k], addr["raa"][k], addr["rab"][k]}) == 3
    t_end = T0 + P * n + 1.0
    L = ["* maprf bench rowsel: the row periphery (rf_rows) alone, every address of every port, one-hot check"]
    L.extend(banner("rowsel.sp", BANNER["rowsel"]))
    L += [GENERATED,
          ".include $ROOT/circuits/rf_rows.sp",
          "",
          "VDD vdd 0 PWL(0 0 1n {vdd})",
          "",
          rule("addresses and pulses"),
          "* addresses change at the cycle's start through kit buffers, as from the registers"]
    for port in ("wa", "raa", "rab"):
        for i in range(4):
            pts = [(0.0, (addr[port][0] >> i) & 1)]
            for k in range(1, n):
                old, new = (addr[port][k - 1] >> i) & 1, (addr[port][k] >> i) & 1
                if old != new:
                    tc = T0 + P * k
                    pts += [(tc, old), (tc + EDGE, new)]
            text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in pts)
            L.append(f"V{port}{i} {port}{i}_in 0 PWL({text})")
            L.append(f"XB{port}{i} {port}{i} {port}{i}_in vdd 0 sg13g2_buf_2")
    L.append("* PW 1.2 ns into the cycle for 1.3 ns, after the write select settles. PRA and PRB 3.0 ns")
    L.append("* in for 1.5 ns. Each pulse line carries 16 P pins and 8 fF of wire.")
    for name, (d0, w) in (("pw", (1.2, 1.3)), ("pra", (3.0, 1.5)), ("prb", (3.0, 1.5))):
        pts = ["0 0"]
        for k in range(n):
            t1 = T0 + P * k + d0
            pts.append(f"{t1:.3f}n 0 {t1 + EDGE:.3f}n {{vdd}} {t1 + w:.3f}n {{vdd}} {t1 + w + EDGE:.3f}n 0")
        L.append(f"V{name} {name}_in 0 PWL({' '.join(pts)})")
        L.append(f"XB{name} {name} {name}_in vdd 0 sg13g2_buf_4")
        L.append(f"XC{name} {name} 0 cparasitic c=8f")
    wl = {"wa": "wwl", "raa": "rwla", "rab": "rwlb"}
    L.append("")
    L.append(rule("row periphery"))
    L.append("* awake on ideal rails: VDDV on vdd, VSSP on 0")
    L.append("XROWS wa0 wa1 wa2 wa3 raa0 raa1 raa2 raa3 rab0 rab1 rab2 rab3 pw pra prb")
    for port in ("wa", "raa", "rab"):
        L.append("+ " + " ".join(f"{wl[port]}{r}" for r in range(n)))
    L.append("+ vdd vdd 0 0 rf_rows")
    L.append("")
    L.append(rule("wordline loads"))
    L.append("* 16 pass gates and 13 fF of wire: WWL 16 x 0.88 fF, RWL 16 x 0.41 fF (pincap_core.sp)")
    for port in ("wa", "raa", "rab"):
        c = "27f" if port == "wa" else "20f"
        for r in range(n):
            L.append(f"XL{wl[port]}{r} {wl[port]}{r} 0 cparasitic c={c}")
    L.append("")
    L.append(rule("transient"))
    L.append(f".tran 10p {t_end:.3f}n 0 {TMAX}")
    d = Deck("rowsel", [])
    d.lines = L
    # errors: wordlines below VDD/2 in their own cycle, plus those past VDD/2 in any other
    # wl_min_v: the lowest peak of a selected wordline
    errs, peaks = [], []
    for port in ("wa", "raa", "rab"):
        for r in range(n):
            w = f"{wl[port]}{r}"
            k = addr[port].index(r)
            t1, t2 = T0 + P * k, T0 + P * (k + 1)
            d.saves.add(f"v({w})")
            d.add(f".meas tran hi_{w} max v({w}) from={t1:.3f}n to={t2:.3f}n")
            terms = [f"(hi_{w} < vdd/2)"]
            if k > 0:
                d.add(f".meas tran lb_{w} max v({w}) from={T0:.3f}n to={t1:.3f}n")
                terms.append(f"(lb_{w} > vdd/2)")
            if k < n - 1:
                d.add(f".meas tran la_{w} max v({w}) from={t2:.3f}n to={t_end:.3f}n")
                terms.append(f"(la_{w} > vdd/2)")
            d.add(f".meas tran e_{w} param='{'+'.join(terms)}'")
            errs.append(f"e_{w}")
            peaks.append(f"hi_{w}")
    d.sum_param("errors", errs)
    d.sum_param("wl_min_v", peaks, fn="min")
    return d


def main():
    here = Path(__file__).resolve().parent
    for name, make in (("rw", rw_deck), ("read", read_deck), ("power", power_deck), ("leak", leak_deck),
                       ("model/access", access_deck), ("rowsel", rowsel_deck), ("standby", standby_deck)):
        make().write(here / f"{name}.sp")


if __name__ == "__main__":
    main()
