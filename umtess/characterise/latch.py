"""Characterisation of a latch: arcs from data and enable, setup, hold and pulse width."""

import shutil
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from umtess import liberty
from umtess.cells import CELLS
from umtess.characterise import deck as decks
from umtess.characterise import measure, ngspice
from umtess.characterise.bisect import BisectError, bisect
from umtess.characterise.core import (CAPACITANCE_TRANSITION, DELAY_SHARE, DELAY_TEMPLATE,
                                      INPUT_POWER_TEMPLATE, LEAKAGE_GMIN, LOADS, POWER_TEMPLATE,
                                      SLEW_HIGH, SLEW_LOW, START, TRANSITIONS, CharacteriseError,
                                      largest_step, mean, netlist_ports, ramp_time, settle_time,
                                      shell, table, worst)
from umtess.characterise.logic import LogicError, pairs

STATE, INVERSE = "IQ", "IQN"
OPPOSITE = {"rise": "fall", "fall": "rise"}

# CONSTRAINT GRID
CONSTRAINT_TRANSITIONS = (TRANSITIONS[0], TRANSITIONS[3], TRANSITIONS[-1])   # ns
CONSTRAINT_TEMPLATE = "constraint_3x3"
PULSE_TEMPLATE = "pulse_3"
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")

# A slow Q drives the old level back into the storage node through the feedback gate
# once GATE falls, which makes setup and pulse width grow with the load on Q and Q_N;
# a fast Q passes a late D change on before GATE closes, which works on hold the other
# way. The push-out rule is also tighter at a light load at some points. Every
# constraint is therefore bisected at the lightest load of the tables and at
# max_capacitance, and the worse bound is kept.
# max_capacitance is 4 fF, one LUT leaf (2.6 fF) and its wire. Setup grows steeply with
# the load on Q (runs/latch_setup_load.md), so a larger limit would give setup times far
# above what a lightly loaded latch needs.
# A cell may set its own limit, such as the configuration cell, whose outputs carry a
# switch mux select pin and its wire.
MAX_CAPACITANCE = LOADS[3]      # pF

# PASS RULE
# A probe passes when Q and Q_N are within SETTLED_SHARE of VDD from the rails that the
# written value gives at every sample from settle_time(load) after the last input edge
# ends to STAY after that, and an output that already stood at its written rail stays
# that close to it through the whole probe. A write that resolves later, or a store
# that glitches and recovers, fails. A write of setup or pulse width must also carry
# each output that changes past half supply no later than PUSH_OUT beyond its delay in
# a write that is not marginal (D well before GATE falls, or a long pulse), so that the
# bound keeps clear of the metastable edge, where the result turns on the time step.
SETTLED_SHARE = 0.1
PUSH_OUT = 0.1

# GUARD BAND
# Near a setup bound the write turns on a race of a few ps between the storage node and
# the closing feedback gate, so the bound moves with the simulator's options: against
# ngspice's defaults by up to 4 ps at the 10 ps GATE edges, and by up to 12% at the
# 1.5 ns ones (runs/latch_setup_guard.md). Writes at the bare bounds failed the
# loaded-setup bench, which runs at ngspice's defaults, at 10 ps GATE edges. Every
# setup, hold and pulse width in Liberty is therefore the bisected bound plus GUARD_PS
# and GUARD_SHARE of its size.
GUARD_PS = 5.0
GUARD_SHARE = 0.05
STAY = 0.5e-9                   # s
BISECTION_STEPS = 13
FAR = 0.2e-9                    # s, from a finished GATE edge to the D edge at the failing end

# STATE PREPARATION
PREPARE_TRANSITION = 0.06       # ns, edges that set the stored value before the measured one
GAP = 0.3e-9                    # s, after each of those edges
MARK = 40e-12                   # s before the measured edge, where its energy and charge start
LEAKAGE_HOLD = 4e-9             # s after the state is set; at -40 C the edges take 2 ns to die below the pW leakage
LEAKAGE_DRIFT = 0.02            # largest change of the leakage over the last half of the hold


class Latch:
    """The pins of a latch cell and the levels its states give them.

    A latch with a differential input names it data_in_n, and its legal pair must be
    that input and data_in. The pair is driven as complements at every instant, so an
    edge of either is one transient, in which both cross half supply together.
    """

    def __init__(self, name):
        description = CELLS[name]
        if not description.latch:
            raise CharacteriseError(f"{name} is not a latch")
        self.name = name
        keys = set(description.latch)
        if not {"enable", "data_in"} <= keys <= {"enable", "data_in", "data_in_n"}:
            raise CharacteriseError(f"{name}: the latch names {', '.join(sorted(keys))}, not "
                                    "enable, data_in and at most data_in_n")
        self.max_capacitance = description.max_capacitance or MAX_CAPACITANCE
        if self.max_capacitance not in LOADS:
            raise CharacteriseError(f"{name}: max_capacitance {self.max_capacitance} pF is not a "
                                    "load of the tables")
        self.constraint_loads = (LOADS[0], self.max_capacitance)
        self.data = description.latch["data_in"]
        self.enable = description.latch["enable"]
        self.data_n = description.latch.get("data_in_n")
        self.data_pins = (self.data,) if self.data_n is None else (self.data, self.data_n)
        self.inputs = tuple(description.inputs)
        if sorted(self.inputs) != sorted((*self.data_pins, self.enable)):
            raise CharacteriseError(f"{name}: inputs {self.inputs} are not "
                                    f"{', '.join(self.data_pins)} and {self.enable}")
        try:
            legal = sorted(sorted(pair) for pair in pairs(description.legal))
        except LogicError as error:
            raise CharacteriseError(f"{name}: {error}") from None
        if legal != ([] if self.data_n is None else [sorted(self.data_pins)]):
            raise CharacteriseError(f"{name}: legal {description.legal!r} does not pair "
                                    f"{' and '.join(self.data_pins)} alone")
        self.outputs = dict(description.outputs)
        if sorted(self.outputs.values()) != sorted((STATE, INVERSE)):
            raise CharacteriseError(f"{name}: outputs give {sorted(self.outputs.values())}, "
                                    f"not {STATE} and {INVERSE}")
        self.state_pin = next(pin for pin, function in self.outputs.items() if function == STATE)

    def states(self):
        """Every state as (data, enable, stored), with the stored value equal to the data
        while the latch is transparent."""
        return [(d, g, q) for d in (0, 1) for g in (0, 1) for q in (0, 1) if g == 0 or q == d]

    def output_level(self, output, state):
        stored = state[2]
        return stored if self.outputs[output] == STATE else 1 - stored

    def level(self, pin, state):
        """The level of input `pin` in `state`."""
        d, g, _ = state
        if pin == self.enable:
            return g
        return d if pin == self.data else 1 - d

    def after(self, state, pin):
        """The state after an edge of `pin`."""
        d, g, q = state
        if pin in self.data_pins:
            d = 1 - d
        else:
            g = 1 - g
        return (d, g, d if g else q)

    def edge(self, state, pin):
        """rise or fall, the way `pin` moves on its edge from `state`."""
        return "rise" if self.level(pin, self.after(state, pin)) else "fall"

    def driver(self, pin):
        """The input whose edges the waveforms give, the data input for either of a pair."""
        return self.data if pin in self.data_pins else pin

    def points(self, initial, edges, vdd):
        """PWL points of every input, with data_in_n the complement of data_in."""
        if self.data_n is not None:
            initial = {**initial, self.data_n: 1 - initial[self.data]}
            edges = list(edges) + [Edge(self.data_n, edge.start, edge.duration, 1 - edge.level)
                                   for edge in edges if edge.pin == self.data]
        return points(initial, edges, vdd)

    def when(self, state):
        d, g, q = state
        names = ((self.data, d), *(((self.data_n, 1 - d),) if self.data_n else ()),
                 (self.enable, g), (self.state_pin, q))
        return "&".join(name if level else f"!{name}" for name, level in names)

    def describe(self, state):
        d, g, q = state
        return f"{self.data}={d} {self.enable}={g} {self.state_pin}={q}"


# WAVEFORMS

@dataclass
class Edge:
    pin: str
    start: float        # s
    duration: float     # s
    level: float        # share of VDD at its end


def points(initial, edges, vdd):
    """PWL points of each pin from its initial level (share of VDD) and its edges."""
    waves = {}
    for pin, level in initial.items():
        wave = [(0.0, level * vdd)]
        for edge in sorted((e for e in edges if e.pin == pin), key=lambda e: e.start):
            for t, v in ((edge.start, wave[-1][1]), (edge.start + edge.duration, edge.level * vdd)):
                if t < wave[-1][0] or t == wave[-1][0] and v != wave[-1][1]:
                    raise CharacteriseError(f"edges of {pin} overlap at {t:.4g} s")
                if t > wave[-1][0]:
                    wave.append((t, v))
        wave.append((max(1.0, wave[-1][0] * 2), wave[-1][1]))
        waves[pin] = tuple(wave)
    return waves


def prepared(latch, state):
    """Initial levels and edges that bring the latch to `state`, and the time after them.

    At time 0 the enable is high and the data holds the stored value, so the operating
    point is the transparent state; the enable then falls and the data takes its level.
    """
    d, g, q = state
    initial = {latch.data: q, latch.enable: 1}
    edges = []
    begin = START
    prepare = ramp_time(PREPARE_TRANSITION)
    if g == 0:
        edges.append(Edge(latch.enable, begin, prepare, 0))
        begin += prepare + GAP
        if d != q:
            edges.append(Edge(latch.data, begin, prepare, d))
            begin += prepare + GAP
    return initial, edges, begin


def pulse(pin, middle, width, duration):
    """Edges of a high pulse whose 50% points lie `width` apart around `middle`; a pulse
    narrower than one edge is a triangle that peaks below VDD (at none, at -duration)."""
    rise = middle - width / 2 - duration / 2
    if width >= duration:
        return [Edge(pin, rise, duration, 1), Edge(pin, rise + width, duration, 0)]
    half = (width + duration) / 2
    if half <= 0:
        return []
    return [Edge(pin, rise, half, half / duration), Edge(pin, rise + half, half, 0)]


# PLAN

@dataclass
class Plan:
    runs: list
    leakage: list


def run(name, kind, latch, state, pin, transition_ns, loads, vdd, i=None, j=None):
    """A run that sets `state` and then moves `pin` once, at transition_ns."""
    initial, edges, begin = prepared(latch, state)
    driver = latch.driver(pin)
    duration = ramp_time(transition_ns)
    edges.append(Edge(driver, begin, duration, latch.level(driver, latch.after(state, pin))))
    load = max(loads.values()) if loads else 0.0
    stop = begin + duration + settle_time(load * 1e12)
    info = {"kind": kind, "state": state, "pin": pin, "pins": [pin], "begin": begin, "i": i,
            "j": j, "edge": latch.edge(state, pin)}
    return decks.Run(name, latch.points(initial, edges, vdd), loads, stop,
                     largest_step(transition_ns, load * 1e12), info)


def views(latch, item):
    """The run once for each input it moves and measures (info "pins"), each as that pin's
    edge."""
    state = item.info["state"]
    return [replace(item, info={**item.info, "pin": pin, "edge": latch.edge(state, pin)})
            for pin in item.info["pins"]]


def plan(latch, vdd):
    """Every transient of one latch at one corner.

    Kinds of run: t, an edge that switches the outputs, at every grid point, with the
    same load on both outputs (as where Q and Q_N drive a select pair); q, an edge that
    switches no output, for input energy; c, an edge from every state with no load, for
    pin charge; l, a state held for its leakage. An edge of data_in_n is the transient of
    the opposite edge of data_in, so the two share one run (info "pins").
    """
    runs = []
    planned = {}

    def add(kind, latch, state, pin, transition_ns, loads, vdd, i=None, j=None):
        key = (kind, state, latch.driver(pin), i, j)
        if key in planned:
            planned[key].info["pins"].append(pin)
            return
        planned[key] = run(f"{kind}{len(runs):04d}", kind, latch, state, pin, transition_ns,
                           loads, vdd, i, j)
        runs.append(planned[key])

    for state in latch.states():
        for pin in latch.inputs:
            if latch.after(state, pin)[2] == state[2]:
                continue
            for i, transition_ns in enumerate(TRANSITIONS):
                for j, load_pf in enumerate(LOADS):
                    add("t", latch, state, pin, transition_ns,
                        {o: load_pf * 1e-12 for o in latch.outputs}, vdd, i, j)
    for state in latch.states():
        for pin in latch.inputs:
            if latch.after(state, pin)[2] == state[2]:
                for i, transition_ns in enumerate(TRANSITIONS):
                    add("q", latch, state, pin, transition_ns,
                        {o: LOADS[0] * 1e-12 for o in latch.outputs}, vdd, i)
    for state in latch.states():
        for pin in latch.inputs:
            add("c", latch, state, pin, CAPACITANCE_TRANSITION,
                {o: 0.0 for o in latch.outputs}, vdd)

    leakage = []
    for state in latch.states():
        initial, edges, begin = prepared(latch, state)
        leakage.append(decks.Run(f"l{len(runs) + len(leakage):04d}",
                                 latch.points(initial, edges, vdd),
                                 {o: 0.0 for o in latch.outputs}, begin + LEAKAGE_HOLD,
                                 largest_step(PREPARE_TRANSITION, 0.0),
                                 {"kind": "l", "state": state}))
    return Plan(runs, leakage)


def describe(latch, run):
    info = run.info
    text = f"from {latch.describe(info['state'])}"
    if info["kind"] != "l":
        text = f"{info['pin']} {info['edge']} {text}"
    if info.get("i") is not None:
        text += f", transition {TRANSITIONS[info['i']]} ns"
    if info.get("j") is not None:
        text += f", load {LOADS[info['j']]} pF"
    return f"run {run.name} ({text})"


# MEASUREMENT

def at(time, values, when):
    return float(np.interp(when, time, values))


def figures(run, wave, latch, vdd, levels):
    """Delay, slew and supply energy of a transient, or its pin charge, in SI units; the
    energy and charge count from MARK before the measured edge."""
    info = run.info
    time = wave["time"]
    if abs(time[-1] - run.stop) > 1e-6 * run.stop:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, not {run.stop:.4g} s")
    begin = info["begin"]
    driver = wave[f"v({decks.node(info['pin'])})"]
    middle = measure.crossing(time, driver, DELAY_SHARE * vdd, info["edge"], after=begin)
    mark = max(time[0], begin - MARK)
    result = {}

    # OUTPUT LEVELS
    after = latch.after(info["state"], info["pin"])
    for output in latch.outputs:
        values = wave[f"v({decks.node(output)})"]
        for when, level, state in (("before the edge", at(time, values, mark), info["state"]),
                                   ("at the end", values[-1], after)):
            expected = latch.output_level(output, state) * vdd
            if abs(level - expected) > 0.01 * vdd:
                raise measure.MeasureError(f"{output} is {level:.4g} V {when}, "
                                           f"not {expected:.4g} V")

    # SUPPLY ENERGY, LESS LEAKAGE
    window = time >= mark
    span = time[window]
    energy = 0.0
    for pin, level in levels.items():
        current = wave[f"i({decks.source(pin)})"][window]
        static = current[0] * (middle - span[0]) + current[-1] * (span[-1] - middle)
        energy -= level * (measure.integral(span, current) - static)
    result["energy"] = energy

    # DELAY AND SLEW
    if info["kind"] == "t":
        for output in latch.outputs:
            values = wave[f"v({decks.node(output)})"]
            edge = "rise" if latch.output_level(output, after) else "fall"
            result[f"delay {output}"] = measure.crossing(time, values, DELAY_SHARE * vdd, edge,
                                                         after=begin) - middle
            result[f"slew {output}"] = measure.transition(time, values, vdd, edge, SLEW_LOW,
                                                          SLEW_HIGH, after=begin)

    # PIN CHARGE
    if info["kind"] == "c":
        current = wave[f"i({decks.source(info['pin'])})"][window]
        voltage = wave[f"v({decks.node(info['pin'])})"][window]
        static = current[0] * (middle - span[0]) + current[-1] * (span[-1] - middle)
        charge = -(measure.integral(span, current) - static)
        capacitance = charge / (voltage[-1] - voltage[0])
        if not capacitance > 0:
            raise measure.MeasureError(f"{info['pin']} takes {capacitance:.4g} F")
        result["capacitance"] = capacitance
    return result


def leakage_of(wave, latch, vdd, levels, run):
    """Static power in W at the end of a held state, which must have stopped drifting."""
    time = wave["time"]

    def power(index):
        total = 0.0
        for pin, level in levels.items():
            total -= level * wave[f"i({decks.source(pin)})"][index]
        for pin in latch.inputs:
            total -= wave[f"v({decks.node(pin)})"][index] * wave[f"i({decks.source(pin)})"][index]
        return total

    end = power(-1)
    halfway = power(int(np.searchsorted(time, time[-1] - LEAKAGE_HOLD / 2)))
    if not end > 0:
        raise measure.MeasureError(f"leakage is {end:.4g} W")
    if abs(halfway - end) > LEAKAGE_DRIFT * end:
        raise measure.MeasureError(f"leakage still moves from {halfway:.4g} W to {end:.4g} W")
    for output in latch.outputs:
        expected = latch.output_level(output, run.info["state"]) * vdd
        level = wave[f"v({decks.node(output)})"][-1]
        if abs(level - expected) > 0.01 * vdd:
            raise measure.MeasureError(f"{output} holds {level:.4g} V, not {expected:.4g} V")
    return end


def settled(time, values, level, vdd, start):
    """The pass rule: values within SETTLED_SHARE of VDD from `level` at `start` and at
    every sample after it."""
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s "
                                   f"does not hold {start:.4g} s")
    window = np.concatenate(([at(time, values, start)], values[time > start]))
    return bool(np.all(np.abs(window - level) <= SETTLED_SHARE * vdd))


# CONSTRAINTS

@dataclass
class Probe:
    """One transient of a constraint at offset x: its waveforms, its run length and the
    stored value it must end with."""
    waves: dict
    stop: float
    step: float
    judged_from: float
    written: int
    info: dict = field(default_factory=dict)


def setup_probe(latch, vdd, data_edge, gate_ns, data_ns, load_pf, offset):
    """D moves to the written value `offset` before GATE falls (50% to 50%)."""
    old = 0 if data_edge == "rise" else 1
    gate, data = ramp_time(gate_ns), ramp_time(data_ns)
    falls = START + max(gate / 2, offset + data / 2)
    moves = falls - offset
    edges = [Edge(latch.enable, falls - gate / 2, gate, 0),
             Edge(latch.data, moves - data / 2, data, 1 - old)]
    probe = _probe(latch, vdd, {latch.data: old, latch.enable: 1}, edges, load_pf, old, 1 - old,
                   max(gate_ns, data_ns))
    probe.info.update(reference=moves, reference_start=moves - data / 2)
    return probe


def hold_probe(latch, vdd, data_edge, gate_ns, data_ns, load_pf, offset):
    """D leaves the stored value `offset` after GATE falls (50% to 50%)."""
    old = 0 if data_edge == "rise" else 1
    gate, data = ramp_time(gate_ns), ramp_time(data_ns)
    falls = START + max(gate / 2, data / 2 - offset)
    moves = falls + offset
    edges = [Edge(latch.enable, falls - gate / 2, gate, 0),
             Edge(latch.data, moves - data / 2, data, 1 - old)]
    return _probe(latch, vdd, {latch.data: old, latch.enable: 1}, edges, load_pf, old, old,
                  max(gate_ns, data_ns))


def pulse_probe(latch, vdd, written, gate_ns, load_pf, width):
    """GATE pulses high for `width` (50% to 50%) with D at the written value."""
    initial, edges, begin = prepared(latch, (written, 0, 1 - written))
    gate = ramp_time(gate_ns)
    edges += pulse(latch.enable, begin + gate + max(width, 0) / 2, width, gate)
    probe = _probe(latch, vdd, initial, edges, load_pf, 1 - written, written, gate_ns)
    probe.info.update(reference=begin + gate, reference_start=begin + gate / 2)
    return probe


def with_deadlines(probe, delays):
    """The probe with the push-out rule: each output in `delays` (s from the reference
    input's half-supply crossing, in a write that is not marginal) must be past half
    supply by PUSH_OUT beyond it."""
    probe.info["deadlines"] = {output: probe.info["reference"] + (1 + PUSH_OUT) * delay
                               for output, delay in delays.items()}
    return probe


def _probe(latch, vdd, initial, edges, load_pf, stored, written, transition_ns):
    judged_from = max(edge.start + edge.duration for edge in edges) + settle_time(load_pf)
    return Probe(latch.points(initial, edges, vdd), judged_from + STAY,
                 largest_step(transition_ns, load_pf), judged_from, written,
                 {"stored": stored, "load": load_pf})


def brackets(kind, gate_ns, data_ns, load_pf):
    """Ends of the bisection, failing then passing, in s."""
    gate, data = ramp_time(gate_ns), ramp_time(data_ns)
    near = (gate + data) / 2 + FAR
    far = (gate + data) / 2 + settle_time(load_pf)
    if kind == "setup":
        return -near, far
    if kind == "hold":
        return -far, near
    return -gate, gate + settle_time(load_pf)


class Prober:
    """Runs probes in an ngspice session and judges them by the pass rule."""

    def __init__(self, session, latch, vdd, folder):
        self.session = session
        self.latch = latch
        self.vdd = vdd
        self.folder = folder
        self.count = 0
        self.names = [f"v({decks.node(p)})" for p in (*latch.inputs, *latch.outputs)]
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=9")

    def passes(self, probe):
        return judge(self.simulate(probe), self.latch, self.vdd, probe)

    def delays(self, probe):
        """Each changing output's half-supply crossing after the probe's reference input's,
        in a probe that must pass."""
        wave = self.simulate(probe)
        if not judge(wave, self.latch, self.vdd, probe):
            raise measure.MeasureError("the write that sets the reference delay fails")
        time = wave["time"]
        found = {}
        for output in self.latch.outputs:
            level = self.latch.output_level(output, (probe.written, 0, probe.written))
            if level == self.latch.output_level(output, (probe.info["stored"], 0,
                                                         probe.info["stored"])):
                continue
            crossed = measure.crossing(time, wave[f"v({decks.node(output)})"], 0.5 * self.vdd,
                                       "rise" if level else "fall",
                                       after=probe.info["reference_start"])
            delay = crossed - probe.info["reference"]
            if not delay > 0:
                raise measure.MeasureError(f"{output} crosses half supply {delay:.4g} s after "
                                           "the reference input")
            found[output] = delay
        if not found:
            raise measure.MeasureError("no output changes in the reference write")
        return found

    def simulate(self, probe):
        self.count += 1
        name = "probe"
        loads = {output: probe.info["load"] * 1e-12 for output in self.latch.outputs}
        lines = decks.run_lines(decks.Run(name, probe.waves, loads, probe.stop, probe.step),
                                self.latch.inputs, list(self.latch.outputs), self.names)
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.session.command(*lines)
        return measure.read_wrdata(path, self.names)


def judge(wave, latch, vdd, probe):
    """Whether both outputs settle to the written value by the pass rule."""
    time = wave["time"]
    if abs(time[-1] - probe.stop) > 1e-6 * probe.stop:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, not {probe.stop:.4g} s")
    written = (probe.written, 0, probe.written)
    start = time[0] if probe.info["stored"] == probe.written else probe.judged_from
    if not all(settled(time, wave[f"v({decks.node(output)})"],
                       latch.output_level(output, written) * vdd, vdd, start)
               for output in latch.outputs):
        return False
    for output, deadline in probe.info.get("deadlines", {}).items():
        level = latch.output_level(output, written)
        value = at(time, wave[f"v({decks.node(output)})"], deadline)
        if (value > 0.5 * vdd) != bool(level):
            return False
    return True


def constraint(passes_at, kind, gate_ns, data_ns, load_pf, where):
    """One constraint in ns by bisection over offsets, from passes_at(offset in s)."""
    low, high = brackets(kind, gate_ns, data_ns, load_pf)
    try:
        return bisect(passes_at, low, high, BISECTION_STEPS) * 1e9
    except (BisectError, measure.MeasureError, ngspice.SimulationError) as error:
        raise CharacteriseError(f"{where}: {error}") from None


def guarded(bound_ns):
    """A bisected bound in ns, made later by the guard band, as Liberty gives it."""
    return bound_ns + GUARD_PS * 1e-3 + GUARD_SHARE * abs(bound_ns)


def writes(prober, make, far, where):
    """passes_at(x) for the write make(x) under the push-out rule, whose reference delays
    come from make(far), the passing end of the bracket."""
    try:
        delays = prober.delays(make(far))
    except (measure.MeasureError, ngspice.SimulationError) as error:
        raise CharacteriseError(f"{where}: the reference write: {error}") from None
    return lambda x: prober.passes(with_deadlines(make(x), delays))


def setup_bound(prober, edge, gate_ns, data_ns, load_pf, where):
    """The bisected setup in ns of D `edge`, before the guard band."""
    latch, vdd = prober.latch, prober.vdd

    def probe_at(offset):
        return setup_probe(latch, vdd, edge, gate_ns, data_ns, load_pf, offset)
    far = brackets("setup", gate_ns, data_ns, load_pf)[1]
    return constraint(writes(prober, probe_at, far, where), "setup", gate_ns, data_ns,
                      load_pf, where)


def hold_bound(prober, edge, gate_ns, data_ns, load_pf, where):
    """The bisected hold in ns of D `edge`, before the guard band."""
    latch, vdd = prober.latch, prober.vdd

    def passes_at(offset):
        return prober.passes(hold_probe(latch, vdd, edge, gate_ns, data_ns, load_pf, offset))
    return constraint(passes_at, "hold", gate_ns, data_ns, load_pf, where)


def pulse_bound(prober, value, gate_ns, load_pf, where):
    """The bisected GATE pulse in ns that writes `value`, before the guard band."""
    latch, vdd = prober.latch, prober.vdd

    def probe_at(width):
        return pulse_probe(latch, vdd, value, gate_ns, load_pf, width)
    far = brackets("pulse", gate_ns, gate_ns, load_pf)[1]
    return constraint(writes(prober, probe_at, far, where), "pulse", gate_ns, gate_ns,
                      load_pf, where)


def constraints(prober, where):
    """Setup and hold tables for each D edge and the pulse width row, in ns."""
    latch = prober.latch
    found = {}
    for kind, bound in (("setup", setup_bound), ("hold", hold_bound)):
        for edge in ("rise", "fall"):
            rows = []
            for gate_ns in CONSTRAINT_TRANSITIONS:
                row = []
                for data_ns in CONSTRAINT_TRANSITIONS:
                    row.append(guarded(worst(
                        bound(prober, edge, gate_ns, data_ns, load,
                              f"{where}: {kind} of {latch.data} {edge}, {latch.enable} "
                              f"{gate_ns} ns, {latch.data} {data_ns} ns, load {load} pF")
                        for load in latch.constraint_loads)))
                rows.append(row)
            found[(kind, edge)] = rows
    widths = []
    for gate_ns in CONSTRAINT_TRANSITIONS:
        written = [pulse_bound(prober, value, gate_ns, load,
                               f"{where}: pulse width writing {value}, {latch.enable} "
                               f"{gate_ns} ns, load {load} pF")
                   for load in latch.constraint_loads for value in (0, 1)]
        widths.append(guarded(greatest_width(written)))
    found["pulse"] = widths
    return found


def greatest_width(widths):
    """The pulse width that writes every value, which must be positive."""
    width = worst(widths)
    if not width > 0:
        raise CharacteriseError(f"a pulse of {width:.4g} ns writes, which is no width")
    return width


# CHARACTERISATION

@contextmanager
def prober_on(latch, netlist, models, corner, folder, title, header=None):
    """A Prober on one ngspice session of the latch's netlist at one corner, which saves
    the probes of decks.probes; raises DeckError or ngspice.SimulationError. A header
    (signoff's, in a bench) brings the models and temperature of the corner."""
    ports = decks.subcircuit_ports(netlist, latch.name)
    supplies = [p for p in ports if p in decks.SUPPLIES]
    outputs = list(latch.outputs)
    lines = decks.circuit(title, models, corner.process, Path(netlist).resolve(), latch.name,
                          ports, latch.inputs, outputs, corner.vdd, corner.temp,
                          None if header is None else Path(header).resolve())
    with ngspice.Session("\n".join(lines + [".end", ""]), folder, latch.name) as session:
        session.command(*decks.setup_lines(decks.probes(latch.inputs, outputs, supplies)))
        yield Prober(session, latch, corner.vdd, folder)


def characterise(job):
    """Simulate one latch at one corner in one ngspice session and return its liberty.Cell."""
    where = f"{job.cell} at {job.corner.name}"
    ports = netlist_ports(job, where)
    latch = Latch(job.cell)
    vdd = job.corner.vdd
    supplies = [p for p in ports if p in decks.SUPPLIES]
    outputs = list(latch.outputs)
    levels = decks.supply_levels(supplies, vdd)
    names = decks.probes(latch.inputs, outputs, supplies)
    work = plan(latch, vdd)

    if job.folder.exists():
        shutil.rmtree(job.folder)
    try:
        with prober_on(latch, job.netlist, job.models, job.corner, job.folder, where) as prober:
            def simulate(runs):
                waves = []
                for item in runs:
                    try:
                        prober.session.command(*decks.run_lines(item, latch.inputs, outputs, names))
                        waves.append((item, measure.read_wrdata(job.folder / f"{item.name}.txt",
                                                                names)))
                    except (ngspice.SimulationError, measure.MeasureError) as error:
                        raise CharacteriseError(f"{where}: {describe(latch, item)}: "
                                                f"{error}") from None
                return waves

            results = []
            for item, wave in simulate(work.runs):
                for view in views(latch, item):
                    try:
                        results.append((view, figures(view, wave, latch, vdd, levels)))
                    except measure.MeasureError as error:
                        raise CharacteriseError(f"{where}: {describe(latch, view)}: "
                                                f"{error}") from None

            found = constraints(prober, where)
            prober.session.command(f"option gmin={LEAKAGE_GMIN:.9g}")
            leakage = []
            for item, wave in simulate(work.leakage):
                try:
                    leakage.append((item.info["state"], leakage_of(wave, latch, vdd, levels, item)))
                except measure.MeasureError as error:
                    raise CharacteriseError(f"{where}: {describe(latch, item)}: {error}") from None
    except (decks.DeckError, ngspice.SimulationError) as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return assemble(job.cell, latch, vdd, results, leakage, found)


# LIBERTY

def assemble(name, latch, vdd, results, leakage, found):
    """The liberty.Cell of a characterised latch, in Liberty units (ns, pF, pJ, nW)."""
    cell = shell(name)
    cell.latch = liberty.Latch((STATE, INVERSE), latch.enable, latch.data)
    rails = {pg.pg_type: pg.name for pg in cell.pg_pins}
    related = {"related_power_pin": rails["primary_power"],
               "related_ground_pin": rails["primary_ground"]}

    # LEAKAGE
    for state, watts in leakage:
        cell.leakage.append(liberty.Leakage(watts * 1e9, latch.when(state)))
    cell.cell_leakage_power = mean(watts * 1e9 for _, watts in leakage)

    # INPUTS
    constraint_axes = (CONSTRAINT_TRANSITIONS, CONSTRAINT_TRANSITIONS)
    for pin in latch.inputs:
        capacitance = {}
        for edge in ("rise", "fall"):
            capacitance[edge] = worst(figures_of_run["capacitance"]
                                      for item, figures_of_run in results
                                      if item.info["kind"] == "c" and item.info["pin"] == pin
                                      and item.info["edge"] == edge) * 1e12
        entry = liberty.Pin(pin, "input", capacitance=max(capacitance.values()),
                            rise_capacitance=capacitance["rise"],
                            fall_capacitance=capacitance["fall"], clock=pin == latch.enable,
                            **related)
        energy = {}
        for edge in ("rise", "fall"):
            row = [mean(figures_of_run["energy"] for item, figures_of_run in results
                        if item.info["kind"] == "q" and item.info["i"] == i
                        and item.info["pin"] == pin and item.info["edge"] == edge) * 1e12
                   for i, _ in enumerate(TRANSITIONS)]
            energy[edge] = liberty.Table(INPUT_POWER_TEMPLATE, TRANSITIONS, (), [row])
        quiet = f"!{latch.enable}" if pin in latch.data_pins else \
            f"(!{latch.data}&!{latch.state_pin}) | ({latch.data}&{latch.state_pin})"
        entry.power.append(liberty.Power(None, energy["rise"], energy["fall"], quiet))
        if pin in latch.data_pins:
            # An edge of data_in_n is the probe of the opposite edge of data_in, so it
            # takes that edge's bounds.
            for kind in ("setup", "hold"):
                tables = {f"{edge}_constraint": liberty.Table(
                              CONSTRAINT_TEMPLATE, *constraint_axes,
                              found[(kind, edge if pin == latch.data else OPPOSITE[edge])])
                          for edge in ("rise", "fall")}
                entry.timing.append(liberty.Timing(latch.enable, None, tables,
                                                   timing_type=f"{kind}_falling"))
        else:
            widths = liberty.Table(PULSE_TEMPLATE, CONSTRAINT_TRANSITIONS, (), [found["pulse"]])
            entry.timing.append(liberty.Timing(latch.enable, None, {"rise_constraint": widths},
                                               timing_type="min_pulse_width"))
        cell.pins.append(entry)

    # OUTPUTS
    for output, function in latch.outputs.items():
        entry = liberty.Pin(output, "output", function=function, max_capacitance=latch.max_capacitance,
                            **related)
        for pin in latch.inputs:
            tables = {}
            for edge in ("rise", "fall"):
                def select(item, edge=edge, pin=pin):
                    info = item.info
                    return (info["kind"] == "t" and info["pin"] == pin
                            and latch.output_level(output, latch.after(info["state"], pin))
                            == (edge == "rise"))

                tables[f"cell_{edge}"] = table(
                    results, select, lambda item, f: f[f"delay {output}"] * 1e9, worst)
                tables[f"{edge}_transition"] = table(
                    results, select, lambda item, f: f[f"slew {output}"] * 1e9, worst)
                tables[f"{edge}_power"] = table(
                    results, select, lambda item, f: internal(latch, vdd, item, f) * 1e12, mean,
                    POWER_TEMPLATE)
            if pin in latch.data_pins:
                inverting = (function == STATE) == (pin == latch.data_n)
                sense = "negative_unate" if inverting else "positive_unate"
                timing_type = "combinational"
            else:
                sense, timing_type = "non_unate", "rising_edge"
            entry.timing.append(liberty.Timing(pin, sense,
                                               {kind: tables[kind] for kind in liberty.TABLE_KINDS},
                                               timing_type=timing_type))
            entry.power.append(liberty.Power(pin, tables["rise_power"], tables["fall_power"]))
        cell.pins.append(entry)
    return cell


def internal(latch, vdd, item, found):
    """Supply energy of a switching run less the CV2 of every load that it charged, in J;
    each output's table holds the whole event, as both outputs switch in it."""
    after = latch.after(item.info["state"], item.info["pin"])
    charged = sum(item.loads[output] * vdd ** 2 for output in latch.outputs
                  if latch.output_level(output, after))
    return found["energy"] - charged


def templates():
    """The constraint templates that a library with a latch adds."""
    return [liberty.Template(CONSTRAINT_TEMPLATE, CONSTRAINT_VARIABLES,
                             CONSTRAINT_TRANSITIONS, CONSTRAINT_TRANSITIONS),
            liberty.Template(PULSE_TEMPLATE, CONSTRAINT_VARIABLES[:1], CONSTRAINT_TRANSITIONS)]
