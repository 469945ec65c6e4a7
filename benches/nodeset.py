"""Operating-point guesses for the benches that start from preloads (make nodeset).

Why: at 1.0 V and -40 C most of the idle macro's internal nodes (the stacks of the Q latches' and
flip-flops' gates, VSSA, VWL) hang on subthreshold currents of femtoamperes, and ngspice's Newton
iteration from its default start fails on them ("singular matrix"). Its gmin and source stepping
then succeed or fail by the mismatch draw: in the CI run of b96d81b, 7 of 20 lowv samples stopped
and one more converged by the transient fallback with its preloads lost (DESIGN_NOTES.md, "lowv at
-40 C"). A .nodeset of every circuit node, taken from the same deck's converged operating point
with nominal devices, starts Newton next to the answer: ngspice holds the nodes there for the first
iterations only, then releases them, so the operating point is still the circuit's own.

For each bench this writes benches/nodeset/BENCH.sp (committed; its header names this script and
digests its inputs) from one ngspice run of the bench's own deck: typical models, nominal devices,
-40 C (where the operating point is hardest), the deck's own vdd, the control block replaced by a
10 ps transient whose first point is the operating point with the preloads. Values are written in
units of vdd, so the guesses follow a bench run at another supply; for a bench with the parameter
pat (lowv: pat = 1 inverts every preload), a second run at pat = 1 gives each node the form
a + pat * (b - a). Ports of nothing but guesses: a stale file only slows the operating point or
lets it fail loudly (tests/test_nodeset.py checks the digests).

    .venv/bin/python benches/nodeset.py [BENCH ...]
"""
import hashlib
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tables.ngspice import NgspiceError, check_log, pdk_root, run_deck  # noqa: E402

BENCHES = ("lowv", "read", "write", "rw", "power", "core")
TEMP = -40
# the bench decks' own netlists: a change in any of them changes the operating point
NETLISTS = ("cells/*.sp", "benches/islant_crit.sp")
# read and write run the critical deck generated from the drawn core's extraction (make crit,
# build/crit/, not committed): its wrapper, its generator and the drawing it is extracted from stand
# for it, since the generated file itself is not in the repository
GENERATED = ("benches/islant_crit_ext.sp", "benches/crit_from_ext.py", "signoff/islant_core.toml", "layout/*.py")
# rw and power hold the drawn core inside islant_macro (xmac.xcore): signoff simulates its extraction,
# whose flat net names the benches' preloads use (benches/stimulus.py), so their guesses come from the
# same extraction (build/extracted/islant_core.spice, made by make crit; not committed): the drawing
# and its configuration stand for it
DRAWN = ("signoff/islant_core.toml", "layout/*.py")
EXTRACTED = ("rw", "power")
EXTRA = {"read": GENERATED, "write": GENERATED, "core": GENERATED, "rw": DRAWN, "power": DRAWN}
KIT_LIBS = ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
            "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")
LEAVES = ("islant_bitcell", "islant_replica", "islant_sense", "islant_wdrv", "islant_decoder",
          "islant_timing", "islant_footer")


def inputs(bench, root=ROOT):
    """The files a bench's guesses rest on, in a fixed order."""
    files = [root / "benches" / f"{bench}.sp", root / "benches" / "stim" / f"{bench}.sp"]
    for pattern in NETLISTS + EXTRA.get(bench, ()):
        files += sorted(root.glob(pattern))
    return files


def digest(bench, root=ROOT):
    h = hashlib.sha256()
    for path in inputs(bench, root):
        h.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return h.hexdigest()


def _body(bench, root=ROOT):
    """The bench deck without its control block, its .end and its own nodeset; .include paths
    made absolute; and its vdd."""
    deck = root / "benches" / f"{bench}.sp"
    lines, vdd, inside = [], None, False
    for line in deck.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            inside = True
        if inside:
            inside = not low.startswith(".endc")
            continue
        if low == ".end" or (low.startswith(".include") and "nodeset/" in low):
            continue
        m = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if m:
            line = f".include {(deck.parent / m.group(1)).resolve()}"
        m = re.match(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line.strip(), re.IGNORECASE)
        if m:
            vdd = float(m.group(1))
        lines.append(line)
    if vdd is None:
        raise NgspiceError(f"{deck}: no '.param vdd=number' line")
    return lines, vdd


def deck_text(bench, root=ROOT, kit=None):
    """The operating-point deck of a bench, and its vdd and whether it has the parameter pat."""
    kit = Path(kit) if kit else pdk_root() / "ihp-sg13g2"
    body, vdd = _body(bench, root)
    inverted = any(re.match(r"\.param\s+pat\s*=", l.strip(), re.IGNORECASE)
                   for l in (root / "benches" / "stim" / f"{bench}.sp").read_text().splitlines())
    options = tomllib.loads((root / "signoff" / "islant.toml").read_text())["spice"]["options"]
    models = kit / "libs.tech" / "ngspice" / "models"
    text = [f"* operating point of bench {bench}: typ, {TEMP} C, vdd {vdd:g} V (benches/nodeset.py)"]
    text += [f".lib {models / lib.split()[0]} {lib.split()[1]}" for lib in KIT_LIBS]
    text += [f".option {options}", f".temp {TEMP}", f".param vdd={vdd:g}",
             f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"]
    if bench in EXTRACTED:
        # ngspice keeps a subcircuit's first definition: the extraction before the schematic's
        core = root / "build" / "extracted" / "islant_core.spice"
        if not core.is_file():
            raise NgspiceError(f"{core} is missing: make crit extracts the drawn core")
        text += [f".include {core}"]
    text += [f".include {root / 'cells' / (cell + '.sp')}" for cell in LEAVES]
    text += [f".include {root / 'build' / 'ctrl' / 'islant_go.sp'}"]
    text += body
    # A transient of one 10 ps step: its first point is the operating point with the preloads, the
    # same for any step. With 1 ps, the core bench's deck (the whole macro beside the critical deck)
    # stopped at its first step ("timestep too small; initial timepoint"), its operating point found.
    text += [".control", "set filetype=ascii", "tran 10p 10p", "write op0.raw all"]
    if inverted:
        text += ["alterparam pat=1", "reset", "tran 10p 10p", "write op1.raw all"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n", vdd, inverted


def accepted_log(text, where):
    """check_log, except that ngspice's first Newton attempt may report a singular matrix when a
    gmin or source stepping then completes: that point is converged. A transient fallback or a
    failed stepping of every kind still fails."""
    if re.search(r"stepping completed", text, re.IGNORECASE):
        text = "\n".join(l for l in text.splitlines()
                         if not re.match(r"\s*warning: singular matrix", l, re.IGNORECASE))
    check_log(text, where)


def node_values(raw):
    """{node: voltage at the first point} for every circuit node of a parsed raw plot; device
    models' internal nodes (names with '#') and branch currents are left out."""
    values = {}
    for name, data in raw.items():
        if name.startswith("_"):
            continue
        m = re.fullmatch(r"v\((.+)\)", name)
        if not m or "#" in name:
            continue
        values[m.group(1)] = float(data[0])
    if not values:
        raise NgspiceError("the operating point has no node voltages")
    return values


def nodeset_lines(vdd, first, second=None):
    """.nodeset lines in units of vdd; with a second (pat = 1) point, a + pat * (b - a)."""
    if second is not None and set(second) != set(first):
        raise NgspiceError("the two operating points do not name the same nodes")
    lines = []
    for node in sorted(first):
        a = first[node] / vdd
        if second is None or abs(second[node] / vdd - a) < 1e-9:
            lines.append(f".nodeset v({node})={{vdd*{a:.6g}}}")
        else:
            lines.append(f".nodeset v({node})={{vdd*({a:.6g}+pat*({second[node] / vdd - a:.6g}))}}")
    return lines


# The core bench holds the drawn core at its top (xcore), where a signoff run simulates its
# extraction: there a net has the schematic's name (x1/n as x1_n) only where LVS matched it one to
# one (the replica column's 16 QB nets, alike, keep Magic's names), and ngspice stops at a .nodeset
# of an expression on a node that does not exist ("syntax error"). So that bench's guesses inside
# xcore keep only the nets of the extraction (build/extracted/islant_core.spice, which make crit
# writes); they serve the schematic too.
TOP_CORE = {"core": ("xcore", "build/extracted/islant_core.spice")}
# A net that LVS could not name one to one keeps Magic's name, taken from its place
# (net_50_45_16_71: the replica column's 16 alike QB nets, in the extraction and in the critical
# deck generated from it); the name moves with the drawing, so a guess for it would void the next
# run on a redrawn core. No bench gets guesses for such nets.
ANONYMOUS = re.compile(r"(?:^|[._])net_\d+(?:_\d+)+$", re.IGNORECASE)


def named_only(values):
    """values less the nets that Magic named by their place (ANONYMOUS)."""
    return {node: v for node, v in values.items() if not ANONYMOUS.search(node)}


def extracted_nets(path):
    """The nets of an extracted cell's flat .subckt, lower case: its ports and every device's and
    wire's nodes (a subcircuit's words before its model and parameters)."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: no extraction (make crit writes it)")
    nets, inside = set(), False
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = True
            nets.update(w.lower() for w in words[2:] if "=" not in w)
        elif first == ".ends":
            inside = False
        elif inside and first[0] == "x":
            nets.update(w.lower() for w in [w for w in words[1:] if "=" not in w][:-1])
        elif inside and first[0] in "rc":
            nets.update(w.lower() for w in words[1:3])
    if not nets:
        raise NgspiceError(f"{path}: no .subckt with nets")
    return nets


def drawn_only(values, instance, nets):
    """values less the nodes inside instance (instance.a.b.n) whose flat name (a_b_n) is none of
    nets; nodes outside instance stay."""
    head = instance.lower() + "."
    return {node: v for node, v in values.items()
            if not node.lower().startswith(head) or node[len(head):].lower().replace(".", "_") in nets}


def write(bench, out_dir, work, root=ROOT):
    text, vdd, inverted = deck_text(bench, root)
    outputs = ["op0.raw"] + (["op1.raw"] if inverted else [])
    result = run_deck(Path(work) / bench, text, outputs, timeout=1800, log_check=accepted_log)
    first = node_values(result["op0.raw"])
    second = node_values(result["op1.raw"]) if inverted else None
    first, second = named_only(first), (named_only(second) if second is not None else None)
    if bench in TOP_CORE:
        instance, extraction = TOP_CORE[bench]
        nets = extracted_nets(root / extraction)
        first = drawn_only(first, instance, nets)
        second = drawn_only(second, instance, nets) if second is not None else None
    head = [f"* Operating-point guesses of bench {bench}: generated by benches/nodeset.py (make nodeset)",
            f"* from the bench's own deck at typ, {TEMP} C, vdd {vdd:g} V, nominal devices; edit that, not",
            "* this file. Guesses only: ngspice holds each node here for its first iterations, then",
            "* releases it. Values in units of vdd" + ("; pat = 1 inverts the preloads." if inverted else "."),
            f"* inputs sha256 {digest(bench, root)}"]
    path = Path(out_dir) / f"{bench}.sp"
    path.write_text("\n".join(head + nodeset_lines(vdd, first, second)) + "\n")
    return path, len(first)


def main(argv):
    benches = argv or list(BENCHES)
    for bench in benches:
        if bench not in BENCHES:
            sys.exit(f"nodeset: no bench {bench!r}; benches: {', '.join(BENCHES)}")
    out = ROOT / "benches" / "nodeset"
    out.mkdir(exist_ok=True)
    for bench in benches:
        path, count = write(bench, out, ROOT / "build" / "nodeset")
        print(f"nodeset: {path.relative_to(ROOT)}: {count} nodes")


if __name__ == "__main__":
    main(sys.argv[1:])
