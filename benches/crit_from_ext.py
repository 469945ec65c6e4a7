"""The critical deck of the drawn core, from its extraction (R18; architecture, "Views and benches").

Reads the flat netlist that `signoff extract signoff/islant_core.toml` writes
(build/extracted/islant_core.spice: Magic's devices and capacitors, the schematic's port order and
net names, x1/n written x1_n) and writes `.subckt islant_critcore` with islant_core's ports:

  - every device of the critical row (the last), the critical column (the last), the replica
    column, the write replica and the dummy row, as extracted, with every capacitor between two
    kept nets;
  - for each other column c, its other cells as one load of their summed width: islant_blload's six
    devices, each the sum of the removed cells' devices in that place (w, and ad/as/pd/ps taken side
    by side: the bitline's side, the storage node's, the rail's), gates low, on nodes of its own
    (xld<c>_q, xld<c>_qb) that a bench preloads;
  - for each other row r, the gate load of its missing cells on WLr: islant_wlload15's pair, each
    the summed width of the removed access devices on one side (junctions none: the column loads
    hold those);
  - each capacitor from a kept net to a removed one moved to VSS on the kept net, those between
    removed nets dropped, so that every kept net keeps its total capacitance (VSS, the reference,
    gains what is moved).

Cells are found by nets, never by device order: array cell (r, c) owns the nets that the match
names xarr_xr<r>_xc<c>_q and _qb. The replica cells are alike, so the match leaves their QB
unnamed (net_<x>_<y>, Magic's place): a replica cell owns any other inner net, and must have
islant_rcell's five devices on it (forced where its BLB-side access has its gate on RWL, a load
where on VSS). The replica's RBL-side access devices (RBL to VSSA, gate RWL or VSS) and the dummy
row's pairs (gate RWL, both ends on VSS or on VDD) are known by their terminals. The write replica
is every device on one of its ports (WBL1 to WQB2) or on an inner net that such a device reaches (its
two cells' Q, its load cells' QB): two columns of N cells of six. A device that fits none, a cell
without its six devices, a count other than N x N cells, N replica cells, 2 N write-replica cells
and N dummy loads, or a line that is not a device, a capacitor or a card, each stops the run (exit 1).

    .venv/bin/python benches/crit_from_ext.py [EXTRACTED] [OUT] [--size N]
"""
import argparse
import hashlib
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_IN = ROOT / "build" / "extracted" / "islant_core.spice"
DEFAULT_OUT = ROOT / "build" / "crit" / "islant_critcore_ext.sp"
CELL = re.compile(r"xarr_xr(\d+)_xc(\d+)_(q|qb)")
WRITE_REPLICA = ("WBL1", "WBLB1", "WQB1", "WBL2", "WBLB2", "WQB2")   # its ports, in islant_core's order
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
JUNCTION = ("ad", "as", "pd", "ps")


class ExtractionError(Exception):
    pass


def number(text):
    """A SPICE number: 0.12815p, 50.4f, 1.2264e-16, 2.25u."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def ports(n):
    """islant_core's ports for an N x N array."""
    return ([f"BL{c}" for c in range(n)] + [f"BLB{c}" for c in range(n)] + [f"WL{r}" for r in range(n)]
            + ["RWL", "RBL", *WRITE_REPLICA, "VDD", "VSSA", "VSS"])


class Device:
    def __init__(self, name, nets, model, params, line):
        self.name, self.nets, self.model, self.params, self.line = name, nets, model, params, line

    @property
    def d(self):
        return self.nets[0]

    @property
    def g(self):
        return self.nets[1]

    @property
    def s(self):
        return self.nets[2]

    @property
    def ends(self):
        return {self.d, self.s}

    def side(self, net):
        """(area, perimeter) of this device's junction on net (its drain or its source)."""
        if self.d == net:
            return self.params["ad"], self.params["pd"]
        if self.s == net:
            return self.params["as"], self.params["ps"]
        raise ExtractionError(f"{self.name} has no end on {net}")


def read(path):
    """(ports, devices, capacitors [(name, a, b, farads)], other cards, subckt name) of an
    extracted netlist; anything it can't read stops it."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file (make layout, then signoff extract signoff/islant_core.toml)")
    joined = []
    for number_, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise ExtractionError(f"{path}:{number_}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            joined.append((number_, line))
    head, found, devices, caps, cards, ended = None, None, [], [], [], False
    for where, line in joined:
        words = line.split()
        first = words[0].lower()
        at = f"{path}:{where}"
        if first == ".subckt":
            if head is not None or len(words) < 3:
                raise ExtractionError(f"{at}: a second or empty .subckt line")
            head, found = words[1], words[2:]
        elif first == ".ends":
            ended = True
        elif first in (".global", ".end"):
            cards.append(line)
        elif head is None or ended:
            raise ExtractionError(f"{at}: '{line[:60]}' stands outside the subcircuit")
        elif first[0] in "xm":
            nets, model, params = words[1:5], words[5] if len(words) > 5 else "", {}
            for word in words[6:]:
                key, eq, value = word.partition("=")
                if not eq:
                    raise ExtractionError(f"{at}: '{word}' in a device line is not key=value")
                params[key.lower()] = value
            if len(nets) < 4 or not re.fullmatch(r"sg13_\w+", model) or "=" in "".join(nets):
                raise ExtractionError(f"{at}: '{line[:60]}' is not a device 'X d g s b model w= l= ...'")
            try:
                values = {key: number(params[key]) for key in ("w", "l", *JUNCTION)}
            except KeyError as missing:
                raise ExtractionError(f"{at}: device {words[0]} has no {missing.args[0]}") from None
            except ValueError as error:
                raise ExtractionError(f"{at}: device {words[0]}: {error}") from None
            devices.append(Device(words[0], nets, model, params | values, line))
        elif first[0] == "c":
            try:
                if len(words) != 4:
                    raise ValueError("not 'C a b farads'")
                caps.append((words[0], words[1], words[2], number(words[3])))
            except ValueError as error:
                raise ExtractionError(f"{at}: '{line[:60]}': {error}") from None
        elif first[0] == "r":
            if len(words) != 4:
                raise ExtractionError(f"{at}: '{line[:60]}' is not 'R a b ohms'")
            cards.append(line)
        else:
            raise ExtractionError(f"{at}: '{line[:60]}' is neither a device, a capacitor nor a card")
    if head is None or not ended:
        raise ExtractionError(f"{path}: no .subckt ... .ends (truncated or not an extraction)")
    if not devices:
        raise ExtractionError(f"{path}: no devices")
    return found, devices, caps, cards, head


def owners(device, outer):
    """The cells whose inner nets (any net but a port in outer) this device touches, by drain, gate
    or source: ("cell", r, c) for an array cell, ("rep", net) for a replica cell's QB."""
    found = set()
    for net in device.nets[:3]:
        if m := CELL.fullmatch(net):
            found.add(("cell", int(m.group(1)), int(m.group(2))))
        elif net not in outer:
            found.add(("rep", net))
    return found


# islant_rcell's devices on its QB, (drain, gate, source) with X its QB; its Q is VSSA and its
# BLB VDD, and its BLB-side access has its gate on RWL (forced) or on VSS (load)
REPLICA_PLACES = {"AR": ("VDD", None, "X"), "DL": ("VSSA", "X", "VSSA"), "DR": ("X", "VSSA", "VSSA"),
                  "UL": ("VSSA", "X", "VDD"), "UR": ("X", "VSSA", "VDD")}


def _replica(net, devices):
    """'f' (forced) or 'l' (load) for the replica cell whose QB is net, checked against
    islant_rcell's wiring."""
    roles, kind = {}, None
    for one in devices:
        pmos = "pmos" in one.model
        for name, (d, g, s) in REPLICA_PLACES.items():
            ends = {net if x == "X" else x for x in (d, s)}
            gate = one.g in ("RWL", "VSS") if g is None else one.g == (net if g == "X" else g)
            if gate and one.ends == ends and pmos == (name[0] == "U") and name not in roles:
                roles[name] = one
                kind = ("f" if one.g == "RWL" else "l") if name == "AR" else kind
                break
        else:
            raise ExtractionError(f"device {one.name} belongs to no cell (on the inner net {net}, it is none of "
                                  f"a replica cell's devices): {one.line[:90]}")
    if len(roles) != 5:
        raise ExtractionError(f"the replica cell on {net} has {len(roles)} of its 5 devices on QB: "
                              f"{', '.join(sorted(roles)) or 'none'}")
    return kind


# islant_bitcell's devices: (drain, gate, source) in its own terms; U are PMOS
PLACES = {"AL": ("BL", "WL", "Q"), "AR": ("BLB", "WL", "QB"), "DL": ("Q", "QB", "VSSA"),
          "DR": ("QB", "Q", "VSSA"), "UL": ("Q", "QB", "VDD"), "UR": ("QB", "Q", "VDD")}


def cell_nets(r, c):
    """The nets of array cell (r, c), in islant_bitcell's terms."""
    return {"BL": f"BL{c}", "BLB": f"BLB{c}", "WL": f"WL{r}", "Q": f"xarr_xr{r}_xc{c}_q",
            "QB": f"xarr_xr{r}_xc{c}_qb", "VSSA": "VSSA", "VDD": "VDD"}


def _roles(r, c, devices):
    """{role: device} of array cell (r, c), checked against islant_bitcell's wiring (a drain and
    its source may come either way round from Magic)."""
    nets, roles = cell_nets(r, c), {}
    for one in devices:
        pmos = "pmos" in one.model
        role = next((name for name, (d, g, s) in PLACES.items() if one.g == nets[g]
                     and one.ends == {nets[d], nets[s]} and pmos == (name[0] == "U")), None)
        if role is None or role in roles:
            raise ExtractionError(f"cell ({r}, {c}): device {one.name} ({one.line[:70]}) is none of "
                                  "its six, or a second of one")
        roles[role] = one
    if len(roles) != 6:
        raise ExtractionError(f"cell ({r}, {c}) has {len(roles)} of its 6 devices: "
                              f"{', '.join(sorted(roles)) or 'none'}")
    return roles


def classify(devices, n):
    """Split the extraction's devices into array cells, replica cells and dummy loads, and check
    the counts: N x N cells of six, N replica cells, N dummy loads of two."""
    outer = set(ports(n))
    cells, replica, dummy = defaultdict(list), defaultdict(list), {"VSS": [], "VDD": []}
    access = {"RWL": [], "VSS": []}
    inner = {net for one in devices if set(one.nets[:3]) & set(WRITE_REPLICA)
             for net in one.nets[:3] if net not in outer and not CELL.fullmatch(net)}
    write = [one for one in devices if set(one.nets[:3]) & (set(WRITE_REPLICA) | inner)]
    if len(write) != 2 * 6 * n:
        raise ExtractionError(f"the write replica has {len(write)} devices, not two columns of {n} cells of six")
    taken = {id(one) for one in write}
    for one in devices:
        if id(one) in taken:
            continue
        found = owners(one, outer)
        if len(found) > 1:
            raise ExtractionError(f"device {one.name} joins two cells: {sorted(found)}")
        if found:
            kind, *key = found.pop()
            (cells if kind == "cell" else replica)[tuple(key)].append(one)
        elif one.g in access and one.ends == {"RBL", "VSSA"} and "nmos" in one.model:
            access[one.g].append(one)      # a replica cell's access: forced (RWL) or load (VSS)
        elif one.g == "RWL" and one.d == one.s and one.d in dummy and "nmos" in one.model:
            dummy[one.d].append(one)       # the dummy row: a cell's gate load on RWL
        else:
            raise ExtractionError(f"device {one.name} belongs to no cell: {one.line[:90]}")
    if set(cells) != {(r, c) for r in range(n) for c in range(n)}:
        odd = sorted(set(cells) ^ {(r, c) for r in range(n) for c in range(n)})
        raise ExtractionError(f"{len(cells)} array cells, not {n} x {n} = {n * n} "
                              f"(missing or out of range: {odd[:6]})")
    roles = {key: _roles(*key, found) for key, found in cells.items()}
    kinds = [_replica(net, found) for (net,), found in sorted(replica.items())]
    forced, loads = kinds.count("f"), kinds.count("l")
    if len(replica) != n or len(access["RWL"]) != forced or len(access["VSS"]) != loads:
        raise ExtractionError(f"{len(replica)} replica cells ({forced} forced, {loads} load), not {n}, "
                              f"with {len(access['RWL'])} forced and {len(access['VSS'])} load access devices")
    if len(dummy["VSS"]) != n or len(dummy["VDD"]) != n:
        raise ExtractionError(f"the dummy row has {len(dummy['VSS'])} and {len(dummy['VDD'])} devices "
                              f"on VSS and VDD, not {n} dummy loads of two")
    rep = [one for _, found in sorted(replica.items()) for one in found] + access["RWL"] + access["VSS"]
    return roles, rep, write, dummy["VSS"] + dummy["VDD"], (forced, loads)


def _fmt(value):
    return f"{value:.6g}"


def _sum(cells, role):
    """One device for a role of several cells [((r, c), roles)]: (w, l, ad, as, pd, ps), the width
    and each side's junction summed, the drain's side the cell's drain net in islant_bitcell."""
    d, _, s = PLACES[role]
    total, lengths = [0.0] * 5, set()
    for (r, c), roles in cells:
        one, nets = roles[role], cell_nets(r, c)
        lengths.add(round(one.params["l"], 12))
        (ad, pd), (as_, ps) = one.side(nets[d]), one.side(nets[s])
        for k, value in enumerate((one.params["w"], ad, as_, pd, ps)):
            total[k] += value
    if len(lengths) != 1:
        raise ExtractionError(f"the {role} devices to be summed have lengths {sorted(lengths)}")
    w, ad, as_, pd, ps = total
    return w, lengths.pop(), ad, as_, pd, ps


def _common(devices, what):
    """The pre_layout word that all the summed devices share (signoff writes pre_layout=0 on every
    extracted device: its wires are in the extraction), or none where none has one."""
    found = {one.params.get("pre_layout") for one in devices}
    if len(found) != 1:
        raise ExtractionError(f"the devices summed into {what} differ in pre_layout: {sorted(map(str, found))}")
    value = found.pop()
    return f" pre_layout={value}" if value is not None else ""


def build(path, n=16):
    """The deck's lines and its capacitance table, from the extraction at path."""
    found, devices, caps, cards, head = read(path)
    if head.lower() != "islant_core":
        raise ExtractionError(f"{path}: the subcircuit is {head}, not islant_core")
    if found != ports(n):
        raise ExtractionError(f"{path}: ports {' '.join(found[:6])} ... are not islant_core's for {n} x {n}")
    roles, rep, write, dummy, (forced, load_cells) = classify(devices, n)
    last = n - 1
    kept = {key for key in roles if last in key}
    removed_nets = {f"xarr_xr{r}_xc{c}_{x}" for (r, c) in roles if (r, c) not in kept for x in ("q", "qb")}
    model = {role: roles[(0, 0)][role].model for role in roles[(0, 0)]}

    lines = [f"* critical row {last} and critical column {last}, as extracted"]
    lines += [roles[key][role].line for key in sorted(kept) for role in ("AL", "AR", "DL", "DR", "UL", "UR")]
    lines += [f"* the replica column ({forced} forced and {load_cells} load cells on RBL), as extracted"]
    lines += [one.line for one in rep]
    lines += [f"* the write replica ({2 * n} cells on its two bitline pairs), as extracted"]
    lines += [one.line for one in write]
    lines += ["* the dummy row on RWL, as extracted"] + [one.line for one in dummy]

    loads = {}
    lines.append(f"* columns 0 to {last - 1}: the column's other {last} cells as one load of their summed "
                 "devices, gates low (islant_blload)")
    for c in range(last):
        cut = [((r, c), roles[(r, c)]) for r in range(last)]
        nets = cell_nets(0, c) | {"WL": "VSS", "Q": f"xld{c}_q", "QB": f"xld{c}_qb"}
        for role, (d, g, s) in PLACES.items():
            w, l, ad, as_, pd, ps = _sum(cut, role)
            body = "VDD" if role[0] == "U" else "VSS"
            loads[(c, role)] = w
            pre = _common([cell[role] for _, cell in cut], f"XLD{c}{role}")
            lines.append(f"XLD{c}{role} {nets[d]} {nets[g]} {nets[s]} {body} {model[role]} w={_fmt(w)} l={_fmt(l)} "
                         f"ad={_fmt(ad)} as={_fmt(as_)} pd={_fmt(pd)} ps={_fmt(ps)}{pre}")
    lines.append(f"* rows 0 to {last - 1}: the gate load of the row's {last} missing cells on its wordline "
                 "(islant_wlload15); their junctions are in the column loads")
    for r in range(last):
        for name, role, rail in (("G0", "AL", "VSS"), ("G1", "AR", "VDD")):
            cut = [roles[(r, c)][role] for c in range(last)]
            lengths = {round(one.params["l"], 12) for one in cut}
            if len(lengths) != 1:
                raise ExtractionError(f"row {r}'s {role} devices have lengths {sorted(lengths)}")
            w = sum(one.params["w"] for one in cut)
            loads[(r, name)] = w
            pre = _common(cut, f"XWL{r}{name}")
            lines.append(f"XWL{r}{name} {rail} WL{r} {rail} VSS {model[role]} w={_fmt(w)} l={_fmt(lengths.pop())} "
                         f"ad=0 as=0 pd=0 ps=0{pre}")

    # capacitors: kept-kept as extracted; kept-removed to VSS on the kept net; removed-removed dropped
    full, deck, moved = defaultdict(float), defaultdict(float), defaultdict(float)
    cap_lines, dropped = [], 0.0
    for name, a, b, farads in caps:
        if a == b:
            continue
        full[a] += farads
        full[b] += farads
        gone = (a in removed_nets, b in removed_nets)
        if not any(gone):
            cap_lines.append(f"{name} {a} {b} {_fmt(farads)}")
            deck[a] += farads
            deck[b] += farads
        elif all(gone):
            dropped += farads
        else:
            net = b if gone[0] else a
            if net == "VSS":
                dropped += farads   # would be VSS to VSS
            else:
                moved[net] += farads
                deck[net] += farads
                deck["VSS"] += farads
    lines.append("* extracted capacitors between kept nets")
    lines += cap_lines
    lines.append("* capacitors from kept nets to the removed cells' storage nodes, moved to VSS (a net's sum)")
    lines += [f"Cmv{k} {net} VSS {_fmt(farads)}" for k, (net, farads) in enumerate(sorted(moved.items()))]
    for line in cards:
        if line.lower().startswith(".global"):
            continue
        nets = line.split()[1:3]
        if any(net in removed_nets for net in nets):
            raise ExtractionError(f"'{line}' ends on a removed cell's node")
        lines.append(line)

    for net in full:
        if net in removed_nets or net == "VSS":
            continue
        if abs(full[net] - deck[net]) > 1e-9 * max(full[net], 1e-18):
            raise ExtractionError(f"net {net}: {full[net]:.6g} F in the extraction but {deck[net]:.6g} F in the deck")
    counts = {"kept": len(kept) * 6 + len(rep) + len(write) + len(dummy), "loads": 6 * last + 2 * last}
    return {"lines": lines, "cards": [line for line in cards if line.lower().startswith(".global")],
            "full": full, "deck": deck, "moved": moved, "dropped": dropped, "loads": loads,
            "counts": counts, "devices": len(devices), "removed_nets": removed_nets, "n": n}


def table(result):
    """Rows (class, nets, full fF, deck fF, moved fF) for the header: each class's least and
    greatest net."""
    n, last = result["n"], result["n"] - 1
    classes = [(f"WL{last}", [f"WL{last}"]), (f"WL0..{last - 1}", [f"WL{r}" for r in range(last)]),
               (f"BL{last}, BLB{last}", [f"BL{last}", f"BLB{last}"]),
               (f"BL, BLB 0..{last - 1}", [f"BL{c}" for c in range(last)] + [f"BLB{c}" for c in range(last)]),
               ("RBL", ["RBL"]), ("RWL", ["RWL"]), ("WBL, WBLB", ["WBL1", "WBLB1", "WBL2", "WBLB2"]),
               ("WQB1, WQB2", ["WQB1", "WQB2"]), ("VSSA", ["VSSA"]), ("VDD", ["VDD"])]
    rows = []
    for name, nets in classes:
        full = [result["full"].get(net, 0.0) * 1e15 for net in nets]
        deck = [result["deck"].get(net, 0.0) * 1e15 for net in nets]
        moved = [result["moved"].get(net, 0.0) * 1e15 for net in nets]
        rows.append((name, min(full), max(full), min(deck), max(deck), min(moved), max(moved)))
    return rows


def _span(a, b):
    return f"{a:.3f}" if abs(a - b) < 5e-4 else f"{a:.3f}..{b:.3f}"


def text(result, path, digest):
    n, last = result["n"], result["n"] - 1
    head = [f"* islant_critcore, extracted: GENERATED by benches/crit_from_ext.py (make crit) from",
            f"* {path}, sha256 {digest}; do not edit, regenerate.",
            f"* The drawn core's critical row {last}, critical column {last}, replica column, write replica and dummy row as",
            f"* extracted; every other column's {last} cells as one summed load, every other row's {last} missing",
            "* cells as their gate load on its wordline; capacitors to removed nodes moved to VSS.",
            f"* devices: {result['counts']['kept']} as extracted + {result['counts']['loads']} in loads = "
            f"{result['counts']['kept'] + result['counts']['loads']} (the core: {result['devices']})",
            "* Capacitance of each kept net, extraction and deck (fF; a range over a class's nets),",
            "* and the part moved from removed nodes to VSS:",
            "*   net              extraction        deck              moved to VSS"]
    for name, f0, f1, d0, d1, m0, m1 in table(result):
        head.append(f"*   {name:<16} {_span(f0, f1):<17} {_span(d0, d1):<17} {_span(m0, m1)}")
    head.append(f"* dropped (between removed nodes, or removed node to VSS): {result['dropped'] * 1e15:.3f} fF")
    body = result["cards"] + [f".subckt islant_critcore {' '.join(ports(n))}"] + result["lines"] + [".ends islant_critcore"]
    return "\n".join(head + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", nargs="?", default=str(DEFAULT_IN))
    parser.add_argument("out", nargs="?", default=str(DEFAULT_OUT))
    parser.add_argument("--size", type=int, default=16, help="the array's rows and columns (16)")
    args = parser.parse_args(argv)
    path = Path(args.extracted)
    try:
        result = build(path, args.size)
    except ExtractionError as error:
        print(f"crit_from_ext: {error}", file=sys.stderr)
        return 1
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    deck = text(result, shown, digest)
    out.write_text(deck)
    print(f"crit_from_ext: wrote {out} ({result['counts']['kept'] + result['counts']['loads']} devices, "
          f"the core {result['devices']})")
    print("\n".join(line[2:] for line in deck.splitlines()[6:9 + len(table(result)) + 1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
