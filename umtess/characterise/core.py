"""Characterisation of one cell at one corner, and the Liberty cell it gives."""

import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from umtess import liberty
from umtess.cells import CELLS
from umtess.characterise import deck as decks
from umtess.characterise import measure, ngspice
from umtess.characterise.logic import Event, Logic, evaluate
from umtess.rules import load_rules

# GRID
TRANSITIONS = (0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5)            # ns, 20-80%
LOADS = (0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032)         # pF

# THRESHOLDS AND WAVEFORM
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START = 50e-12                  # s, where every input edge starts
SETTLE = 1e-9                   # s after the edge, plus SETTLE_OHMS times the load
SETTLE_OHMS = 180e3             # six time constants of 30 kohm, above the TG's 20 kohm at ss
STEP_SHARE = 0.025              # largest step, as a share of the edge or the settling time
CAPACITANCE_TRANSITION = 0.06   # ns, the edge used for pin capacitance
LEAKAGE_GMIN = 1e-15            # S; the default 1e-12 adds more current than the cell leaks
END_CURRENT = 100e-9            # A, the most any supply or input may still carry when a run ends

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
INPUT_POWER_TEMPLATE = "energy_7"

PG_TYPES = {("power", "met1"): "primary_power", ("ground", "met1"): "primary_ground",
            ("power", "nwell"): "nwell", ("ground", "pwell"): "pwell"}


class CharacteriseError(Exception):
    pass


@dataclass
class Job:
    cell: str
    corner: object      # config.Corner
    netlist: Path
    models: Path
    folder: Path


def ramp_time(transition_ns):
    """Full-swing time in s of the straight ramp whose 20-80% time is the index."""
    return transition_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def settle_time(load_pf, settle=SETTLE):
    return settle + SETTLE_OHMS * load_pf * 1e-12


def stop_time(transition_ns, load_pf, settle=SETTLE):
    return START + ramp_time(transition_ns) + settle_time(load_pf, settle)


def largest_step(transition_ns, load_pf, settle=SETTLE):
    return STEP_SHARE * max(ramp_time(transition_ns), settle_time(load_pf, settle))


def logic_of(name):
    description = CELLS[name]
    return Logic(description.inputs, description.outputs, description.legal,
                 description.opposite_sides)


def has_devices(name):
    return CELLS[name].kind == "logic"


def waves(logic, event, transition_ns, vdd):
    """Input waveforms for one edge of event.pin, and of its followers, from event's state."""
    state = event.state()
    moving = logic.moving(event.pin)
    result = {}
    for pin in logic.inputs:
        level = state[pin] * vdd
        if pin in moving:
            result[pin] = decks.ramp(START, ramp_time(transition_ns), level, vdd - level)
        else:
            result[pin] = decks.hold(level)
    return result


def settle_of(name):
    """s after an edge, before the load's share, that the cell's outputs take to settle."""
    settle_ns = CELLS[name].settle_ns
    return SETTLE if settle_ns is None else settle_ns * 1e-9


def plan(logic, vdd, settle=SETTLE):
    """Every transient and operating point of one cell at one corner.

    Kinds of run: t, a switching edge at every grid point; q, an edge that switches no
    output, for input energy; c, an edge from every state with no load, for pin charge.
    An edge of one member of a legal pair is the same transient as the opposite edge of
    the other, so the two events share one run (info "events"), measured once for each.
    """
    runs = []
    planned = {}

    def add(kind, event, i, j, transition_ns, load_pf):
        key = (kind, event.before, frozenset(logic.moving(event.pin)), i, j)
        if key in planned:
            planned[key].info["events"].append(event)
            return
        loads = {output: load_pf * 1e-12 for output in logic.outputs}
        run = decks.Run(f"{kind}{len(runs):04d}", waves(logic, event, transition_ns, vdd),
                        loads, stop_time(transition_ns, load_pf, settle),
                        largest_step(transition_ns, load_pf, settle),
                        {"kind": kind, "event": event, "events": [event], "i": i, "j": j})
        planned[key] = run
        runs.append(run)

    for output in logic.outputs:
        for pin in logic.inputs:
            for event in logic.events(pin, output):
                for i, transition_ns in enumerate(TRANSITIONS):
                    for j, load_pf in enumerate(LOADS):
                        add("t", event, i, j, transition_ns, load_pf)
    for pin in logic.inputs:
        for event in logic.quiet_events(pin):
            for i, transition_ns in enumerate(TRANSITIONS):
                add("q", event, i, 0, transition_ns, LOADS[0])
        for state in logic.states():
            edge = "rise" if state[pin] == 0 else "fall"
            add("c", Event(pin, "", tuple(state.items()), edge, ""), None, None,
                CAPACITANCE_TRANSITION, 0.0)

    statics = [decks.Static(f"leak{index}", {pin: level * vdd for pin, level in state.items()},
                            {"state": state})
               for index, state in enumerate(logic.states())]
    return runs, statics


def views(run):
    """The run once for each event it serves, each with that event as info "event"."""
    return [replace(run, info={**run.info, "event": event}) for event in run.info["events"]]


def describe_state(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def describe(run):
    event = run.info["event"]
    text = f"{event.pin} {event.pin_edge} from {describe_state(event.state())}"
    if run.info["i"] is not None:
        text += f", transition {TRANSITIONS[run.info['i']]} ns"
    if run.info["kind"] == "t":
        text += f", load {LOADS[run.info['j']]} pF"
    return f"run {run.name} ({text})"


def netlist_ports(job, where):
    """The port order of the job's cell in its extracted netlist, which must exist."""
    if not job.netlist.is_file():
        raise CharacteriseError(f"{where}: there is no extracted netlist {job.netlist}; "
                                "run 'signoff extract signoff/central.toml' first")
    try:
        return decks.subcircuit_ports(job.netlist, job.cell)
    except decks.DeckError as error:
        raise CharacteriseError(f"{where}: {error}") from None


def characterise(job):
    """Simulate one cell at one corner and return its liberty.Cell."""
    where = f"{job.cell} at {job.corner.name}"
    ports = netlist_ports(job, where)
    logic = logic_of(job.cell)
    vdd = job.corner.vdd
    supplies = [p for p in ports if p in decks.SUPPLIES]
    outputs = list(logic.outputs)
    runs, statics = plan(logic, vdd, settle_of(job.cell))

    if job.folder.exists():
        shutil.rmtree(job.folder)
    text = decks.deck(f"{job.cell} at {job.corner.name}", job.models, job.corner.process,
                      job.netlist.resolve(), job.cell, ports, logic.inputs, outputs, vdd,
                      job.corner.temp, runs, statics, LEAKAGE_GMIN)
    try:
        output = ngspice.run(text, job.folder, name=job.cell)
    except ngspice.SimulationError as error:
        raise CharacteriseError(f"{where}: {error} ({stopped_at(runs, job.folder)})") from None

    names = decks.probes(logic.inputs, outputs, supplies)
    levels = decks.supply_levels(supplies, vdd)
    results = []
    for run in runs:
        try:
            wave = measure.read_wrdata(job.folder / f"{run.name}.txt", names)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{where}: {describe(run)}: {error}") from None
        for view in views(run):
            try:
                results.append((view, figures(view, wave, logic, vdd, levels)))
            except measure.MeasureError as error:
                raise CharacteriseError(f"{where}: {describe(view)}: {error}") from None

    leakage = []
    for static in statics:
        state = describe_state(static.info["state"])
        try:
            watts = ngspice.printed(output, f"{static.name}_p")
        except ngspice.SimulationError as error:
            raise CharacteriseError(f"{where}: leakage with {state}: {error}") from None
        if not watts > 0:
            raise CharacteriseError(f"{where}: leakage with {state} is {watts} W")
        leakage.append((static.info["state"], watts))
    return assemble(job.cell, logic, vdd, results, leakage)


def stopped_at(runs, folder):
    """The first run that left no record, where a failed session stopped."""
    for run in runs:
        if not (folder / f"{run.name}.txt").is_file():
            return f"it stopped at {describe(run)}"
    return "every transient was written; it stopped at the leakage operating points"


def _static_part(time, values, middle):
    """What a current's starting value gives up to `middle` and its final value after."""
    return values[0] * (middle - time[0]) + values[-1] * (time[-1] - middle)


def figures(run, wave, logic, vdd, levels):
    """Delay, slew and supply energy of a transient, or its pin charges, in SI units."""
    event = run.info["event"]
    time = wave["time"]
    driver = wave[f"v({decks.node(event.pin)})"]
    if abs(time[-1] - run.stop) > 1e-6 * run.stop:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, not {run.stop:.4g} s")
    middle = measure.crossing(time, driver, DELAY_SHARE * vdd, event.pin_edge)
    result = {}

    # OUTPUT LEVELS
    after = event.after(logic.followers)
    for output, function in logic.outputs.items():
        values = wave[f"v({decks.node(output)})"]
        for when, level, state in (("start", values[0], event.state()),
                                   ("end", values[-1], after)):
            expected = evaluate(function, state) * vdd
            if abs(level - expected) > 0.01 * vdd:
                raise measure.MeasureError(f"{output} is {level:.4g} V at the {when} of the "
                                           f"run, not {expected:.4g} V")

    # SETTLED
    # Energy and charge take the current at the end as leakage, so a cell whose inner
    # nodes still move when the run stops would lose the rest of its edge. Floating
    # nodes of series stacks leak back for nanoseconds; END_CURRENT over the 3 ns after
    # an edge moves the energy by about 0.5 fJ.
    for pin in (*levels, *logic.inputs):
        current = wave[f"i({decks.source(pin)})"][-1]
        if not abs(current) <= END_CURRENT:
            raise measure.MeasureError(f"{pin} still carries {current:.3g} A when the run ends, "
                                       f"above {END_CURRENT:.3g} A; the cell needs a longer "
                                       "settling time")

    # SUPPLY ENERGY, LESS LEAKAGE
    energy = 0.0
    for pin, level in levels.items():
        current = wave[f"i({decks.source(pin)})"]
        energy -= level * (measure.integral(time, current) - _static_part(time, current, middle))
    result["energy"] = energy

    # DELAY AND SLEW
    if run.info["kind"] == "t":
        output = wave[f"v({decks.node(event.output)})"]
        result["delay"] = measure.delay(time, driver, output, vdd, event.pin_edge,
                                        event.output_edge, DELAY_SHARE, DELAY_SHARE)
        moved = measure.edge_start(time, driver, vdd, event.pin_edge)
        result["slew"] = measure.transition(time, output, vdd, event.output_edge,
                                            SLEW_LOW, SLEW_HIGH, after=moved)

    # PIN CHARGE
    if run.info["kind"] == "c":
        for pin in logic.moving(event.pin):
            current = wave[f"i({decks.source(pin)})"]
            voltage = wave[f"v({decks.node(pin)})"]
            charge = -(measure.integral(time, current) - _static_part(time, current, middle))
            capacitance = charge / (voltage[-1] - voltage[0])
            if not capacitance > 0:
                raise measure.MeasureError(f"{pin} takes {capacitance:.4g} F")
            edge = "rise" if voltage[-1] > voltage[0] else "fall"
            result[f"capacitance {pin} {edge}"] = capacitance
    return result


def worst(values):
    """The greatest value; delays, slews and pin capacitances take their worst case."""
    values = list(values)
    if not values:
        raise CharacteriseError("no value to take the worst of")
    return max(values)


def mean(values):
    values = list(values)
    if not values:
        raise CharacteriseError("no value to average")
    return float(np.mean(values))


def table(results, select, value, combine, template=DELAY_TEMPLATE):
    """A 7 by 7 Table of value(run, figures) over the grid, combined over the selected runs."""
    found = {}
    for run, figures_of_run in results:
        if select(run):
            found.setdefault((run.info["i"], run.info["j"]), []).append(value(run, figures_of_run))
    rows = []
    for i, transition_ns in enumerate(TRANSITIONS):
        row = []
        for j, load_pf in enumerate(LOADS):
            if (i, j) not in found:
                raise CharacteriseError(f"no run at transition {transition_ns} ns, "
                                        f"load {load_pf} pF")
            row.append(combine(found[(i, j)]))
        rows.append(row)
    return liberty.Table(template, TRANSITIONS, LOADS, rows)


def assemble(name, logic, vdd, results, leakage):
    """The liberty.Cell of a characterised cell, in Liberty units (ns, pF, pJ, nW)."""
    description = CELLS[name]
    cell = shell(name)
    cell.dont_use = description.dont_use
    rails = {pg.pg_type: pg.name for pg in cell.pg_pins}
    related = {"related_power_pin": rails["primary_power"],
               "related_ground_pin": rails["primary_ground"]}

    # LEAKAGE
    for state, watts in leakage:
        cell.leakage.append(liberty.Leakage(watts * 1e9, when(state)))
    cell.cell_leakage_power = mean(watts * 1e9 for _, watts in leakage)

    # INPUTS
    for pin in logic.inputs:
        capacitance = {}
        for edge in ("rise", "fall"):
            key = f"capacitance {pin} {edge}"
            capacitance[edge] = worst(found[key] for run, found in results
                                      if run.info["kind"] == "c" and key in found) * 1e12
        entry = liberty.Pin(pin, "input", capacitance=max(capacitance.values()),
                            rise_capacitance=capacitance["rise"],
                            fall_capacitance=capacitance["fall"], **related)
        if logic.quiet_events(pin):
            energy = {}
            for edge in ("rise", "fall"):
                row = [mean(found["energy"] for run, found in results
                            if run.info["kind"] == "q" and run.info["i"] == i
                            and run.info["event"].pin == pin
                            and run.info["event"].pin_edge == edge) * 1e12
                       for i, _ in enumerate(TRANSITIONS)]
                energy[edge] = liberty.Table(INPUT_POWER_TEMPLATE, TRANSITIONS, (), [row])
            entry.power.append(liberty.Power(None, energy["rise"], energy["fall"],
                                             logic.quiet_condition(pin)))
        cell.pins.append(entry)

    # OUTPUTS
    for output, function in logic.outputs.items():
        entry = liberty.Pin(output, "output", function=function, max_capacitance=LOADS[-1],
                            **related)
        for pin in logic.inputs:
            tables = {}
            for edge in ("rise", "fall"):
                def select(run, edge=edge, pin=pin):
                    event = run.info["event"]
                    return (run.info["kind"] == "t" and event.pin == pin
                            and event.output == output and event.output_edge == edge)

                def internal(run, found):
                    charged = load_energy(logic, run, vdd) if description.buffered else 0.0
                    return (found["energy"] - charged) * 1e12

                tables[f"cell_{edge}"] = table(results, select,
                                               lambda run, found: found["delay"] * 1e9, worst)
                tables[f"{edge}_transition"] = table(results, select,
                                                     lambda run, found: found["slew"] * 1e9, worst)
                tables[f"{edge}_power"] = table(results, select, internal, mean, POWER_TEMPLATE)
            entry.timing.append(liberty.Timing(pin, logic.sense(pin, output),
                                               {kind: tables[kind] for kind in liberty.TABLE_KINDS}))
            entry.power.append(liberty.Power(pin, tables["rise_power"], tables["fall_power"]))
        cell.pins.append(entry)
    return cell


def load_energy(logic, run, vdd):
    """CV2 that the supplies put into the loads of every output that rises in a run, which
    the internal energy of a buffered cell leaves out, whichever output's arc it is."""
    event = run.info["event"]
    before, after = event.state(), event.after(logic.followers)
    return sum(run.loads[output] * vdd ** 2 for output, function in logic.outputs.items()
               if not evaluate(function, before) and evaluate(function, after))


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def shell(name):
    """A liberty.Cell with the area and supply pins of the drawing, and nothing else."""
    description = CELLS[name]
    drawing = description.draw(load_rules())
    cell = liberty.Cell(name, round(drawing.width * drawing.height, 6))
    ports = {port.name: port for port in drawing.ports}
    for port_name in description.ports:
        port = ports[port_name]
        if port.use in ("power", "ground"):
            pg_type = PG_TYPES.get((port.use, port.layer))
            if pg_type is None:
                raise CharacteriseError(f"{name}: supply port {port_name} on {port.layer} "
                                        "has no Liberty pg_type")
            cell.pg_pins.append(liberty.PgPin(port_name, pg_type))
    return cell
