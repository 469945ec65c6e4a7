"""The rw bench's data (issue 6, part 7; R9): words 0, 5, 10 and 15 with D and ~D all unlike."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stimulus  # noqa: E402


def test_eight_values_all_differ():
    data = stimulus._rw_data()
    values = list(data.values()) + [~word & stimulus.MASK for word in data.values()]
    assert len(values) == 8
    assert len(set(values)) == 8


def test_every_bit_takes_both_values_among_the_words():
    data = stimulus._rw_data()
    for b in range(stimulus.BITS):
        assert {(word >> b) & 1 for word in data.values()} == {0, 1}, f"bit {b}"


def test_the_words_cover_every_predecode_line():
    words = sorted(stimulus._rw_data())
    assert {w & 3 for w in words} == {0, 1, 2, 3}
    assert {w >> 2 for w in words} == {0, 1, 2, 3}


def test_the_bench_reads_each_word_as_written():
    bench = stimulus.BENCHES["rw"]
    data = stimulus._rw_data()
    reads = bench.reads()
    # up: read D of each word; down: read ~D of each word
    assert [word for _, word, _ in reads[:4]] == [data[w] for w in sorted(data)]
    assert [word for _, word, _ in reads[4:]] == [~data[w] & stimulus.MASK for w in sorted(data, reverse=True)]



def test_the_march_starts_from_d_preloaded():
    bench = stimulus.BENCHES["rw"]
    data = stimulus._rw_data()
    words = sorted(data)
    assert {w: bench.preload[w] for w in words} == data
    # up: each word read, then written with its inverse; down: each read again
    up = [(op.kind, op.addr, op.data) for op in bench.ops[:8]]
    assert up == [step for w in words for step in (("R", w, 0), ("W", w, ~data[w] & stimulus.MASK))]
    assert [(op.kind, op.addr) for op in bench.ops[8:]] == [("R", w) for w in reversed(words)]


def test_the_address_moves_every_bit_both_ways():
    addresses = [op.addr for op in stimulus.BENCHES["rw"].ops]
    moves = [(a, b) for a, b in zip(addresses, addresses[1:]) if a != b]
    for bit in range(4):
        assert any(not a >> bit & 1 and b >> bit & 1 for a, b in moves), f"bit {bit} never rises"
        assert any(a >> bit & 1 and not b >> bit & 1 for a, b in moves), f"bit {bit} never falls"

# --- make demo's waveform plot (benches/plot_waves.py) ------------------------------------------
import pytest  # noqa: E402

import measure  # noqa: E402
import plot_waves  # noqa: E402


def _write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:g}" for v in row) for row in rows) + "\n")


def test_plot_draws_a_png(tmp_path):
    names = ["time", "v(clk)", "v(go)", "v(done)", "v(q0)", "v(q1)", "v(xmac.wl0)", "v(xmac.wl1)"]
    rows = [[k * 1e-10, (k % 2) * 1.2, 0, 0, 1.2, 0, 0, 0] for k in range(20)]
    _write_table(tmp_path / "rw.txt", names, rows)
    out = plot_waves.plot(tmp_path / "rw.txt", tmp_path / "out.png")
    assert (tmp_path / "out.png").read_bytes()[:4] == b"\x89PNG"
    groups = dict(plot_waves.traces(measure.read_table(tmp_path / "rw.txt")))
    assert [label for label, _ in groups["wordlines"]] == ["WL0", "WL1"]
    assert [label for label, _ in groups["Q (macro pins)"]] == ["Q0", "Q1"]
    assert out == tmp_path / "out.png"


def test_plot_fails_on_a_missing_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        plot_waves.plot(tmp_path / "none.txt", tmp_path / "out.png")
    assert plot_waves.main(["plot_waves.py", str(tmp_path / "none.txt"), str(tmp_path / "o.png")]) == 1


def test_plot_fails_without_a_wordline_or_garbled(tmp_path):
    names = ["time", "v(clk)", "v(go)", "v(done)", "v(q0)"]
    _write_table(tmp_path / "a.txt", names, [[k * 1e-10, 0, 0, 0, 0] for k in range(5)])
    with pytest.raises(measure.MeasureError, match="wordline"):
        plot_waves.plot(tmp_path / "a.txt", tmp_path / "a.png")
    (tmp_path / "b.txt").write_text("time v(clk)\n0 0\n1e-10 x\n2e-10 0\n")
    with pytest.raises(measure.MeasureError):
        plot_waves.plot(tmp_path / "b.txt", tmp_path / "b.png")
