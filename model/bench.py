"""The command bench `model` (signoff/islant.toml): the real-number model against the transistors.

At the corner that signoff gives (SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP), through signoff's own
header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), in $SIGNOFF_DIR:
  (a) block runs: each block of the read path in a short ngspice deck of its own (model/decks/):
      clk_go (the whole controller: CLK to GO), replica (the GO flop, timing and decoder on the
      extracted wordline and RWL, the replica column and its logic with SAE's 16 sense amplifier
      loads: GO to WL, RWL to the trip, SAE and DONE), write (the far cell's flip and DONE through the
      write extension), cap (C_BL and C_RBL by a test current), column (I_cell: columns 15 and 14
      reading the read bench's word), sense (SAE to Q at the model's split);
  (b) the model's parameters from them (params.json and islant_model_params.svh in $SIGNOFF_DIR, and
      with --params-only in build/model/<corner>/ too, where the bench stops after (c));
  (c) the model in Icarus (model/tb_read.sv: a read of opposite data, as the read bench): its access
      and split from its own events;
  (d) the transistor read: benches/read.sp on the critical deck generated from the extraction
      (benches/islant_crit_ext.sp, make crit), measured by benches/measure.py's read;
  (e) prints "name = number": the model's figures (access_ns, split_mv, t_*_ns), the transistors'
      (tran_*), and access_error_pct = 100 |model - transistors| / transistors.
Every figure says where it comes from: names without a prefix are the model's (Icarus, on parameters
from block runs); par_ names are the model's parameters, each from a block run (the sense margin and
standby from named records); blk_ names are block runs (ngspice, extracted core, schematic
periphery); tran_ names the transistor read (ngspice, extracted critical deck, schematic periphery).
Any failed simulation, missing edge or garbled table raises BenchError or MeasureError: exit 1.

    .venv/bin/python model/bench.py                # the whole bench (signoff runs this)
    .venv/bin/python model/bench.py --params-only  # block runs only; also writes build/model/<corner>/
                                                   # (or MODEL_PARAMS_ONLY=1 in the environment: make
                                                   # model-params, through signoff sim)
"""

import contextlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402  (the project's waveform primitives and the read bench's measurement)
from measure import MeasureError, crossing, read_table, value_at  # noqa: E402

DECKS = ROOT / "model" / "decks"
MODEL_SV = ROOT / "model" / "islant_macro.sv"
TB_READ = ROOT / "model" / "tb_read.sv"
CRIT = ROOT / "build" / "crit" / "islant_critcore_ext.sp"

# the read margin: 4 sigma of the sense latch's offset (R13), sigma by corner from the sense bench's
# 20 mismatch samples (signoff rows sense_offset_sigma and sense_offset_sigma_slow, CI run of e408ba9:
# 10.6 mV at typ, 10.7 mV at ss 1.08 V -40 C); at the corners where no sigma is recorded, the
# architecture's budget of 12 mV ("Budgets": sense offset sigma at most 12 mV)
OFFSET_SIGMA_MV = {"typ": 10.6, "slow_cold": 10.7}
OFFSET_SIGMA_BUDGET_MV = 12.0
MARGIN_SIGMAS = 4.0

# standby is not a block run (R16: a biased array settles on leakage alone, far longer than a block
# deck); the standby bench's figure at fast_hot, the corner of most leakage, CI run of e408ba9
I_STANDBY_UA = 3.48

# test currents of model/decks/cap.sp (A)
I_TEST_BL = 5e-6
I_TEST_RBL = 30e-6


class BenchError(Exception):
    """A block run or the model that failed: ngspice or Icarus error, a missing output."""


def log(message):
    print(f"# {message}", flush=True)


# --- decks --------------------------------------------------------------------------------------

def compose(deck, header, netlist, params=None, subs=None):
    """The run deck of a block: its title, signoff's header and netlist, the deck's .params, then its
    body with front.sp pasted in and $ROOT and @NAME@ placeholders filled."""
    lines = (DECKS / deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        out.append(f".param {name}={value:.6g}")
    front = (DECKS / "front.sp").read_text().splitlines()
    for line in body:
        if line.strip().lower() == ".include front.sp":
            out.extend(front)
        else:
            out.append(line)
    text = "\n".join(out) + "\n"
    text = text.replace("$ROOT", str(ROOT))
    for name, value in (subs or {}).items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{deck}: placeholders left unfilled: {left}")
    return text


# ngspice's fatal words; "Warning: singular matrix" during the operating point's first Newton
# attempts is not one (gmin stepping follows), and a run that stops short fails on its table's end
ERROR_LINE = re.compile(r"^\s*(error|fatal)|timestep too small|no such vector|simulation\(s\) aborted",
                        re.I | re.M)


def run_ngspice(text, folder, table):
    """Runs a deck in its own folder; returns the wrdata table it writes. Fails on a non-zero exit,
    an error line in the log, or a missing or garbled table."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as logfile:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=logfile,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{folder.name}: ngspice exited {result.returncode} (see {folder}/run.log)")
    bad = ERROR_LINE.search(log_text)
    if bad:
        line = log_text[bad.start():].splitlines()[0]
        raise BenchError(f"{folder.name}: ngspice said: {line.strip()} (see {folder}/run.log)")
    return read_table(folder / table)


def ends_after(table, stop, name):
    t = table["time"]
    if t[-1] < stop * (1 - 1e-4):
        raise BenchError(f"{name}: the run ends at {t[-1]:.4g} s, before {stop:.4g} s")


# --- measurements (pure: arrays in, figures out; tests/test_model.py) ------------------------------

def edge(t, v, level, kind, start, stop, what):
    """A crossing that must exist: raises MeasureError naming the edge when it does not."""
    found = crossing(t, v, level, kind, start, stop)
    if found is None:
        raise MeasureError(f"{what}: no {kind} through {level:.4g} V between {start:.4g} and {stop:.4g} s")
    return found


def clk_go_figures(tb, vdd):
    """CLK at the controller's pin to GO, both rising at VDD/2 (ns)."""
    t = tb["time"]
    clk = edge(t, tb["v(clk)"], vdd / 2, "rise", 0.5e-9, t[-1], "CLK")
    go = edge(t, tb["v(go)"], vdd / 2, "rise", clk, t[-1], "GO")
    return {"T_CLK_GO_NS": (go - clk) * 1e9}


def wordline_figures(tb, vdd):
    """From the replica's read run (model/decks/replica.sp, which holds the wordline and its drivers):
    GO to WL15 rising, WL15 to RWL rising, GO falling to WL15 falling (ns), at VDD/2."""
    t = tb["time"]
    half = vdd / 2
    go_r = edge(t, tb["v(go)"], half, "rise", 0.9e-9, t[-1], "GO")
    wl_r = edge(t, tb["v(wl15)"], half, "rise", go_r, t[-1], "WL15")
    rwl_r = edge(t, tb["v(rwl)"], half, "rise", go_r, t[-1], "RWL")
    go_f = edge(t, tb["v(go)"], half, "fall", wl_r, t[-1], "GO")
    wl_f = edge(t, tb["v(wl15)"], half, "fall", go_f, t[-1], "WL15")
    return {"T_GO_WL_NS": (wl_r - go_r) * 1e9, "T_WL_RWL_NS": (rwl_r - wl_r) * 1e9,
            "T_GOF_WLF_NS": (wl_f - go_f) * 1e9, "wl_abs_ns": wl_r * 1e9}


def replica_figures(tb, vdd):
    """From the replica's read run (model/decks/replica.sp): RWL to TRIP (t_rbl, ns), RBL's level as TRIP crosses VDD/2
    (V_trip, mV), TRIP to SAE (t_u, ns), SAE to DONE (ns), GO falling to DONE falling (ns)."""
    t = tb["time"]
    half = vdd / 2
    go_r = edge(t, tb["v(go)"], half, "rise", 0.9e-9, t[-1], "GO")
    rwl = edge(t, tb["v(rwl)"], half, "rise", go_r, t[-1], "RWL")
    trip = edge(t, tb["v(xrl.trip)"], half, "rise", rwl, t[-1], "TRIP")
    sae = edge(t, tb["v(sae)"], half, "rise", trip, t[-1], "SAE")
    done = edge(t, tb["v(done)"], half, "rise", trip, t[-1], "DONE")
    go_f = edge(t, tb["v(go)"], half, "fall", done, t[-1], "GO")
    done_f = edge(t, tb["v(done)"], half, "fall", go_f, t[-1], "DONE")
    return {"t_rbl_ns": (trip - rwl) * 1e9, "V_TRIP_MV": value_at(t, tb["v(rbl)"], trip) * 1e3,
            "T_U_NS": (sae - trip) * 1e9, "T_SAE_DONE_NS": (done - sae) * 1e9,
            "T_DONE_FALL_NS": (done_f - go_f) * 1e9, "t_wl_sae_at_rwl_ns": (sae - rwl) * 1e9}


def replica_write_figures(tb, vdd):
    """From the write run (model/decks/write.sp): the write replica's stages, each between 50%
    crossings (ns): RWL's rise to the first cell's QB fall (T_RWL_WR1_NS), that to the second cell's
    (T_WR1_WR2_NS), that to DONE's rise (T_WR2_DONE_NS); and GO's rise to DONE's rise (t_go_done_wr_ns,
    the record). SAE must stay low (R3)."""
    t = tb["time"]
    half = vdd / 2
    go_r = edge(t, tb["v(go)"], half, "rise", 0.9e-9, t[-1], "GO")
    rwl = edge(t, tb["v(rwl)"], half, "rise", go_r, t[-1], "RWL")
    wr1 = edge(t, tb["v(wqb1)"], half, "fall", rwl, t[-1], "the first write-replica cell's QB")
    wr2 = edge(t, tb["v(wqb2)"], half, "fall", wr1, t[-1], "the second write-replica cell's QB")
    done = edge(t, tb["v(done)"], half, "rise", wr2, t[-1], "DONE")
    if max(tb["v(sae)"]) > half:
        raise MeasureError("SAE rose in a write (R3: the replica keeps it from the sense amplifiers)")
    return {"T_RWL_WR1_NS": (wr1 - rwl) * 1e9, "T_WR1_WR2_NS": (wr2 - wr1) * 1e9,
            "T_WR2_DONE_NS": (done - wr2) * 1e9, "t_go_done_wr_ns": (done - go_r) * 1e9}


def capacitance(t, v, current, v_high, v_low, what):
    """C = I dt / dV (F) of a node that a constant current discharges, between its falling crossings
    of v_high and v_low."""
    if not v_high > v_low:
        raise ValueError("v_high must lie above v_low")
    t_high = edge(t, v, v_high, "fall", t[0], t[-1], what)
    t_low = edge(t, v, v_low, "fall", t_high, t[-1], what)
    return current * (t_low - t_high) / (v_high - v_low)


def cap_figures(tb, vdd):
    """C_BL and C_RBL (fF) from the cap run."""
    t = tb["time"]
    c_bl = capacitance(t, tb["v(bl15)"], I_TEST_BL, vdd - 0.05, vdd - 0.25, "BL15")
    c_rbl = capacitance(t, tb["v(rbl)"], I_TEST_RBL, vdd - 0.05, vdd / 2, "RBL")
    return {"C_BL_FF": c_bl * 1e15, "C_RBL_FF": c_rbl * 1e15}


def column_figures(tb, vdd, window_ns, c_bl_ff):
    """The column's split V(BL15) - V(BLB15) (the row-15 cell holds 1, so BLB15 falls) at the end of
    a window of window_ns from WL15's rise at VDD/2, and I_cell = C_BL * split / window (uA)."""
    t = tb["time"]
    go_r = edge(t, tb["v(go)"], vdd / 2, "rise", 0.9e-9, t[-1], "GO")
    wl = edge(t, tb["v(wl15)"], vdd / 2, "rise", go_r, t[-1], "WL15")
    when = wl + window_ns * 1e-9
    split = value_at(t, tb["v(bl15)"], when) - value_at(t, tb["v(blb15)"], when)
    if split <= 0:
        raise MeasureError(f"the column's split at the window's end is {split * 1e3:.3g} mV: BLB15 did not fall")
    return {"split_col_mv": split * 1e3, "I_CELL_UA": c_bl_ff * split / window_ns}


def sense_figures(tb, vdd):
    """SAE rising at VDD/2 to the slowest Q at VDD/2 (ns): Q0-7 rise (read 1), Q8-15 fall."""
    t = tb["time"]
    sae = edge(t, tb["v(sae)"], vdd / 2, "rise", t[0], t[-1], "SAE")
    slowest = 0.0
    for c in range(16):
        kind = "rise" if c < 8 else "fall"
        q = edge(t, tb[f"v(q{c})"], vdd / 2, kind, sae, t[-1], f"Q{c}")
        slowest = max(slowest, q - sae)
    return {"T_SAE_Q_NS": slowest * 1e9}


def write_figures(tb, vdd):
    """The far cell's flip: WL15 rising at VDD/2 to its Q and QB crossing (Q falls: a 0 written)."""
    t = tb["time"]
    go_r = edge(t, tb["v(go)"], vdd / 2, "rise", 0.9e-9, t[-1], "GO")
    wl = edge(t, tb["v(wl15)"], vdd / 2, "rise", go_r, t[-1], "WL15")
    diff = tb["v(xcore.xarr_xr15_xc15_q)"] - tb["v(xcore.xarr_xr15_xc15_qb)"]
    flip = edge(t, diff, 0.0, "fall", wl, t[-1], "the far cell's Q - QB")
    return {"T_FLIP_NS": (flip - wl) * 1e9}


# --- the model's equations, in Python as in model/islant_macro.sv (for the block runs' chaining) ---

def model_split_mv(p):
    """split = (VDD - V_trip) C_RBL / (K C_BL) * I_cell / I_rep + (I_cell / C_BL) (t_u + T_WL_RWL)."""
    tracked = (p["VDD_MV"] - p["V_TRIP_MV"]) * p["C_RBL_FF"] / (p["K_REP"] * p["C_BL_FF"]) \
        * p["I_CELL_UA"] / p["I_REP_UA"]
    slew = p["I_CELL_UA"] / p["C_BL_FF"] * 1000.0   # mV/ns
    return tracked + slew * (p["T_U_NS"] + p["T_WL_RWL_NS"])


def model_t_rbl_ns(p):
    return (p["VDD_MV"] - p["V_TRIP_MV"]) * p["C_RBL_FF"] / (p["K_REP"] * p["I_REP_UA"]) / 1000.0


def count_forced_cells(netlist_text, subckt="islant_critcore"):
    """K_REP as drawn: the devices of the subcircuit with their gate on RWL and a drain or source on
    RBL (the forced cells' access devices; the dummy row's gate loads touch no RBL)."""
    inside, count, found = False, 0, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside, found = True, True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xXmM" and len(words) >= 5:
            d, g, s = words[1].upper(), words[2].upper(), words[3].upper()
            if g == "RWL" and "RBL" in (d, s):
                count += 1
    if not found:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    if count == 0:
        raise BenchError(f"{subckt}: no device with its gate on RWL touches RBL")
    return count


# --- block runs -----------------------------------------------------------------------------------

def block_runs(env, work):
    """Every block run at the corner; returns (parameters of the model, block figures)."""
    header, netlist, vdd = env["header"], env["netlist"], env["vdd"]
    blocks = {}
    started = time.time()

    def run(name, deck, table, stop, params=None, subs=None):
        t0 = time.time()
        tb = run_ngspice(compose(deck, header, netlist, params, subs), work / name, table)
        ends_after(tb, stop, name)
        log(f"block run {name}: {time.time() - t0:.1f} s")
        return tb

    blocks.update(clk_go_figures(run("clk_go", "clk_go.sp", "clk_go.txt", 1.8e-9), vdd))
    # stops long enough for slow_cold (ss 1.08 V -40 C): DONE falls there after about 5 ns; in a write
    # the write replica's DONE rises up to about 8 ns after CLK (ss 1.08 V 125 C, bench write)
    replica = run("replica", "replica.sp", "replica.txt", 6.5e-9, subs={"TSTOP": "6.5n"})
    blocks.update(wordline_figures(replica, vdd))
    blocks.update(replica_figures(replica, vdd))
    write = run("write", "write.sp", "write.txt", 12e-9, subs={"TSTOP": "12n"})
    blocks.update(write_figures(write, vdd))
    blocks.update(replica_write_figures(write, vdd))
    blocks.update(cap_figures(run("cap", "cap.sp", "cap.txt", 2.5e-9), vdd))
    k_rep = count_forced_cells(CRIT.read_text())
    p = {"VDD_MV": vdd * 1e3, "K_REP": float(k_rep)}
    for key in ("T_GO_WL_NS", "T_WL_RWL_NS", "T_GOF_WLF_NS", "V_TRIP_MV", "T_U_NS", "T_SAE_DONE_NS",
                "T_DONE_FALL_NS", "T_RWL_WR1_NS", "T_WR1_WR2_NS", "T_WR2_DONE_NS", "C_BL_FF", "C_RBL_FF"):
        p[key] = blocks[key]
    # one forced cell's current, averaged over RBL's fall from VDD to the trip: I = C dV / (K dt)
    p["I_REP_UA"] = p["C_RBL_FF"] * (p["VDD_MV"] - p["V_TRIP_MV"]) / (k_rep * blocks["t_rbl_ns"]) / 1000.0
    window = p["T_WL_RWL_NS"] + blocks["t_rbl_ns"] + p["T_U_NS"]
    blocks["window_ns"] = window
    stop = round(blocks["wl_abs_ns"] + window + 0.3, 3) * 1e-9
    blocks.update(column_figures(run("column", "column.sp", "column.txt", stop,
                                     subs={"TSTOP": f"{stop * 1e9:.3f}n"}), vdd, window, p["C_BL_FF"]))
    p["I_CELL_UA"] = blocks["I_CELL_UA"]
    split = model_split_mv(p)
    rbl_fall = vdd / (k_rep * p["I_REP_UA"] * 1e-6 / (p["C_RBL_FF"] * 1e-15))
    stop = round((1e-9 + rbl_fall + 1.5e-9) * 1e9, 3) * 1e-9
    blocks.update(sense_figures(run("sense", "sense.sp", "sense.txt", stop,
                                    {"split_v": split / 1e3, "c_bl": p["C_BL_FF"] * 1e-15,
                                     "rbl_fall": rbl_fall}, {"TSTOP": f"{stop * 1e9:.3f}n"}), vdd))
    p["T_SAE_Q_NS"] = blocks["T_SAE_Q_NS"]
    p["T_FLIP_NS"] = blocks["T_FLIP_NS"]
    sigma = OFFSET_SIGMA_MV.get(env["corner"], OFFSET_SIGMA_BUDGET_MV)
    p["SENSE_MARGIN_MV"] = MARGIN_SIGMAS * sigma
    p["I_STANDBY_UA"] = I_STANDBY_UA
    blocks["seconds"] = time.time() - started
    return p, blocks


# the model's parameters in the order of model/islant_macro.sv
PARAMS = ("T_GO_WL_NS", "T_WL_RWL_NS", "VDD_MV", "V_TRIP_MV", "C_RBL_FF", "K_REP", "I_REP_UA", "C_BL_FF",
          "I_CELL_UA", "T_U_NS", "T_SAE_Q_NS", "SENSE_MARGIN_MV", "T_SAE_DONE_NS", "T_RWL_WR1_NS",
          "T_WR1_WR2_NS", "T_WR2_DONE_NS", "T_DONE_FALL_NS", "T_GOF_WLF_NS", "T_FLIP_NS", "I_STANDBY_UA")


def svh_text(p, corner, source):
    """The parameter file: one `define line that a bench pastes after the module's name."""
    missing = [name for name in PARAMS if name not in p]
    if missing:
        raise BenchError(f"parameters missing: {missing}")
    pairs = ", ".join(f".{name}({p[name]:.6g})" for name in PARAMS)
    return (f"// GENERATED by model/bench.py from the block runs at {corner} ({source}); do not edit.\n"
            f"// Parameters of islant_macro_model (model/islant_macro.sv), units as named there.\n"
            f"`define ISLANT_MODEL_PARAMS #({pairs})\n")


# --- the model in Icarus ----------------------------------------------------------------------------

MODEL_LINE = re.compile(r"^model\s+(\w+)\s*=\s*(\S+)\s*$")


def run_model(param_dir, work):
    """Compiles and runs model/tb_read.sv on the parameter file in param_dir; returns its figures."""
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "tb_read.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-I", str(param_dir), "-o", str(vvp), str(TB_READ),
                           str(MODEL_SV)], capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed: {comp.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    (work / "tb_read.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode}: {sim.stderr.strip()[:400]}")
    return parse_model_output(sim.stdout)


def parse_model_output(text):
    """The tb's lines 'model NAME = NUMBER'; it must say 'model read_ok = 1'."""
    figures = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"the model's output is garbled: {line.strip()}") from None
    if "read_ok" in figures and figures["read_ok"] != 1:
        raise BenchError("the model read the wrong word (model read_ok = 0)")
    for name in ("read_ok", "go_q_ns", "split_mv", "t_go_wl_ns", "t_wl_sae_ns", "t_sae_q_ns"):
        if name not in figures:
            raise BenchError(f"the model's output has no line 'model {name} = ...'")
    return figures


# --- the transistor read ----------------------------------------------------------------------------

def expand_deck(path, supplied, seen=None):
    """A deck's text with its .include lines pasted in (relative to the including file), except the
    files of cells that signoff's netlist supplies."""
    seen = seen if seen is not None else set()
    path = path.resolve()
    if path in seen:
        raise BenchError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file (the transistor read needs make ctrl crit)")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2:
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target in supplied:
                out.append(f"* {line.strip()}: supplied by signoff's netlist")
                continue
            out.append(f"* {line.strip()}")
            out.append(expand_deck(target, supplied, seen))
        else:
            out.append(line)
    return "\n".join(out)


SUPPLIED = ("cells/islant_sense.sp", "cells/islant_wdrv.sp", "cells/islant_decoder.sp",
            "cells/islant_timing.sp", "cells/islant_footer.sp", "cells/islant_rlogic.sp",
            "build/ctrl/islant_go.sp")


def transistor_read(env, work):
    """benches/read.sp at the corner, through signoff's header and netlist; measure.read's figures."""
    supplied = {(ROOT / name).resolve() for name in SUPPLIED}
    deck = expand_deck(ROOT / "benches" / "read.sp", supplied)
    lines = deck.splitlines()
    text = "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}"] + lines[1:]) + "\n"
    folder = work / "tran_read"
    t0 = time.time()
    run_ngspice(text, folder, "read.txt")
    seconds = time.time() - t0
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        measure.read(folder, env["vdd"])
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"measure.read printed a garbled line: {line}") from None
    for name in ("go", "wl", "trip", "sae", "q"):
        if figures.get(f"found_{name}") != 1:
            raise BenchError(f"the transistor read found no {name} edge (found_{name} = {figures.get(f'found_{name}')})")
    for name in ("t_access_ns", "t_clk_go_ns", "t_go_wl_ns", "t_wl_sae_ns", "t_sae_q_ns", "split_mv"):
        if name not in figures:
            raise BenchError(f"measure.read printed no {name}")
    if figures.get("errors") != 0:
        raise BenchError(f"the transistor read has {figures.get('errors')} wrong bits")
    figures["seconds"] = seconds
    return figures


# --- main ---------------------------------------------------------------------------------------------

def environment():
    try:
        env = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
               "dir": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
               "vdd": float(os.environ["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete ({error}): run through signoff") from None
    for key in ("header", "netlist"):
        if not env[key].is_file():
            raise BenchError(f"${'SIGNOFF_' + key.upper()}: no file {env[key]}")
    if not CRIT.is_file():
        raise BenchError(f"{CRIT}: no critical core (make crit)")
    return env


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv):
    params_only = "--params-only" in argv[1:] or os.environ.get("MODEL_PARAMS_ONLY") == "1"
    unknown = [a for a in argv[1:] if a != "--params-only"]
    if unknown:
        print(f"usage: bench.py [--params-only]  (unknown: {unknown})", file=sys.stderr)
        return 2
    try:
        env = environment()
        work = env["dir"]
        started = time.time()
        p, blocks = block_runs(env, work)
        source = f"{env['corner']}: {os.environ.get('SIGNOFF_PROCESS', '?')}, {env['vdd']} V, " \
                 f"{os.environ.get('SIGNOFF_TEMP', '?')} C; extracted core, schematic periphery"
        svh = svh_text(p, env["corner"], source)
        (work / "islant_model_params.svh").write_text(svh)
        (work / "params.json").write_text(json.dumps({"params": p, "blocks": blocks}, indent=1))
        log("block runs (ngspice; extracted core, schematic periphery): the model's parameters")
        for name in PARAMS:
            say(f"par_{name.lower()}", p[name])
        for name in ("t_rbl_ns", "window_ns", "split_col_mv", "t_wl_sae_at_rwl_ns"):
            say(f"blk_{name}", blocks[name])
        say("blk_t_clk_go_ns", blocks["T_CLK_GO_NS"])
        say("blk_seconds", blocks["seconds"])
        m = run_model(work, work / "icarus")
        log("the model (Icarus, model/islant_macro.sv on the block runs' parameters); access adds the "
            "controller's CLK to GO from its block run")
        access = blocks["T_CLK_GO_NS"] + m["go_q_ns"]
        say("access_ns", access)
        say("split_mv", m["split_mv"])
        say("t_clk_go_ns", blocks["T_CLK_GO_NS"])
        say("t_go_wl_ns", m["t_go_wl_ns"])
        say("t_wl_sae_ns", m["t_wl_sae_ns"])
        say("t_sae_q_ns", m["t_sae_q_ns"])
        if params_only:
            out = ROOT / "build" / "model" / env["corner"]
            out.mkdir(parents=True, exist_ok=True)
            (out / "islant_model_params.svh").write_text(svh)
            (out / "params.json").write_text(json.dumps({"params": p, "blocks": blocks}, indent=1))
            log(f"wrote {out / 'islant_model_params.svh'}; no transistor read (params only)")
            return 0
        tr = transistor_read(env, work)
        log("transistors (ngspice: benches/read.sp, extracted critical deck, schematic periphery)")
        for name in ("t_access_ns", "t_clk_go_ns", "t_go_wl_ns", "t_wl_sae_ns", "t_sae_q_ns", "split_mv",
                     "untracked_mv", "t_trip_sae_ns"):
            if name in tr:
                say(f"tran_{name}", tr[name])
        say("tran_seconds", tr["seconds"])
        log("model against transistors")
        say("access_error_pct", 100 * abs(access - tr["t_access_ns"]) / tr["t_access_ns"])
        say("split_error_pct", 100 * abs(m["split_mv"] - tr["split_mv"]) / tr["split_mv"])
        say("seconds", time.time() - started)
    except (BenchError, MeasureError) as error:
        print(f"model/bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
