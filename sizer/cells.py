"""The cells as the sizer reads and changes them: hand-written subcircuits of cells/, copied with
sizes substituted by device name.

A substitution names a file, a subcircuit and a device; it sets the device's width and rescales its
junctions (each diffusion keeps its length along the channel, its width follows the device's), and
it must match exactly one device line there: one that matches nothing, or more than one, raises
SubstitutionError. Nothing here writes into cells/ (sizer/apply.py does that, run by hand).
"""
import re
from dataclasses import dataclass
from pathlib import Path


class SubstitutionError(RuntimeError):
    """A size could not be put into a netlist: no such device, two of them, or a line not understood."""


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIN_FINGER_UM = 0.15     # the kit's least Activ width (toolnotes.md: Activ width 0.15 um)


def spice_number(text):
    """'2.96u' -> 2.96e-6, '0.34p' -> 3.4e-13, '5.1e-14' -> 5.1e-14; SubstitutionError otherwise."""
    m = _NUM.match(text.strip())
    if not m:
        raise SubstitutionError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * (_SI[m.group(2).lower()] if m.group(2) else 1.0)


def logical_lines(text):
    """[(first physical line index, last index, joined text)] with '+' continuations joined."""
    out = []
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("+") and out:
            first, _, joined = out[-1]
            out[-1] = (first, i, joined + " " + line[1:].strip())
        else:
            out.append((i, i, line))
    return out


@dataclass
class Subckt:
    name: str
    ports: list
    first: int          # index of the .subckt line (physical)
    last: int           # index of the .ends line


def subckts(text):
    """{name: Subckt} of every .subckt in text (lower-case names)."""
    found, open_ = {}, None
    for first, last, joined in logical_lines(text):
        words = joined.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if open_ is not None:
                raise SubstitutionError(f".subckt {words[1]} inside .subckt {open_.name}")
            open_ = Subckt(words[1].lower(), [w for w in words[2:] if "=" not in w], first, None)
        elif key == ".ends":
            if open_ is None:
                raise SubstitutionError(".ends without .subckt")
            open_.last = last
            found[open_.name] = open_
            open_ = None
    if open_ is not None:
        raise SubstitutionError(f".subckt {open_.name} has no .ends")
    return found


@dataclass
class Device:
    name: str           # as written (XDN)
    line: int           # physical line index
    nodes: list         # drain gate source bulk
    model: str
    params: dict        # lower-case key -> text value

    @property
    def polarity(self):
        return "n" if self.model.lower().endswith("nmos") else "p"

    def um(self, key):
        return spice_number(self.params[key]) * 1e6


def devices(text, subckt):
    """The sg13_lv MOS devices of one subcircuit of text, in order."""
    subs = subckts(text)
    if subckt.lower() not in subs:
        raise SubstitutionError(f"no .subckt {subckt} (the file has {', '.join(subs) or 'none'})")
    sc = subs[subckt.lower()]
    out = []
    for first, last, joined in logical_lines(text):
        if first <= sc.first or first >= sc.last:
            continue
        words = joined.split()
        if not words or not words[0][0] in "Xx":
            continue
        models = [w for w in words if w.lower() in MOS_MODELS]
        if not models:
            continue
        if first != last:
            raise SubstitutionError(f"device {words[0]} spans lines {first + 1}-{last + 1}; the sizer "
                                    "edits single-line devices only")
        k = words.index(models[0])
        params = {}
        for w in words[k + 1:]:
            if "=" not in w:
                raise SubstitutionError(f"{words[0]}: parameter without '=': {w!r}")
            key, val = w.split("=", 1)
            params[key.lower()] = val
        out.append(Device(words[0], first, words[1:k], models[0], params))
    return out


def find_device(text, subckt, name):
    hits = [d for d in devices(text, subckt) if d.name.lower() == name.lower()]
    if not hits:
        raise SubstitutionError(f"no device {name} in .subckt {subckt}: the substitution matches nothing")
    if len(hits) > 1:
        raise SubstitutionError(f"{len(hits)} devices named {name} in .subckt {subckt}")
    return hits[0]


def _fmt(value, unit):
    return f"{value / unit:.6g}"


def resized_params(dev, w_um):
    """The device's parameters with width w_um: ad, as in proportion; pd, ps keep the part that is
    the diffusions' length (2 x area / finger width) and scale the part along the width. That rule
    holds for end diffusions (W x 0.34 um, perimeter 2 (W + 0.34)), for shared ones written as half,
    and for folded devices' inner diffusions alike (cells/README.md)."""
    for key in ("w", "l", "ng", "ad", "as", "pd", "ps"):
        if key not in dev.params:
            raise SubstitutionError(f"{dev.name}: no {key}= (cells/README.md: junctions on every device)")
    ng = int(spice_number(dev.params["ng"]))
    w_old = dev.um("w")
    if w_um / ng < MIN_FINGER_UM - 1e-9:
        raise SubstitutionError(f"{dev.name}: W {w_um:.4g} um over {ng} fingers is below the "
                                f"kit's {MIN_FINGER_UM} um")
    r = w_um / w_old
    wf_old = w_old / ng
    p = dict(dev.params)
    p["w"] = _fmt(w_um, 1) + "u"
    for area, perim in (("ad", "pd"), ("as", "ps")):
        a_um2 = spice_number(dev.params[area]) * 1e12
        p_um = dev.um(perim)
        length_part = 2 * a_um2 / wf_old
        width_part = p_um - length_part
        if width_part <= 0:
            raise SubstitutionError(f"{dev.name}: {perim}={dev.params[perim]} is not more than the "
                                    f"diffusion's length part ({length_part:.4g} um): junctions not understood")
        p[area] = _fmt(a_um2 * r, 1) + "p"
        p[perim] = _fmt(width_part * r + length_part, 1) + "u"
    return p


def device_line(dev, params, comment=None):
    text = " ".join([dev.name, *dev.nodes, dev.model] + [f"{k}={v}" for k, v in params.items()])
    return text


def set_width(text, subckt, name, w_um):
    """text with device `name` of `subckt` at width w_um (junctions rescaled)."""
    dev = find_device(text, subckt, name)
    lines = text.splitlines()
    lines[dev.line] = device_line(dev, resized_params(dev, w_um))
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def width(text, subckt, name):
    return find_device(text, subckt, name).um("w")


# --- the replica's forced cells ----------------------------------------------------------------

_REP_CELL = re.compile(r"^X([FL])(\d+)$", re.IGNORECASE)


def replica_cells(text, subckt="islant_replica", cell="islant_rcell"):
    """[(line index, 'F' or 'L', words)] of the replica column's cells (XF<n>, XL<n> lines)."""
    subs = subckts(text)
    if subckt not in subs or cell not in subs:
        raise SubstitutionError(f"no .subckt {subckt} or {cell}")
    sc = subs[subckt]
    out = []
    for first, last, joined in logical_lines(text):
        if not sc.first < first < sc.last:
            continue
        words = joined.split()
        if words and _REP_CELL.match(words[0]):
            if words[-1].lower() != cell:
                raise SubstitutionError(f"{words[0]} is not an {cell}")
            out.append((first, _REP_CELL.match(words[0]).group(1).upper(), words))
    return out


def set_k_rep(text, k, subckt="islant_replica", cell="islant_rcell"):
    """text with the replica's XF*/XL* lines rewritten: k forced cells (gate on the word line, as
    the existing XF lines) then 16 - k load cells (gate on VSS), on the same lines. The count of
    lines and their order (contiguous) must be as found; k in 1..count."""
    found = replica_cells(text, subckt, cell)
    if not found:
        raise SubstitutionError(f"no XF*/XL* {cell} lines in .subckt {subckt}: the substitution matches nothing")
    idx = [i for i, _, _ in found]
    if idx != list(range(idx[0], idx[0] + len(idx))):
        raise SubstitutionError("the replica's XF*/XL* lines are not contiguous")
    n = len(found)
    if not 1 <= k <= n:
        raise SubstitutionError(f"K_REP {k} outside 1..{n}")
    ports = subckts(text)[cell].ports
    gate = [p.lower() for p in ports].index("rwlc")
    forced = [w for _, kind, w in found if kind == "F"]
    if not forced:
        raise SubstitutionError("no forced (XF) line to copy the word-line connection from")
    template = forced[0][1:-1]
    lines = text.splitlines()
    for j, (line, _, _) in enumerate(found):
        nodes = list(template)
        if j >= k:
            nodes[gate] = "VSS"
        lines[line] = " ".join([f"X{'F' if j < k else 'L'}{j}", *nodes, cell])
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def k_rep(text, subckt="islant_replica", cell="islant_rcell"):
    return sum(1 for _, kind, _ in replica_cells(text, subckt, cell) if kind == "F")


# --- the SAE driver: the stage whose output is SAE ---------------------------------------------

def instances(text, subckt):
    """[(name, nodes, subckt name)] of the subcircuit instances (X lines that are not MOS devices)
    of one subcircuit of text."""
    subs = subckts(text)
    sc = subs[subckt.lower()]
    out = []
    for first, last, joined in logical_lines(text):
        if not sc.first < first < sc.last:
            continue
        words = [w for w in joined.split() if "=" not in w]
        if words and words[0][0] in "Xx" and not any(w.lower() in MOS_MODELS for w in words):
            out.append((words[0], words[1:-1], words[-1].lower()))
    return out


def sae_driver(text, subckt="islant_rlogic", net="SAE"):
    """(subckt, nmos, pmos): the one pair of devices that drive `net` (drain or source on it, gate
    not), looked for in `subckt` and, through the instances that connect the net, in the
    subcircuits of the same file below it (islant_rlogic's SAE path may sit in a subcircuit of its
    own, or become a buffer chain: then this is its last stage). Anything else fails."""
    subs = subckts(text)
    drivers = [d for d in devices(text, subckt)
               if net.lower() in (d.nodes[0].lower(), d.nodes[2].lower()) and d.nodes[1].lower() != net.lower()]
    if not drivers:
        for name, nodes, child in instances(text, subckt):
            if child in subs and net.lower() in [n.lower() for n in nodes]:
                port = subs[child].ports[[n.lower() for n in nodes].index(net.lower())]
                return sae_driver(text, child, port)
    n = [d for d in drivers if d.polarity == "n"]
    p = [d for d in drivers if d.polarity == "p"]
    if len(n) != 1 or len(p) != 1:
        raise SubstitutionError(f"{net} in .subckt {subckt} is driven by {[d.name for d in drivers]}: "
                                "the sizer expects one NMOS and one PMOS (the last stage)")
    return subckt, n[0], p[0]


# --- gate loads ---------------------------------------------------------------------------------

def _scaled(d, copies):
    """d's parameters for `copies` identical devices in parallel as one: the kit's multiplier m
    (passed to the PSP model as mult) times copies, every size kept. With the same terminals and no
    mismatch this is exactly `copies` devices (checked: sizer/README.md)."""
    p = dict(d.params)
    m = spice_number(p.get("m", "1"))
    if m != int(m) or m < 1:
        raise SubstitutionError(f"{d.name}: m={p.get('m')} is not a whole number")
    p["m"] = str(int(m) * copies)
    return p


def multiplied(text, subckt, name, copies):
    """.subckt `name` with the ports of `subckt` and its MOS devices, each `copies` times over (m):
    one instance of it stands for `copies` instances of `subckt` whose nodes are all the same. Only
    a subcircuit of MOS devices alone can be so multiplied (anything else fails)."""
    subs = subckts(text)
    sc = subs[subckt.lower()]
    devs = devices(text, subckt)
    for first, last, joined in logical_lines(text):
        words = joined.split()
        if sc.first < first < sc.last and words and not words[0].startswith("*") and \
                not any(w.lower() in MOS_MODELS for w in words):
            raise SubstitutionError(f".subckt {subckt} holds {words[0]}, not a MOS device: it cannot be multiplied")
    out = [f".subckt {name} {' '.join(sc.ports)}",
           f"* {copies} x {subckt} with identical nodes, as one: each device m x {copies} (generated by sizer/cells.py)"]
    for d in devs:
        out.append(" ".join([d.name, *d.nodes, d.model] + [f"{k}={v}" for k, v in _scaled(d, copies).items()]))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def merged(text, subckt, name):
    """.subckt `name`: `subckt` of text with every group of instances of one subcircuit on identical
    nodes (the replica's forced cells, its load cells, its dummy word-line cells on RWL and on
    RWL_FAR) replaced by one instance of a multiplied copy. Returns (text, {group: count}); the text
    holds the multiplied subcircuits it needs."""
    subs = subckts(text)
    sc = subs[subckt.lower()]
    lines = text.splitlines()
    groups = {}
    for first, last, joined in logical_lines(text):
        if not sc.first < first < sc.last:
            continue
        words = joined.split()
        if words and words[0][0] in "Xx" and not any(w.lower() in MOS_MODELS for w in words) \
                and words[-1].lower() in subs and not any("=" in w for w in words):
            groups.setdefault((words[-1].lower(), tuple(words[1:-1])), []).append((first, last, words[0]))
    drop, extra, counts = set(), [], {}
    replace = {}
    for (child, nodes), members in groups.items():
        n = len(members)
        if n < 2:
            continue
        new = f"{child}_x{n}"
        if new not in [e[0] for e in extra]:
            extra.append((new, multiplied(text, child, new, n)))
        first, last, inst = members[0]
        replace[first] = " ".join([f"{inst}_x{n}", *nodes, new])
        for f, l, _ in members:
            drop.update(range(f, l + 1))
        counts[f"{child} on {' '.join(nodes)}"] = n
    body = [f".subckt {name} {' '.join(sc.ports)}",
            f"* {subckt} with its identical instances merged (generated by sizer/cells.py): {counts}"]
    for i in range(sc.first + 1, sc.last):
        if i in replace:
            body.append(replace[i])
        elif i not in drop:
            body.append(lines[i])
    body.append(f".ends {name}")
    return "\n".join([e[1] for e in extra] + ["\n".join(body)]) + "\n", counts


def gate_load(text, subckt, pin, name, keep=None, copies=1):
    """A subcircuit `name PIN VDD VSS` holding the devices of `subckt` whose gate is `pin` (or those
    named in keep), with the same sizes and junctions, their drains and sources tied to the rail of
    their polarity (NMOS to VSS, PMOS to VDD) and bodies as drawn: the load that one more instance
    puts on that net, as islant_wlload is of one cell's word line. copies > 1 makes it the load of
    that many instances (the kit's multiplier m)."""
    devs = [d for d in devices(text, subckt) if d.nodes[1].lower() == pin.lower()]
    if keep is not None:
        devs = [d for d in devs if d.name.lower() in {k.lower() for k in keep}]
    if not devs:
        raise SubstitutionError(f"no device of .subckt {subckt} has its gate on {pin}")
    out = [f".subckt {name} {pin.upper()} VDD VSS",
           f"* gate load of {copies} x {subckt} on {pin}: {', '.join(d.name for d in devs)}"
           f"{f', each m x {copies}' if copies != 1 else ''} (generated by sizer/cells.py)"]
    for d in devs:
        body = d.nodes[3].upper()
        if body not in ("VDD", "VSS"):
            body = "VSS" if d.polarity == "n" else "VDD"
        rail = "VSS" if d.polarity == "n" else "VDD"
        out.append(" ".join([d.name, rail, pin.upper(), rail, body, d.model]
                            + [f"{k}={v}" for k, v in _scaled(d, copies).items()]))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", [d.name for d in devs]


def stdcell_subckts(path, names):
    """The text of the named .subckt blocks of the kit's standard-cell SPICE file (so a deck need
    not parse the whole library)."""
    text = Path(path).read_text()
    subs = subckts(text)
    lines = text.splitlines()
    out = []
    for n in names:
        if n.lower() not in subs:
            raise SubstitutionError(f"no .subckt {n} in {path}")
        sc = subs[n.lower()]
        out.append("\n".join(lines[sc.first:sc.last + 1]))
    return "\n".join(out) + "\n"


def extract(text, subckt, suffix, name, ports, ties):
    """A subcircuit `name` of the devices of `subckt` whose names end in `suffix` (one row's NAND3
    and driver of islant_decoder), with nets renamed by `ties` (e.g. the predecode lines to VDD)."""
    devs = [d for d in devices(text, subckt) if d.name.lower().endswith(suffix.lower())]
    if not devs:
        raise SubstitutionError(f"no device of .subckt {subckt} ends in {suffix}")
    low = {k.lower(): v for k, v in ties.items()}
    out = [f".subckt {name} {' '.join(ports)}",
           f"* {', '.join(d.name for d in devs)} of {subckt}, nets {ties} (generated by sizer/cells.py)"]
    for d in devs:
        nodes = [low.get(n.lower(), n) for n in d.nodes]
        out.append(" ".join([d.name, *nodes, d.model] + [f"{k}={v}" for k, v in d.params.items()]))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def instance_value(text, name, key="c"):
    """The value of key= on the instance line `name` (a wire estimate such as XCBL15's c=16f), in SI."""
    hits = []
    for _, _, joined in logical_lines(text):
        words = joined.split()
        if words and words[0].lower() == name.lower():
            hits.append(words)
    if len(hits) != 1:
        raise SubstitutionError(f"{len(hits)} lines named {name}; expected one")
    for w in hits[0]:
        if w.lower().startswith(key.lower() + "="):
            return spice_number(w.split("=", 1)[1])
    raise SubstitutionError(f"{name} has no {key}=")


def read_cells(cells_dir):
    """{file stem: text} of every cells/*.sp."""
    cells_dir = Path(cells_dir)
    files = sorted(cells_dir.glob("*.sp"))
    if not files:
        raise SubstitutionError(f"no cells in {cells_dir}")
    return {p.stem: p.read_text() for p in files}
