"""Pieces of Magic's extracted netlists"""

import re

PINS = ("in_p", "in_n", "out_p", "out_n")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE value with its scale letter, and an optional unit of ohm or farad after it."""
    found = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg]?)(?:ohm|f)?",
                         text.lower())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2)]


def net_of(node):
    """Net that a piece belongs to: Magic names the pieces of NET as NET__..."""
    return node.split("__", 1)[0]
