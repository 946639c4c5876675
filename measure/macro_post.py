# ==============================================================================
# macro_post.py    prints the figures of a whole-macro run
# ==============================================================================

import os
import sys
from pathlib import Path

from measure import schedule
from measure.macro import FIGURES, MeasureError, Signals
from measure.rawfile import RawFileError, read_raw


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m measure.macro_post {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        signals = Signals(read_raw(Path(folder) / f"{bench}.raw"))
        figures, notes = FIGURES[bench](schedule.SEQUENCES[bench](), signals)
    except (RawFileError, MeasureError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
