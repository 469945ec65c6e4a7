"""The cycles of the Islant benches: one description that writes each deck's sources and preloads
(benches/gen_stimulus.py -> benches/stim/BENCH.sp) and tells benches/measure.py what each cycle
must read back. A cycle starts at a rising CLK edge; inputs change 3 ns before the edge
that captures them, through the kit's buffers, with 100 ps source edges (architecture: loads and
sources).
"""

import dataclasses

import numpy as np

PERIOD = 10e-9          # one cycle; a write completes within it (row write_readback)
EDGE = 100e-12          # every source's edge
FIRST = 4e-9            # the first rising CLK edge
SETUP = 3e-9            # inputs change this long before the edge that captures them
RESET_END = 0.5e-9      # RST_N rises here, before the first inputs change
# The write bench's reset in mid-write (R6): RST_N's source falls this long after the cut write's
# source CLK edge, when its wordline and WEN are high at every corner (wordline up 0.5 to 1.1 ns after
# the edge, DONE 2.8 to 7 ns: CI run of ed37e4d), and stays low over the next edge, where A, D and WE
# clear. The run ends 1 ns after that edge, past the address's move (CLK to A about 0.4 ns at ss).
RESET_CUT = 1.5e-9
WORDS, BITS = 16, 16
MASK = (1 << BITS) - 1

X = 0xC5A3              # the read and write benches' word: bits 15 and 0 are 1, both values in each nibble


@dataclasses.dataclass(frozen=True)
class Op:
    kind: str           # "R" read, "W" write, "N" no cycle (ME low)
    addr: int = 0
    data: int = 0       # the word written ("W")


@dataclasses.dataclass
class Bench:
    name: str
    ops: list
    preload: dict       # word address -> stored word, for the cells that the deck holds
    latch: int = 0      # the Q latches' preload (opposite of the first read, so every bit must move)
    loads: dict = dataclasses.field(default_factory=dict)   # critical deck: column -> load cell's Q
    column_preload: dict = dataclasses.field(default_factory=dict)  # critical deck: row -> column 15's Q
    valid: dict = dataclasses.field(default_factory=dict)   # op index -> mask of bits that are real reads
    deck: str = "macro"  # "macro" (xmac, the whole array), "crit" (xcrit, the schematic critical
                         # deck), "critext" (xcrit, the critical deck generated from the extraction,
                         # flat nets) or "core" (the core bench: the drawn core and its periphery at
                         # the deck's top, xcore and xper, beside the critical deck xcrit)
    invert: bool = False  # lowv: the preloads are written as expressions of the parameter pat
    vssa: bool = False    # standby, retention: the macro starts in standby, with the array's ground
                          # VSSA preloaded at its retention level (the deck's parameter vssa0, R16)
                          # and each cell preloaded on its high node only, its low node following VSSA
    cut: int = None       # write: the index of a write that RST_N cuts short: RST_N falls RESET_CUT
                          # after its edge, stays low over the next edge (R6) and rises SETUP before
                          # the edge after that, if there is one
    write_replica_flipped: bool = False   # write: the write replica's two cells start flipped (R22)

    def edges(self):
        return [FIRST + k * PERIOD for k in range(len(self.ops) + 1)]

    def stop(self):
        """The run's end: the edge after the last cycle (where its Q is sampled) and 1 ns more."""
        return self.edges()[-1] + 1e-9

    def reads(self):
        """[(op index, expected word, mask of bits that count)] in order, from the preload and the
        writes before each read."""
        memory, found = dict(self.preload), []
        for index, op in enumerate(self.ops):
            if op.kind == "W":
                memory[op.addr] = op.data & MASK
            elif op.kind == "R":
                if op.addr in memory:
                    word = memory[op.addr]
                elif op.addr in self.column_preload:
                    word = self.column_preload[op.addr] << (BITS - 1)
                else:
                    raise ValueError(f"bench {self.name} reads word {op.addr}, which nothing stored")
                found.append((index, word, self.valid.get(index, MASK)))
        return found

    def writes(self):
        """[(op index, word)] of the writes that run to their end (not the one cut by reset)."""
        return [(index, op.data & MASK) for index, op in enumerate(self.ops)
                if op.kind == "W" and index != self.cut]

    def reset_fall(self):
        """When RST_N's source starts to fall in the cut write, or None."""
        return None if self.cut is None else self.edges()[self.cut] + RESET_CUT

    def reset_rise(self):
        """When RST_N's source rises again, SETUP before the edge after the reset edge, or None if
        the run ends first."""
        if self.cut is None or self.cut + 2 >= len(self.ops):
            return None
        return self.edges()[self.cut + 2] - SETUP


def bits(word):
    return [(word >> b) & 1 for b in range(BITS)]


def checkerboard(row):
    """The checkerboard's word on a row: cell (r, c) holds (r + c) mod 2."""
    return sum(((row + c) % 2) << c for c in range(BITS))


def _rw_data():
    """Data unique to each of the four words, every bit taking both values among them, and such that
    the eight values D and ~D of the four words all differ: a read that returned another word's D or
    ~D (an aliased row, two wordlines at once) then reads wrong in every cycle (R9). The first cut's
    0x3C5A, 0xA5C3, 0x5A3C, 0xC3A5 were four values only (~D of word 0 was D of word 15)."""
    return {0: 0x3C5A, 5: 0x96E1, 10: 0x5AC3, 15: 0xE187}


def _random_words(seed, skip=()):
    rng = np.random.default_rng(seed)
    return {w: int(rng.integers(0, 1 << BITS)) for w in range(WORDS) if w not in skip}


def _rw():
    """The March sequence on words 0, 5, 10 and 15, D preloaded in place of its first element (up:
    write D), four of the first cut's sixteen cycles (R18). Every write is of ~D over D, so every bit
    is still written both ways among the four words, and the address still moves every bit both ways
    (0 to 5 to 10 to 15 and back, 5 and 10 moving all four bits at once)."""
    data = _rw_data()
    words = sorted(data)
    ops = [op for w in words for op in (Op("R", w), Op("W", w, ~data[w] & MASK))]  # up: read D, write ~D
    ops += [Op("R", w) for w in reversed(words)]                                     # down: read ~D
    preload = _random_words(1) | data
    return Bench("rw", ops, preload, latch=0)


def _crit(name, ops, extra=None):
    """A critical-deck bench whose measured data is X on row 15."""
    bench = Bench(name, ops, {15: ~X & MASK}, latch=X, deck="crit")
    # loads hold the data that leaks most against the read of X: their Q is the opposite of X's bit
    bench.loads = {c: 1 - ((X >> c) & 1) for c in range(BITS - 1)}
    bench.column_preload = {r: 1 - ((X >> (BITS - 1)) & 1) for r in range(WORDS - 1)}
    return bench


def _read():
    """One read of X from row 15, the measured read, with row 15 preloaded at X and the Q latches at
    ~X, so every Q must move (R7) and half the bits rise while half fall; preloads in place of the
    first cut's read of ~X and write of X before it (two cycles, R18). The write-then-read case of
    R2 is the write bench's, whose cycles keep it."""
    bench = _crit("read", [Op("R", 15)])
    bench.deck = "critext"
    bench.preload = {15: X}
    bench.latch = ~X & MASK
    return bench


def _write():
    """A write of X into row 15 (preloaded at ~X), read back; a write of X cut by RST_N in mid-write
    (R6); the reset edge; a write of ~X, read back. Each read drives D with the opposite of the word
    read (R2: a write driver that fired at the write-then-read boundary would flip the cells read).
    The Q latches are preloaded at ~X, so the read of X must move every Q (R7) and the writes and
    the reset after it must leave Q at X (R3); the far cell flips both ways, in the first write and
    in the last.
    The write replica starts flipped (R22): precharge's restore devices must return it before the
    first write, whose DONE would otherwise come at once. The cut write leaves it flipped or half
    way, and the write after the reset must start from its restored state too."""
    bench = _crit("write", [Op("W", 15, X), Op("R", 15), Op("W", 15, X), Op("N"), Op("W", 15, ~X & MASK),
                            Op("R", 15)])
    bench.deck = "critext"
    bench.latch = ~X & MASK
    # The cut write (R6) writes X into row 15, which holds X already, so the far cell stays while
    # the write replica flips. Column 15's other cells hold ~X's bit 15, 0, against the 1 that the
    # write drives: a wordline opened on the way to word 0 would flip row 0's cell. RST_N stays low
    # over the next edge, where the address clears from 1111 to 0000. The bench prints the time from
    # the wordline's fall to the first address bit's move, and counts the cells of column 15 (rows 0
    # to 14) that changed over the run.
    bench.cut = 2
    bench.write_replica_flipped = True
    return bench


def _core():
    """The core bench (R14): the read bench's read of X from row 15 on the drawn core with its
    periphery at the deck's top, and on the critical deck beside it, from the same sources. The
    whole array holds what the critical deck's loads stand for: row 15 X, every other row ~X (the
    data that leaks most against the read), so both circuits read the same state; the Q latches
    start at ~X."""
    bench = _crit("core", [Op("R", 15)])
    bench.deck = "core"
    bench.preload = {r: (X if r == WORDS - 1 else ~X & MASK) for r in range(WORDS)}
    bench.latch = ~X & MASK
    return bench


def _lowv():
    board = {r: checkerboard(r) for r in range(WORDS)}
    bench = Bench("lowv", [Op("R", 15), Op("R", 0)], {15: board[15]}, deck="crit", invert=True)
    bench.column_preload = {r: (board[r] >> (BITS - 1)) & 1 for r in range(WORDS - 1)}
    bench.loads = {c: 1 - ((board[15] >> c) & 1) for c in range(BITS - 1)}
    bench.latch = ~board[15] & MASK
    bench.valid = {1: 1 << (BITS - 1)}   # a read of row 0 holds real cells in column 15 only
    return bench


def _standby():
    """Standby from the start: ME low for four cycles (the clock running), every cell and Q latch
    preloaded and VSSA at its retention level, in place of a write cycle, which would switch the
    footer on and leave VSSA to recharge on leakage alone for far longer than the run (R16)."""
    ops = [Op("N"), Op("N"), Op("N"), Op("N")]
    return Bench("standby", ops, _random_words(2), latch=0, vssa=True)


RETENTION_HOLD = 2      # standby cycles before the macro is woken


def _retention():
    """Standby as a mode (R16, R20): every word holds a known pattern (preloaded in place of 16 write
    cycles), ME is low for RETENTION_HOLD cycles with VSSA at its retention level, then ME rises and
    every word is read back, 0 to 15. The words are 16 distinct values whose complements are none of
    them, every bit taking both values (seed 4), so a word read from the wrong row, or inverted,
    reads wrong; the Q latches start at ~word 0, so the first read after standby moves every Q."""
    words = _random_words(4)
    ops = [Op("N")] * RETENTION_HOLD + [Op("R", w) for w in range(WORDS)]
    return Bench("retention", ops, words, latch=~words[0] & MASK, vssa=True)


def _power():
    y = 0x6B94          # neither X nor ~X, so every read of the window moves Q
    ops = [Op("W", 3, X), Op("R", 3), Op("W", 12, y), Op("R", 12), Op("W", 3, ~X & MASK), Op("R", 3)]
    return Bench("power", ops, _random_words(3), latch=0)


BENCHES = {
    "read": _read(),
    "core": _core(),
    "write": _write(),
    "lowv": _lowv(),
    "rw": _rw(),
    "standby": _standby(),
    "retention": _retention(),
    "power": _power(),
}


# --- the deck's text ---------------------------------------------------------------------------

def _pwl(changes, start_level):
    """A PWL between 0 and vdd: changes is [(time, level)], each a 100 ps edge starting at time."""
    points, level = [(0.0, start_level)], start_level
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {{vdd*{v}}}" for t, v in points) + ")"


def _launched(bench, value_of):
    """Changes of one input: value_of(op) for each op, launched SETUP before its edge; after the
    last op the input holds."""
    return [(edge - SETUP, value_of(op)) for edge, op in zip(bench.edges(), bench.ops)]


def sources(bench):
    """PWL sources and the kit's buffers in front of the controller's inputs (or, in lowv, the GO
    flop's and the macro's): CLK through sg13g2_buf_2 and then sg13g2_buf_8 (the last stage of a
    clock tree), the rest through sg13g2_buf_2, all on the controller's supply VDDC."""
    reads = {index: word for index, word, _ in bench.reads()}
    lines = []
    clock = []
    for edge in bench.edges():
        clock += [(edge, 1), (edge + PERIOD / 2, 0)]
    reset = [(RESET_END, 1)] + ([] if bench.cut is None else [(bench.reset_fall(), 0)])
    if bench.reset_rise() is not None:
        reset.append((bench.reset_rise(), 1))
    inputs = [("clk", clock, 0, "sg13g2_buf_8"), ("rst_n", reset, 0, "sg13g2_buf_2"),
              ("me", _launched(bench, lambda op: int(op.kind != "N")), 0, "sg13g2_buf_2"),
              ("we_i", _launched(bench, lambda op: int(op.kind == "W")), 0, "sg13g2_buf_2")]
    for b in range(4):
        inputs.append((f"a_i{b}", _launched(bench, lambda op, b=b: (op.addr >> b) & 1), 0, "sg13g2_buf_2"))
    ops = list(enumerate(bench.ops))
    for b in range(BITS):
        # a read drives D with the opposite of the word it reads: a write driver that fires in a read
        # (R2) would then flip the cells it must read
        def data(pair, b=b):
            index, op = pair
            word = op.data if op.kind == "W" else ~reads.get(index, 0)
            return (word >> b) & 1
        changes = [(edge - SETUP, data(pair)) for edge, pair in zip(bench.edges(), ops)]
        inputs.append((f"d_i{b}", changes, 0, "sg13g2_buf_2"))
    for net, changes, start, buffer in inputs:
        lines.append(f"VS_{net} s_{net} 0 {_pwl(changes, start)}")
        if buffer == "sg13g2_buf_8":
            # a clock tree of two stages, so that the last one sees a real edge (a PWL straight into
            # sg13g2_buf_8 stopped three runs with 'timestep too small' at its inner node)
            lines.append(f"XB_{net}0 {net}0 s_{net} vddc 0 sg13g2_buf_2")
            lines.append(f"XB_{net} {net} {net}0 vddc 0 {buffer}")
        else:
            lines.append(f"XB_{net} {net} s_{net} vddc 0 {buffer}")
    return lines


# The copies of the macro that each kind of deck holds, each with the prefix of its nodes: "macro"
# its islant_macro xmac; "top" the core bench's islant_core xcore and islant_periph xper, wired as
# islant_macro wires them, at the deck's top (so that signoff's probe names reach the extracted
# core's inner nets); "crit" the schematic critical deck xcrit; "critext" the critical deck xcrit
# generated from the extraction (benches/islant_crit_ext.sp), whose core is flat.
# The core bench's critical deck is the one that the read bench uses, schematic ("crit",
# benches/islant_crit.sp) until build/crit/ holds the one generated from the extraction ("critext",
# benches/islant_crit_ext.sp); benches/core.sp includes the same (tests/test_core_bench.py).
CORE_CRIT = "critext"
COPIES = {"macro": [("macro", "xmac.")], "crit": [("crit", "xcrit.")], "critext": [("critext", "xcrit.")],
          "core": [("top", ""), (CORE_CRIT, "xcrit.")]}


def _cell_nodes(copy, row, column):
    if copy == "macro":
        # the whole-macro decks (rw, power, standby, retention) hold the drawn core inside
        # islant_macro (xmac.xcore), one level below the deck's top, where signoff's schematic-style
        # probe names do not reach: the names are the extraction's own flat nets, which signoff
        # simulates (and benches/nodeset.py too, from build/extracted/islant_core.spice)
        return f"xmac.xcore.xarr_xr{row}_xc{column}"
    if copy == "top":
        return f"xcore.xarr.xr{row}.xc{column}"
    if copy == "critext":
        # the generated deck keeps the extraction's flat names of row 15's and column 15's cells
        return f"xcrit.xcore.xarr_xr{row}_xc{column}" if BITS - 1 in (row, column) else None
    if row == 15:
        return f"xcrit.xcore.xr15.xc{column}"
    if column == BITS - 1:
        return f"xcrit.xcore.xc{row}"
    return None


def _storage(copy, stem):
    """A cell's or a load's storage nodes (Q, QB) from its stem: stem.q in a subcircuit, stem_q
    among the flat nets of an extraction (critext: the deck generated from it; macro: the drawn core
    as signoff simulates it inside islant_macro)."""
    join = "_" if copy in ("critext", "macro") else "."
    return f"{stem}{join}q", f"{stem}{join}qb"


def _level(bit, invert):
    """A node's preload: vdd times the bit, or in a bench run twice, an expression of pat (0 for
    the pattern, 1 for its inverse)."""
    return f"{{vdd*abs({bit}-pat)}}" if invert else f"{{vdd*{bit}}}"


def preloads(bench):
    """.ic lines: each cell's Q and QB, the loads and the Q latches, of each copy that the deck
    holds."""
    lines = []

    def cell(node, value):
        q, qb = _storage(copy, node)
        if bench.vssa:
            # the high node only: the low node sits at VSSA through its on pull-down
            lines.append(f".ic v({q if value else qb})={{vdd}}")
        else:
            lines.append(f".ic v({q})={_level(value, bench.invert)} v({qb})={_level(1 - value, bench.invert)}")

    for copy, top in COPIES[bench.deck]:
        for row, word in sorted(bench.preload.items()):
            for column in range(BITS):
                node = _cell_nodes(copy, row, column)
                if node:
                    cell(node, (word >> column) & 1)
        if copy in ("crit", "critext"):
            if bench.write_replica_flipped:
                # the write replica's taps, QB of each cell, low: its Q follows through the pull-up
                lines.append(f".ic v({top}wqb1)=0 v({top}wqb2)=0")
            for row, value in sorted(bench.column_preload.items()):
                if row not in bench.preload:
                    cell(_cell_nodes(copy, row, BITS - 1), value)
            for column, value in sorted(bench.loads.items()):
                cell(f"xcrit.xcore.xld{column}", value)
        if bench.vssa:
            lines.append(f".ic v({top}vssa)={{vssa0}}")
        else:
            # A bench that starts as an access would: VSSA at VSS and the wordline drivers' headed
            # supply VWL at VDD, as the footer and the header leave them at the end of a cycle. Left
            # to the operating point, both nodes hang on subthreshold currents alone. The wake from
            # VSSA's retention level is the retention bench's. (These two alone did not mend the
            # operating point at 1.0 V -40 C; the guesses of benches/nodeset.py did: DESIGN_NOTES.md,
            # "lowv at -40 C".)
            lines.append(f".ic v({top}vssa)=0 v({top}xper.xdec.vwl)={{vdd}}")
        # The Q latches: QI only, as the retention benches preload a cell's high node only; the
        # latch sets QIB itself. With both nodes held, 6 of 20 lowv samples at 1.0 V -40 C still
        # failed their operating point (DESIGN_NOTES.md, "lowv at -40 C").
        for column in range(BITS):
            value = (bench.latch >> column) & 1
            lines.append(f".ic v({top}xper.xsa{column}.qi)={_level(value, bench.invert)}")
    return lines


def deck_text(bench):
    head = [f"* Stimulus of bench {bench.name}: generated by benches/gen_stimulus.py from",
            "* benches/stimulus.py (make stimulus); edit those, not this file.",
            f"* {len(bench.ops)} cycles of {PERIOD * 1e9:g} ns from {FIRST * 1e9:g} ns: "
            + " ".join(f"{op.kind}{op.addr}" + (f"={op.data:04X}" if op.kind == "W" else "") for op in bench.ops),
            f".param tstop={bench.stop() * 1e9:.4f}n"]
    if bench.cut is not None:
        head.insert(3, f"* RST_N falls {RESET_CUT * 1e9:g} ns after edge {bench.cut + 1} (the write cut by reset, R6)"
                    " and stays low over the next edge")
    if bench.write_replica_flipped:
        head.insert(3, "* the write replica's two cells start flipped (R22)")
    if bench.invert:
        head.append(".param pat=0")
    return "\n".join(head + sources(bench) + preloads(bench)) + "\n"
