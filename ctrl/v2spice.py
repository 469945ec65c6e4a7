#!/usr/bin/env python3
"""Write a Yosys structural Verilog netlist on the IHP sg13g2 standard cells as SPICE subcircuits.

    v2spice.py NETLIST.v --kit-spice sg13g2_stdcell.spice --rtl RTL.sv --outdir DIR \
        [--module NAME ...]

Each module named by --module (default: every module in the netlist) becomes DIR/NAME.sp holding
one `.subckt NAME <ports> VDD VSS`. Its port order is the order of the module's ANSI port list in
the RTL, a bus X[m:n] written as its bits Xn ... Xm in ascending index (bus bit n of X is Xn). Kit
cells are instantiated by name, with their port order read from the .subckt lines of the kit's
SPICE file (never from a table here) and the supplies VDD VSS last. An instance of another module
of the netlist becomes `X... NAME`, so that module's one definition (in its own NAME.sp) serves
every user. Constants left in the netlist (1'h0, 1'h1) are tied through the kit's tie cells, one a
value and a module. The kit's cell file is not included in the output: decks include it.

The writer stops with a message and exit status 1 on anything it does not understand: an unknown
cell, a port the kit cell lacks, a kit cell port left unconnected, a line it cannot parse, a
module with no instances, and more (see the `fail` calls).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VSS")


class V2SError(Exception):
    """Any condition that stops the writer; the message is printed as it stands."""


def fail(msg: str):
    raise V2SError(msg)


# ----------------------------------------------------------------------------------------------
# The kit's SPICE: .subckt NAME PORTS... (continuation lines start with '+')
# ----------------------------------------------------------------------------------------------

def read_kit_subckts(path: Path) -> dict[str, list[str]]:
    try:
        text = path.read_text()
    except OSError as e:
        fail(f"cannot read the kit's SPICE file {path}: {e}")
    # Join continuation lines first, so a .subckt line wrapped with '+' reads whole.
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells: dict[str, list[str]] = {}
    for line in lines:
        tok = line.split()
        if len(tok) < 2 or tok[0].lower() != ".subckt":
            continue
        name = tok[1]
        ports = []
        for t in tok[2:]:
            if "=" in t or t.lower() in ("params:", "param:"):
                break  # parameters follow the ports
            ports.append(t)
        if name in cells:
            fail(f"{path}: .subckt {name} is defined twice")
        cells[name] = ports
    if not cells:
        fail(f"{path}: no .subckt lines found; is this the kit's standard-cell SPICE?")
    return cells


# ----------------------------------------------------------------------------------------------
# RTL: ANSI port lists, for the subcircuits' port order
# ----------------------------------------------------------------------------------------------

_RTL_ITEM = re.compile(
    r"^(?:(input|output|inout)\s+)?"
    r"(?:(?:logic|wire|reg|var|signed|unsigned)\s+)*"
    r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
    r"([A-Za-z_][A-Za-z0-9_$]*)$")


def read_rtl_ports(path: Path) -> dict[str, list[tuple[str, int | None, int | None]]]:
    """module name -> [(port, msb, lsb)] in declaration order (msb, lsb None for a scalar)."""
    try:
        text = path.read_text()
    except OSError as e:
        fail(f"cannot read the RTL {path}: {e}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods: dict[str, list[tuple[str, int | None, int | None]]] = {}
    for m in re.finditer(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;",
                         text, flags=re.S):
        name, body = m.group(1), m.group(3)
        ports = []
        direction = None
        for item in body.split(","):
            item = " ".join(item.split())
            im = _RTL_ITEM.match(item)
            if not im:
                fail(f"{path}: module {name}: cannot read the port declaration '{item}' "
                     "(the writer takes ANSI ports with numeric ranges only)")
            direction = im.group(1) or direction
            if direction is None:
                fail(f"{path}: module {name}: port '{item}' has no direction "
                     "(the writer takes ANSI port lists only)")
            msb = int(im.group(2)) if im.group(2) is not None else None
            lsb = int(im.group(3)) if im.group(3) is not None else None
            ports.append((im.group(4), msb, lsb))
        mods[name] = ports
    return mods


# ----------------------------------------------------------------------------------------------
# Structural Verilog (the subset Yosys' write_verilog -noattr writes for a mapped netlist)
# ----------------------------------------------------------------------------------------------

_TOKEN = re.compile(r"""
    (?P<ws>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<esc>\\\S+)
  | (?P<const>\d*\s*'[sS]?[bBhHoOdD]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=#])
""", re.S | re.X)


@dataclass
class Tok:
    kind: str
    text: str
    line: int


def tokenize(text: str, src: str) -> list[Tok]:
    toks: list[Tok] = []
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            bad = text[pos:].splitlines()[0] if text[pos:] else ""
            fail(f"{src}:{line}: cannot parse: '{bad.strip()[:60]}'")
        kind = m.lastgroup
        s = m.group()
        if kind == "esc":
            toks.append(Tok("id", s[1:], line))  # an escaped identifier is its text after '\'
        elif kind not in ("ws", "comment"):
            toks.append(Tok(kind, s, line))
        line += s.count("\n")
        pos = m.end()
    return toks


@dataclass
class Net:
    name: str
    msb: int | None = None
    lsb: int | None = None
    direction: str | None = None  # input/output/inout for ports
    order: int = 0                # declaration order

    def bits(self) -> list[int | None]:
        """Bit indices in Verilog order (msb first); [None] for a scalar."""
        if self.msb is None:
            return [None]
        step = -1 if self.msb >= self.lsb else 1
        return list(range(self.msb, self.lsb + step, step))


@dataclass
class Inst:
    cell: str
    name: str
    conns: dict[str, list] = field(default_factory=dict)  # port -> bits (msb first)
    line: int = 0


@dataclass
class Module:
    name: str
    header: list[str]
    nets: dict[str, Net] = field(default_factory=dict)
    insts: list[Inst] = field(default_factory=list)
    assigns: list[tuple[list, list, int]] = field(default_factory=list)
    line: int = 0


class Parser:
    def __init__(self, toks: list[Tok], src: str):
        self.t = toks
        self.i = 0
        self.src = src

    def peek(self, k: int = 0) -> Tok | None:
        j = self.i + k
        return self.t[j] if j < len(self.t) else None

    def where(self) -> str:
        tok = self.peek()
        return f"{self.src}:{tok.line}" if tok else f"{self.src}:end of file"

    def error(self, what: str):
        tok = self.peek()
        got = f"'{tok.text}'" if tok else "end of file"
        fail(f"{self.where()}: cannot parse: expected {what}, found {got}")

    def take(self, text: str | None = None, kind: str | None = None) -> Tok:
        tok = self.peek()
        if tok is None or (text is not None and tok.text != text) or (kind is not None and tok.kind != kind):
            self.error(repr(text) if text else kind)
        self.i += 1
        return tok

    def accept(self, text: str) -> bool:
        tok = self.peek()
        if tok is not None and tok.text == text and tok.kind in ("punct", "id"):
            self.i += 1
            return True
        return False

    # netlist := module*
    def netlist(self) -> dict[str, Module]:
        mods: dict[str, Module] = {}
        while self.peek() is not None:
            m = self.module()
            if m.name in mods:
                fail(f"{self.src}:{m.line}: module {m.name} is defined twice")
            mods[m.name] = m
        if not mods:
            fail(f"{self.src}: no module found")
        return mods

    def module(self) -> Module:
        start = self.take("module", "id")
        name = self.take(kind="id").text
        header: list[str] = []
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    header.append(self.take(kind="id").text)
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")
        mod = Module(name, header, line=start.line)
        while True:
            tok = self.peek()
            if tok is None:
                fail(f"{self.src}: module {name} (line {start.line}) has no endmodule")
            if tok.kind == "id" and tok.text == "endmodule":
                self.i += 1
                break
            self.statement(mod)
        for p in header:
            if p not in mod.nets or mod.nets[p].direction is None:
                fail(f"{self.src}:{start.line}: module {name}: port {p} has no input/output declaration")
        for n in mod.nets.values():
            if n.direction is not None and n.name not in header:
                fail(f"{self.src}:{start.line}: module {name}: {n.direction} {n.name} is not in the port list")
        return mod

    def rng(self) -> tuple[int | None, int | None]:
        if self.accept("["):
            msb = int(self.take(kind="num").text)
            self.take(":")
            lsb = int(self.take(kind="num").text)
            self.take("]")
            return msb, lsb
        return None, None

    def declare(self, mod: Module, kw: str, name: str, msb, lsb, line: int):
        n = mod.nets.get(name)
        if n is None:
            n = mod.nets[name] = Net(name, msb, lsb, order=len(mod.nets))
        elif (n.msb, n.lsb) != (msb, lsb):
            fail(f"{self.src}:{line}: {name} declared with two different ranges")
        if kw != "wire":
            if n.direction is not None and n.direction != kw:
                fail(f"{self.src}:{line}: {name} declared both {n.direction} and {kw}")
            n.direction = kw

    def statement(self, mod: Module):
        tok = self.peek()
        if tok.kind != "id":
            self.error("a declaration, assign or cell instance")
        kw = tok.text
        if kw in ("input", "output", "inout", "wire"):
            self.i += 1
            msb, lsb = self.rng()
            while True:
                nt = self.take(kind="id")
                self.declare(mod, kw, nt.text, msb, lsb, nt.line)
                if kw == "wire" and self.accept("="):  # wire x = expr;
                    rhs = self.expr(mod)
                    mod.assigns.append((self.bits_of(mod, nt.text, None, None, nt.line), rhs, nt.line))
                if self.accept(";"):
                    return
                self.take(",")
        if kw == "assign":
            self.i += 1
            while True:
                line = self.peek().line if self.peek() else tok.line
                lhs = self.expr(mod)
                self.take("=")
                rhs = self.expr(mod)
                mod.assigns.append((lhs, rhs, line))
                if self.accept(";"):
                    return
                self.take(",")
        if kw in ("reg", "always", "initial", "function", "task", "generate", "parameter",
                  "localparam", "defparam", "specify", "integer", "supply0", "supply1"):
            fail(f"{self.src}:{tok.line}: module {mod.name}: '{kw}' is not structural netlist "
                 "(is the design fully mapped to cells?)")
        # cell instance: TYPE NAME ( .PORT(expr), ... );
        self.i += 1
        cell = kw
        if self.peek() is not None and self.peek().text == "#":
            fail(f"{self.src}:{tok.line}: instance of {cell}: parameter overrides are not supported")
        name = self.take(kind="id").text
        inst = Inst(cell, name, line=tok.line)
        self.take("(")
        if not self.accept(")"):
            while True:
                if self.peek() is None or self.peek().text != ".":
                    self.error("a named connection .PORT(net) (positional connections are not supported)")
                self.take(".")
                port = self.take(kind="id").text
                self.take("(")
                bits = [] if self.peek() is not None and self.peek().text == ")" else self.expr(mod)
                self.take(")")
                if port in inst.conns:
                    fail(f"{self.src}:{tok.line}: instance {name}: port {port} connected twice")
                inst.conns[port] = bits
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        mod.insts.append(inst)

    def bits_of(self, mod: Module, name: str, hi, lo, line: int) -> list:
        n = mod.nets.get(name)
        if n is None:
            fail(f"{self.src}:{line}: module {mod.name}: net {name} is used but not declared")
        allb = n.bits()
        if hi is None:
            return [("net", name, b) for b in allb]
        if n.msb is None:
            fail(f"{self.src}:{line}: {name} is a scalar and has no bit {hi}")
        lo = hi if lo is None else lo
        for b in (hi, lo):
            if b not in allb:
                fail(f"{self.src}:{line}: bit {b} is outside {name}[{n.msb}:{n.lsb}]")
        step = -1 if hi >= lo else 1
        return [("net", name, b) for b in range(hi, lo + step, step)]

    def expr(self, mod: Module) -> list:
        """Bits of an expression, msb first: ('net', name, index|None) or ('const', '0'|'1'|'x'|'z')."""
        tok = self.peek()
        if tok is None:
            self.error("a net or constant")
        if tok.text == "{" and tok.kind == "punct":
            self.i += 1
            bits = []
            while True:
                bits += self.expr(mod)
                if self.accept("}"):
                    return bits
                self.take(",")
        if tok.kind == "const":
            self.i += 1
            return const_bits(tok.text, f"{self.src}:{tok.line}")
        if tok.kind == "id":
            self.i += 1
            if self.accept("["):
                hi = int(self.take(kind="num").text)
                lo = None
                if self.accept(":"):
                    lo = int(self.take(kind="num").text)
                self.take("]")
                return self.bits_of(mod, tok.text, hi, lo, tok.line)
            return self.bits_of(mod, tok.text, None, None, tok.line)
        self.error("a net or constant")


def const_bits(text: str, where: str) -> list:
    m = re.fullmatch(r"(\d*)\s*'[sS]?([bBhHoOdD])\s*([0-9a-fA-FxXzZ_?]+)", text)
    width = int(m.group(1)) if m.group(1) else None
    base = m.group(2).lower()
    digits = m.group(3).replace("_", "").lower()
    if width is None or width == 0:
        fail(f"{where}: constant {text} has no width")
    if base == "d":
        if not digits.isdigit():
            fail(f"{where}: constant {text}: x or z in a decimal constant")
        s = bin(int(digits))[2:]
    else:
        per = {"b": 1, "o": 3, "h": 4}[base]
        s = ""
        for ch in digits:
            if ch in "xz?":
                s += ("z" if ch == "?" else ch) * per
            else:
                v = int(ch, {"b": 2, "o": 8, "h": 16}[base])
                s += format(v, f"0{per}b")
    if len(s) > width:
        if set(s[:-width]) - {"0"}:
            fail(f"{where}: constant {text} does not fit in {width} bits")
        s = s[-width:]
    pad = s[0] if s[0] in "xz" else "0"
    s = pad * (width - len(s)) + s
    return [("const", ch) for ch in s]


def parse_netlist(path: Path) -> dict[str, Module]:
    try:
        text = path.read_text()
    except OSError as e:
        fail(f"cannot read the netlist {path}: {e}")
    return Parser(tokenize(text, shown(path)), shown(path)).netlist()


# ----------------------------------------------------------------------------------------------
# Writing one module
# ----------------------------------------------------------------------------------------------

def shown(path: Path) -> str:
    """A path as the generated files show it: inside the repository relative to it, inside
    PDK_ROOT as $PDK_ROOT/..., else as given."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        pass
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        try:
            return "$PDK_ROOT/" + str(p.relative_to(Path(pdk).resolve()))
        except ValueError:
            pass
    return str(path)


def bit_name(name: str, idx: int | None) -> str:
    """SPICE node of bit idx of net name: bus bit n of X is Xn; other characters become '_'."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if idx is None else f"{base}{idx}"


def port_bits(msb, lsb) -> list[int | None]:
    """A port's bits in subcircuit order: ascending index."""
    if msb is None:
        return [None]
    return list(range(min(msb, lsb), max(msb, lsb) + 1))


def subckt_ports(mod: Module, rtl: dict, rtl_src: str) -> list[tuple[str, int | None]]:
    if mod.name not in rtl:
        fail(f"module {mod.name} is not in the RTL {rtl_src}: its port order is unknown")
    rports = rtl[mod.name]
    r_set = {(p, (m, l) if m is not None else None) for p, m, l in rports}
    n_set = {(n.name, (n.msb, n.lsb) if n.msb is not None else None)
             for n in mod.nets.values() if n.direction is not None}
    if r_set != n_set:
        fail(f"module {mod.name}: the ports of the RTL {rtl_src} and of the netlist differ: "
             f"only in the RTL {sorted(map(str, r_set - n_set))}, "
             f"only in the netlist {sorted(map(str, n_set - r_set))}")
    return [(p, b) for p, m, l in rports for b in port_bits(m, l)]


class UnionFind:
    def __init__(self):
        self.parent: dict = {}

    def find(self, x):
        self.parent.setdefault(x, x)
        while self.parent[x] != x:
            self.parent[x] = self.parent[self.parent[x]]
            x = self.parent[x]
        return x

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def wrap(tokens: list[str], width: int = 100) -> str:
    lines, cur = [], ""
    for t in tokens:
        if cur and len(cur) + 1 + len(t) > width:
            lines.append(cur)
            cur = "+ " + t
        else:
            cur = f"{cur} {t}" if cur else t
    lines.append(cur)
    return "\n".join(lines)


def write_module(mod: Module, mods: dict[str, Module], kit: dict[str, list[str]], rtl: dict,
                 args, src: str) -> str:
    where = f"{src}: module {mod.name}"
    if mod.name in kit:
        fail(f"{where}: the module has the name of a kit cell")
    if not mod.insts:
        fail(f"{where}: the module is empty (no cell instances)")
    ports = subckt_ports(mod, rtl, shown(args.rtl))

    # Nets joined by assign statements are one node; constants are nodes of their own.
    uf = UnionFind()
    for lhs, rhs, line in mod.assigns:
        if len(lhs) != len(rhs):
            fail(f"{src}:{line}: assign of {len(rhs)} bits to {len(lhs)} bits")
        for a, b in zip(lhs, rhs):
            if a[0] == "const":
                fail(f"{src}:{line}: assign to a constant")
            uf.union(a, b)

    # Instance connections: (instance, [(cell port, bit)]) in the cell's or module's port order.
    rows = []
    for inst in mod.insts:
        iw = f"{src}:{inst.line}: instance {inst.name} of {inst.cell}"
        if inst.cell in kit:
            kports = kit[inst.cell]
            if list(kports[-2:]) != list(SUPPLIES):
                fail(f"{iw}: the kit's .subckt {inst.cell} does not end with VDD VSS: {' '.join(kports)}")
            signal = kports[:-2]
            for p in inst.conns:
                if p in SUPPLIES:
                    fail(f"{iw}: supply port {p} is connected in the netlist; the writer adds VDD VSS itself")
                if p not in signal:
                    fail(f"{iw}: the kit cell has no port {p} (its ports: {' '.join(signal)})")
            conn = []
            for p in signal:
                if p not in inst.conns:
                    fail(f"{iw}: port {p} of the kit cell is not connected")
                bits = inst.conns[p]
                if len(bits) == 0:
                    fail(f"{iw}: port {p} of the kit cell is left unconnected")
                if len(bits) != 1:
                    fail(f"{iw}: port {p} is one bit, connected to {len(bits)} bits")
                conn.append((p, bits[0]))
            rows.append((inst, conn))
        elif inst.cell in mods:
            child = mods[inst.cell]
            cports = subckt_ports(child, rtl, shown(args.rtl))
            widths = {n.name: n for n in child.nets.values() if n.direction is not None}
            for p in inst.conns:
                if p not in widths:
                    fail(f"{iw}: module {inst.cell} has no port {p}")
            conn = []
            for p, n in widths.items():
                bits = inst.conns.get(p)
                if not bits:
                    fail(f"{iw}: port {p} of module {inst.cell} is not connected")
                if len(bits) != len(n.bits()):
                    fail(f"{iw}: port {p} has {len(n.bits())} bits, connected to {len(bits)}")
            bybit = {}
            for p, n in widths.items():
                for b, x in zip(n.bits(), inst.conns[p]):
                    bybit[(p, b)] = x
            for p, b in cports:
                conn.append((bit_name(p, b), bybit[(p, b)]))
            rows.append((inst, conn))
        else:
            fail(f"{iw}: unknown cell {inst.cell} (not in the kit's SPICE {shown(args.kit_spice)} "
                 "nor a module of the netlist)")

    # Classes of connected bits: members, ports among them, constants among them.
    port_keys = {("net", p, b) for p, b in ports}
    classes: dict = {}
    for k in list(uf.parent):
        classes.setdefault(uf.find(k), set()).add(k)
    for _, conn in rows:
        for _, x in conn:
            classes.setdefault(uf.find(x), set()).add(x)
    for k in port_keys:
        classes.setdefault(uf.find(k), set()).add(k)

    tie = {"0": args.tielo, "1": args.tiehi}
    node_of_class: dict = {}
    tie_needed: dict[str, str] = {}
    for root, members in classes.items():
        consts = sorted({m[1] for m in members if m[0] == "const"})
        pmem = sorted((m for m in members if m in port_keys), key=lambda m: bit_name(m[1], m[2]))
        if len(consts) > 1:
            fail(f"{where}: constants {' and '.join(consts)} are joined on one net")
        if consts and consts[0] not in tie:
            fail(f"{where}: constant {consts[0]} (x or z) cannot be tied")
        if len(pmem) > 1:
            fail(f"{where}: ports {' and '.join(bit_name(m[1], m[2]) for m in pmem)} are one net; "
                 "a subcircuit cannot short two of its ports")
        if pmem:
            node = bit_name(pmem[0][1], pmem[0][2])
        elif consts:
            node = f"tie_{'hi' if consts[0] == '1' else 'lo'}"
        else:
            nets = [m for m in members if m[0] == "net"]
            # a public name before Yosys' own _NNN_ names, then the first declared
            nets.sort(key=lambda m: (m[1].startswith("_"), mod.nets[m[1]].order, m[2] or 0))
            node = bit_name(nets[0][1], nets[0][2])
        if consts:
            tie_needed[consts[0]] = node
        node_of_class[root] = node

    # Distinct nets must stay distinct nodes (SPICE names ignore case; 0 and gnd are ground).
    seen: dict[str, object] = {s.lower(): s for s in SUPPLIES}
    seen["0"] = "ground"
    seen["gnd"] = "ground"
    for root, node in node_of_class.items():
        key = node.lower()
        if key in seen:
            fail(f"{where}: node name {node} collides with {seen[key]} after the SPICE renaming")
        seen[key] = node

    def node(x) -> str:
        return node_of_class[uf.find(x)]

    out_lines = []
    inames: set[str] = set()
    for inst, conn in rows:
        iname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst.name)
        if iname.lower() in inames:
            fail(f"{where}: instance name {iname} collides after the SPICE renaming")
        inames.add(iname.lower())
        toks = [iname] + [node(x) for _, x in conn] + list(SUPPLIES) + [inst.cell]
        out_lines.append(wrap(toks))
    for value in sorted(tie_needed):
        cell = tie[value]
        if cell not in kit:
            fail(f"{where}: tie cell {cell} is not in the kit's SPICE")
        tports = kit[cell]
        if list(tports[-2:]) != list(SUPPLIES) or len(tports) != 3:
            fail(f"{where}: tie cell {cell} has ports {' '.join(tports)}; expected one output and VDD VSS")
        iname = "Xv2s_" + cell
        if iname.lower() in inames:
            fail(f"{where}: instance name {iname} collides")
        inames.add(iname.lower())
        out_lines.append(wrap([iname, tie_needed[value]] + list(SUPPLIES) + [cell]))

    # Outputs must be driven by something inside.
    used = {node(x) for _, conn in rows for _, x in conn} | set(tie_needed.values())
    for p, b in ports:
        if bit_name(p, b) not in used:
            d = mod.nets[p].direction
            if d == "input":
                print(f"v2spice.py: warning: {where}: input {bit_name(p, b)} drives nothing", file=sys.stderr)
            else:
                fail(f"{where}: {d} {bit_name(p, b)} is connected to no instance")

    # Header and body.
    counts: dict[str, int] = {}
    for inst, _ in rows:
        counts[inst.cell] = counts.get(inst.cell, 0) + 1
    for value in tie_needed:
        counts[tie[value]] = counts.get(tie[value], 0) + 1
    children = sorted({inst.cell for inst, _ in rows if inst.cell in mods})
    head = [
        f"* {mod.name}: GENERATED FILE, do not edit.",
        f"* Written by ctrl/v2spice.py from the structural netlist {src}",
    ]
    if args.yosys_banner:
        head.append(f"* ({args.yosys_banner}),")
    head += [
        f"* synthesised from the RTL {shown(args.rtl)}.",
        f"* Kit cells of {shown(args.kit_spice)},",
        "* port order from its .subckt lines; that file is not included here (the deck includes it).",
    ]
    if children:
        head.append(f"* Instantiates {', '.join(children)}: the deck includes "
                    f"{', '.join(c + '.sp' for c in children)} as well.")
    head.append("* Instances: " + ", ".join(f"{counts[c]} {c}" for c in sorted(counts)) + ".")
    body = [wrap([".subckt", mod.name] + [bit_name(p, b) for p, b in ports] + list(SUPPLIES))]
    body += out_lines
    body.append(f".ends {mod.name}")
    return "\n".join(head + [""] + body) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path, help="structural Verilog from Yosys (write_verilog -noattr)")
    ap.add_argument("--kit-spice", type=Path, required=True, help="the kit's sg13g2_stdcell.spice")
    ap.add_argument("--rtl", type=Path, required=True, help="the RTL the netlist came from (port order)")
    ap.add_argument("--outdir", type=Path, required=True)
    ap.add_argument("--module", action="append", help="module to write (repeat); default all")
    ap.add_argument("--tiehi", default="sg13g2_tiehi")
    ap.add_argument("--tielo", default="sg13g2_tielo")
    args = ap.parse_args(argv)
    try:
        kit = read_kit_subckts(args.kit_spice)
        rtl = read_rtl_ports(args.rtl)
        mods = parse_netlist(args.netlist)
        m = re.match(r"\s*/\*\s*(Generated by Yosys[^*]*?)\s*\*/", args.netlist.read_text())
        args.yosys_banner = m.group(1) if m else None
        names = args.module or list(mods)
        for n in names:
            if n not in mods:
                fail(f"{shown(args.netlist)}: no module {n} (modules: {' '.join(mods)})")
        texts = {n: write_module(mods[n], mods, kit, rtl, args, shown(args.netlist)) for n in names}
    except V2SError as e:
        print(f"v2spice.py: error: {e}", file=sys.stderr)
        return 1
    args.outdir.mkdir(parents=True, exist_ok=True)
    for n, text in texts.items():
        (args.outdir / f"{n}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
