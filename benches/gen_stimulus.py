"""Writes benches/stim/BENCH.sp, the generated stimulus (sources, buffers, preloads) of each bench,
from benches/stimulus.py. Run by `make stimulus`; tests/test_benches.py checks that the committed
files equal what this writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, bench in stimulus.BENCHES.items():
        (folder / f"{name}.sp").write_text(stimulus.deck_text(bench))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent / "stim")
