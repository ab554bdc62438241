# Ring supply of the DCO
import re

import numpy as np

from . import measure

SUBCIRCUIT = "dco_ring_supply"
RING_PIN = "vdd_ring"


def split(text, stages, cell="dco_stage", name=SUBCIRCUIT, pin=RING_PIN):
    """The DCO subcircuit under a new name, its ring stages moved onto a supply pin of their own, added last.

    Every instance of `cell` must take vdd as its third pin from the end (out, vdd, vss), and exactly `stages`
    of them must be found, so that a changed netlist fails here rather than leaving a stage on the shared supply."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+dco\s", line)]
    if len(starts) != 1:
        raise measure.MeasureError(f"expected one .subckt dco, found {len(starts)}")
    first = starts[0]
    ends = [index for index in range(first, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])]
    if not ends:
        raise measure.MeasureError("the dco subcircuit has no .ends")
    body = lines[first:ends[0] + 1]

    # Rename the subcircuit and add the pin after the last header line
    body[0] = re.sub(r"(?i)^\.subckt\s+dco\s", f".subckt {name} ", body[0])
    last = 0
    while last + 1 < len(body) and body[last + 1].startswith("+"):
        last += 1
    body[last] = f"{body[last].rstrip()} {pin}"
    body[-1] = f".ends {name}"

    # Move the ring stages onto the new pin
    moved = 0
    for index, line in enumerate(body):
        tokens = line.split()
        if tokens and tokens[0][:1] in "xX" and tokens[-1].lower() == cell:
            if tokens[-3].lower() != "vdd":
                raise measure.MeasureError(f"{tokens[0]} does not take vdd third from the end")
            tokens[-3] = pin
            body[index] = " ".join(tokens)
            moved += 1
    if moved != stages:
        raise measure.MeasureError(f"found {moved} instances of {cell} in the dco subcircuit, not {stages}")
    return "\n".join(body)


def mean_current(time, current, edges, begin, end):
    """Mean of a drawn current over the whole periods between the first and last edge inside begin..end."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 2:
        raise measure.MeasureError(f"fewer than two edges between {begin:.4e} and {end:.4e} s")
    return measure.average_power(time, current, 1.0, inside[0], inside[-1])
