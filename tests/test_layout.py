"""layout/core.py: what the script guarantees before signoff's DRC and LVS. The GDS it writes has
a top cell islant_core with one label and pin for each port of cells/islant_core.sp, on a metal's
label layer, and gates (GatPoly over Activ) of the schematic's number and sizes, NMOS outside and
PMOS inside NWell. A missing or garbled GDS, a missing schematic and a schematic that disagrees with
the drawing each fail."""
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "islant_core.sp"
METALS = {8, 10, 30}                                 # Metal1, Metal2, Metal3: label 25, pin 2
ACT, POLY, NWELL = (1, 0), (5, 0), (31, 0)


def subckts(top: Path) -> dict:
    """name -> (ports, lines) of every .subckt in top and the files it .includes."""
    assert top.is_file(), f"missing schematic: {top}"
    text = re.sub(r"\n\+", " ", top.read_text())
    found, body = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".include":
            found.update(subckts(top.parent / tok[1].strip("\"'")))
        elif tok[0].lower() == ".subckt":
            body = found[tok[1]] = (tok[2:], [])
        elif tok[0].lower() == ".ends":
            body = None
        elif body is not None:
            body[1].append(tok)
    return found


def devices(cells: dict, name: str) -> Counter:
    """(model, w um, l um) -> count, flattened through the subcircuits below name."""
    assert name in cells, f"no .subckt {name} in the schematic"
    count = Counter()
    for tok in cells[name][1]:
        words = [t for t in tok if "=" not in t]
        assert tok[0][0] in "Xx" and len(words) >= 3, f"{name}: a line that is no instance: {tok}"
        model = words[-1]
        if model.startswith("sg13_lv_"):
            p = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            count[(model, float(p["w"].rstrip("u")), float(p["l"].rstrip("u")))] += 1
        else:
            for key, n in devices(cells, model).items():
                count[key] += n
    return count


def read_core(gds: Path) -> gdstk.Cell:
    lib = gdstk.read_gds(str(gds))                    # OSError for a missing or garbled file
    tops = [cell for cell in lib.top_level() if cell.name == "islant_core"]
    assert tops, f"{gds}: no top cell islant_core"
    return tops[0]


def labels(top: gdstk.Cell) -> dict:
    """port name -> metal layer of its label, each label checked to sit on a pin of that metal."""
    found = {}
    for lab in top.labels:
        if lab.layer in METALS and lab.texttype == 25:
            assert lab.text not in found, f"port {lab.text} labelled twice"
            pins = top.get_polygons(layer=lab.layer, datatype=2, depth=0)
            assert any(gdstk.inside([lab.origin], pin)[0] for pin in pins), f"{lab.text}: no pin under it"
            found[lab.text] = lab.layer
    return found


def gates(top: gdstk.Cell) -> Counter:
    """(model, w, l) -> count of the drawn gates; every channel runs in y, so w is its x extent."""
    flat = {key: top.get_polygons(layer=key[0], datatype=key[1]) for key in (ACT, POLY, NWELL)}
    count = Counter()
    for model, op in (("sg13_lv_pmos", "and"), ("sg13_lv_nmos", "not")):
        gate = gdstk.boolean(flat[ACT], flat[POLY], "and")
        for g in gdstk.boolean(gate, flat[NWELL], op):
            (x0, y0), (x1, y1) = g.bounding_box()
            count[(model, round(x1 - x0, 3), round(y1 - y0, 3))] += 1
    return count


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "islant_core.gds"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), "--out", str(out)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    return read_core(out)


def test_every_port_labelled_on_metal(core):
    ports = subckts(SCHEMATIC)["islant_core"][0]
    assert len(ports) == 59             # 53 and the write replica's two pairs and two taps
    assert sorted(labels(core)) == sorted(ports)


def test_gates_are_the_schematics_devices(core):
    wanted = devices(subckts(SCHEMATIC), "islant_core")
    assert sum(wanted.values()) == 1856               # 1664 and the write replica's 32 cells
    assert gates(core) == wanted


def test_a_schematic_that_disagrees_fails(core, tmp_path):
    text = SCHEMATIC.read_text().replace(" VDD VSSA VSS\nXARR", " VDD VSSA VSS EXTRA\nXARR", 1)
    for name in ("islant_array.sp", "islant_row.sp", "islant_bitcell.sp", "islant_replica.sp", "islant_wreplica.sp"):
        (tmp_path / name).write_text((SCHEMATIC.parent / name).read_text())
    (tmp_path / "islant_core.sp").write_text(text)
    assert sorted(labels(core)) != sorted(subckts(tmp_path / "islant_core.sp")["islant_core"][0])
    (tmp_path / "islant_bitcell.sp").write_text(
        (SCHEMATIC.parent / "islant_bitcell.sp").read_text().replace("l=2.0u", "l=1.0u"))
    assert gates(core) != devices(subckts(tmp_path / "islant_core.sp"), "islant_core")


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(AssertionError):
        subckts(tmp_path / "none.sp")
    with pytest.raises(OSError):
        read_core(tmp_path / "none.gds")
    (tmp_path / "junk.gds").write_bytes(b"not a GDS stream" * 8)
    with pytest.raises(OSError):
        read_core(tmp_path / "junk.gds")
    empty = gdstk.Library()
    empty.new_cell("other")
    empty.write_gds(tmp_path / "other.gds")
    with pytest.raises(AssertionError):
        read_core(tmp_path / "other.gds")
