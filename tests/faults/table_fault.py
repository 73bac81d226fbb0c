#!/usr/bin/env python3
"""Table fault patch"""

import argparse
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402

TABLE = "rtl/code_table.mem"
PATCH = "tests/faults/table_quadrant_exchanged.patch"
FIRST, LAST = 16, 31
PREAMBLE = [
    "Deliberate test bug: words 16 to 31 of the code table (90 to 174.375 degrees of shift, the second quadrant)",
    "hold each word's I straight and crossed magnitudes in the Q place and its Q magnitudes in the I place.",
    "Written by tests/faults/table_fault.py from rtl/code_table.mem, and written again whenever the table changes.",
]


class FaultError(Exception):
    pass


def exchanged(code):
    i_straight, i_cross, q_straight, q_cross = code
    return q_straight, q_cross, i_straight, i_cross


def patch_text(table_text, codes):
    """The patch that exchanges I and Q in words FIRST to LAST of a table file's text."""
    old = table_text.splitlines()
    new = list(old)
    state = 0

    # Find each word's line, which must be as codetable writes it
    for number, line in enumerate(old):
        if not line.split("//", 1)[0].strip():
            continue
        if state >= codetable.STATES or line != codetable.entry(state, codes[state]):
            raise FaultError(f"{TABLE}:{number + 1} is not the line that benches/codetable.py writes for word {state}")
        if FIRST <= state <= LAST:
            new[number] = codetable.entry(state, exchanged(codes[state]))
        state += 1
    if new == old:
        raise FaultError(f"words {FIRST} to {LAST} have equal I and Q, so the exchange plants nothing")

    diff = difflib.unified_diff(old, new, f"a/{TABLE}", f"b/{TABLE}", lineterm="")
    return "\n".join(PREAMBLE + [""] + list(diff)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write {PATCH} from the code table")
    parser.add_argument("--table", type=Path, default=ROOT / TABLE)
    parser.add_argument("--out", type=Path, default=ROOT / PATCH)
    arguments = parser.parse_args(argv)
    try:
        codes = codetable.read(arguments.table)
        text = patch_text(arguments.table.read_text(), codes)
    except (codetable.TableError, FaultError) as error:
        print(f"table_fault: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"table_fault: wrote {arguments.out} from {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
