"""Liberty libraries: the model we write, the writer, and a reader for our own files."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1mA",
    "leakage_power_unit": "1nW",
    "pulling_resistance_unit": "1kohm",
}
CAPACITANCE_UNIT = "pf"
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


class LibertyError(Exception):
    pass


# MODEL

@dataclass
class Table:
    """A lookup table: index_1 is input transition (ns), index_2 output load (pF), or for
    a constraint the related and the constrained pin's transition (ns)."""
    template: str
    index_1: tuple
    index_2: tuple = ()
    values: tuple = ()  # rows along index_1; a 1-D table has one row

    def __post_init__(self):
        self.index_1 = tuple(float(x) for x in self.index_1)
        self.index_2 = tuple(float(x) for x in self.index_2)
        self.values = tuple(tuple(float(x) for x in row) for row in self.values)
        rows, columns = (len(self.index_1), len(self.index_2)) if self.index_2 else (1, len(self.index_1))
        if len(self.values) != rows or any(len(row) != columns for row in self.values):
            raise LibertyError(f"table on {self.template}: values are not {rows} by {columns}")


@dataclass
class Template:
    name: str
    variables: tuple
    index_1: tuple
    index_2: tuple = ()
    power: bool = False


@dataclass
class Timing:
    related_pin: str
    sense: str | None           # None for a constraint
    tables: dict                # kind in TABLE_KINDS or CONSTRAINT_KINDS -> Table
    when: str | None = None
    timing_type: str = "combinational"


@dataclass
class Power:
    """Internal energy per transition (pJ); on an output, per its edge."""
    related_pin: str | None
    rise: Table
    fall: Table
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    clock: bool = False
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)
    related_power_pin: str | None = None
    related_ground_pin: str | None = None


@dataclass
class PgPin:
    name: str
    pg_type: str


@dataclass
class Latch:
    variables: tuple            # the state and its inverse, as the pin functions name them
    enable: str
    data_in: str


@dataclass
class Leakage:
    value: float                # nW
    when: str | None = None


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    cell_leakage_power: float | None = None
    dont_use: str | None = None  # the reason, written as a comment
    latch: Latch | None = None

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


@dataclass
class Library:
    name: str
    operating_conditions: str
    voltage: float
    temperature: float
    process: float = 1.0
    thresholds: dict = field(default_factory=lambda: dict(THRESHOLDS))
    templates: list = field(default_factory=list)
    voltage_map: dict = field(default_factory=dict)
    cells: list = field(default_factory=list)
    default_max_transition: float | None = None
    comment: str | None = None  # first line

    def cell(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise KeyError(f"library {self.name} has no cell {name}")


THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


# WRITER

def number(value):
    """A float written with 7 significant digits, exponent only where it is short."""
    if not math.isfinite(value):
        raise LibertyError(f"{value} can't be written to Liberty")
    text = f"{value:.7g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        if "." in mantissa:
            mantissa = mantissa.rstrip("0").rstrip(".")
        text = f"{mantissa}e{int(exponent)}"
    return text


def _list(values):
    return ", ".join(number(v) for v in values)


def _quoted(text):
    return '"' + text + '"'


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, name, value):
        if isinstance(value, bool):
            value = "true" if value else "false"
        elif isinstance(value, (int, float)):
            value = number(value)
        self.line(f"{name} : {value} ;")

    def open(self, kind, *args):
        self.line(f"{kind} ({', '.join(args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, table):
        self.open(kind, _quoted(table.template))
        self.line(f'index_1 ("{_list(table.index_1)}") ;')
        if table.index_2:
            self.line(f'index_2 ("{_list(table.index_2)}") ;')
        rows = [f'"{_list(row)}"' for row in table.values]
        if len(rows) == 1:
            self.line(f"values ({rows[0]}) ;")
        else:
            self.line("values ( \\")
            self.depth += 1
            for index, row in enumerate(rows):
                self.line(row + (", \\" if index < len(rows) - 1 else " ) ;"))
            self.depth -= 1
        self.close()


def write(library):
    """The text of a Liberty file for a Library."""
    w = _Writer()
    if library.comment:
        w.line(f"/* {library.comment} */")
    w.open("library", _quoted(library.name))
    w.line('technology ("cmos") ;')
    w.attribute("delay_model", "table_lookup")
    for name, unit in UNITS.items():
        w.attribute(name, _quoted(unit))
    w.line(f'capacitive_load_unit (1, "{CAPACITANCE_UNIT}") ;')
    w.attribute("nom_process", float(library.process))
    w.attribute("nom_voltage", float(library.voltage))
    w.attribute("nom_temperature", float(library.temperature))
    w.open("operating_conditions", _quoted(library.operating_conditions))
    w.attribute("process", float(library.process))
    w.attribute("voltage", float(library.voltage))
    w.attribute("temperature", float(library.temperature))
    w.close()
    w.attribute("default_operating_conditions", _quoted(library.operating_conditions))
    for name, voltage in library.voltage_map.items():
        w.line(f'voltage_map ("{name}", {number(voltage)}) ;')
    for name, value in library.thresholds.items():
        w.attribute(name, float(value))
    if library.default_max_transition is not None:
        w.attribute("default_max_transition", library.default_max_transition)

    for template in library.templates:
        w.open("power_lut_template" if template.power else "lu_table_template",
               _quoted(template.name))
        for index, variable in enumerate(template.variables, start=1):
            w.attribute(f"variable_{index}", variable)
        w.line(f'index_1 ("{_list(template.index_1)}") ;')
        if template.index_2:
            w.line(f'index_2 ("{_list(template.index_2)}") ;')
        w.close()

    for cell in library.cells:
        w.line("")
        _write_cell(w, cell)
    w.close()
    return "\n".join(w.lines) + "\n"


def _write_cell(w, cell):
    w.open("cell", _quoted(cell.name))
    w.attribute("area", cell.area)
    if cell.dont_use:
        w.line(f"/* {cell.dont_use} */")
        w.attribute("dont_use", True)
    if cell.cell_leakage_power is not None:
        w.attribute("cell_leakage_power", cell.cell_leakage_power)
    for leakage in cell.leakage:
        w.open("leakage_power")
        w.attribute("value", leakage.value)
        if leakage.when:
            w.attribute("when", _quoted(leakage.when))
        w.close()
    if cell.latch:
        w.open("latch", *(_quoted(name) for name in cell.latch.variables))
        w.attribute("enable", _quoted(cell.latch.enable))
        w.attribute("data_in", _quoted(cell.latch.data_in))
        w.close()
    for pg in cell.pg_pins:
        w.open("pg_pin", _quoted(pg.name))
        w.attribute("pg_type", pg.pg_type)
        w.attribute("voltage_name", _quoted(pg.name))
        w.close()
    for pin in cell.pins:
        _write_pin(w, pin)
    w.close()


def _write_pin(w, pin):
    w.open("pin", _quoted(pin.name))
    w.attribute("direction", pin.direction)
    if pin.clock:
        w.attribute("clock", True)
    if pin.function:
        w.attribute("function", _quoted(pin.function))
    for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                 "max_capacitance", "max_transition"):
        value = getattr(pin, name)
        if value is not None:
            w.attribute(name, value)
    if pin.related_power_pin:
        w.attribute("related_power_pin", _quoted(pin.related_power_pin))
    if pin.related_ground_pin:
        w.attribute("related_ground_pin", _quoted(pin.related_ground_pin))
    for power in pin.power:
        w.open("internal_power")
        if power.related_pin:
            w.attribute("related_pin", _quoted(power.related_pin))
        if power.when:
            w.attribute("when", _quoted(power.when))
        w.table("rise_power", power.rise)
        w.table("fall_power", power.fall)
        w.close()
    for timing in pin.timing:
        w.open("timing")
        w.attribute("related_pin", _quoted(timing.related_pin))
        if timing.sense:
            w.attribute("timing_sense", timing.sense)
        w.attribute("timing_type", timing.timing_type)
        if timing.when:
            w.attribute("when", _quoted(timing.when))
            w.attribute("sdf_cond", _quoted(timing.when))
        for kind in TABLE_KINDS + CONSTRAINT_KINDS:
            if kind in timing.tables:
                w.table(kind, timing.tables[kind])
        w.close()
    w.close()


def write_file(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write(library))


# READER

_TOKENS = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+',
                     re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: list = field(default_factory=list)  # (name, value or list of args)
    groups: list = field(default_factory=list)

    def get(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text):
    position = 0
    for match in _TOKENS.finditer(text):
        if match.start() != position:
            raise LibertyError(f"can't read text at offset {position}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith(("/*", "//", "\\")):
            continue
        yield token
    if position != len(text):
        raise LibertyError(f"can't read text at offset {position}")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text, as nested Groups."""
    tokens = list(_tokens(text))
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "the end"
            raise LibertyError(f"expected '{token}', found '{found}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        args = []
        while tokens[position] != ")":
            args.append(_unquote(tokens[position]))
            position += 1
            if tokens[position] == ",":
                position += 1
        expect(")")
        return args

    def group(kind, args):
        nonlocal position
        result = Group(kind, args)
        expect("{")
        while tokens[position] != "}":
            name = tokens[position]
            position += 1
            if tokens[position] == ":":
                position += 1
                result.attributes.append((name, _unquote(tokens[position])))
                position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
            elif tokens[position] == "(":
                args = arguments()
                if position < len(tokens) and tokens[position] == "{":
                    result.groups.append(group(name, args))
                else:
                    result.attributes.append((name, args))
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"expected ':' or '(' after '{name}', found '{tokens[position]}'")
        expect("}")
        return result

    try:
        kind = tokens[position]
        position += 1
        top = group(kind, arguments())
    except IndexError:
        raise LibertyError("the text ends inside a group") from None
    if position != len(tokens):
        raise LibertyError(f"text after the library: '{tokens[position]}'")
    return top


def _floats(text):
    return tuple(float(x) for x in text.replace("\\", " ").split(",") if x.strip())


def _float(group, name):
    value = group.get(name)
    return None if value is None else float(value)


def _table(group):
    values = [_floats(row) for row in group.get("values")]
    return Table(group.args[0] if group.args else "scalar", _floats(group.get("index_1")[0]),
                 _floats(group.get("index_2")[0]) if group.get("index_2") else (), values)


def read(path):
    """A Library from a Liberty file that this module wrote.

    Units must be the ones written here (ns, pF, nW), so the numbers read back are
    in those units.
    """
    path = Path(path)
    text = path.read_text()
    try:
        top = parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    for name, unit in UNITS.items():
        if top.get(name) != unit:
            raise LibertyError(f"{path}: {name} is {top.get(name)}, not {unit}")
    load_unit = top.get("capacitive_load_unit")
    if load_unit is None or float(load_unit[0]) != 1 or load_unit[1].lower() != CAPACITANCE_UNIT:
        raise LibertyError(f"{path}: capacitive_load_unit is {load_unit}, not 1 {CAPACITANCE_UNIT}")

    first = text.lstrip().splitlines()[0] if text.strip() else ""
    comment = first[2:-2].strip() if first.startswith("/*") and first.endswith("*/") else None
    conditions = top.all("operating_conditions")[0]
    library = Library(
        name=top.args[0],
        operating_conditions=conditions.args[0],
        voltage=float(conditions.get("voltage")),
        temperature=float(conditions.get("temperature")),
        process=float(conditions.get("process")),
        thresholds={name: float(top.get(name)) for name in THRESHOLDS if top.get(name) is not None},
        voltage_map={args[0]: float(args[1]) for key, args in top.attributes if key == "voltage_map"},
        default_max_transition=_float(top, "default_max_transition"),
        comment=comment,
    )
    for group in top.groups:
        if group.kind in ("lu_table_template", "power_lut_template"):
            variables = tuple(group.get(f"variable_{i}") for i in (1, 2) if group.get(f"variable_{i}"))
            library.templates.append(Template(
                group.args[0], variables, _floats(group.get("index_1")[0]),
                _floats(group.get("index_2")[0]) if group.get("index_2") else (),
                group.kind == "power_lut_template"))
    for group in top.all("cell"):
        library.cells.append(_read_cell(group, text))
    return library


def _read_cell(group, text):
    cell = Cell(group.args[0], float(group.get("area")),
                cell_leakage_power=_float(group, "cell_leakage_power"))
    if group.get("dont_use") == "true":
        match = re.search(r'cell \("' + re.escape(cell.name) + r'"\) \{.*?/\* (.*?) \*/\s*dont_use',
                          text, re.S)
        cell.dont_use = match.group(1) if match else "dont_use"
    for leakage in group.all("leakage_power"):
        cell.leakage.append(Leakage(float(leakage.get("value")), leakage.get("when")))
    for latch in group.all("latch"):
        if cell.latch:
            raise LibertyError(f"{cell.name} has more than one latch group")
        if len(latch.args) != 2 or latch.get("enable") is None or latch.get("data_in") is None:
            raise LibertyError(f"{cell.name}: a latch group needs two variables, enable and data_in")
        cell.latch = Latch(tuple(latch.args), latch.get("enable"), latch.get("data_in"))
    for pg in group.all("pg_pin"):
        cell.pg_pins.append(PgPin(pg.args[0], pg.get("pg_type")))
    for pin_group in group.all("pin"):
        pin = Pin(pin_group.args[0], pin_group.get("direction"), pin_group.get("function"),
                  related_power_pin=pin_group.get("related_power_pin"),
                  related_ground_pin=pin_group.get("related_ground_pin"))
        for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                     "max_capacitance", "max_transition"):
            setattr(pin, name, _float(pin_group, name))
        clock = pin_group.get("clock", "false")
        if clock not in ("true", "false"):
            raise LibertyError(f"{cell.name} pin {pin.name}: clock is {clock}, not true or false")
        pin.clock = clock == "true"
        for power in pin_group.all("internal_power"):
            pin.power.append(Power(power.get("related_pin"), _table(power.all("rise_power")[0]),
                                   _table(power.all("fall_power")[0]), power.get("when")))
        for timing in pin_group.all("timing"):
            tables = {table.kind: _table(table) for table in timing.groups
                      if table.kind in TABLE_KINDS + CONSTRAINT_KINDS}
            pin.timing.append(Timing(timing.get("related_pin"), timing.get("timing_sense"),
                                     tables, timing.get("when"),
                                     timing.get("timing_type", "combinational")))
        cell.pins.append(pin)
    if cell.latch:
        inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
        for role in ("enable", "data_in"):
            if getattr(cell.latch, role) not in inputs:
                raise LibertyError(f"{cell.name}: the latch's {role} {getattr(cell.latch, role)} "
                                   "is no input pin")
    return cell


def arcs(library):
    """Every delay arc as ((cell, pin, related_pin, when), {kind: Table})."""
    found = {}
    for cell in library.cells:
        for pin in cell.pins:
            for timing in pin.timing:
                if timing.sense is not None:
                    found[(cell.name, pin.name, timing.related_pin, timing.when)] = timing.tables
    return found


def constraints(library):
    """Every setup, hold and pulse width as ((cell, pin, related_pin, timing_type), {kind: Table})."""
    found = {}
    for cell in library.cells:
        for pin in cell.pins:
            for timing in pin.timing:
                if timing.sense is None:
                    found[(cell.name, pin.name, timing.related_pin, timing.timing_type)] = \
                        timing.tables
    return found
