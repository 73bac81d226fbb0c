"""Code table access"""

import argparse
import numbers
import re
import sys
from pathlib import Path

STATES = 64
STEP_DEG = 360.0 / STATES
BITS = 6
PATHS = ("i", "q")
GROUPS = ("i_straight_n", "i_cross_n", "q_straight_n", "q_cross_n")
MAGNITUDE = (1 << BITS) - 1
WORD_BITS = 4 * BITS
DIGITS = WORD_BITS // 4
LAYOUT = ["Line k holds state k (k times 5.625 degrees), with bits 23:18 the I straight, 17:12 the I crossed,",
          "11:6 the Q straight and 5:0 the Q crossed magnitude. Its comment gives ns, nc and ns - nc of I and of Q."]

# Core in each state of a code file, S-parameters at four 50 ohm ports, for the command benches
CORE_DECK = """* {title}
{preamble}
.include {header}
.include {netlist}
.include {root}/spice/phovec_core.spice
.include {root}/benches/enables.spice
.include {codes}

vpa_p rf_a_p 0 dc 0 ac 1 portnum 1 z0 50
vpa_n rf_a_n 0 dc 0 ac 1 portnum 2 z0 50
vpb_p rf_b_p 0 dc 0 ac 1 portnum 3 z0 50
vpb_n rf_b_n 0 dc 0 ac 1 portnum 4 z0 50
vsup vdd 0 {{vdd}}
xdut rf_a_p rf_a_n rf_b_p rf_b_n {enables} vdd 0 phovec_core

.control
shell rm -f {output}
set appendwrite
let vsupply = @vsup[dc]
let state = 0
while state < {count}
  foreach enable $table_enables
    let level = table_{{$enable}}[state] * vsupply
    alter ve_{{$enable}} dc = level
  end
  sp lin {points} {start} {stop}
  wrdata {output} S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  let state = state + 1
end
.endc
.end
"""


class TableError(ValueError):
    pass


def check_code(code):
    """A code as four plain ints, each a magnitude of 0 to 63."""
    try:
        values = tuple(code)
    except TypeError:
        raise TableError(f"{code!r} is not a code of four magnitudes") from None
    if len(values) != 4 or any(not isinstance(value, numbers.Integral) or not 0 <= value <= MAGNITUDE
                               for value in values):
        raise TableError(f"{values} is not four magnitudes of 0 to {MAGNITUDE}")
    return tuple(int(value) for value in values)


def pack(i_straight, i_cross, q_straight, q_cross):
    i_straight, i_cross, q_straight, q_cross = check_code((i_straight, i_cross, q_straight, q_cross))
    return (i_straight << 3 * BITS) | (i_cross << 2 * BITS) | (q_straight << BITS) | q_cross


def unpack(word):
    if not isinstance(word, numbers.Integral):
        raise TableError(f"{word!r} is not a table word")
    word = int(word)
    if word < 0 or word >> WORD_BITS:
        raise TableError(f"{word:#x} has bits above bit {WORD_BITS - 1}")
    return tuple((word >> shift) & MAGNITUDE for shift in (3 * BITS, 2 * BITS, BITS, 0))


def net(code):
    """Net codes (i_net, q_net), straight less crossed."""
    i_straight, i_cross, q_straight, q_cross = check_code(code)
    return i_straight - i_cross, q_straight - q_cross


def one_pair(i_value, q_value):
    """Code of two signed codes with each magnitude on one pair only: positive on straight, negative on crossed."""
    for value in (i_value, q_value):
        if not isinstance(value, numbers.Integral) or abs(value) > MAGNITUDE:
            raise TableError(f"{value} is not a signed code of -{MAGNITUDE} to +{MAGNITUDE}")
    i_value, q_value = int(i_value), int(q_value)
    return max(i_value, 0), max(-i_value, 0), max(q_value, 0), max(-q_value, 0)


def entry(state, code):
    """One line of a table file."""
    i_straight, i_cross, q_straight, q_cross = check_code(code)
    i_net, q_net = net(code)
    return (f"{pack(i_straight, i_cross, q_straight, q_cross):0{DIGITS}x}  // {state:2d}  I {i_straight:2d} {i_cross:2d} {i_net:+3d}"
            f"  Q {q_straight:2d} {q_cross:2d} {q_net:+3d}")


def read(path):
    """The 64 codes (i_straight, i_cross, q_straight, q_cross) of a table file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such code table")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//", 1)[0].strip()
        if not text:
            continue
        if not re.fullmatch(rf"[0-9a-fA-F]{{{DIGITS}}}", text):
            raise TableError(f"{path}:{number}: '{line.strip()}' is not a {DIGITS}-digit hex word")
        codes.append(unpack(int(text, 16)))
    if len(codes) != STATES:
        raise TableError(f"{path}: {len(codes)} words, not {STATES}")
    return codes


def write(path, codes, header):
    """A table file: the header lines as comments, the word layout, then one line a state."""
    if len(codes) != STATES:
        raise TableError(f"{len(codes)} codes, not {STATES}")
    lines = [f"// {line}" if line else "//" for line in list(header) + LAYOUT]
    lines += [entry(state, code) for state, code in enumerate(codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def enables(code):
    """The 24 active-low enables of one code, as {group: [bit 5 .. bit 0]}."""
    levels = {}
    for group, magnitude in zip(GROUPS, check_code(code)):
        levels[group] = [1 - ((magnitude >> bit) & 1) for bit in range(BITS - 1, -1, -1)]
    return levels


def enable_names():
    return [f"{group}[{bit}]" for group in GROUPS for bit in range(BITS - 1, -1, -1)]


def enable_vector(code):
    levels = enables(code)
    return [level for group in GROUPS for level in levels[group]]


def driver_node(name):
    """Inner node of the driver output that an enable sets, in the core's vm of its path."""
    group, bit = name.rstrip("]").split("[")
    path, kind, _ = group.split("_")
    return f"xvm_{path}.{kind}_on_{bit}"


def node(name):
    """SPICE node name of an enable, as the core's ports spell it."""
    return name.replace("[", "_").replace("]", "")


def spice_vectors(codes):
    """Control-language vectors of every enable level over the 64 states, for the AC benches."""
    columns = list(zip(*(enable_vector(code) for code in codes)))
    lines = ["* Enable levels of the code table, one vector an enable, indexed by state", ".control"]
    lines.append("set table_enables = ( " + " ".join(node(name) for name in enable_names()) + " )")
    for name, column in zip(enable_names(), columns):
        lines.append(f"compose table_{node(name)} values " + " ".join(str(level) for level in column))
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the code table for the SPICE benches")
    parser.add_argument("table", help="rtl/code_table.mem")
    parser.add_argument("output", help="SPICE include to write")
    args = parser.parse_args(argv)
    try:
        codes = read(args.table)
    except TableError as error:
        sys.exit(f"codetable: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(f"* Generated by benches/codetable.py from {args.table}; do not edit\n" + spice_vectors(codes))
    print(f"codetable: wrote {args.output} from {args.table}")


if __name__ == "__main__":
    main()
