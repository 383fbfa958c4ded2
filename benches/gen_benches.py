#!/usr/bin/env python3
"""Writes the slice benches of maprf: benches/rw.sp, read.sp, power.sp and leak.sp.

The four decks share one frame (supplies, the slice, input drivers, load flip-flops) and differ
in their cycle sequence and in what they measure. Each cycle is a write-port and two read-port
operations; the expected read data come from a plain model of the array that this script
runs alongside, so every scored read is checked against what was written before it.

Run `python3 benches/gen_benches.py` (or `make benches`); the decks are committed, and each says
that it was generated here.

Start: supplies ramp in 1 ns, reset is released at 7.5 ns, and the first cycle's rising edge is at
T0 = 40 ns: rf_bias's level shift charges VBP from below, within 3 mV of its value 50 ns after the
ramp at the slowest corner (fs_hot), so the first scored read (cycle 1, ~47 ns) sees the settled
clamp bias (design review R1; the first cut's diode settled in a few ns, T0 was 10 ns).

Timing of one cycle n (5 ns, 200 MHz): CLK rises at t(n) = T0 + 5n ns; the inputs of cycle n
change at the falling edge before it (t(n) - 2.5 ns), so they meet setup and hold with 2.5 ns
either side; the write happens while CLK is high, the reads while it is low; the read data are
captured by each port's load flip-flop at t(n+1) and sampled 1 ns after that edge.
"""

import random
import sys
from pathlib import Path

PERIOD = 5.0          # ns
T0 = 40.0             # first rising edge, ns: the clamp bias settles after the supply ramp (R1)
EDGE = 0.05           # ns, PWL edges
ROWS = 16
COLUMN = 15           # the simulated column is the last one, farthest from the wordline drivers
CRIT_ROW = 15         # the critical row, farthest from the sense amplifiers

# The sense amplifiers' outputs SO and SOB, per port. Port A's sit inside the core, which the
# benches simulate as extracted (signoff/maprf.toml gives rf_colcore its layout): the extraction is
# flat and names them xsa_so and xsa_sob (labelled in layout/rf_colcore.py). signoff renames a
# probe written as in the schematic only for a cell that the deck instantiates itself, not for the
# core nested in maprf_slice, so these probes use the extracted names (a --schematic run of these
# decks does not find them). Port B's sense amplifier is a schematic beside the core.
SO = {"a": ("xs.xcore.xsa_so", "xs.xcore.xsa_sob"), "b": ("xs.xsb.so", "xs.xsb.sob")}
CLAMP_B = "xs.xsb.xmcl"  # port B's clamp on its Q-side bitline (rf_sense device XMCL)
RBL = {"a": ("xs.xcore.rbla", "xs.xcore.rblab"), "b": ("xs.rblb", "xs.rblbb")}


def checker(row):
    """Checkerboard bit of the simulated column: (row + column) mod 2."""
    return (row + COLUMN) % 2


class Op:
    """One cycle: write (row, bit) or None; port A and B reads: (row, scored) or None."""

    def __init__(self, write=None, a=None, b=None):
        self.write, self.a, self.b = write, a, b


def rw_sequence():
    """The write-read pattern (47 cycles).

    cycle 0: row 15 written with its checkerboard bit and read on both ports (warm-up, not
        scored: the latches start unknown).
    phase 1 (16 cycles): row r written with the checkerboard, A and B read row r in the same
        cycle (write-through, one row on both ports, back-to-back opposite data).
    phase 2 (16 cycles): the inverse written in the order 1,0,3,2,...,15,14; A reads the row
        just written; B reads a row not yet rewritten (its old value, written 16 to 30 cycles
        before) - ports on different rows - so a write that also lands on another row, as from a
        decoder that ignores an address bit, is seen (review of the plan, second round, case 1).
    phase 3 (14 cycles): no write; both ports read the rows whose inverse B has not read yet.
    Every scored read follows a read of the opposite value on that port.
    """
    ops = [Op(write=(15, checker(15)), a=(15, False), b=(15, False))]
    for r in range(ROWS):
        ops.append(Op(write=(r, checker(r)), a=(r, True), b=(r, True)))
    order = [p ^ 1 for p in range(ROWS)]
    for p, k in enumerate(order):
        if p <= 13:
            b = p + 2
        elif p == 14:
            b = 13
        else:
            b = 14
        ops.append(Op(write=(k, 1 - checker(k)), a=(k, True), b=(b, True)))
    for r in [1, 0, 3, 2, 5, 4, 7, 6, 9, 8, 11, 10, 15, 12]:
        ops.append(Op(a=(r, True), b=(r, True)))
    return ops


def read_sequence():
    """The critical cell (row 15, last column) at both values, in every way a port can read it
    (design review R5): both ports on the row (the least cell current each), one port alone, and
    the two ports on different rows (one pass device on the cell: the most current, the largest
    swing). Rows 0 and 8 hold the opposite value and give each port the opposite read before each
    scored read (F3). Cycle 13 writes row 0 with the value opposite to row 8's while port B reads
    row 8: a write that also lands on row 8 (row 0's partner in address bit A3, as from a wordline
    driver on the wrong select) makes that read wrong, so the read bench sees it (R3).
    """
    c = CRIT_ROW
    return [
        Op(write=(c, 0), a=(c, False), b=(c, False)),   # 0 warm-up: latches to 0
        Op(write=(c, 1), a=(c, True), b=(c, True)),     # 1 both ports, write-through read of 1
        Op(write=(8, 0), a=(8, True), b=(8, True)),     # 2 opposite value from row 8
        Op(a=(c, True), b=(c, True)),                   # 3 both ports, pure read of 1
        Op(write=(c, 0), a=(c, True), b=(c, True)),     # 4 both ports, write-through read of 0
        Op(write=(0, 1), a=(0, True), b=(0, True)),     # 5 opposite value from row 0
        Op(a=(c, True), b=(c, True)),                   # 6 both ports, pure read of 0
        Op(write=(8, 1), a=(8, True)),                  # 7 row 8 to 1; A alone on it
        Op(a=(c, True), b=(0, True)),                   # 8 A on the cell (0), B on row 0
        Op(b=(c, True)),                                # 9 B alone on the cell (0)
        Op(a=(0, True), b=(8, True)),                   # 10 A on row 0, B on row 8 (1)
        Op(a=(c, True)),                                # 11 A alone on the cell (0)
        Op(a=(0, True), b=(c, True)),                   # 12 B on the cell (0), A on row 0
        Op(write=(0, 0), a=(0, True), b=(8, True)),     # 13 row 0 to 0; B reads row 8 (still 1)
        Op(write=(c, 1), a=(c, True), b=(0, True)),     # 14 A on the cell (write-through 1), B on row 0
        Op(b=(c, True)),                                # 15 B alone on the cell (1)
        Op(a=(0, True), b=(0, True)),                   # 16 both on row 0 (0)
        Op(a=(c, True)),                                # 17 A alone on the cell (1)
        Op(a=(0, True), b=(c, True)),                   # 18 B on the cell (1), A on row 0
    ]


def power_sequence(seed=20261222, cycles=12):
    """All three ports every cycle on seeded pseudo-random addresses and data (not scored)."""
    rng = random.Random(seed)
    ops = []
    for _ in range(cycles):
        ops.append(Op(write=(rng.randrange(ROWS), rng.randrange(2)),
                      a=(rng.randrange(ROWS), False), b=(rng.randrange(ROWS), False)))
    return ops


def leak_sequence():
    """Known pattern: every row written with the checkerboard, then the clock stops."""
    return [Op(write=(r, checker(r))) for r in range(ROWS)]


class Deck:
    def __init__(self, title, ops, stop_clock=False, tail_ns=0.0):
        self.title = title
        self.ops = ops
        self.stop_clock = stop_clock
        self.tail_ns = tail_ns
        self.lines = []
        self.meas = []
        self.saves = set()

    # --- stimulus -------------------------------------------------------------------------
    def t(self, n):
        return T0 + PERIOD * n

    def pwl(self, name, values, initial=0):
        """PWL of a bench input: value per cycle, changing at the falling edge before it."""
        pts = [(0.0, initial)]
        cur = initial
        for n, v in enumerate(values):
            if v != cur:
                tc = self.t(n) - PERIOD / 2
                pts.append((tc, cur))
                pts.append((tc + EDGE, v))
                cur = v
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

    # --- measures -------------------------------------------------------------------------
    def add(self, line):
        self.meas.append(line)

    def scored_reads(self):
        """Walk the sequence with a model of the array; yield (cycle, port, row, expected bit,
        scored)."""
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
        """Per scored read: the sense outputs split past VDD/2 the right way before the read row's
        wordline falls through VDD/2 (design review R6: once it falls the cell current stops and
        the equalizer flattens the bitlines, so a later split is the amplifier's offset, not the
        cell), and the load flip-flop holds the expected bit after the next rising edge (F2, F3)."""
        errs = []
        last = {"a": None, "b": None}
        nreads = 0
        for n, port, row, exp, scored in self.scored_reads():
            so, sob = SO[port]
            rwl = f"xs.rwl{port}{row}"
            q = f"q{port}"
            prev = last[port]
            last[port] = exp
            if not scored:
                continue
            if prev is None or prev == exp:
                sys.exit(f"{self.title}: cycle {n} port {port}: scored read not preceded by the opposite value")
            s = 1 if exp else -1
            # the read row's wordline falling after this cycle's falling CLK edge (a search from a
            # time, not an edge count: supply-ramp glitches would shift a count)
            self.add(f".meas tran d{port}{n} find par('v({so})-v({sob})') when v({rwl})={{vdd/2}} fall=1 td={self.t(n) + PERIOD / 2:.3f}n")
            self.add(f".meas tran q{port}{n} find v({q}) at={self.t(n + 1) + 1.0:.3f}n")
            qbad = f"(q{port}{n} < vdd/2)" if exp else f"(q{port}{n} > vdd/2)"
            self.add(f".meas tran e{port}{n} param='max(({s}*d{port}{n} < vdd/2), {qbad})'")
            errs.append(f"e{port}{n}")
            nreads += 1
            self.saves.update({f"v({so})", f"v({sob})", f"v({rwl})", f"v({q})"})
        return errs, nreads

    def sum_param(self, name, terms, fn="+"):
        """A sum (or max/min) over many measures, in chunks that ngspice's parser takes."""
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
        """F11: for each write whose address changed, PW opening less the slowest SEL edge
        (the new row's select rising, the old row's falling), each the first edge after the
        cycle's rising CLK edge."""
        # the write decoder decodes the registered WA every cycle, whether WE is set or not;
        # after reset the registered address is 0
        cur = 0
        margins = []
        for n, op in enumerate(self.ops):
            new = op.write[0] if op.write else cur
            if op.write and new != cur:
                tn = f"{self.t(n):.3f}n"
                self.add(f".meas tran tpw{n} when v(xs.pw)={{vdd/2}} rise=1 td={tn}")
                self.add(f".meas tran tsr{n} when v(xs.selw{new})={{vdd/2}} rise=1 td={tn}")
                self.add(f".meas tran tsf{n} when v(xs.selw{cur})={{vdd/2}} fall=1 td={tn}")
                self.add(f".meas tran m{n} param='(tpw{n}-max(tsr{n},tsf{n}))*1e12'")
                margins.append(f"m{n}")
                self.saves.update({"v(xs.pw)", f"v(xs.selw{new})", f"v(xs.selw{cur})"})
            cur = new
        return margins

    # --- the deck ------------------------------------------------------------------------
    def frame(self):
        stim, n = self.stimulus()
        t_end = self.t(n) + 2.0 + self.tail_ns
        clk_stop = self.t(n) - PERIOD / 2 if self.stop_clock else None
        L = self.lines
        L.append(f"* maprf bench {self.title}")
        L.append("* GENERATED by benches/gen_benches.py - do not edit; edit the generator and rerun it.")
        L.append("* maprf_slice at transistor level: supplies VDDC (per-column parts), VDDP (shared parts),")
        L.append("* VDDB (rf_bias), VDDL (row 15's load cells); VIO feeds the bench's own drivers and loads.")
        L.append(".include $ROOT/build/rtl/rf_ctrl.sp")
        L.append(".include $ROOT/circuits/maprf_slice.sp")
        L.append(".include $ROOT/benches/ibias_sink.inc")
        L.append("")
        for s in ("vddc", "vddp", "vddb", "vddl", "vio"):
            L.append(f"V{s} {s} 0 PWL(0 0 1n {{vdd}})")
        L.append("* clamp reference: the chip's reference draws iclamp out of IBIAS (F1) through an NMOS")
        L.append("* mirror whose diode is fed with {iclamp} (design review R1); VMIB reads the sink's current")
        L.append("VMIB ibias ibs 0")
        L.append("XSINK ibs vio 0 ibias_sink")
        L.append("* CLK at 200 MHz, 50 ps edges, through a kit buffer; the pin is clk")
        if clk_stop is None:
            L.append("VCLK clk_in 0 PULSE(0 {vdd} 0 50p 50p 2.45n 5n)")
        else:
            pts = ["0 0"]
            t = 0.0
            while t < clk_stop - 1e-9:
                pts.append(f"{t:.3f}n 0 {t + EDGE:.3f}n {{vdd}} {t + PERIOD / 2:.3f}n {{vdd}} {t + PERIOD / 2 + EDGE:.3f}n 0")
                t += PERIOD
            L.append(f"VCLK clk_in 0 PWL({' '.join(pts)})")
        L.append("XBCLK clk clk_in vio 0 sg13g2_buf_8")
        L.append("VRST rst_in 0 PWL(0 0 7.5n 0 7.55n {vdd})")
        L.append("XBRST rst_n rst_in vio 0 sg13g2_buf_2")
        L.extend(stim)
        L.append("")
        L.append("XS clk rst_n we wa0 wa1 wa2 wa3 wd rea raa0 raa1 raa2 raa3 reb rab0 rab1 rab2 rab3")
        L.append("+ ibias rda rdb vddc vddp vddb vddl 0 maprf_slice")
        L.append("* each RD drives a kit flip-flop's D pin and 10 fF of wire")
        L.append("XLA qa qan clk rda vio vio 0 sg13g2_dfrbp_1")
        L.append("XLB qb qbn clk rdb vio vio 0 sg13g2_dfrbp_1")
        L.append("XCWA rda 0 cparasitic c=10f")
        L.append("XCWB rdb 0 cparasitic c=10f")
        L.append("")
        L.append(f".tran 10p {t_end:.3f}n")
        return t_end

    def write(self, path):
        saves = sorted(f".save {s}" for s in self.saves)
        Path(path).write_text("\n".join(self.lines + [""] + saves + self.meas + [".end", ""]))


def rw_deck():
    d = Deck("rw: write-read checkerboard and inverse, both read ports, 200 MHz", rw_sequence())
    d.frame()
    errs, nreads = d.check_reads()
    d.sum_param("errors", errs)
    d.add(f".meas tran reads param='{nreads}'")
    margins = d.wsel_margin()
    d.sum_param("wsel_margin_ps", margins, fn="min")
    return d


def read_deck():
    d = Deck("read: access, bitline swing, decision margin, SAC lag, clamp and bias currents (critical cell)",
             read_sequence())
    d.frame()
    errs, nreads = d.check_reads()
    d.sum_param("errors", errs)
    acc, swing, margin, lag = [], [], [], []
    stages = {"rwl": [], "sac": [], "dec": []}
    wl = {"a": "xs.rwla", "b": "xs.rwlb"}
    for n, port, row, exp, scored in d.scored_reads():
        if not scored:
            continue
        so, sob = SO[port]
        sac = f"xs.sac{port}"
        tf = d.t(n) + PERIOD / 2
        rd = f"rd{port}"
        # access: CLK pin falling through VDD/2 to RD at its load through VDD/2 (F10). The target
        # is RD seen through a window (a B source on a node of its own, loading nothing): held at
        # the old value before the falling edge, RD itself until the next rising edge, then forced
        # to the new value. A read whose RD never moves then still gives a crossing, at the next
        # rising edge (an access of about 2.5 ns, beyond the row), or at the falling edge if RD
        # already sat at the new value: the figure fails instead of the measure (a bench that
        # did not see the circuit act prints a failing figure).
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
        # swing: the largest bitline difference while the port reads
        b1, b2 = RBL[port]
        d.add(f".meas tran sw{port}{n} max par('abs(v({b1})-v({b2}))') from={tf:.3f}n to={tf + PERIOD / 2:.3f}n")
        d.add(f".meas tran swm{port}{n} param='sw{port}{n}*1e3'")
        swing.append(f"swm{port}{n}")
        d.saves.update({f"v({b1})", f"v({b2})", f"v({rd})", "v(clk)"})
        # decision to the end of the cell current: the read row's wordline falling through VDD/2
        # (F8, design review R6; SAC falls 130 to 220 ps later, after the bitlines have flattened)
        d.add(f".meas tran tdc{port}{n} when par('abs(v({so})-v({sob}))')={{vdd/2}} rise=1 td={tf:.3f}n")
        d.add(f".meas tran twf{port}{n} when v({wl[port]}{row})={{vdd/2}} fall=1 td={tf:.3f}n")
        d.add(f".meas tran mg{port}{n} param='(twf{port}{n}-tdc{port}{n})*1e12'")
        margin.append(f"mg{port}{n}")
        # SAC lag behind the far-column wordline of the row read (F12)
        d.add(f".meas tran twl{port}{n} when v({wl[port]}{row})={{vdd/2}} rise=1 td={tf:.3f}n")
        d.add(f".meas tran tsr{port}{n} when v({sac})={{vdd/2}} rise=1 td={tf:.3f}n")
        d.add(f".meas tran lag{port}{n} param='(tsr{port}{n}-twl{port}{n})*1e12'")
        lag.append(f"lag{port}{n}")
        d.saves.add(f"v({wl[port]}{row})")
        # stage times from the falling CLK edge at the pin (for the review's read-path table)
        d.add(f".meas tran tck{port}{n} when v(clk)={{vdd/2}} fall=1 td={tf - 1.0:.3f}n")
        for st, tm in (("rwl", "twl"), ("sac", "tsr"), ("dec", "tdc")):
            d.add(f".meas tran st{st}{port}{n} param='({tm}{port}{n}-tck{port}{n})*1e12'")
            stages[st].append(f"st{st}{port}{n}")
    # an access time is only one where every read returned what was written: with any wrong read
    # the figure is printed negative, so the access row fails (a write landing on another row,
    # R3, is seen here)
    d.sum_param("access_max_ns", acc, fn="max")
    d.add(".meas tran access_ns param='access_max_ns*(1-2*(errors > 0))'")
    d.sum_param("swing_mv", swing, fn="max")
    d.sum_param("margin_ps", margin, fn="min")
    d.sum_param("sac_lag_ps", lag, fn="min")
    d.sum_param("sac_lag_max_ps", lag, fn="max")
    # the slowest read's stages: far-column RWL at 50%, SAC at 50%, decision (|SO-SOB| = VDD/2)
    for st, terms in stages.items():
        d.sum_param(f"t_{st}_ps", terms, fn="max")
    # clamp current of one bitline (F1): port B's clamp on RBLB (the bitline of the Q side),
    # averaged over the pure read of Q = 0 with both ports on the cell (cycle 6), where the cell
    # draws its current
    n_clamp = 6
    assert d.ops[n_clamp].b == (CRIT_ROW, True) and d.ops[n_clamp].write is None
    tf = d.t(n_clamp) + PERIOD / 2
    d.saves.add(f"@n.{CLAMP_B}.nsg13_lv_pmos[ids]")
    d.add(f".meas tran iclb avg @n.{CLAMP_B}.nsg13_lv_pmos[ids] from={tf + 0.6:.3f}n to={tf + 1.2:.3f}n")
    d.add(".meas tran clamp_ua param='abs(iclb)*1e6'")
    # the clamp reference (design review R1): the IBIAS pin's voltage and the sink's current,
    # averaged from the first cycle to the end, and the sink's error against {iclamp}: a sink
    # pushed out of saturation by the pin delivers less
    t1, t2 = d.t(1), d.t(len(d.ops))
    d.add(f".meas tran ibias_v avg v(ibias) from={t1:.3f}n to={t2:.3f}n")
    d.add(f".meas tran ibias_min_v min v(ibias) from={t1:.3f}n to={t2:.3f}n")
    d.add(f".meas tran isink avg i(vmib) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran isink_ua param='isink*1e6'")
    d.add(".meas tran sink_err_pct param='(isink/iclamp-1)*100'")
    d.saves.update({"v(ibias)", "i(vmib)"})
    return d


def power_deck():
    d = Deck("power: all three ports every cycle, seeded random addresses and data, 200 MHz",
             power_sequence())
    d.frame()
    n = len(d.ops)
    # average over the last 10 cycles (the first two settle the latches and the array)
    t1, t2 = d.t(2), d.t(n)
    for s in ("vddc", "vddp", "vddb"):
        d.add(f".meas tran i{s} avg i(v{s}) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran power_mw param='-vdd*(16*ivddc+ivddp+ivddb)*1e3'")
    d.add(".meas tran col_uw param='-vdd*ivddc*1e6'")
    d.add(".meas tran shared_mw param='-vdd*ivddp*1e3'")
    return d


def leak_deck():
    d = Deck("leak: standby after a known pattern, clock stopped low, enables low (F6), by parts (R2)",
             leak_sequence(), stop_clock=True, tail_ns=30.0)
    t_end = d.frame()
    # standby: from 20 ns after the clock stopped to the end
    t1, t2 = t_end - 10.0, t_end
    for s in ("vddc", "vddp", "vddb"):
        d.add(f".meas tran i{s} avg i(v{s}) from={t1:.3f}n to={t2:.3f}n")
    # the current drawn out of IBIAS: the sink's own, read by the 0 V source VMIB in series (with
    # the mirror it is no longer iclamp plus the pin voltage over a resistor)
    d.add(f".meas tran vibias avg v(ibias) from={t1:.3f}n to={t2:.3f}n")
    d.add(f".meas tran iibias avg i(vmib) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran iref_ua param='iibias*1e6'")
    d.saves.update({"v(ibias)", "i(vmib)"})
    # supply current drawn is negative in ngspice's sign; the reference current is drawn out
    # of IBIAS through rf_bias from VDDB and is taken off (F6)
    d.add(".meas tran leakage_pa_per_bit param='(-(16*ivddc+ivddp+ivddb)-iibias)/256*1e12'")
    # Its parts (design review R2), from 0 V sources in series inside maprf_slice (the extracted
    # rf_colcore's inner devices can't be read by name), all in pA a bit, summing to the figure:
    # - cells: rf_colcore's supply current (VMCORE: 16 cells and port A's rf_sense), less port A's
    #   rf_sense's own current, plus what the cells draw from bitlines driven outside the core.
    #   Port A's rf_sense's own current is port B's (VMSB: port B's rf_sense, beside the core, in
    #   the same idle state) less what port B's clamps feed the cells through RBLB and RBLBB
    #   (VMRBLB, VMRBLBB); port A's clamps feed the cells as much again, inside the core; the
    #   write driver feeds the cells through the write bitline it holds high (VMWBL or VMWBLB,
    #   whichever flows into the core; the other carries cell current out of the core into the
    #   driver's pull-down, already in I(core)).
    #   cells = I(core) - (I(SB) - Ibl_B) + Ibl_B + Iwbl_in, over the column's 16 bits.
    # - column periphery: the rest of VDDC (two rf_sense's own currents, the write driver, the
    #   data register), over 16 bits: each column repeats it.
    # - shared periphery: VDDP and VDDB less the current drawn out of IBIAS, over 256 bits; of it,
    #   rf_bias's own (VDDB less the current drawn out of IBIAS: the level shift's current) is
    #   printed apart as leak_bias_pa_per_bit.
    for n, src in (("icore", "vmcore"), ("isb", "vmsb"), ("iblb", "vmrblb"), ("iblbb", "vmrblbb"),
                   ("iwbl", "vmwbl"), ("iwblb", "vmwblb")):
        d.add(f".meas tran {n} avg i(v.xs.{src}) from={t1:.3f}n to={t2:.3f}n")
    d.add(".meas tran icells param='icore-isb+2*(iblb+iblbb)+max(iwbl,0)+max(iwblb,0)'")
    d.add(".meas tran leak_cells_pa_per_bit param='icells/16*1e12'")
    d.add(".meas tran leak_column_pa_per_bit param='(-ivddc-icells)/16*1e12'")
    d.add(".meas tran leak_shared_pa_per_bit param='(-ivddp-ivddb-iibias)/256*1e12'")
    d.add(".meas tran leak_bias_pa_per_bit param='(-ivddb-iibias)/256*1e12'")
    return d


def main():
    here = Path(__file__).resolve().parent
    for name, make in (("rw", rw_deck), ("read", read_deck), ("power", power_deck), ("leak", leak_deck)):
        make().write(here / f"{name}.sp")


if __name__ == "__main__":
    main()
