#!/usr/bin/env python3
"""Writes the slice benches of maprf: benches/rw.sp, read.sp, power.sp and leak.sp, and the model
bench's transistor deck benches/model/access.sp (the read deck's access case alone).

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
TMAX = "50p"          # the transient solver's largest step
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
    """The write-read pattern (34 cycles).

    cycle 0: row 15 written with its checkerboard bit and read on both ports (warm-up, not
        scored: the latches start unknown).
    phase 1 (16 cycles): row r written with the checkerboard in the order 0, 1, ..., 15, A and B
        read row r in the same cycle (write-through, one row on both ports, back-to-back opposite
        data: neighbouring rows hold opposite bits).
    phase 2 (16 cycles): the inverse written in the order 1, 0, 3, 2, ..., 15, 14; A reads the row
        just written (write-through); B reads the row written the cycle before (ports on different
        rows), but in cycle 2 of the phase, where it reads row 8's old value, the checkerboard, one
        cycle after row 0 took its inverse: a write that also lands on row 8 (row 0's partner in
        address bit A3, as from a wordline driver on the wrong select) makes that read wrong
        (review of the plan, second round, case 1; design review R3).
    last cycle: no write; both ports read row 15 (B's last inverse).
    Every row is read on both ports at both values; every scored read follows a read of the
    opposite value on that port (neighbouring rows hold opposite bits, and the inverse phase
    starts on the value opposite to the last checkerboard read). The checkerboard and inverse are
    written and read in 34 cycles (47 before: phase 2's reads of old values and a third phase of
    14 read cycles are folded into B's reads of phase 2).
    """
    ops = [Op(write=(15, checker(15)), a=(15, False), b=(15, False))]
    for r in range(ROWS):
        ops.append(Op(write=(r, checker(r)), a=(r, True), b=(r, True)))
    order = [p ^ 1 for p in range(ROWS)]              # 1, 0, 3, 2, ..., 15, 14
    for p, k in enumerate(order):
        if p in (0, 1, 3):
            b = k                                      # rows 1, 0, 2: write-through on both ports
        elif p == 2:
            b = 8                                      # row 8's old value, after row 0's write
        else:
            b = p - 1                                  # rows 3 to 14, each written one or two
                                                       # cycles before (or in this one)
        ops.append(Op(write=(k, 1 - checker(k)), a=(k, True), b=(b, True)))
    ops.append(Op(a=(15, True), b=(15, True)))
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
        self.pct = []          # per scored read: decision margin, % of the wordline pulse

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
            self.add(f".meas tran d{port}{n} find v(sd{port}) when v({rwl})={{vdd/2}} fall=1 td={self.t(n) + PERIOD / 2:.3f}n")
            self.add(f".meas tran q{port}{n} find v({q}) at={self.t(n + 1) + 1.0:.3f}n")
            qbad = f"(q{port}{n} < vdd/2)" if exp else f"(q{port}{n} > vdd/2)"
            self.add(f".meas tran e{port}{n} param='max(({s}*d{port}{n} < vdd/2), {qbad})'")
            errs.append(f"e{port}{n}")
            nreads += 1
            self.saves.update({f"v({so})", f"v({sob})", f"v({rwl})", f"v({q})"})
            # the decision's margin as a share of the read wordline's pulse (design review R6 and
            # R9; the plan asks >= 30%): the wordline's fall less the decision, over the pulse
            # width, both at VDD/2 after this cycle's falling CLK edge
            td = f"{self.t(n) + PERIOD / 2:.3f}n"
            self.add(f".meas tran kdc{port}{n} when v(asd{port})={{vdd/2}} rise=1 td={td}")
            self.add(f".meas tran kwr{port}{n} when v({rwl})={{vdd/2}} rise=1 td={td}")
            self.add(f".meas tran kwf{port}{n} when v({rwl})={{vdd/2}} fall=1 td={td}")
            self.add(f".meas tran kpc{port}{n} param='(kwf{port}{n}-kdc{port}{n})/(kwf{port}{n}-kwr{port}{n})*100'")
            self.pct.append(f"kpc{port}{n}")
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
                self.add(f".meas tran tsr{n} when v(xs.xrows.selw{new})={{vdd/2}} rise=1 td={tn}")
                self.add(f".meas tran tsf{n} when v(xs.xrows.selw{cur})={{vdd/2}} fall=1 td={tn}")
                self.add(f".meas tran m{n} param='(tpw{n}-max(tsr{n},tsf{n}))*1e12'")
                margins.append(f"m{n}")
                self.saves.update({"v(xs.pw)", f"v(xs.xrows.selw{new})", f"v(xs.xrows.selw{cur})"})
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
        # the clock starts one cycle before cycle 0 (its first rising edge at T0 - 5 ns): while the
        # bias settles nothing else moves, and the solver takes long steps
        t_ck = T0 - PERIOD
        if clk_stop is None:
            L.append(f"VCLK clk_in 0 PULSE(0 {{vdd}} {t_ck:.3f}n 50p 50p 2.45n 5n)")
        else:
            pts = ["0 0"]
            t = t_ck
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
        L.append("* measuring nodes (B sources on nodes of their own, loading nothing; ngspice takes at most")
        L.append("* 99 par() expressions in measures): each port's sense outputs' difference, its magnitude,")
        L.append("* and the bitlines' difference's magnitude")
        for port in ("a", "b"):
            so, sob = SO[port]
            b1, b2 = RBL[port]
            L.append(f"Bsd{port} sd{port} 0 V=v({so})-v({sob})")
            L.append(f"Basd{port} asd{port} 0 V=abs(v({so})-v({sob}))")
            L.append(f"Bbld{port} bld{port} 0 V=abs(v({b1})-v({b2}))")
            self.saves.update({f"v(sd{port})", f"v(asd{port})", f"v(bld{port})"})
        L.append("")
        # output every 10 ps; the solver's largest step 50 ps (its default would be the 10 ps
        # output step, which in the quiet parts of each cycle about doubled the run time:
        # doc/design-notes.md, "CI's time: where the slice's run time went")
        L.append(f".tran 10p {t_end:.3f}n 0 {TMAX}")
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
        d.add(f".meas tran sw{port}{n} max v(bld{port}) from={tf:.3f}n to={tf + PERIOD / 2:.3f}n")
        d.add(f".meas tran swm{port}{n} param='sw{port}{n}*1e3'")
        swing.append(f"swm{port}{n}")
        d.saves.update({f"v({b1})", f"v({b2})", f"v({rd})", "v(clk)"})
        # decision to the end of the cell current: the read row's wordline falling through VDD/2
        # (F8, design review R6; SAC falls 130 to 220 ps later, after the bitlines have flattened).
        # check_reads measured the decision (kdc), the wordline's rise (kwr) and fall (kwf) of
        # this read, from the same falling CLK edge
        d.add(f".meas tran mg{port}{n} param='(kwf{port}{n}-kdc{port}{n})*1e12'")
        margin.append(f"mg{port}{n}")
        # SAC lag behind the far-column wordline of the row read (F12)
        d.add(f".meas tran tsr{port}{n} when v({sac})={{vdd/2}} rise=1 td={tf:.3f}n")
        d.add(f".meas tran lag{port}{n} param='(tsr{port}{n}-kwr{port}{n})*1e12'")
        lag.append(f"lag{port}{n}")
        d.saves.add(f"v({wl[port]}{row})")
        # stage times from the falling CLK edge at the pin (for the review's read-path table)
        d.add(f".meas tran tck{port}{n} when v(clk)={{vdd/2}} fall=1 td={tf - 1.0:.3f}n")
        for st, tm in (("rwl", "kwr"), ("sac", "tsr"), ("dec", "kdc")):
            d.add(f".meas tran st{st}{port}{n} param='({tm}{port}{n}-tck{port}{n})*1e12'")
            stages[st].append(f"st{st}{port}{n}")
    # an access time is only one where every read returned what was written: with any wrong read
    # the figure is printed negative, so the access row fails (a write landing on another row,
    # R3, is seen here)
    d.sum_param("access_max_ns", acc, fn="max")
    d.add(".meas tran access_ns param='access_max_ns*(1-2*(errors > 0))'")
    d.sum_param("swing_mv", swing, fn="max")
    d.sum_param("margin_ps", margin, fn="min")
    d.sum_param("margin_pct", d.pct, fn="min")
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


def access_deck():
    """The model bench's transistor side (benches/model/run.py): the read deck's first seven
    cycles alone, the access case that the model's bench (benches/model/model_tb.sv) reads: the
    critical cell with both ports on its row, written and read in one cycle and read again, at
    both values, each read after a read of the opposite value. Same frame, same measures; 77 ns
    of transient in place of 137."""
    return read_deck("access: the read deck's access case (both ports on the critical cell), for the model bench",
                     read_sequence()[:7])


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


def rowsel_deck():
    """The deck benches/rowsel.sp: the row periphery alone (circuits/rf_rows.sp: three rf_dec, 48 rf_wldrv),
    every address of every port once, each wordline checked to rise in its own cycle and in no
    other. 16 cycles of 5 ns; in cycle k the write port addresses row k, port A row 15 - k, port B
    row k XOR 5, so the three ports always select three different rows (k, 15 - k and k XOR 5
    never meet). Addresses
    change at the cycle's start through kit buffers (as the registers' Q outputs would), PW opens
    1.2 ns into the cycle for 1.3 ns (after the write select has settled: the plan gives it
    1.15 ns), PRA and PRB 3.0 ns in for 1.5 ns, each through a kit sg13g2_buf_4 onto its pulse line
    of 16 P pins and 8 fF of wire. Each wordline carries the 16 columns' pass gates and its wire
    (WWL 16 x 0.88 fF + 13 fF, RWL 16 x 0.41 fF + 13 fF, pin capacitances of tests/cases/
    pincap_core.sp). Prints errors: the wordlines that stayed below VDD/2 in their own cycle plus
    those that crossed VDD/2 in any other, and wl_min_v, the lowest peak of a selected wordline."""
    n = ROWS
    T0, P = 5.0, PERIOD
    addr = {"wa": [k for k in range(n)], "raa": [15 - k for k in range(n)], "rab": [k ^ 5 for k in range(n)]}
    for k in range(n):
        assert len({addr["wa"][k], addr["raa"][k], addr["rab"][k]}) == 3
    t_end = T0 + P * n + 1.0
    L = ["* maprf bench rowsel: the row periphery (rf_rows) alone, every address of every port, one-hot check",
         "* GENERATED by benches/gen_benches.py (rowsel_deck) - do not edit; edit the generator and rerun it.",
         "* Every address of every port once (write k, A 15 - k, B k XOR 5 in cycle k); each wordline must",
         "* rise past VDD/2 in its own cycle and in no other. Prints errors and wl_min_v (the lowest peak",
         "* of a selected wordline). Schematic, with the wordlines' estimated loads.",
         ".include $ROOT/circuits/rf_rows.sp",
         "",
         "VDD vdd 0 PWL(0 0 1n {vdd})"]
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
    for name, (d0, w) in (("pw", (1.2, 1.3)), ("pra", (3.0, 1.5)), ("prb", (3.0, 1.5))):
        pts = ["0 0"]
        for k in range(n):
            t1 = T0 + P * k + d0
            pts.append(f"{t1:.3f}n 0 {t1 + EDGE:.3f}n {{vdd}} {t1 + w:.3f}n {{vdd}} {t1 + w + EDGE:.3f}n 0")
        L.append(f"V{name} {name}_in 0 PWL({' '.join(pts)})")
        L.append(f"XB{name} {name} {name}_in vdd 0 sg13g2_buf_4")
        L.append(f"XC{name} {name} 0 cparasitic c=8f")
    wl = {"wa": "wwl", "raa": "rwla", "rab": "rwlb"}
    L.append("XROWS wa0 wa1 wa2 wa3 raa0 raa1 raa2 raa3 rab0 rab1 rab2 rab3 pw pra prb")
    for port in ("wa", "raa", "rab"):
        L.append("+ " + " ".join(f"{wl[port]}{r}" for r in range(n)))
    L.append("+ vdd 0 rf_rows")
    for port in ("wa", "raa", "rab"):
        c = "27f" if port == "wa" else "20f"
        for r in range(n):
            L.append(f"XL{wl[port]}{r} {wl[port]}{r} 0 cparasitic c={c}")
    L.append(f".tran 10p {t_end:.3f}n 0 {TMAX}")
    d = Deck("rowsel", [])
    d.lines = L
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
                       ("model/access", access_deck), ("rowsel", rowsel_deck)):
        make().write(here / f"{name}.sp")


if __name__ == "__main__":
    main()
