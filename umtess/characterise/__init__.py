"""Characterisation of the leaf cells in ngspice, written as one Liberty file per corner."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from umtess import liberty
from umtess.cells import CELLS
from umtess.characterise import config, core, latch
from umtess.characterise.core import CharacteriseError

FOLDER = Path("build/characterise")
EXTRACTED = Path("build/extracted")


def library(corner, cells, comment):
    """A liberty.Library for one corner around already characterised cells."""
    variables = ("input_net_transition", "total_output_net_capacitance")
    cells = list(cells)
    extra = latch.templates() if any(cell.latch for cell in cells) else []
    return liberty.Library(
        name=corner.lib.stem,
        operating_conditions=corner.name,
        voltage=corner.vdd,
        temperature=corner.temp,
        templates=[
            liberty.Template(core.DELAY_TEMPLATE, variables, core.TRANSITIONS, core.LOADS),
            # OpenSTA's power tables take input_transition_time only; with the delay
            # tables' input_net_transition its report_power stops on STA-0226.
            liberty.Template(core.POWER_TEMPLATE, ("input_transition_time", variables[1]),
                             core.TRANSITIONS, core.LOADS, power=True),
            liberty.Template(core.INPUT_POWER_TEMPLATE, ("input_transition_time",),
                             core.TRANSITIONS, power=True),
            *extra,
        ],
        voltage_map={"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0},
        cells=cells,
        default_max_transition=core.TRANSITIONS[-1],
        comment=comment,
    )


def jobs_for(setup, root):
    """One job per cell and corner, latches first because they take longest."""
    root = Path(root)
    jobs = [core.Job(cell, corner, root / EXTRACTED / f"{cell}.spice", setup.models,
                     root / FOLDER / f"{cell}.{corner.name}")
            for corner in setup.corners for cell in setup.cells if core.has_devices(cell)]
    return sorted(jobs, key=lambda job: CELLS[job.cell].latch is None)


def run(job):
    return (latch.characterise if CELLS[job.cell].latch else core.characterise)(job)


def characterise(setup, root=".", jobs=None, out=None, comment=None):
    """Characterise every cell at every corner; returns {corner name: Library} and writes
    each to `out` (a folder) under the name the configuration gives it."""
    work = jobs_for(setup, root)
    missing = sorted({str(job.netlist) for job in work if not job.netlist.is_file()})
    if missing:
        raise CharacteriseError(f"no extracted netlist {', '.join(missing)}; "
                                "run 'signoff extract signoff/central.toml' first")
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(work) or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(run, work))
    characterised = {(job.cell, job.corner.name): cell for job, cell in zip(work, done)}

    libraries = {}
    for corner in setup.corners:
        cells = [characterised[(name, corner.name)] if core.has_devices(name)
                 else core.shell(name) for name in setup.cells]
        libraries[corner.name] = library(corner, cells, comment)
        if out is not None:
            liberty.write_file(libraries[corner.name], Path(out) / corner.lib.name)
    return libraries
