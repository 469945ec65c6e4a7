"""Static checks of the benches (no ngspice): the committed stimulus is what benches/stimulus.py
writes now, every deck's stimulus has its bench description, each PWL's times strictly increase
(ngspice refuses equal times), and each deck saves every vector that it writes with wrdata.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES_DIR = ROOT / "benches"
STIM_DIR = BENCHES_DIR / "stim"
sys.path.insert(0, str(BENCHES_DIR))

import gen_stimulus  # noqa: E402
import stimulus  # noqa: E402

DECKS = sorted(p for p in BENCHES_DIR.glob("*.sp"))
STIM_DECKS = sorted(STIM_DIR.glob("*.sp"))
INCLUDE = re.compile(r"^\s*\.include\s+stim/(\w+)\.sp\s*$", re.I | re.M)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TIME = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?$", re.I)


def _time(word):
    match = TIME.match(word)
    assert match, f"not a time: {word!r}"
    return float(match[1]) * UNITS[match[2].lower()]


def test_there_are_decks_and_stimulus():
    assert len(STIM_DECKS) == len(stimulus.BENCHES) > 0
    assert any(INCLUDE.search(p.read_text()) for p in DECKS)


def test_committed_stimulus_is_current(tmp_path):
    """benches/stim/*.sp equal what gen_stimulus writes now (run `make stimulus` if not)."""
    gen_stimulus.main(tmp_path)
    written = sorted(p.name for p in tmp_path.glob("*.sp"))
    committed = sorted(p.name for p in STIM_DECKS)
    assert committed == written, "benches/stim/ holds other files than gen_stimulus writes"
    stale = [name for name in written if (tmp_path / name).read_text() != (STIM_DIR / name).read_text()]
    assert not stale, f"out of date (run make stimulus): {stale}"


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: p.name)
def test_deck_stimulus_has_its_bench(deck):
    """A deck that includes stim/NAME.sp is bench NAME of stimulus.BENCHES, and is NAME.sp."""
    names = INCLUDE.findall(deck.read_text())
    assert len(names) <= 1, f"{deck.name} includes several stimuli: {names}"
    for name in names:
        assert name in stimulus.BENCHES, f"{deck.name} includes stim/{name}.sp, a bench stimulus.py lacks"
        assert deck.stem == name, f"{deck.name} includes the stimulus of bench {name}"
        assert (STIM_DIR / f"{name}.sp").is_file()


def test_every_bench_has_its_deck():
    for name in stimulus.BENCHES:
        deck = BENCHES_DIR / f"{name}.sp"
        assert deck.is_file(), f"bench {name} has no deck benches/{name}.sp"
        assert INCLUDE.findall(deck.read_text()) == [name], f"benches/{name}.sp does not include stim/{name}.sp"


def _pwls(text):
    """[(line number, [times in s])] of every pwl(...) in text."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        for body in re.findall(r"pwl\s*\(([^)]*)\)", line, re.I):
            words = re.findall(r"\{[^}]*\}|[^\s{}]+", body)
            assert len(words) % 2 == 0 and words, f"line {number}: odd pwl: {body[:60]}"
            found.append((number, [_time(w) for w in words[0::2]]))
    return found


@pytest.mark.parametrize("deck", STIM_DECKS, ids=lambda p: p.name)
def test_pwl_times_strictly_increase(deck):
    pwls = _pwls(deck.read_text())
    assert pwls, f"{deck.name} has no pwl source"
    for number, times in pwls:
        assert times[0] == 0.0, f"{deck.name}:{number}: the pwl starts at {times[0]}"
        steps = [b - a for a, b in zip(times, times[1:])]
        assert all(step > 0 for step in steps), f"{deck.name}:{number}: pwl times do not strictly increase"


def test_pwl_parser_catches_equal_times():
    """The check above on a PWL with a repeated time (as two 0-length edges would give)."""
    (_, times), = _pwls("VS_x s_x 0 pwl(0.0000n {vdd*0} 8.0000n {vdd*0} 8.0000n {vdd*1})")
    assert times == pytest.approx([0, 8e-9, 8e-9])
    assert not all(b > a for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("name", sorted(stimulus.BENCHES))
def test_stimulus_ends_at_the_bench_stop(name):
    """.param tstop of the generated stimulus is the bench's stop (measure.py checks the run
    reaches it)."""
    text = (STIM_DIR / f"{name}.sp").read_text()
    match = re.search(r"^\.param tstop=(\S+)$", text, re.M)
    assert match and _time(match[1]) == pytest.approx(stimulus.BENCHES[name].stop(), abs=1e-15)


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: p.name)
def test_deck_saves_what_it_writes(deck):
    """With a `save` list, ngspice keeps only those vectors; a wrdata of any other fails."""
    lines = [line.split() for line in deck.read_text().splitlines()]
    saved = {w.lower() for words in lines if words and words[0].lower() == "save" for w in words[1:]}
    written = [w.lower() for words in lines if words and words[0].lower() == "wrdata" for w in words[2:]]
    if saved:
        missing = sorted(set(written) - saved)
        assert not missing, f"{deck.name} writes vectors it does not save: {missing}"
