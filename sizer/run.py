"""One ngspice run of the column deck, as tables/ngspice.py runs a deck (its .spiceinit, its log check,
its raw reader), with one narrow difference in the log check.

The column deck's operating point is found by dynamic gmin stepping (noopiter, sizer/deck.py). Now
and then one of the stepping's intermediate solves reports "Warning: singular matrix: check node X"
(a stack node between two off devices, held by rshunt alone while gmin is being lowered) and the
stepping goes on to "Dynamic gmin stepping completed": the point it ends on is a converged operating
point like any other. tables/ngspice.py refuses every singular-matrix line; here such a line is let
through only when it lies inside a gmin or source stepping that completed. A singular matrix
anywhere else (in the transient, in a stepping that failed, or outside any stepping) still fails
the run, as does every other line that tables/ngspice.py refuses. The count of lines let through is
returned, and make size's log reports it.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from tables.ngspice import NgspiceError, check_log, read_raw_ascii, spiceinit_text

_START = re.compile(r"^\s*note: starting (dynamic gmin|true gmin|source) stepping", re.IGNORECASE)
_DONE = re.compile(r"^\s*note: (dynamic gmin|true gmin|source) stepping completed", re.IGNORECASE)
_FAIL = re.compile(r"stepping failed", re.IGNORECASE)
_SINGULAR = re.compile(r"^\s*warning: singular matrix", re.IGNORECASE)


def tolerated(text):
    """(log text with the tolerated lines blanked, how many). A singular-matrix warning is
    tolerated only between a stepping's start and its 'completed' note."""
    lines = text.splitlines()
    out, count, block = list(lines), 0, []
    inside = False
    for n, line in enumerate(lines):
        if _START.search(line):
            inside, block = True, []
        elif inside and _SINGULAR.search(line):
            block.append(n)
        elif inside and _DONE.search(line):
            for k in block:
                out[k] = ""
            count += len(block)
            inside, block = False, []
        elif inside and _FAIL.search(line):
            inside, block = False, []
    return "\n".join(out), count


def run_deck(run_dir, deck_text, outputs, root=None, exe="ngspice", timeout=900):
    """tables.ngspice.run_deck with the log check above; returns ({name: parsed raw}, tolerated)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text(root))
    (run_dir / "deck.sp").write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = run_dir / "ngspice.log"
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                  env=env, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise NgspiceError(f"{run_dir}: ngspice did not finish in {timeout} s") from e
    except OSError as e:
        raise NgspiceError(f"{run_dir}: cannot run {exe}: {e}") from e
    log_text = log_path.read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(log_text.splitlines()[-15:])
        raise NgspiceError(f"{run_dir}: ngspice exited with status {proc.returncode}; log ends:\n{tail}")
    checked, count = tolerated(log_text)
    check_log(checked, str(log_path))
    result = {}
    for name in outputs:
        p = run_dir / name
        if not p.is_file():
            raise NgspiceError(f"{run_dir}: ngspice wrote no {name}")
        result[name] = read_raw_ascii(p)
    return result, count
