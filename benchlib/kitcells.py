# Kit standard cells for bench drivers and loads
import os
import re
from pathlib import Path

FLAVOURS = {"R": "asap7sc7p5t_28_R.sp", "L": "asap7sc7p5t_28_L.sp", "SL": "asap7sc7p5t_28_SL.sp"}
PREFIX = "bench_"


class KitError(RuntimeError):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist"


def _blocks(text):
    """{subckt name: its text} for every subcircuit of a kit netlist."""
    found = {}
    name, lines = None, []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            name, lines = line.split()[1], [line]
        elif name is not None:
            lines.append(line)
            if lowered.startswith(".ends"):
                found[name] = "\n".join(lines)
                name = None
    return found


def subckt(cell, text=None):
    """A kit cell with its parasitic subcircuits, ready to include in a bench deck.

    The copy is renamed bench_<cell>, so it never clashes with the same cell in the sign-off netlist.
    Devices are renamed N... for the OSDI models and lose the W= that the BSIM-CMG card rejects.
    """
    match = re.fullmatch(r"\w+_ASAP7_75t_(R|L|SL)", cell)
    if not match:
        raise KitError(f"{cell} is not an ASAP7 standard cell name")
    if text is None:
        path = kit_folder() / FLAVOURS[match.group(1)]
        if not path.is_file():
            raise KitError(f"the kit netlist {path} is missing")
        text = path.read_text()
    blocks = _blocks(text)
    if cell not in blocks:
        raise KitError(f"the kit has no cell {cell}")
    parts = [body for name, body in blocks.items() if name.startswith(f"PM_{cell}%")] + [blocks[cell]]
    body = "\n".join(parts)
    body = re.sub(r"(?m)^M(\S+)", r"N\1", body)
    body = re.sub(r"(?m)^(N\S+ [^\n]*?)\s+W=\S+", r"\1", body)
    body = body.replace(cell, PREFIX + cell)
    if not re.search(r"(?m)^N\S+ ", body):
        raise KitError(f"{cell} holds no transistor")
    return body + "\n"


def subckts(cells):
    return "".join(subckt(cell) for cell in dict.fromkeys(cells))


def name(cell):
    """The name under which subckt() defines a kit cell."""
    return PREFIX + cell
