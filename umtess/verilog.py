"""Specify blocks for the Verilog models, taken from the typical Liberty."""

import re
from pathlib import Path

from umtess import liberty

TYPICAL = Path("liberty/central_tt_025C_1v80.lib")
SOURCES = Path("verilog")
BLOCK = re.compile(r"\n( *)specify\n.*?\n *endspecify\n", re.S)


class VerilogError(Exception):
    pass


def centre(table):
    """The table's middle entry, the point every specify delay is taken at."""
    rows = table.values
    if not rows or not rows[0]:
        raise VerilogError(f"empty table on {table.template}")
    return rows[len(rows) // 2][len(rows[0]) // 2]


def delays(cell):
    """(input, output) -> (rise, fall) in ns, the larger over the arcs' side states."""
    found = {}
    for pin in cell.pins:
        for timing in pin.timing:
            if timing.timing_type != "combinational":
                continue
            try:
                rise = centre(timing.tables["cell_rise"])
                fall = centre(timing.tables["cell_fall"])
            except KeyError as missing:
                raise VerilogError(f"{cell.name} {timing.related_pin}->{pin.name} has no {missing}") from None
            key = (timing.related_pin, pin.name)
            old = found.get(key, (rise, fall))
            found[key] = (max(old[0], rise), max(old[1], fall))
    return found


def specify(cell, indent="  "):
    lines = [f"{indent}specify"]
    for (source, target), (rise, fall) in sorted(delays(cell).items()):
        lines.append(f"{indent}  ({source} => {target}) = ({rise:.3f}, {fall:.3f});")
    lines.append(f"{indent}endspecify")
    return "\n".join(lines)


def with_specify(text, cell):
    """The model with its specify block replaced, or added before endmodule."""
    arcs = delays(cell)
    match = BLOCK.search(text)
    if not arcs:
        if match:
            raise VerilogError(f"{cell.name}: the model has a specify block but Liberty has no arc")
        return text
    if match:
        return text[:match.start()] + "\n" + specify(cell, match.group(1)) + "\n" + text[match.end():]
    end = text.rfind("\nendmodule")
    if end < 0:
        raise VerilogError(f"{cell.name}: no endmodule")
    return text[:end].rstrip("\n") + "\n\n" + specify(cell) + text[end:]


def write(out, cells, typical=TYPICAL, sources=SOURCES):
    library = liberty.read(typical)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in cells:
        source = Path(sources) / f"{name}.v"
        try:
            text = source.read_text()
        except OSError as error:
            raise VerilogError(f"{source}: cannot be read: {error.strerror}") from None
        try:
            cell = library.cell(name)
        except KeyError:
            raise VerilogError(f"{typical}: no cell {name}") from None
        (out / source.name).write_text(with_specify(text, cell))
