#!/usr/bin/env python3
"""A Yosys structural netlist on the IHP sg13g2 standard cells -> SPICE subcircuits, by Yosys's own
write_spice (ctrl/spice.tcl), with the little that write_spice does not do.

    write_spice.py NETLIST.v --kit-spice sg13g2_stdcell.spice --rtl RTL.sv --outdir DIR \
        [--module NAME ...]

Yosys writes the instances: it reads the kit's cells as blackboxes whose ports are in the order of
the kit's .subckt lines (this script writes them from those lines, never from a table here), ties
constants through the kit's tie cells, appends VDD VSS to every module and instance, and writes
every instance's nodes in its cell's port order. This script then
  - puts each subcircuit's ports in the order of the module's ANSI port list in the RTL (a bus
    X[m:n] as its bits in ascending index, Xn ... Xm), then VDD VSS: Yosys's slang front end does
    not keep the RTL's port order, and every deck connects the controller by position;
  - writes each module named by --module (default: the RTL's modules) to DIR/NAME.sp with a header
    saying so;
  - stops with a message and exit status 1 on anything it cannot vouch for: a Yosys error (an unknown
    cell, a port the kit cell lacks, a line it cannot parse), a kit cell port left unconnected, an
    empty module, ports other than the RTL's, nets joined without a cell, a node that SPICE would
    read as ground or as another node. A failed run leaves no .sp file.
The kit's cell file is not included in the output: decks include it.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
SUPPLIES = ("VDD", "VSS")


class WriteError(Exception):
    """Any condition that stops the writer; the message is printed as it stands."""


def fail(msg: str):
    raise WriteError(msg)


def read_kit_subckts(path: Path) -> dict[str, list[str]]:
    """The kit's SPICE: cell -> ports, from its .subckt lines (continuations with '+' joined)."""
    try:
        text = path.read_text()
    except OSError as e:
        fail(f"cannot read the kit's SPICE file {path}: {e}")
    cells: dict[str, list[str]] = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tok = line.split()
        if len(tok) < 2 or tok[0].lower() != ".subckt":
            continue
        ports = []
        for t in tok[2:]:
            if "=" in t or t.lower() in ("params:", "param:"):
                break
            ports.append(t)
        if tok[1] in cells:
            fail(f"{path}: .subckt {tok[1]} is defined twice")
        if tuple(ports[-2:]) != SUPPLIES:
            fail(f"{path}: .subckt {tok[1]} does not end with VDD VSS: {' '.join(ports)}")
        cells[tok[1]] = ports
    if not cells:
        fail(f"{path}: no .subckt lines found; is this the kit's standard-cell SPICE?")
    return cells


_RTL_ITEM = re.compile(
    r"^(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg|var|signed|unsigned)\s+)*"
    r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_][A-Za-z0-9_$]*)$")


def read_rtl_ports(path: Path) -> dict[str, list[str]]:
    """module -> its ports as SPICE nodes in the RTL's order (bus X[3:0]: X0 X1 X2 X3)."""
    try:
        text = path.read_text()
    except OSError as e:
        fail(f"cannot read the RTL {path}: {e}")
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    mods: dict[str, list[str]] = {}
    for m in re.finditer(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;",
                         text, flags=re.S):
        name, nodes, direction = m.group(1), [], None
        for item in m.group(2).split(","):
            im = _RTL_ITEM.match(" ".join(item.split()))
            if not im:
                fail(f"{path}: module {name}: cannot read the port declaration '{item.strip()}' "
                     "(ANSI ports with numeric ranges only)")
            direction = im.group(1) or direction
            if direction is None:
                fail(f"{path}: module {name}: port '{item.strip()}' has no direction")
            if im.group(2) is None:
                nodes.append(im.group(4))
            else:
                hi, lo = sorted((int(im.group(2)), int(im.group(3))), reverse=True)
                nodes += [f"{im.group(4)}{i}" for i in range(lo, hi + 1)]
        mods[name] = nodes
    return mods


def shown(path: Path) -> str:
    """A path as the header shows it: under the repository, or under $PDK_ROOT."""
    p = path.resolve()
    for root, label in ((HERE.parent, ""), (Path(os.environ.get("PDK_ROOT", "/opt/pdk")), "$PDK_ROOT/")):
        try:
            return label + str(p.relative_to(root.resolve()))
        except ValueError:
            pass
    return str(path)


def wrap(tokens: list[str], width: int = 100) -> str:
    lines, cur = [], ""
    for t in tokens:
        if cur and len(cur) + 1 + len(t) > width:
            lines.append(cur)
            cur = "+ " + t
        else:
            cur = f"{cur} {t}" if cur else t
    return "\n".join(lines + [cur])


def blackboxes(kit: dict[str, list[str]]) -> str:
    """Verilog blackboxes of the kit's cells, ports in .subckt order without VDD VSS (spice.tcl
    appends those). Directions do not matter to write_spice."""
    out = []
    for cell, ports in kit.items():
        sig = ports[:-2]
        decl = f"  inout {', '.join(sig)};\n" if sig else ""
        out.append(f"(* blackbox *)\nmodule {cell}({', '.join(sig)});\n{decl}endmodule\n")
    return "".join(out)


def run_yosys(kit: dict, netlist: Path, work: Path) -> str:
    """Yosys's write_spice on the netlist; returns the SPICE text."""
    bb, out, log = work / "kit_cells.v", work / "yosys.sp", work / "yosys.log"
    bb.write_text(blackboxes(kit))
    for p in (netlist, HERE / "spice.tcl", work):
        if re.search(r"\s|[\"{}]", str(p)):
            fail(f"path {p} holds a space, a quote or a brace (it goes into a Yosys command)")
    if not netlist.is_file():
        fail(f"cannot read the netlist {netlist}")
    try:
        r = subprocess.run(["yosys", "-q", "-l", str(log), "-p",
                            f"tcl {HERE / 'spice.tcl'} {bb} {netlist.resolve()} {out}"],
                           capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        fail(f"cannot run yosys: {e}")
    if r.returncode != 0 or not out.is_file():
        errors = [l.strip() for l in (r.stdout + r.stderr).splitlines() if "ERROR" in l]
        fail(f"yosys failed on {shown(netlist)}: {' | '.join(errors) or r.stderr.strip()[-400:]}")
    return out.read_text()


def read_yosys_spice(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """write_spice's output: module -> (ports, instance lines as tokens)."""
    mods, cur = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].upper()
        if key == ".SUBCKT":
            cur = tok[1]
            mods[cur] = (tok[2:], [])
        elif key == ".ENDS":
            cur = None
        elif cur is not None and key.startswith("X"):
            mods[cur][1].append(tok)
        else:
            # write_spice joins two nets without a cell by a jumper (V... DC 0): not in a netlist of
            # kit cells, and anything else is not understood either.
            fail(f"write_spice wrote a line this script does not accept: {line.strip()}")
    return mods


def subckt_text(name: str, mods: dict, kit: dict, rtl: dict, args) -> str:
    ports, insts = mods[name]
    where = f"{shown(args.netlist)}: module {name}"
    if name not in rtl:
        fail(f"{where}: the module is not in the RTL {shown(args.rtl)}: its port order is unknown")
    order = rtl[name] + list(SUPPLIES)
    if sorted(order) != sorted(ports):
        fail(f"{where}: the ports of the RTL and of the netlist differ: only in the RTL "
             f"{sorted(set(order) - set(ports))}, only in the netlist {sorted(set(ports) - set(order))}")
    if not insts:
        fail(f"{where}: the module is empty (no cell instances)")
    counts: dict[str, int] = {}
    nodes: dict[str, str] = {}
    lines = []
    for tok in insts:
        cell, conn = tok[-1], tok[1:-1]
        counts[cell] = counts.get(cell, 0) + 1
        cports = kit.get(cell) or (mods[cell][0] if cell in mods else None)
        if cports is None or len(cports) != len(conn):
            fail(f"{where}: instance {tok[0]} of {cell}: not a kit cell nor a module with these ports")
        if cell in mods:
            # a module of the netlist: its nodes in the order its own subcircuit gets (the RTL's)
            if cell not in rtl:
                fail(f"{where}: module {cell} is not in the RTL {shown(args.rtl)}")
            by_port = dict(zip(cports, conn))
            cports = [p for p in rtl[cell] + list(SUPPLIES) if p in by_port]
            if len(cports) != len(conn):
                fail(f"{where}: the ports of module {cell} differ from the RTL's")
            conn = [by_port[p] for p in cports]
        lines.append([tok[0]] + conn + [cell])
        for p, n in zip(cports, conn):
            if n.startswith("_NC"):
                fail(f"{where}: instance {tok[0]} of {cell}: port {p} of the kit cell is not connected")
            if n.lower() in ("0", "gnd"):
                fail(f"{where}: node {n} would be ground in SPICE")
            if nodes.setdefault(n.lower(), n) != n:
                fail(f"{where}: nodes {n} and {nodes[n.lower()]} are one in SPICE (case)")
    children = sorted(c for c in counts if c in mods)
    head = [f"* {name}: GENERATED FILE, do not edit.",
            f"* Written by ctrl/write_spice.py (Yosys's write_spice, ctrl/spice.tcl) from the structural",
            f"* netlist {shown(args.netlist)}, synthesised from the RTL {shown(args.rtl)}.",
            f"* Kit cells of {shown(args.kit_spice)},",
            "* port order from its .subckt lines; that file is not included here (the deck includes it)."]
    if children:
        head.append(f"* Instantiates {', '.join(children)}: the deck includes "
                    f"{', '.join(c + '.sp' for c in children)} as well.")
    head.append("* Instances: " + ", ".join(f"{counts[c]} {c}" for c in sorted(counts)) + ".")
    body = [wrap([".subckt", name] + order)] + [wrap(t) for t in lines] + [f".ends {name}"]
    return "\n".join(head + [""] + body) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path, help="structural Verilog from Yosys (write_verilog -noattr)")
    ap.add_argument("--kit-spice", type=Path, required=True, help="the kit's sg13g2_stdcell.spice")
    ap.add_argument("--rtl", type=Path, required=True, help="the RTL the netlist came from (port order)")
    ap.add_argument("--outdir", type=Path, required=True)
    ap.add_argument("--module", action="append", help="module to write (repeat); default the RTL's")
    args = ap.parse_args(argv)
    try:
        kit = read_kit_subckts(args.kit_spice)
        rtl = read_rtl_ports(args.rtl)
        with tempfile.TemporaryDirectory(prefix="write_spice_") as work:
            mods = read_yosys_spice(run_yosys(kit, args.netlist, Path(work)))
        names = args.module or list(rtl)
        for n in names:
            if n not in mods:
                fail(f"{shown(args.netlist)}: module {n}: Yosys wrote no subcircuit for it (the module "
                     f"is empty, or not in the netlist; subcircuits written: {' '.join(mods) or 'none'})")
        texts = {n: subckt_text(n, mods, kit, rtl, args) for n in names}
    except WriteError as e:
        print(f"write_spice.py: error: {e}", file=sys.stderr)
        return 1
    args.outdir.mkdir(parents=True, exist_ok=True)
    for n, text in texts.items():
        (args.outdir / f"{n}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
