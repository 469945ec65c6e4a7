"""The sizer's column deck: one column of the macro with everything that times it, generated for one
point from the cells as they are in cells/ (copied into the point's folder with the sizes
substituted by device name), and run at each corner in a folder of its own.

What the deck holds (names as in the netlist below):
  - the critical column: 16 islant_bitcell on BL/BLB, the read cell in row 15 (XC15, word line
    WL15), rows 0 to 14 with their word lines low, all holding the data that leaks most against the
    first read (XC0_14: the 15 cells, identical in nodes and state, as one copy of islant_bitcell
    whose devices carry the kit's multiplier m = 15); the bitline wires of the schematic critical
    deck (benches/islant_crit.sp XCBL15, XCBLB15) and the periphery's end (islant_periph XCE_BL15);
  - one islant_sense (XSA) and one islant_wdrv (XWD) on that column; Q loaded by the D pin's gates
    of sg13g2_dfrbpq_1 (the architecture's next stage) and 20 fF of wire;
  - the replica column, islant_replica with its K_REP as the point sets it (XREP: the copy in which
    each group of identical instances on identical nodes, the forced cells, the load cells and the
    dummy word-line cells, is one instance with m = its count), and its logic, islant_rlogic with its
    SAE driver as the point sets it (XRL); RWL and RBL carry the array's estimated wires of the
    schematic critical deck (benches/islant_crit.sp) and the periphery's;
    SAE also carries the other 15 sense amplifiers' SAE gates (sizer_sae_load15: islant_sense's
    devices on SAE at the point's sizes, m = 15), and its wire (islant_periph XCSAE);
  - the word-line driver of row 15 (islant_decoder's NAND3 and inverter of WL15, its predecode
    inputs tied high as a selected row's are) and RWL's identical driver, with whatever of the
    decoder they share (as found: the header on the drivers' supply VWL and its gate inverter on
    PRE_N) and the other 15 rows' devices on the shared nets as unselected rows hold them; WL15
    carries 15 more cells' gate load (islant_wlload, m = 15) and the row's wire (islant_crit XCWL15);
  - islant_timing (XTIM) for WLEN, WEN and PRE_N, with the gate loads the other 15 columns put on
    PRE_N and WEN and the other 15 rows' NAND3s put on WLEN (m = 15 each);
  - the array's ground VSSA through islant_footer when cells/ has it (with islant_array's VSSA wire
    estimate), else VSSA tied to VSS;
  - GO from the controller's own GO flop and clear logic (build/ctrl/islant_go.sp) with DONE
    connected, CLK through sg13g2_buf_2 and sg13g2_buf_8, RST_N, ME, WE and D through sg13g2_buf_2
    from 100 ps PWL edges.
An instance with m = n stands for n identical instances with identical nodes: with nominal models
(no mismatch) the two are the same circuit (checked at fs 1.08 V, -40 and 125 C: every figure equal
to five digits, in 0.64 of the time; sizer/README.md).
The cycle: read of the row-15 cell holding 1 with Q preloaded to 0 (so Q must rise, R7; rows 0 to
14 hold 0, whose access devices leak BL down, against this read), write 0, read 0 (Q must fall). D
is the opposite of the word read during reads (R2: a write driver that fired would flip the cell).
Supplies: VCOL (the column: cells, sense amplifier, write driver), VREP (the replica), VTIM (the
timing block), VDEC (word-line drivers, footer, the gate loads' rails) and VDDC (controller side).
"""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tables.ngspice import pdk_root

from . import cells as C

ROOT = Path(__file__).resolve().parent.parent

# --- the cycle -----------------------------------------------------------------------------------
EDGE = 100e-12          # every source's edge (architecture: loads and sources)
RST_RISE = 0.2e-9       # RST_N rises (GO flop cleared before it)
ME_RISE = 0.4e-9
FIRST = 1.0e-9          # the first rising CLK source edge
# The cycles: read 1, write 0, read 0. The write keeps the product's 10 ns cycle (its window follows
# the write replica: at ss 1.08 V 125 C DONE falls about 9 ns after the edge); a
# read ends (DONE low) within 5 ns there, so the reads get 6.5 ns.
PERIODS = (6.5e-9, 10.0e-9, 6.5e-9)
N_CYCLES = len(PERIODS)
TSTEP = 50e-12          # transient print step (and so the largest step)
Q_WIRE_F = 20e-15       # each Q's wire (architecture: loads and sources)
SAVED = ("v(clk)", "v(go)", "v(done)", "v(wlen)", "v(wl15)", "v(rwl)", "v(sae)", "v(bl)", "v(blb)",
         "v(q)", "v(pre_n)", "v(wen)", "v(xc15.q)", "v(xc15.qb)", "i(vcol)", "i(vrep)", "i(vtim)")
QLOAD_CELL = "sg13g2_dfrbpq_1"   # Q's next stage; its D pin's gates are the load (architecture)
LOAD_COPIES = 15        # the other 15 columns (sense, write driver) and rows (NAND3, cells on WL15)
# the sources' buffers, the Q load, and the cells of build/ctrl/islant_go.sp (the GO flop and its clear)
STDCELLS = ("sg13g2_buf_2", "sg13g2_buf_8", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_a21oi_2", "sg13g2_inv_1",
            "sg13g2_tiehi")


def groups(runs):
    """The corner runs grouped into ngspice processes: runs at the same process, supply and wire
    corners differ only in temperature and share one process (and one netlist parse); the second
    run's `option temp` then gives the same figures as a deck of its own (checked on sf_125 at the
    first cut, to the fourth digit)."""
    out = {}
    for c in runs.values():
        out.setdefault((c.process, c.vdd, c.res, c.cap), []).append(c)
    return list(out.values())


def raw_name(corner):
    return f"{corner.name}.raw"

# The corner runs: name -> (the specification's corner, overrides). Objective at ss 1.08 V 125 C;
# split at sf and fs, 1.08 V, at both ends of the temperature range (R13); energy at typ.
CORNER_RUNS = {
    "ss_125": ("slow_cold", {"temp": 125.0}),
    "sf_m40": ("sf_cold", {}),
    "sf_125": ("sf_cold", {"temp": 125.0}),
    "fs_m40": ("fs_hot", {"temp": -40.0}),
    "fs_125": ("fs_hot", {}),
    "typ": ("typ", {}),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def describe(self):
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} C (res {self.res}, cap {self.cap})"


def corners(limits=ROOT / "signoff" / "islant.limits.toml"):
    """{run name: Corner} from the specification's locked corners, with the runs' overrides."""
    spec = tomllib.loads(Path(limits).read_text())
    table = {c["name"]: c for c in spec["corner"]}
    out = {}
    for run, (base, over) in CORNER_RUNS.items():
        if base not in table:
            raise KeyError(f"corner {base} is not in {limits}")
        c = dict(table[base], **over)
        out[run] = Corner(run, c["process"], float(c["vdd"]), float(c["temp"]),
                          c.get("res", "typ"), c.get("cap", "typ"))
    return out


# The sizer's own changes to the project's simulator options, for a deck of seconds (measured on
# the first cut at ss 1.08 V 125 C against the project's options, sizer/README.md): reltol 1e-3
# and trtol 25 halve the time points, moving the access by 0.6% and the split by 0.3 mV. noopiter
# takes the operating point straight to gmin stepping, where every run's direct Newton attempt
# ended anyway; that attempt's first step now and then met a singular matrix (at BL, or at a PSP
# device's noise node) which tables/ngspice.py rightly refuses. (gminsteps=0, source stepping
# alone, failed at sf 1.08 V -40 C.)
SIZER_OPTIONS = {"reltol": "1e-3", "trtol": "25", "noopiter": None}


def spice_options(config=ROOT / "signoff" / "islant.toml", overrides=SIZER_OPTIONS):
    """The project's simulator options ([spice] options of signoff/islant.toml), so the column deck
    runs as the benches do, with the sizer's overrides."""
    words = tomllib.loads(Path(config).read_text())["spice"]["options"].split()

    def word(k, v):
        return k if v is None else f"{k}={v}"

    out, seen = [], set()
    for w in words:
        key = w.split("=", 1)[0].lower()
        if key in overrides:
            w = word(key, overrides[key])
        seen.add(key)
        out.append(w)
    out += [word(k, v) for k, v in overrides.items() if k not in seen]
    return " ".join(out)


def edges():
    """The rising CLK source edges: one a cycle and one more, where the last read's Q is sampled."""
    out = [FIRST]
    for p in PERIODS:
        out.append(out[-1] + p)
    return out


def t_stop():
    return edges()[-1] + 0.3e-9


# --- the cells, sized ----------------------------------------------------------------------------

def sized_cells(texts, sizes):
    """(texts with the point's sizes, [(file, subckt, device, old, new)]: widths in um, K_REP as a
    count). texts: {stem: text} as read from cells/; every substitution must match
    (cells.SubstitutionError otherwise)."""
    t = dict(texts)
    done = []

    def setw(stem, sub, dev, w):
        old = C.width(t[stem], sub, dev)
        t[stem] = C.set_width(t[stem], sub, dev, w)
        done.append((stem, sub, dev, old, w))

    for stem in ("islant_replica", "islant_rlogic", "islant_sense", "islant_wdrv"):
        if stem not in t:
            raise C.SubstitutionError(f"cells/{stem}.sp is missing")
    rep = t["islant_replica"]
    k_old = C.k_rep(rep)
    t["islant_replica"] = C.set_k_rep(rep, int(sizes["k_rep"]))
    done.append(("islant_replica", "islant_replica", "K_REP", k_old, int(sizes["k_rep"])))
    sub, n, p = C.sae_driver(texts["islant_rlogic"])
    ratio = n.um("w") / p.um("w")
    setw("islant_rlogic", sub, p.name, sizes["w_sae_p_um"])
    setw("islant_rlogic", sub, n.name, sizes["w_sae_p_um"] * ratio)
    sense = texts["islant_sense"]
    load_ratio = C.width(sense, "islant_sense", "XLP1") / C.width(sense, "islant_sense", "XLN1")
    for dev in ("XLN1", "XLN2"):
        setw("islant_sense", "islant_sense", dev, sizes["w_latch_um"])
    for dev in ("XLP1", "XLP2"):
        setw("islant_sense", "islant_sense", dev, sizes["w_latch_um"] * load_ratio)
    setw("islant_sense", "islant_sense", "XTL", sizes["w_tail_um"])
    for dev in ("XB1", "XB2", "XC1", "XC2"):
        setw("islant_wdrv", "islant_wdrv", dev, sizes["w_wdrv_um"])
    return t, done


def _ports(texts, subckt):
    for text in texts.values():
        subs = C.subckts(text)
        if subckt in subs:
            return subs[subckt].ports
    raise C.SubstitutionError(f"no .subckt {subckt} in the cells")


def instance(texts, name, subckt, nets):
    """An instance line with its ports connected by name: nets maps port names (any case) to nets;
    a port that nets does not name fails, so a change of a cell's interface cannot pass unseen."""
    low = {k.lower(): v for k, v in nets.items()}
    ports = _ports(texts, subckt)
    missing = [p for p in ports if p.lower() not in low]
    if missing:
        raise C.SubstitutionError(f"{name}: no net for port(s) {missing} of {subckt} (ports {ports})")
    return " ".join([name] + [low[p.lower()] for p in ports] + [subckt])


def support(texts, stdcells):
    """sizer_column.sp: the word-line drivers taken from islant_decoder, the gate loads of the other
    15 columns and rows taken from islant_sense, islant_wdrv, islant_decoder and islant_replica (at
    the sizes in texts, each as one instance 15 times as wide, as islant_crit's islant_wlload15),
    and the kit's standard cells the deck uses."""
    dec = texts["islant_decoder"]
    drv, notes = word_line_drivers(dec)
    out = ["* sizer_column.sp: generated by sizer/deck.py for one point of make size; not a cell.", drv,
           C.multiplied(texts["islant_replica"], "islant_wlload", "sizer_wlload15", LOAD_COPIES),
           C.multiplied(texts["islant_bitcell"], "islant_bitcell", "sizer_bitcell15", LOAD_COPIES)]
    rep, counts = C.merged(texts["islant_replica"], "islant_replica", "sizer_replica")
    out.append(rep)
    row = [d for d in C.devices(dec, "islant_decoder") if d.name.lower().endswith("_wl15")]
    predecode = notes["predecode_tied_high"]
    wlen_row = [d.name for d in row if d.nodes[1].upper() == "WLEN"]
    loads = {"sizer_wlload15": ["islant_wlload"]}
    for name, stem, pin, keep in (
            ("sizer_sae_load15", "islant_sense", "SAE", None),
            ("sizer_pre_load15", "islant_sense", "PRE_N", None),
            ("sizer_wen_load15", "islant_wdrv", "WEN", None),
            ("sizer_wlen_load15", "islant_decoder", "WLEN", wlen_row)):
        text, names = C.gate_load(texts[stem], stem, pin, name, keep, LOAD_COPIES)
        out.append(text)
        loads[name] = names
    out.append("* the kit's standard cells that the deck uses, from " + str(stdcells))
    std = C.stdcell_subckts(stdcells, STDCELLS)
    out.append(std)
    qload, names = C.gate_load(std, QLOAD_CELL, "D", "sizer_qload")
    out.append(qload)
    loads["sizer_qload"] = [f"{QLOAD_CELL} {n}" for n in names]
    return "\n".join(out) + "\n", dict(notes, loads=loads, replica_merged=counts)


ROW, RWL_SUFFIX = "_WL15", "_RWL"


def word_line_drivers(dec):
    """sizer_wldrv (row 15's NAND3 and driver), sizer_rwldrv (RWL's) and sizer_wlshared (whatever
    of islant_decoder outside the rows their drains and sources reach through nets that are not the
    decoder's ports: the shared header on the drivers' supply VWL and its gate's inverter, as found),
    plus sizer_wloff15: the other 15 rows' devices on those shared nets, as unselected rows hold them
    (word line low, NAND3 output high), 15 times over. The row's inputs that its devices see only
    on their gates and that are not ports (its predecode lines) are tied to VDD, as a selected row's
    are high. Returns (text, notes)."""
    sub = "islant_decoder"
    devs = C.devices(dec, sub)
    ports = {p.upper() for p in C.subckts(dec)[sub].ports}
    rows = re.compile(r"_(WL\d+|RWL)$", re.IGNORECASE)
    row = [d for d in devs if d.name.upper().endswith(ROW)]
    rwl = [d for d in devs if d.name.upper().endswith(RWL_SUFFIX)]
    if not row or not rwl:
        raise C.SubstitutionError(f"islant_decoder has no devices ending in {ROW} or {RWL_SUFFIX}")
    mine = row + rwl
    on_sd = {n.upper() for d in mine for n in (d.nodes[0], d.nodes[2])}
    predecode = sorted({d.nodes[1].upper() for d in row} - on_sd - ports)

    def sd(d):
        return {d.nodes[0].upper(), d.nodes[2].upper()}

    # a net of these rows is shared when a device outside them also has a drain or source on it
    shared_nets = {n for n in on_sd - ports if any(n in sd(d) for d in devs if d not in mine)}
    shared, frontier = [], set(shared_nets)
    while frontier:                 # what outside the rows makes those nets, and what makes its inputs
        net = frontier.pop()
        for d in devs:
            if rows.search(d.name) or d in shared or net not in sd(d):
                continue
            shared.append(d)
            new = {n.upper() for n in d.nodes} - ports - shared_nets
            shared_nets |= new
            frontier |= new
    for n in predecode:
        if n in shared_nets:
            raise C.SubstitutionError(f"net {n} of islant_decoder is both a row input and a shared net")
    sn = sorted(shared_nets)
    tie = {n: "VDD" for n in predecode}
    text = [C.extract(dec, sub, ROW, "sizer_wldrv", ["WLEN", "WL", "VDD", "VSS"] + sn, dict(tie, WL15="WL")),
            C.extract(dec, sub, RWL_SUFFIX, "sizer_rwldrv", ["WLEN", "RWL", "VDD", "VSS"] + sn, {})]
    ports_shared = sorted({n.upper() for d in shared for n in d.nodes} & ports - {"VDD", "VSS"})
    if set(ports_shared) - {"PRE_N", "WLEN"}:
        raise C.SubstitutionError(f"islant_decoder's shared devices use ports {ports_shared}: the column deck "
                                  "has nets for PRE_N and WLEN only")
    if shared:
        body = [f".subckt sizer_wlshared {' '.join(ports_shared + ['VDD', 'VSS'] + sn)}",
                f"* {', '.join(d.name for d in shared)} of islant_decoder (generated by sizer/deck.py)"]
        body += [" ".join([d.name, *d.nodes, d.model] + [f"{k}={v}" for k, v in d.params.items()]) for d in shared]
        body.append(".ends sizer_wlshared")
        text.append("\n".join(body) + "\n")
        off = {"WL15": "VSS", "WL15_N": "VDD"}
        body = [f".subckt sizer_wloff15 VDD VSS {' '.join(sn)}",
                "* the other 15 rows' devices on the shared nets, as unselected rows hold them, m x 15"]
        for d in row:
            if {d.nodes[0].upper(), d.nodes[2].upper()} & shared_nets:
                nodes = [off.get(n.upper(), n) for n in d.nodes]
                if any(n.upper().startswith("WL15") for n in nodes):
                    raise C.SubstitutionError(f"{d.name}: no unselected level for {d.nodes}")
                body.append(" ".join([d.name, *nodes, d.model] + [f"{k}={v}" for k, v in C._scaled(d, LOAD_COPIES).items()]))
        body.append(".ends sizer_wloff15")
        text.append("\n".join(body) + "\n")
    return "\n".join(text), {"predecode_tied_high": predecode, "shared_nets": sn,
                             "shared_devices": [d.name for d in shared], "shared_ports": ports_shared}


CRIT_DECK = ROOT / "benches" / "islant_crit.sp"


def wires(texts, crit=None):
    """The estimated wires the deck carries, read from the netlists (so they follow them): the
    periphery's from cells/, and, since the core is drawn and its schematic carries none (issue 7),
    the array's from the schematic critical deck (benches/islant_crit.sp, or crit: its text), the
    same estimates that lowv runs on: a bitline and RBL inside the array plus the periphery's end
    from the array's edge, a wordline, RWL across the dummy row plus its run back to the timing block."""
    crit = CRIT_DECK.read_text() if crit is None else crit
    per = texts["islant_periph"]
    w = {
        "bl": C.instance_value(crit, "XCBL15") + C.instance_value(per, "XCE_BL15"),
        "blb": C.instance_value(crit, "XCBLB15") + C.instance_value(per, "XCE_BLB15"),
        "rbl": C.instance_value(crit, "XCRBL") + C.instance_value(per, "XCE_RBL"),
        "wl15": C.instance_value(crit, "XCWL15"),
        "sae": C.instance_value(per, "XCSAE"),
        "rwl": C.instance_value(crit, "XCRWL") + C.instance_value(per, "XCRWF"),
        "go": C.instance_value(texts["islant_periph"], "XCGO"),
        "we": C.instance_value(texts["islant_periph"], "XCWE"),
        "d": C.instance_value(texts["islant_periph"], "XCD15"),
        "done": C.instance_value(texts["islant_macro"], "XCDONE"),
    }
    if has_footer(texts):
        w["vssa"] = C.instance_value(crit, "XCVSSA")
    return w


def has_footer(texts):
    return any("islant_footer" in C.subckts(t) for t in texts.values())


def _pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.4g}" for t, v in points) + ")"


def _level_source(name, net, vdd, changes, start=0.0):
    """A PWL source from `start` (level at t=0) changing at the times in changes [(t, level)], 100 ps
    edges, through sg13g2_buf_2."""
    pts = [(0.0, start * vdd)]
    level = start
    for t, new in changes:
        pts += [(t, level * vdd), (t + EDGE, new * vdd)]
        level = new
    return [f"VS_{name} s_{name} 0 {_pwl(pts)}", f"XB_{name} {net} s_{name} vddc 0 sg13g2_buf_2"]


def stimulus(vdd):
    e = edges()
    clk = [(0.0, 0.0)]
    for t, p in zip(e, PERIODS + (PERIODS[-1],)):
        clk += [(t, 0.0), (t + EDGE, vdd), (t + p / 2, vdd), (t + p / 2 + EDGE, 0.0)]
    lines = [f"VS_clk s_clk 0 {_pwl(clk)}",
             "XB_clk0 clk0 s_clk vddc 0 sg13g2_buf_2",
             "XB_clk clk clk0 vddc 0 sg13g2_buf_8"]
    lines += _level_source("rst_n", "rst_n", vdd, [(RST_RISE, 1)])
    lines += _level_source("me", "me", vdd, [(ME_RISE, 1)])
    # WE and D change with the CLK edge that starts their cycle, as the controller's flops launch them
    lines += _level_source("we", "we", vdd, [(e[1], 1), (e[2], 0)])
    lines += _level_source("d", "d", vdd, [(e[2], 1)])      # 0: opposite of read 1, the write's data; 1: opposite of read 2
    return lines


def deck(group, cells_dir, go_netlist, options, texts):
    """The deck text of one group of corner runs (same process, supply and wire corners; one
    transient a temperature, each written to its own raw file); cells_dir holds the point's cells."""
    group = list(group)
    first = group[0]
    if any((c.process, c.vdd, c.res, c.cap) != (first.process, first.vdd, first.res, first.cap) for c in group):
        raise ValueError("a deck's runs must share process, supply and wire corners")
    cd = Path(cells_dir)
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    footer = has_footer(texts)
    w = wires(texts)
    vssa = "vssa" if footer else "0"
    L = [f"* sizer column deck at {', '.join(c.name for c in group)}: "
         f"{'; '.join(c.describe() for c in group)} (generated by sizer/deck.py, make size)",
         f".lib {models / 'cornerMOSlv.lib'} mos_{first.process}",
         f".lib {models / 'cornerRES.lib'} res_{first.res}",
         f".lib {models / 'cornerCAP.lib'} cap_{first.cap}",
         f".option seed=1 {options}",
         f".temp {first.temp:g}",
         f".param vdd={first.vdd:g}",
         f".include {go_netlist}"]
    for stem in ("islant_bitcell", "islant_replica", "islant_wreplica", "islant_rlogic", "islant_sense", "islant_wdrv",
                 "islant_timing", "sizer_column") + (("islant_footer",) if footer else ()):
        L.append(f".include {cd / (stem + '.sp')}")
    v = first.vdd
    L += [f"VDDC vddc 0 {v:g}", f"VCOL vcol 0 {v:g}", f"VREP vrep 0 {v:g}", f"VTIM vtim 0 {v:g}",
          f"VDEC vdec 0 {v:g}"]
    L += stimulus(v)
    go_text = {"islant_go": Path(go_netlist).read_text()}
    L.append(instance(go_text, "XGO", "islant_go", {"CLK": "clk", "RST_N": "rst_n", "ME": "me", "DONE": "done",
                                                    "GO": "go", "VDD": "vddc", "VSS": "0"}))
    cell = {"BL": "bl", "BLB": "blb", "VDD": "vcol", "VSSA": vssa, "VSS": "0"}
    # rows 0 to 14: word lines low, all holding 0, so 15 identical cells, as one multiplied copy
    L.append(instance(texts, "XC0_14", "sizer_bitcell15", dict(cell, WL="0")))
    L.append(instance(texts, "XC15", "islant_bitcell", dict(cell, WL="wl15")))
    L += [f"XCBL bl 0 cparasitic c={w['bl'] * 1e15:g}f", f"XCBLB blb 0 cparasitic c={w['blb'] * 1e15:g}f"]
    L.append(instance(texts, "XSA", "islant_sense", {"BL": "bl", "BLB": "blb", "PRE_N": "pre_n", "SAE": "sae",
                                                     "Q": "q", "VDD": "vcol", "VSS": "0"}))
    L.append(instance(texts, "XWD", "islant_wdrv", {"D": "d", "WEN": "wen", "BL": "bl", "BLB": "blb",
                                                    "VDD": "vcol", "VSS": "0"}))
    L += ["XQF q vddc 0 sizer_qload", f"XQW q 0 cparasitic c={Q_WIRE_F * 1e15:g}f"]
    L.append(instance(texts, "XREP", "sizer_replica", {"RWL": "rwl", "RBL": "rbl", "VDD": "vrep",
                                                        "VSSA": vssa, "VSS": "0"}))
    # the write replica, its bitlines with the column's wire
    write_replica = {f"{port}{k}": f"{port.lower()}{k}" for port in ("WBL", "WBLB", "WQB") for k in (1, 2)}
    L.append(instance(texts, "XWREP", "islant_wreplica", dict(write_replica, RWL="rwl", VDD="vrep", VSSA=vssa,
                                                              VSS="0")))
    L += [f"XCW_wbl{k} wbl{k} 0 cparasitic c={w['bl'] * 1e15:g}f" for k in (1, 2)]
    L += [f"XCW_wblb{k} wblb{k} 0 cparasitic c={w['blb'] * 1e15:g}f" for k in (1, 2)]
    L.append(instance(texts, "XRL", "islant_rlogic", dict(write_replica, RBL="rbl", PRE_N="pre_n", WE="we", WEN="wen",
                                                          SAE="sae", DONE="done", VDD="vrep", VSS="0")))
    # the timing block takes RWL at the replica column's end: one drawn net (RWL_FAR in islant_periph)
    L.append(instance(texts, "XTIM", "islant_timing", {"GO": "go", "WE": "we", "RWL_FAR": "rwl", "WLEN": "wlen",
                                                       "WEN": "wen", "PRE_N": "pre_n", "VDD": "vtim", "VSS": "0"}))
    drv_notes = word_line_drivers(texts["islant_decoder"])[1]
    sn = " ".join(n.lower() for n in drv_notes["shared_nets"])
    L += [f"XWLD wlen wl15 vdec 0 {sn} sizer_wldrv", f"XRWLD wlen rwl vdec 0 {sn} sizer_rwldrv"]
    if drv_notes["shared_devices"]:
        L += [f"XWLS {' '.join(p.lower() for p in drv_notes['shared_ports'])} vdec 0 {sn} sizer_wlshared",
              f"XWLOFF vdec 0 {sn} sizer_wloff15"]
    L += [
          f"XCWL wl15 0 cparasitic c={w['wl15'] * 1e15:g}f"]
    L += ["XWLL wl15 vdec 0 sizer_wlload15", "XSAEL sae vdec 0 sizer_sae_load15",
          "XPREL pre_n vdec 0 sizer_pre_load15", "XWENL wen vdec 0 sizer_wen_load15",
          "XWLENL wlen vdec 0 sizer_wlen_load15"]
    for net in ("sae", "rwl", "rbl", "go", "we", "d", "done"):
        L.append(f"XCW_{net} {net} 0 cparasitic c={w[net] * 1e15:g}f")
    if footer:
        L.append(instance(texts, "XFOOT", "islant_footer", {"PRE_N": "pre_n", "VSSA": "vssa", "VDD": "vdec",
                                                            "VSS": "0"}))
        L.append(f"XCW_vssa vssa 0 cparasitic c={w['vssa'] * 1e15:g}f")
    # preload (R7): the read cell holds 1, rows 0-14 hold 0, the Q latch holds 0
    L.append(f".ic v(xc15.q)={v:g} v(xc15.qb)=0")
    L.append(f".ic v(xc0_14.q)=0 v(xc0_14.qb)={v:g}")
    L.append(f".ic v(xsa.qi)=0 v(xsa.qib)={v:g}")
    # the bitlines precharged (held for the operating point: without it the first Newton step met a
    # singular matrix at BL at sf 1.08 V 125 C)
    L.append(f".ic v(bl)={v:g} v(blb)={v:g}")
    L += [".control", "set filetype=ascii", "save " + " ".join(SAVED)]
    for k, c in enumerate(group):
        if k:
            L.append(f"option temp={c.temp:g}")
        L += [f"tran {TSTEP * 1e12:g}p {t_stop() * 1e9:.4f}n", f"write {raw_name(c)} " + " ".join(SAVED)]
    L += [".endc", ".end", ""]
    return "\n".join(L)


def write_point(folder, texts, sizes, stdcells):
    """Copy the cells into folder/cells with the point's sizes; returns (cells dir, substitutions,
    notes of the deck's structure)."""
    sized, subs = sized_cells(texts, sizes)
    cd = Path(folder) / "cells"
    cd.mkdir(parents=True, exist_ok=True)
    for stem, text in sized.items():
        (cd / f"{stem}.sp").write_text(text)
    sup, notes = support(sized, stdcells)
    (cd / "sizer_column.sp").write_text(sup)
    sized["sizer_column"] = sup
    notes["footer"] = has_footer(sized)
    sub, n, p = C.sae_driver(sized["islant_rlogic"])
    notes["sae_driver"] = f"{n.name} {n.um('w'):.4g} um / {p.name} {p.um('w'):.4g} um in .subckt {sub}"
    notes["sae_n_um"], notes["sae_p_um"] = n.um("w"), p.um("w")
    return cd, subs, notes, sized
