"""Tests of ctrl/write_spice.py (structural Verilog -> SPICE on the kit's sg13g2 cells by Yosys's
write_spice, ctrl/spice.tcl) and of the real controller build (ctrl/build.sh: Yosys + the writer).
Inputs are in tests/cases/ctrl_*; the broken netlists are ctrl_small.v with one line changed,
written by the tests themselves (BROKEN).

Nothing here skips: without PDK_ROOT, the kit's files, or Yosys the tests fail.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
WRITER = REPO / "ctrl" / "write_spice.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICE = Path(PDK_ROOT) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_subckts() -> dict:
    """The kit's .subckt lines (continuations joined): name -> ports."""
    assert KIT_SPICE.is_file(), f"the kit's SPICE is missing: {KIT_SPICE}"
    text = re.sub(r"\n\+", " ", KIT_SPICE.read_text())
    cells = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            cells[tok[1]] = [t for t in tok[2:] if "=" not in t]
    assert cells
    return cells


def run_writer(case: str, outdir: Path, rtl: str = "ctrl_small.sv"):
    return subprocess.run(
        [sys.executable, str(WRITER), str(CASES / case), "--kit-spice", str(KIT_SPICE),
         "--rtl", str(CASES / rtl), "--outdir", str(outdir)],
        capture_output=True, text=True, env={**os.environ, "PDK_ROOT": PDK_ROOT})


def read_subckts(path: Path) -> dict:
    """A written SPICE file: subckt name -> (ports, [(instance, nodes, cell)])."""
    text = re.sub(r"\n\+", " ", path.read_text())
    subs, cur = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            subs[cur] = (tok[2:], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif tok[0][0] in "Xx":
            assert cur is not None, f"{path}: instance outside a subckt: {line}"
            subs[cur][1].append((tok[0], tok[1:-1], tok[-1]))
        else:
            pytest.fail(f"{path}: unexpected line: {line}")
    return subs


# --- the writer on known small inputs ------------------------------------------------------------

def test_small_netlist_gives_known_spice(tmp_path):
    r = run_writer("ctrl_small.v", tmp_path)
    assert r.returncode == 0, r.stderr
    got = (tmp_path / "ctrl_small.sp").read_text()
    want = (CASES / "ctrl_small.sp").read_text()
    assert got == want


# Each broken netlist is ctrl_small.v with one line changed: (the line as it is, as it becomes).
BROKEN = {
    "ctrl_unknown.v": ("  sg13g2_inv_1 _2_ (", "  sg13g2_inv_7 _2_ ("),      # a cell the kit does not have
    "ctrl_garbled.v": ("    .A(_0_),", "    .A(_0_)"),                  # a comma missing
    "ctrl_badport.v": ("    .Y(\\u.n1 )", "    .Z(\\u.n1 )"),            # a port sg13g2_inv_1 does not have
    "ctrl_missing.v": ("    .B(X[1]),", None),                          # port B of sg13g2_nand2_1 left out
}


def broken(folder: Path, name: str) -> Path:
    """ctrl_small.v with the one change of BROKEN[name], written as folder/name; the line changed
    must occur exactly once, so a change to ctrl_small.v can't leave a case unbroken."""
    old, new = BROKEN[name]
    lines = (CASES / "ctrl_small.v").read_text().split("\n")
    assert lines.count(old) == 1, f"{name}: ctrl_small.v must hold {old!r} once"
    at = lines.index(old)
    lines[at:at + 1] = [] if new is None else [new]
    path = folder / name
    path.write_text("\n".join(lines))
    return path


def garbled_line() -> int:
    """The line where Yosys's parser meets the garbled statement's end: the one after the changed one."""
    return (CASES / "ctrl_small.v").read_text().split("\n").index(BROKEN["ctrl_garbled.v"][0]) + 2


@pytest.mark.parametrize("case, message", [
    ("ctrl_unknown.v", r"Module `\\?sg13g2_inv_7' referenced .* is not part of the design"),
    ("ctrl_garbled.v", None),
    ("ctrl_badport.v", r"Module `sg13g2_inv_1' .* does not have a port named 'Z'"),
    ("ctrl_missing.v", r"of sg13g2_nand2_1: port B of the kit cell is not connected"),
    ("ctrl_empty.v", r"module ctrl_small: Yosys wrote no subcircuit for it \(the module is empty"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    inputs = tmp_path / "in"
    inputs.mkdir()
    source = broken(inputs, case) if case in BROKEN else CASES / case
    if message is None:
        message = rf"ctrl_garbled\.v:{garbled_line()}: ERROR: syntax error"
    out = tmp_path / "out"
    r = subprocess.run(
        [sys.executable, str(WRITER), str(source), "--kit-spice", str(KIT_SPICE),
         "--rtl", str(CASES / "ctrl_small.sv"), "--outdir", str(out)],
        capture_output=True, text=True, env={**os.environ, "PDK_ROOT": PDK_ROOT})
    assert r.returncode != 0, f"{case} was accepted"
    assert re.search(message, r.stderr), r.stderr
    assert not (out.exists() and list(out.glob("*.sp"))), "a failed run left a SPICE file"


# --- the real build ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def build():
    out = REPO / "build" / "ctrl"
    r = subprocess.run(["bash", str(REPO / "ctrl" / "build.sh"), str(out)], cwd=REPO,
                       capture_output=True, text=True, env={**os.environ, "PDK_ROOT": PDK_ROOT})
    assert r.returncode == 0, f"ctrl/build.sh failed:\n{r.stdout}\n{r.stderr}"
    return out


def bits(name, n):
    return [f"{name}{i}" for i in range(n)]


CTRL_PORTS = (["CLK", "RST_N", "ME", "WE_I"] + bits("A_I", 4) + bits("D_I", 16) + ["DONE"]
              + bits("A", 4) + bits("D", 16) + ["WE", "GO", "VDD", "VSS"])
GO_PORTS = ["CLK", "RST_N", "ME", "DONE", "GO", "VDD", "VSS"]


def flops_of(subs, name, kit):
    """Flop instances of subckt name, through its islant_go: [(cell, node on Q)]."""
    found = []
    for inst, nodes, cell in subs[name][1]:
        if cell in subs:
            found += flops_of(subs, cell, kit)
        elif re.match(r"sg13g2_s?df", cell):
            found.append((cell, nodes[kit[cell].index("Q")]))
    return found


def test_build_controller(build):
    kit = kit_subckts()
    ctrl = read_subckts(build / "islant_ctrl.sp")
    go = read_subckts(build / "islant_go.sp")
    assert list(ctrl) == ["islant_ctrl"], "islant_ctrl.sp must define islant_ctrl only"
    assert list(go) == ["islant_go"], "islant_go.sp must define islant_go only"
    assert ctrl["islant_ctrl"][0] == CTRL_PORTS
    assert go["islant_go"][0] == GO_PORTS
    subs = {**ctrl, **go}

    # every instance is a kit cell with the kit's port count, or islant_go
    for name, (ports, insts) in subs.items():
        assert insts, f"{name} is empty"
        for inst, nodes, cell in insts:
            if cell == "islant_go":
                assert name == "islant_ctrl" and nodes == GO_PORTS
                continue
            assert cell in kit, f"{name}: {inst}: cell {cell} is not in the kit's SPICE"
            assert len(nodes) == len(kit[cell]), f"{name}: {inst}: {len(nodes)} nodes for {cell}"
            # supplies only on the supply pins: constants go through tie cells
            assert nodes[-2:] == ["VDD", "VSS"], f"{name}: {inst}"
            assert not {"VDD", "VSS"} & set(nodes[:-2]), f"{name}: {inst} ties a pin to a supply"
    assert sum(cell == "islant_go" for _, _, cell in ctrl["islant_ctrl"][1]) == 1

    # 23 flip-flops: A 4, D 16, WE 1 in islant_ctrl, GO and begun (its clear's) in islant_go
    flops = flops_of(subs, "islant_ctrl", kit)
    assert len(flops) == 23, flops
    assert sorted(q for _, q in flops) == sorted(bits("A", 4) + bits("D", 16) + ["WE", "GO", "begun"])

    # GO's clear (ctrl/synth.ys): GO's flop and the clear gate at the kit's _2 strength, the clear
    # gate on both flops' RESET_B
    cells = {nodes[0] if cell.startswith("sg13g2_a21oi") else nodes[kit[cell].index("Q")]: cell
             for _, nodes, cell in go["islant_go"][1] if re.match(r"sg13g2_(a21oi|s?df)", cell)}
    assert cells == {"GO": "sg13g2_dfrbpq_2", "begun": "sg13g2_dfrbpq_1", "clr_n": "sg13g2_a21oi_2"}, cells
    assert sum(nodes[kit[cell].index("RESET_B")] == "clr_n" for _, nodes, cell in go["islant_go"][1]
               if "RESET_B" in kit.get(cell, [])) == 2

    # GO drives no gate inside the controller (R15): in islant_go only the flop's Q is on GO,
    # in islant_ctrl only the islant_go instance
    on_go = [(inst, cell) for inst, nodes, cell in go["islant_go"][1] if "GO" in nodes]
    assert len(on_go) == 1 and re.match(r"sg13g2_s?df", on_go[0][1]), on_go
    on_go = [cell for inst, nodes, cell in ctrl["islant_ctrl"][1] if "GO" in nodes]
    assert on_go == ["islant_go"], on_go

    # A, D, WE flops have no reset (R6): their RESET_B is held by a tie-high cell
    tiehi = {nodes[0] for _, nodes, cell in ctrl["islant_ctrl"][1] if cell == "sg13g2_tiehi"}
    for inst, nodes, cell in ctrl["islant_ctrl"][1]:
        if cell in kit and "RESET_B" in kit[cell]:
            assert nodes[kit[cell].index("RESET_B")] in tiehi, f"{inst}: RESET_B not tied high"

    for f in ("islant_ctrl.sp", "islant_go.sp"):
        text = (build / f).read_text()
        assert text.startswith("* "), f"{f}: no header comment"
        head = text.split("\n\n")[0]
        assert "GENERATED" in head and "ctrl/write_spice.py" in head and "rtl/islant_ctrl.sv" in head
        assert not re.search(r"^\s*\.(include|lib)\b", text, re.M | re.I), f"{f} includes a file"
