"""Reading the cell netlists that signoff hands to the command benches, schematic or extracted."""

import re


class BenchError(Exception):
    """A simulation or its measurement failed."""


def joined_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(lines, name, path):
    """Indices of the .subckt line of cell name and of its .ends, which must be the only such cell in lines."""
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line)]
    if len(starts) != 1:
        raise BenchError(f"{path} holds {len(starts)} {name} subcircuits")
    first = starts[0]
    last = next((index for index in range(first, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if last is None:
        raise BenchError(f"{path}: the {name} subcircuit has no .ends")
    return first, last


def mos_words(line):
    """The words of a MOS instance line (name, drain, gate, source, bulk, model, parameters...), or None."""
    words = line.split()
    if len(words) > 5 and words[0][0] in "XxMm" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return words
    return None
