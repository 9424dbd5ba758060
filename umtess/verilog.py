"""Specify blocks for the Verilog models, taken from the typical Liberty."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from umtess import liberty

TYPICAL = Path("liberty/central_tt_025C_1v80.lib")
SOURCES = Path("verilog")
BLOCK = re.compile(r"\n( *)specify\n.*?\n *endspecify\n", re.S)

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {
    "setup_rising": ("setup", "posedge"),
    "setup_falling": ("setup", "negedge"),
    "hold_rising": ("hold", "posedge"),
    "hold_falling": ("hold", "negedge"),
}
CONSTRAINTS = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
# Yosys 0.69 stops at "-:" in an edge path, so an inverting data path is written with
# no polarity ("Q_N : D"), which every reader accepts.
POLARITY = {"positive_unate": "+", "negative_unate": ""}


class VerilogError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Entry:
    """A table's middle entry, with the range of the table it was taken from."""
    value: float
    low: float = field(compare=False)
    high: float = field(compare=False)

    def text(self):
        # Three decimals, unless rounding leaves the table's range (a flat table),
        # since signoff requires every specify number to lie within it.
        short = f"{self.value:.3f}"
        if self.low <= float(short) <= self.high:
            return short
        return liberty.number(self.value)


def centre(table):
    """The table's middle entry, the point every specify delay is taken at."""
    rows = table.values
    if not rows or not rows[0]:
        raise VerilogError(f"empty table on {table.template}")
    return rows[len(rows) // 2][len(rows[0]) // 2]


def entry(table):
    values = [value for row in table.values for value in row]
    return Entry(centre(table), min(values), max(values))


def _table(cell, pin, timing, kind):
    try:
        return entry(timing.tables[kind])
    except KeyError:
        raise VerilogError(f"{cell.name} {timing.related_pin}->{pin.name} "
                           f"{timing.timing_type} has no {kind}") from None


def _larger(found, key, values):
    old = found.get(key)
    found[key] = values if old is None else tuple(max(a, b) for a, b in zip(old, values))


@dataclass
class Arcs:
    paths: dict = field(default_factory=dict)     # (input, output) -> (rise, fall)
    edges: dict = field(default_factory=dict)     # (edge, input, output) -> (rise, fall)
    checks: dict = field(default_factory=dict)    # (kind, edge, reference, edge, data) -> (limit,)
    widths: dict = field(default_factory=dict)    # (edge, pin) -> (limit,)
    senses: dict = field(default_factory=dict)    # (input, output) -> set of timing_sense

    def __bool__(self):
        return bool(self.paths or self.edges or self.checks or self.widths)


def arcs(cell):
    """Every delay and check of a cell, the larger entry where side states repeat one."""
    found = Arcs()
    for pin in cell.pins:
        for timing in pin.timing:
            kind = timing.timing_type
            if kind == "combinational":
                delay = (_table(cell, pin, timing, "cell_rise"), _table(cell, pin, timing, "cell_fall"))
                _larger(found.paths, (timing.related_pin, pin.name), delay)
                found.senses.setdefault((timing.related_pin, pin.name), set()).add(timing.sense)
            elif kind in EDGES:
                delay = (_table(cell, pin, timing, "cell_rise"), _table(cell, pin, timing, "cell_fall"))
                _larger(found.edges, (EDGES[kind], timing.related_pin, pin.name), delay)
            elif kind in CHECKS:
                check, edge = CHECKS[kind]
                for table, data_edge in CONSTRAINTS.items():
                    limit = _table(cell, pin, timing, table)
                    _larger(found.checks, (check, edge, timing.related_pin, data_edge, pin.name), (limit,))
            elif kind == "min_pulse_width":
                tables = [table for table in CONSTRAINTS if table in timing.tables]
                if not tables:
                    raise VerilogError(f"{cell.name} {pin.name} min_pulse_width has no "
                                       "rise_constraint or fall_constraint")
                for table in tables:
                    _larger(found.widths, (CONSTRAINTS[table], pin.name),
                            (_table(cell, pin, timing, table),))
            else:
                raise VerilogError(f"{cell.name} {timing.related_pin}->{pin.name}: "
                                   f"timing_type {kind} can't be written to specify")
    return found


def delays(cell):
    """(input, output) -> (rise, fall) in ns, the larger over the arcs' side states."""
    return {key: (rise.value, fall.value) for key, (rise, fall) in arcs(cell).paths.items()}


def _data(cell, found, output):
    """The data input of an edge path into output, and its polarity, from the
    combinational arc that the same input has while the cell is transparent. Of a
    differential pair, the edge path names the latch's data_in."""
    inputs = [(source, senses) for (source, target), senses in found.senses.items() if target == output]
    if len(inputs) > 1 and cell.latch:
        inputs = [(source, senses) for source, senses in inputs if source == cell.latch.data_in]
    if len(inputs) != 1:
        raise VerilogError(f"{cell.name}: {len(inputs)} data inputs to {output}, not one")
    source, senses = inputs[0]
    if len(senses) != 1 or next(iter(senses)) not in POLARITY:
        raise VerilogError(f"{cell.name} {source}->{output} is {', '.join(sorted(map(str, senses)))}, "
                           "not positive_unate or negative_unate")
    return source, POLARITY[next(iter(senses))]


def specify(cell, indent="  ", found=None):
    found = found if found is not None else arcs(cell)
    lines = [f"{indent}specify"]
    for (source, target), (rise, fall) in sorted(found.paths.items()):
        lines.append(f"{indent}  ({source} => {target}) = ({rise.text()}, {fall.text()});")
    for (edge, source, target), (rise, fall) in sorted(found.edges.items()):
        data, polarity = _data(cell, found, target)
        lines.append(f"{indent}  ({edge} {source} => ({target} {polarity}: {data})) = "
                     f"({rise.text()}, {fall.text()});")

    # TIMING CHECKS
    pairs = {key[1:] for key in found.checks}
    for edge, reference, data_edge, data in sorted(pairs):
        try:
            setup, = found.checks[("setup", edge, reference, data_edge, data)]
            hold, = found.checks[("hold", edge, reference, data_edge, data)]
        except KeyError as missing:
            raise VerilogError(f"{cell.name} {data}: no {missing.args[0][0]} against "
                               f"{edge} {reference} to pair with") from None
        lines.append(f"{indent}  $setuphold({edge} {reference}, {data_edge} {data}, "
                     f"{setup.text()}, {hold.text()});")
    for (edge, pin), (limit,) in sorted(found.widths.items()):
        lines.append(f"{indent}  $width({edge} {pin}, {limit.text()});")
    lines.append(f"{indent}endspecify")
    return "\n".join(lines)


def with_specify(text, cell):
    """The model with its specify block replaced, or added before endmodule."""
    found = arcs(cell)
    match = BLOCK.search(text)
    if not found:
        if match:
            raise VerilogError(f"{cell.name}: the model has a specify block but Liberty has no arc")
        return text
    if match:
        return text[:match.start()] + "\n" + specify(cell, match.group(1), found) + "\n" + text[match.end():]
    end = text.rfind("\nendmodule")
    if end < 0:
        raise VerilogError(f"{cell.name}: no endmodule")
    return text[:end].rstrip("\n") + "\n\n" + specify(cell, found=found) + text[end:]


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
