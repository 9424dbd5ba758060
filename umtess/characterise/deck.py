"""ngspice decks that run many transients and operating points in one session."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}
# ngspice's default trtol of 7 put table delays up to 7% off a run at reltol 1e-5; with
# trtol 1 and reltol 1e-4 they stayed within 0.7% of it.
OPTIONS = "klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 trtol=1"


class DeckError(Exception):
    pass


@dataclass
class Run:
    """One transient: a waveform for each input, a load on each output."""
    name: str
    waves: dict         # pin -> ((t, v), ...), times in s
    loads: dict         # output -> F
    stop: float         # s
    step: float         # largest step, s
    info: dict = field(default_factory=dict)


@dataclass
class Static:
    """One operating point: a level for each input."""
    name: str
    levels: dict        # pin -> V
    info: dict = field(default_factory=dict)


def subcircuit_ports(netlist, cell):
    """Port order of `cell` in a netlist file."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.M | re.I)
    if not match:
        raise DeckError(f"{netlist}: no .subckt {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def supply_levels(supplies, vdd):
    """The voltage of each supply port at a corner."""
    return {p: (vdd if SUPPLIES[p] == "vdd" else SUPPLIES[p]) for p in supplies}


def node(port):
    return port.lower()


def source(port):
    return "v" + port.lower()


def _number(value):
    return f"{value:.9g}"


def _pwl(points):
    return " ".join(f"{_number(t)} {_number(v)}" for t, v in points)


def probes(inputs, outputs, supplies):
    """Vectors saved for every transient, in the order wrdata writes them."""
    return ([f"v({node(p)})" for p in (*inputs, *outputs)]
            + [f"i({source(p)})" for p in (*inputs, *supplies)])


def circuit(title, models, process, netlist, cell, ports, inputs, outputs, vdd, temp,
            header=None):
    """Lines of a deck up to its control block: the cell, its supplies, sources and loads.
    A header file, where given, brings the models and temperature in place of models,
    process and temp."""
    supplies = [p for p in ports if p in SUPPLIES]
    others = [p for p in ports if p not in SUPPLIES and p not in inputs and p not in outputs]
    if others:
        raise DeckError(f"{cell}: ports {', '.join(others)} are neither inputs, outputs nor supplies")
    level = supply_levels(supplies, vdd)

    if header is None:
        corner = [f'.lib "{models}" {process}', f".temp {_number(temp)}"]
    else:
        corner = [f'.include "{header}"']
    lines = [f"* {title}", *corner, f'.include "{netlist}"',
             f"xdut {' '.join(node(p) for p in ports)} {cell}"]
    for p in supplies:
        lines.append(f"{source(p)} {node(p)} 0 {_number(level[p])}")
    for p in inputs:
        lines.append(f"{source(p)} {node(p)} 0 pwl(0 0 1 0)")
    for p in outputs:
        lines.append(f"cload_{node(p)} {node(p)} 0 0")
    lines.append(f".option {OPTIONS}")
    return lines


def setup_lines(saved):
    """Control lines that every session starts with."""
    return ["set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            f"save {' '.join(saved)}"]


def run_lines(run, inputs, outputs, saved):
    """Control lines of one transient, which writes NAME.txt."""
    lines = []
    for p in inputs:
        lines.append(f"alter @{source(p)}[pwl] = [ {_pwl(run.waves[p])} ]")
    for p in outputs:
        lines.append(f"alter cload_{node(p)} = {_number(run.loads.get(p, 0.0))}")
    step = run.step / 10
    lines.append(f"tran {_number(step)} {_number(run.stop)} 0 {_number(run.step)}")
    lines.append(f"wrdata {run.name}.txt {' '.join(saved)}")
    lines.append("destroy all")
    return lines


def deck(title, models, process, netlist, cell, ports, inputs, outputs, vdd, temp,
         runs, statics=(), static_gmin=None):
    """Text of a deck for a cell; each run writes NAME.txt, each static prints NAME_p = power."""
    lines = circuit(title, models, process, netlist, cell, ports, inputs, outputs, vdd, temp)
    supplies = [p for p in ports if p in SUPPLIES]
    level = supply_levels(supplies, vdd)
    saved = probes(inputs, outputs, supplies)
    lines += [".control", *setup_lines(saved)]
    for run in runs:
        lines += run_lines(run, inputs, outputs, saved)

    if statics and static_gmin is not None:
        lines.append(f"option gmin={_number(static_gmin)}")
    for static in statics:
        for p in inputs:
            value = static.levels[p]
            lines.append(f"alter @{source(p)}[pwl] = [ 0 {_number(value)} 1 {_number(value)} ]")
        lines.append("op")
        terms = [f"- {_number(level[p])} * i({source(p)})" for p in supplies]
        terms += [f"- {_number(static.levels[p])} * i({source(p)})" for p in inputs]
        lines.append(f"let {static.name}_p = {' '.join(terms)}")
        lines.append(f"print {static.name}_p")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp(start, duration, v0, v1):
    """Points of a straight ramp from v0 to v1, held before and after."""
    return ((0.0, v0), (start, v0), (start + duration, v1), (1.0, v1))


def hold(level):
    return ((0.0, level), (1.0, level))
