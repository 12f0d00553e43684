"""Copies the ring bench's tuning tables of a sign-off run into the logic bench's cases."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.logic import TABLES, LogicBenchError, read_table  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def rewrite(run_folder, source, output=TABLES):
    """Check and copy RUN/spec/ring/CORNER/tuning.csv of each corner; returns the files written."""
    run_folder = Path(run_folder)
    tables = {}
    for corner in CORNERS:
        path = run_folder / "spec" / "ring" / corner / "tuning.csv"
        read_table(path)
        tables[corner] = path.read_text()
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, text in tables.items():
        target = output / f"tuning_{corner}.csv"
        header = (f"# ring bench tuning table, schematic, corner {corner}, from {source}; "
                  f"written by benches/logic/tables.py\n")
        target.write_text(header + text)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off output folder that holds spec/ring/CORNER/tuning.csv")
    parser.add_argument("--source", help="the run, as named in each file's first line (default: the folder)")
    parser.add_argument("--output", default=str(TABLES))
    arguments = parser.parse_args(argv)
    try:
        written = rewrite(arguments.run, arguments.source or arguments.run, arguments.output)
    except LogicBenchError as error:
        raise SystemExit(f"tables: {error}")
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
