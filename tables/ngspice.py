"""Run one ngspice deck in its own folder and read what it wrote, failing loudly.

A run is good only if all of these hold; otherwise NgspiceError says which failed and where:
  - ngspice exits with status 0 within the time limit;
  - its log has no error line (an Error, an aborted analysis, a failed gmin or source stepping, a
    singular matrix, a too-small time step);
  - every output file the deck promises exists, was written by this run (the folder is emptied
    first, so an old file cannot stand in for a missing one), and parses completely as an ngspice
    ASCII raw file with the variables and number of points expected.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class NgspiceError(RuntimeError):
    """ngspice failed, or its output is missing, truncated or garbled."""


OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Lines of ngspice's log that mean the run is not to be trusted (matched case-insensitively).
# Operating point: ngspice tries dynamic gmin stepping, then true gmin stepping, then source
# stepping, then silently a transient op. A failed gmin stepping followed by a good later method is a
# converged point (the tight DC tolerances here make that common at VGS = 0); a failed source stepping
# or a transient op is not.
_BAD_LOG = re.compile(
    r"^\s*error\b|\berror:|aborted|timestep too small|stepping failed|singular matrix|"
    r"no convergence|simulation interrupted|could not be simulated|unknown (subckt|model|parameter)|"
    r"not available or has zero length|transient op",
    re.IGNORECASE,
)
_TOLERATED = re.compile(r"^\s*warning: (dynamic|true) gmin stepping failed\s*$", re.IGNORECASE)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def spiceinit_text(root=None):
    """The .spiceinit each run folder gets: one thread, no model check, the kit's OSDI models."""
    root = Path(root) if root else pdk_root()
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["* written by tables/ngspice.py for one run of make tables",
             "set num_threads=1", "set ng_nomodcheck"]
    for m in OSDI_MODELS:
        p = osdi / f"{m}.osdi"
        if not p.is_file():
            raise NgspiceError(f"OSDI model not found: {p} (is PDK_ROOT={root} right?)")
        lines.append(f"osdi {p}")
    return "\n".join(lines) + "\n"


def ngspice_version(exe="ngspice"):
    """'ngspice-45' or similar; raises if ngspice cannot be run."""
    try:
        out = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise NgspiceError(f"cannot run {exe}: {e}") from e
    m = re.search(r"ngspice-\S+", out.stdout + out.stderr)
    if out.returncode != 0 or not m:
        raise NgspiceError(f"{exe} --version failed (status {out.returncode}): {out.stdout}{out.stderr}")
    return m.group(0)


def check_log(text, where="ngspice log"):
    """Raise NgspiceError on the first line of the log that reports a failure."""
    for n, line in enumerate(text.splitlines(), 1):
        if _BAD_LOG.search(line) and not _TOLERATED.match(line):
            raise NgspiceError(f"{where}:{n}: {line.strip()}")


def run_deck(run_dir, deck_text, outputs, root=None, exe="ngspice", timeout=600, log_check=None):
    """Write deck.sp and .spiceinit into an emptied run_dir, run `ngspice -b deck.sp` there, check
    status and log (by check_log, or by log_check(text, where) when given), and return
    {name: parsed raw} for each output name (a file in run_dir)."""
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
            proc = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, stdout=log,
                                  stderr=subprocess.STDOUT, env=env, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise NgspiceError(f"{run_dir}: ngspice did not finish in {timeout} s") from e
    except OSError as e:
        raise NgspiceError(f"{run_dir}: cannot run {exe}: {e}") from e
    log_text = log_path.read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(log_text.splitlines()[-15:])
        raise NgspiceError(f"{run_dir}: ngspice exited with status {proc.returncode}; log ends:\n{tail}")
    (log_check or check_log)(log_text, str(log_path))
    result = {}
    for name in outputs:
        p = run_dir / name
        if not p.is_file():
            raise NgspiceError(f"{run_dir}: ngspice wrote no {name}")
        result[name] = read_raw_ascii(p)
    return result


def read_raw_ascii(path, expect_vars=None, expect_points=None):
    """Parse one plot of an ngspice ASCII raw file ('set filetype=ascii', 'write').

    Returns {variable name: numpy array}, with the plot's header under the key '_header'. Raises
    NgspiceError, naming the file and line, when a header line is missing or malformed, the data
    are complex, a value does not parse or is not finite, a point index is out of order, the file
    ends early or has anything after the last point."""
    path = Path(path)
    try:
        lines = path.read_text(errors="strict").splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise NgspiceError(f"{path}: cannot read: {e}") from e

    def fail(n, msg):
        raise NgspiceError(f"{path}:{n}: {msg}")

    header = {}
    n = 0
    while n < len(lines) and lines[n].strip() != "Variables:":
        line = lines[n]
        if ":" not in line:
            fail(n + 1, f"header line without a colon: {line!r}")
        key, val = line.split(":", 1)
        header[key.strip()] = val.strip()
        n += 1
    if n == len(lines):
        fail(n, "no 'Variables:' line (truncated or not a raw file)")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            fail(n, f"header has no '{key}:' line")
    if header["Flags"].split()[0] != "real":
        fail(n, f"only real data are read, Flags: {header['Flags']}")
    try:
        nvar = int(header["No. Variables"])
        npts = int(header["No. Points"])
    except ValueError:
        fail(n, f"bad counts: No. Variables {header['No. Variables']!r}, No. Points {header['No. Points']!r}")
    if nvar < 1 or npts < 1:
        fail(n, f"empty plot: {nvar} variables, {npts} points")
    n += 1
    names = []
    for k in range(nvar):
        if n >= len(lines):
            fail(n, "file ends inside the variable list")
        f = lines[n].split()
        if len(f) < 3 or f[0] != str(k):
            fail(n + 1, f"expected variable {k}, got {lines[n]!r}")
        names.append(f[1])
        n += 1
    if n >= len(lines) or lines[n].strip() != "Values:":
        fail(n + 1, "expected 'Values:'")
    n += 1
    data = np.empty((npts, nvar))
    p = 0
    k = 0
    while n < len(lines):
        line = lines[n]
        n += 1
        if not line.strip():
            continue
        f = line.split()
        if p >= npts:
            fail(n, f"data after the last of {npts} points: {line!r}")
        if k == 0:
            if len(f) != 2 or f[0] != str(p):
                fail(n, f"expected point {p} as 'index value', got {line!r}")
            tok = f[1]
        else:
            if len(f) != 1 or not line[0].isspace():
                fail(n, f"expected one value of point {p}, got {line!r}")
            tok = f[0]
        try:
            val = float(tok)
        except ValueError:
            fail(n, f"value does not parse: {tok!r}")
        if not np.isfinite(val):
            fail(n, f"value is not finite: {tok!r}")
        data[p, k] = val
        k += 1
        if k == nvar:
            k = 0
            p += 1
    if p != npts or k != 0:
        fail(n, f"file ends at point {p} of {npts} (variable {k} of {nvar}): truncated")
    out = {name: data[:, i].copy() for i, name in enumerate(names)}
    if expect_vars is not None:
        missing = [v for v in expect_vars if v not in out]
        if missing:
            raise NgspiceError(f"{path}: variables {missing} missing; file has {names}")
    if expect_points is not None and npts != expect_points:
        raise NgspiceError(f"{path}: {npts} points, expected {expect_points}")
    out["_header"] = header
    return out
