"""The one-cell deck (benches/onecell.sp): the far cell's storage nodes and flip time in a write, in
a write cut as the wordline closes, and in a read, with the access devices in the kit's quasi-static
PSP form and in its non-quasi-static form.

A command bench of signoff (bench onecell): at the corner that signoff gives, through its header and
netlist, in $SIGNOFF_DIR. For each form it writes the form's device wrappers (the kit's card read from
$PDK_ROOT at run time, never a copy), the extraction's capacitors on the deck's nets (from the drawn
core in $SIGNOFF_NETLIST), runs one transient of four cycles (write 0, read, write 1, read) and then
cut writes whose wordline closes at set fractions of that flip, and prints its figures as
`FORM_NAME = number`. Forms come from $ONECELL_FORMS (default "nqs"), the cuts from $ONECELL_CUTS
(default 0.8,0.85), runs at once from $ONECELL_JOBS (default 1). Any run that fails, or an edge
not found, exits non-zero.

Forms:
  qs      the kit's sg13_lv_nmos and sg13_lv_pmos (psp103va, quasi-static)
  nqs0    the access devices on the kit's plain card declared as pspnqs103va with swnqs = 0
          (the same equations as qs: a check of the wrapper)
  nqs     the access devices on the same card with swnqs = 5 (non-quasi-static channel)
  nqs_pu  as nqs, and the cell's 2 um pull-ups on the PMOS card with swnqs = 5
"""

import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402  (the waveform primitives and the table reader)

DECK = ROOT / "benches" / "onecell.sp"
CARDS = "sg13g2_moslv_parm.lib"

# form -> (access device, pull-up device); the generated wrappers are named sg13_lv_<type>_nqs<swnqs>
FORMS = {
    "qs": ("sg13_lv_nmos", "sg13_lv_pmos"),
    "nqs0": ("sg13_lv_nmos_nqs0", "sg13_lv_pmos"),
    "nqs": ("sg13_lv_nmos_nqs5", "sg13_lv_pmos"),
    "nqs_pu": ("sg13_lv_nmos_nqs5", "sg13_lv_pmos_nqs5"),
}

EDGE = 100e-12          # every source's edge
START = 1e-9            # the first GO edge
GO_WRITE = 4.5e-9       # GO's width in a write: past the slowest flip plus the wordline's delay
GO_READ = 2.0e-9
LEAD = 0.5e-9           # WE and D move this long before GO rises
END = 1.5e-9            # the four-cycle run goes on this long after its last GO falls
CUTS = (0.8, 0.85)      # the cut write's wordline closes at these fractions of the flip ($ONECELL_CUTS)
TAIL = 2e-9             # a cut run goes on this long after GO falls

# A cycle from GO's rise to the next. Shorter cycles would cost the storage node's restore through
# its 2 um pull-up: with 7 ns writes and 4.5 ns reads the high node started write 1 lower and peaked
# 6 mV lower at ss 1.08 V 125 C (1.194 against 1.200 V).
PERIOD = {"W": 8e-9, "R": 8e-9}


class OnecellError(Exception):
    """A run that could not be made or measured."""


# --- the kit's card in the non-quasi-static form ---------------------------------------------------

def card(text, polarity, swnqs):
    """The kit's plain card sg13g2_lv_<polarity>_psp, declared as pspnqs103va with swnqs added and
    named sg13g2_lv_<polarity>_psp_nqs<swnqs>."""
    name = f"sg13g2_lv_{polarity}_psp"
    lines = text.splitlines()
    head = [i for i, line in enumerate(lines) if re.match(rf"\.model\s+{name}\s+psp103va\b", line.strip(), re.I)]
    if len(head) != 1:
        raise OnecellError(f"{CARDS}: {len(head)} cards named {name} of type psp103va")
    block = [lines[head[0]]]
    for line in lines[head[0] + 1:]:
        if not line.lstrip().startswith("+"):
            break
        block.append(line)
    if len(block) < 50:
        raise OnecellError(f"{CARDS}: the card {name} has only {len(block)} lines")
    if any(re.search(r"\bswnqs\b", line, re.I) for line in block):
        raise OnecellError(f"{CARDS}: the card {name} already sets swnqs")
    block[0] = re.sub(rf"{name}\s+psp103va", f"{name}_nqs{swnqs} pspnqs103va", block[0].strip(), flags=re.I)
    block.append(f"+ swnqs = {swnqs}")
    return "\n".join(block)


def wrapper(text, polarity, swnqs):
    """A subcircuit sg13_lv_<polarity>_nqs<swnqs> wrapping the card as the kit's sg13_lv_<polarity>
    wraps its own (the card's expressions read l, w, ng, pre_layout). Junction areas must be given,
    as the project gives them on every device."""
    default_l = "0.34u" if polarity == "nmos" else "0.28u"
    return "\n".join([
        f".subckt sg13_lv_{polarity}_nqs{swnqs} d g s b",
        f"+ w=0.35u l={default_l} ng=1 m=1 as=0 ad=0 pd=0 ps=0 trise=0 rfmode=0 pre_layout=1",
        card(text, polarity, swnqs),
        f"N1 d g s b sg13g2_lv_{polarity}_psp_nqs{swnqs} w=w l=l as='as' ad='ad' pd='pd' ps='ps'"
        " nf='ng' mult='m' dta=trise ngcon=2 delvto=0 factuo=1",
        f".ends sg13_lv_{polarity}_nqs{swnqs}",
    ])


def form_text(form, cards_text):
    """The form's definitions: the wrappers it needs, islant_access and islant_pullup."""
    if form not in FORMS:
        raise OnecellError(f"no form {form!r} (forms: {', '.join(FORMS)})")
    access, pullup = FORMS[form]
    out = [f"* form {form}: access {access}, pull-up {pullup} (generated by benches/onecell.py)"]
    for device in (access, pullup):
        found = re.fullmatch(r"sg13_lv_(nmos|pmos)_nqs(\d)", device)
        if found:
            out.append(wrapper(cards_text, found.group(1), int(found.group(2))))
    for name, device in (("islant_access", access), ("islant_pullup", pullup)):
        out += [f".subckt {name} d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0",
                f"X1 d g s b {device} w={{w}} l={{l}} ng=1 m=1 ad={{ad}} as={{as}} pd={{pd}} ps={{ps}} pre_layout=0",
                f".ends {name}"]
    return "\n".join(out) + "\n"


# --- the extraction's capacitors on the deck's nets -----------------------------------------------

def deck_net(net):
    """The deck's node for a net of the drawn core's extraction, or None for a net the deck lacks
    (its capacitors then go to ground). Column 15 and row 15 are the critical column and row."""
    n = net.lower()
    fixed = {"bl15": "bl", "blb15": "blb", "wl15": "wl", "rwl": "rwl", "vdd": "vdd", "vss": "0",
             "vssa": "vssa", "xarr_xr15_xc15_q": "q", "xarr_xr15_xc15_qb": "qb"}
    if n in fixed:
        return fixed[n]
    found = re.fullmatch(r"(bl|blb)(\d+)", n)
    if found and int(found.group(2)) < 15:
        return found.group(1) + "x"
    found = re.fullmatch(r"wl(\d+)", n)
    if found and int(found.group(1)) < 15:
        return n
    found = re.fullmatch(r"xarr_xr(\d+)_xc(\d+)_(q|qb)", n)
    if found:
        row, col, side = int(found.group(1)), int(found.group(2)), found.group(3)
        if col == 15 and row < 15:
            return f"c{side}{row}"
        if row == 15 and col < 15:
            return f"r{side}{col}"
    return None


def loads(netlist_text, subckt="islant_core"):
    """Capacitor lines on the deck's nets from the extracted subcircuit: a capacitor between two of
    them kept, one from a deck net to a net the deck lacks moved to ground, the rest dropped; summed
    by pair. Between two nets that the deck merges (the other columns' bitlines) nothing is kept."""
    inside, pairs, seen = False, {}, 0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise OnecellError(f"a garbled capacitor in {subckt}: {line.strip()}")
        try:
            value = float(words[3].lower().replace("f", "e-15") if words[3].lower().endswith("f") else words[3])
        except ValueError:
            raise OnecellError(f"a capacitor's value is not a number: {line.strip()}") from None
        seen += 1
        a, b = deck_net(words[1]), deck_net(words[2])
        if a is None and b is None:
            continue
        a, b = a or "0", b or "0"
        if a == b or {a, b} == {"vdd", "0"}:
            continue
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value
    if seen == 0:
        raise OnecellError(f"no capacitor of a subcircuit {subckt} in the netlist")
    for net in ("bl", "blb", "wl", "q", "qb"):
        if not any(net in key for key in pairs):
            raise OnecellError(f"the extraction gives no capacitance on {net}")
    lines = [f"* the extraction's capacitors on the deck's nets ({seen} read; generated by benches/onecell.py)"]
    for k, ((a, b), value) in enumerate(sorted(pairs.items())):
        lines.append(f"CW{k} {a} {b} {value:.6g}")
    return "\n".join(lines) + "\n", pairs


def total(pairs, net):
    return sum(value for key, value in pairs.items() if net in key)


# --- stimulus ------------------------------------------------------------------------------------

def pwl(name, node, start_level, changes, vdd):
    """A PWL source from start_level (0 or 1) with a 100 ps edge at each (time, level)."""
    points, level = [(0.0, start_level)], start_level
    for when, new in sorted(changes):
        if new != level:
            points += [(when, level), (when + EDGE, new)]
            level = new
    body = " ".join(f"{t:.6g} {lv * vdd:.6g}" for t, lv in points)
    return f"V{name} {node} 0 PWL({body})"


def schedule(ops):
    """GO's rise in each cycle, and the run's stop."""
    rises = [START]
    for kind, _ in ops[:-1]:
        rises.append(rises[-1] + PERIOD[kind])
    stop = rises[-1] + (GO_WRITE if ops[-1][0] == "W" else GO_READ) + END
    return rises, stop


def cycles_stimulus(vdd):
    """Write 0, read, write 1, read (the far cell starts at 1): GO, WE, D and their stop."""
    ops = [("W", 0), ("R", None), ("W", 1), ("R", None)]
    rises, stop = schedule(ops)
    go, we, d = [], [], []
    for rise, (kind, data) in zip(rises, ops):
        go += [(rise, 1), (rise + (GO_WRITE if kind == "W" else GO_READ), 0)]
        we += [(rise - LEAD, 1 if kind == "W" else 0)]
        if data is not None:
            d += [(rise - LEAD, data)]
    return [pwl("GO", "sgo", 0, go, vdd), pwl("WE", "swe", 0, we, vdd), pwl("D", "sd", 1, d, vdd)], ops, stop


def cut_stimulus(vdd, width):
    """One write of 1 into the far cell holding 0, GO high for width."""
    go = [(START, 1), (START + width, 0)]
    return [pwl("GO", "sgo", 0, go, vdd), pwl("WE", "swe", 1, [], vdd), pwl("D", "sd", 1, [], vdd)], \
        START + width + TAIL


def preloads(q_far, vdd):
    """.ic: the far cell and row 15 at q_far, column 15's other cells at 0, every bitline high."""
    ic = {"q": q_far, "qb": 1 - q_far, "bl": 1, "blb": 1, "blx": 1, "blbx": 1}
    for k in range(15):
        ic.update({f"cq{k}": 0, f"cqb{k}": 1, f"rq{k}": q_far, f"rqb{k}": 1 - q_far})
    return ".ic " + " ".join(f"v({node})={level * vdd:.6g}" for node, level in ic.items())


def compose(header, netlist, sources, ic, stop):
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    go, we, d = sources
    for key, value in (("GO", go), ("WE", we), ("D", d), ("IC", ic), ("TSTOP", f"{stop:.6g}")):
        if f"@{key}@" not in body:
            raise OnecellError(f"{DECK.name}: no placeholder @{key}@")
        body = body.replace(f"@{key}@", value)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", ".include form.sp", body]) + "\n"


# --- running -------------------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*(error|fatal)|timestep too small|no such vector|simulation\(s\) aborted",
                        re.I | re.M)


def run(text, folder, stop):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as logfile:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=logfile, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise OnecellError(f"{folder}: ngspice exited {result.returncode} (see run.log)")
    bad = ERROR_LINE.search(log_text)
    if bad:
        raise OnecellError(f"{folder}: ngspice said: {log_text[bad.start():].splitlines()[0].strip()}")
    table = measure.read_table(folder / "onecell.txt")
    if table["time"][-1] < stop * (1 - 1e-4):
        raise OnecellError(f"{folder}: the run ends at {table['time'][-1]:.4g} s, before {stop:.4g} s")
    return table


# --- measurements (arrays in, figures out; tests/test_onecell.py) ---------------------------------

def extremes(t, v, start):
    inside = t >= start
    return float(np.max(v[inside])), float(np.min(v[inside]))


def cycle_figures(table, ops, vdd):
    """The four-cycle run: each write's flip (wordline 50% rise to Q and QB crossing), the wordline's
    delays after GO, each read's bitline bump and low node's rise, and the extremes of the far cell's
    and the neighbours' storage nodes after the first ns."""
    t = table["time"]
    go, wl = table["v(go)"], table["v(wl)"]
    q, qb = table["v(q)"], table["v(qb)"]
    fig, flips, delays = {}, {}, {}
    state = 1
    rises, _ = schedule(ops)
    bounds = [rise - LEAD for rise in rises] + [t[-1]]
    for k, (kind, data) in enumerate(ops):
        start, stop = bounds[k], bounds[k + 1]
        go_rise = measure.crossing(t, go, vdd / 2, "rise", start, stop)
        go_fall = measure.crossing(t, go, vdd / 2, "fall", start, stop)
        wl_rise = measure.crossing(t, wl, vdd / 2, "rise", start, stop)
        wl_fall = measure.crossing(t, wl, vdd / 2, "fall", start, stop)
        if None in (go_rise, go_fall, wl_rise, wl_fall):
            raise OnecellError(f"cycle {k + 1}: GO or the wordline made no full pulse")
        if kind == "W":
            delays.setdefault("rise", wl_rise - go_rise)
            delays.setdefault("fall", wl_fall - go_fall)
            cross = measure.crossing(t, q - qb, 0.0, "rise" if data else "fall", wl_rise, stop)
            flips[data] = None if cross is None else cross - wl_rise
            state = data
        else:
            # the side that holds 0 is the one the read disturbs: Q and BL when the cell holds 0
            node, line = (q, table["v(bl)"]) if state == 0 else (qb, table["v(blb)"])
            window = (t >= go_rise) & (t <= wl_fall)
            bump = np.max(line[window]) - measure.value_at(t, line, go_rise)
            rise = np.max(node[window]) - measure.value_at(t, node, go_rise)
            fig[f"read{state}_bump_mv"] = bump * 1e3
            fig[f"read{state}_rise_mv"] = rise * 1e3
    fig["found_flip"] = int(all(f is not None for f in flips.values()) and len(flips) == 2)
    if fig["found_flip"]:
        fig["flip0_ns"], fig["flip1_ns"] = flips[0] * 1e9, flips[1] * 1e9
        fig["flip_ns"] = max(flips.values()) * 1e9
    fig["go_wl_rise_ns"], fig["go_wl_fall_ns"] = delays["rise"] * 1e9, delays["fall"] * 1e9
    fig["read_bump_mv"] = max(fig["read0_bump_mv"], fig["read1_bump_mv"])
    fig["read_rise_mv"] = max(fig["read0_rise_mv"], fig["read1_rise_mv"])
    high, low = zip(*(extremes(t, table[n], 1e-9) for n in ("v(q)", "v(qb)")))
    fig["write_max_v"], fig["write_min_v"] = max(high), min(low)
    others = [n for n in table if re.fullmatch(r"v\((cq|cqb|rq|rqb)\d+\)", n)]
    if not others:
        raise OnecellError("the table holds no neighbour's storage node")
    high, low = zip(*(extremes(t, table[n], 1e-9) for n in others))
    fig["neighbour_max_v"], fig["neighbour_min_v"] = max(high), min(low)
    return fig


def cut_width(fraction, flip, rise_delay, fall_delay):
    """GO's width that closes the wordline (50%) at fraction of the flip after it opened."""
    width = rise_delay + fraction * flip - fall_delay
    # A wordline closes no sooner than its own fall delay after it opened, so a cut earlier than that
    # is no write at all: GO then stays up until the wordline is half open, the earliest cut there is.
    width = max(width, rise_delay)
    if width <= 2 * EDGE:
        raise OnecellError(f"a cut at {fraction} of a {flip:.3g} s flip needs GO {width:.3g} s wide")
    return width


def cut_figures(table, vdd):
    """The far cell's highest and lowest node in a cut write, and whether it ended flipped; the
    wordline must have opened and closed."""
    t = table["time"]
    opened = measure.crossing(t, table["v(wl)"], vdd / 2, "rise", t[0], t[-1])
    closed = None if opened is None else measure.crossing(t, table["v(wl)"], vdd / 2, "fall", opened, t[-1])
    if closed is None:
        raise OnecellError("a cut write's wordline made no full pulse")
    high, low = zip(*(extremes(t, table[n], START / 2) for n in ("v(q)", "v(qb)")))
    diff_end = table["v(q)"][-1] - table["v(qb)"][-1]
    return max(high), min(low), int(diff_end > 0)


def run_form(form, env, cards_text, wires, jobs_folder, cuts=CUTS):
    vdd = env["vdd"]
    folder = jobs_folder / form
    started = time.time()
    definitions = form_text(form, cards_text)

    def simulate(name, sources, ic, stop):
        sub = folder / name
        sub.mkdir(parents=True, exist_ok=True)
        (sub / "form.sp").write_text(definitions)
        (sub / "loads.sp").write_text(wires)
        return run(compose(env["header"], env["netlist"], sources, ic, stop), sub, stop)

    sources, ops, stop = cycles_stimulus(vdd)
    fig = cycle_figures(simulate("cycles", sources, preloads(1, vdd), stop), ops, vdd)
    if not fig["found_flip"]:
        return fig | {"seconds": time.time() - started}

    # cut writes of 1, as the write bench's fifth cycle
    cut_high, cut_low = [], []
    for k, fraction in enumerate(cuts):
        width = cut_width(fraction, fig["flip1_ns"] * 1e-9, fig["go_wl_rise_ns"] * 1e-9, fig["go_wl_fall_ns"] * 1e-9)
        sources, stop = cut_stimulus(vdd, width)
        high, low, flipped = cut_figures(simulate(f"cut{k}", sources, preloads(0, vdd), stop), vdd)
        fig[f"cut{k}_max_v"], fig[f"cut{k}_min_v"], fig[f"cut{k}_flipped"] = high, low, flipped
        fig[f"cut{k}_fraction"] = (width - fig["go_wl_rise_ns"] * 1e-9 + fig["go_wl_fall_ns"] * 1e-9) / (fig["flip1_ns"] * 1e-9)
        cut_high.append(high)
        cut_low.append(low)
    fig["cut_max_v"], fig["cut_min_v"] = max(cut_high), min(cut_low)
    fig["node_max_v"] = max(fig["write_max_v"], fig["cut_max_v"])
    fig["node_min_v"] = min(fig["write_min_v"], fig["cut_min_v"])
    fig["seconds"] = time.time() - started
    return fig


def environment():
    try:
        env = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
               "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        raise OnecellError(f"signoff's environment is incomplete ({error}): run through signoff") from None
    for key in ("header", "netlist"):
        if not env[key].is_file():
            raise OnecellError(f"$SIGNOFF_{key.upper()}: no file {env[key]}")
    return env


ORDER = ["found_flip", "flip_ns", "flip0_ns", "flip1_ns", "node_max_v", "node_min_v", "write_max_v", "write_min_v",
         "cut_max_v", "cut_min_v", "read_bump_mv", "read_rise_mv", "neighbour_max_v", "neighbour_min_v",
         "go_wl_rise_ns", "go_wl_fall_ns", "seconds"]


LABELS = {
    "flip_ns": "flip, the slower write (wordline 50% to Q and QB crossing), ns",
    "flip0_ns": "flip writing 0, ns", "flip1_ns": "flip writing 1, ns",
    "node_max_v": "highest storage node, any case, V", "node_min_v": "lowest storage node, any case, V",
    "write_max_v": "highest, full writes and reads, V", "write_min_v": "lowest, full writes and reads, V",
    "cut_max_v": "highest, cut writes, V", "cut_min_v": "lowest, cut writes, V",
    "read_bump_mv": "read: bitline bump on the 0 side, mV",
    "read_rise_mv": "read: low node's peak above its level at GO's rise, mV",
    "neighbour_max_v": "neighbours' highest node, V", "neighbour_min_v": "neighbours' lowest node, V",
    "go_wl_rise_ns": "GO to wordline rise, ns", "go_wl_fall_ns": "GO to wordline fall, ns",
    "seconds": "seconds of the form's runs",
}


def record(folder, out):
    """runs/onecell.md from a run of make onecell: one column a form."""
    logs = sorted(Path(folder).glob("spec/onecell/*/command.log"))
    if len(logs) != 1:
        raise OnecellError(f"{folder}: {len(logs)} command logs of bench onecell, not one")
    figures, note = {}, ""
    for line in logs[0].read_text().splitlines():
        if line.startswith("# "):
            note = line[2:]
            continue
        name, _, value = line.partition(" = ")
        form, _, figure = name.partition("_")
        for known in sorted(FORMS, key=len, reverse=True):
            if name.startswith(known + "_"):
                form, figure = known, name[len(known) + 1:]
                break
        else:
            raise OnecellError(f"{logs[0]}: a line of no form: {line}")
        figures.setdefault(form, {})[figure] = float(value)
    forms = [f for f in FORMS if f in figures]
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [
        "# The one-cell deck in the kit's PSP forms",
        "",
        f"Generated by `make onecell` (benches/onecell.py --record) from bench onecell at {logs[0].parent.name}"
        f" (ff 1.32 V 125 C), tree {commit or 'unknown'}: the macro's schematic decoder, timing, footer, sense"
        f" amplifier and write drivers, a cell of islant_bitcell's devices, and the drawn core's extracted"
        f" capacitors on the deck's nets ({note}). Forms: qs the kit's sg13_lv_nmos (quasi-static); nqs0 the"
        " kit's plain card as pspnqs103va at swnqs = 0 on the access devices; nqs the same at swnqs = 5;"
        " nqs_pu as nqs with the pull-ups' card at swnqs = 5 too.",
        "",
        "| figure | " + " | ".join(forms) + " |",
        "|---|" + "---|" * len(forms),
    ]
    labels = dict(LABELS)
    for k in range(9):
        fractions = {figures[f].get(f"cut{k}_fraction") for f in forms} - {None}
        if len(fractions) == 1:
            labels[f"cut{k}_min_v"] = f"lowest, cut at {fractions.pop():g} of the flip, V"
    for figure, label in labels.items():
        if any(figure in figures[f] for f in forms):
            cells = [f"{figures[f][figure]:.4g}" if figure in figures[f] else "" for f in forms]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) == 4 and argv[1] == "--record":
        try:
            record(argv[2], argv[3])
        except OnecellError as error:
            print(f"onecell.py: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: onecell.py  (through signoff; forms from $ONECELL_FORMS) | onecell.py --record RUN OUT",
              file=sys.stderr)
        return 2
    try:
        env = environment()
        forms = [f.strip() for f in os.environ.get("ONECELL_FORMS", "nqs").split(",") if f.strip()]
        unknown = [f for f in forms if f not in FORMS]
        if not forms or unknown:
            raise OnecellError(f"forms {unknown or forms} (known: {', '.join(FORMS)})")
        jobs = int(os.environ.get("ONECELL_JOBS", "1"))
        cuts = tuple(float(c) for c in os.environ.get("ONECELL_CUTS", ",".join(map(str, CUTS))).split(","))
        if not cuts or not all(0 < c <= 1.5 for c in cuts):
            raise OnecellError(f"cut fractions {cuts}: each above 0 and at most 1.5")
        cards = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models" / CARDS
        if not cards.is_file():
            raise OnecellError(f"no kit card file {cards}")
        cards_text = cards.read_text(errors="replace")
        wires, pairs = loads(env["netlist"].read_text(errors="replace"))
        print(f"# extraction: bl {total(pairs, 'bl') * 1e15:.2f} fF, wl {total(pairs, 'wl') * 1e15:.2f} fF, "
              f"q {total(pairs, 'q') * 1e15:.3f} fF, qb {total(pairs, 'qb') * 1e15:.3f} fF of wire", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            futures = {f: pool.submit(run_form, f, env, cards_text, wires, env["dir"], cuts) for f in forms}
            results = {f: futures[f].result() for f in forms}
    except (OnecellError, measure.MeasureError) as error:
        print(f"onecell.py: {error}", file=sys.stderr)
        return 1
    failed = False
    for form in forms:
        fig = results[form]
        for name in ORDER + sorted(k for k in fig if re.match(r"(cut\d+|read[01])_", k)):
            if name in fig:
                print(f"{form}_{name} = {fig[name]:.6g}")
        failed |= not fig["found_flip"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
