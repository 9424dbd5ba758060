"""The leaf cells, in the order the library lists them."""

from dataclasses import dataclass, field

from umtess.cells import cfglatch, cfgsram, famirror, fill, mux2tg, mux4pass, tap


@dataclass(frozen=True)
class Cell:
    name: str
    draw: object
    ports: tuple
    kind: str = "logic"
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    legal: str | None = None
    dont_use: str | None = None
    buffered: bool = True       # False where the inputs, not the supplies, charge the load
    latch: dict | None = None   # enable, data_in and any data_in_n of a latch; its outputs name IQ and IQN
    settle_ns: float | None = None  # output settling after an edge where the default is short
    opposite_sides: bool = False    # arcs only from the side state that pulls against the path
    max_capacitance: float | None = None    # pF on each output of a latch, where not the default


CELLS = {
    tap.NAME: Cell(tap.NAME, tap.draw, tap.PORTS, kind="tap"),
    "umtess__fill_1": Cell("umtess__fill_1", fill.drawer(1), fill.PORTS, kind="fill"),
    "umtess__fill_2": Cell("umtess__fill_2", fill.drawer(2), fill.PORTS, kind="fill"),
    mux2tg.NAME: Cell(mux2tg.NAME, mux2tg.draw, mux2tg.PORTS, inputs=mux2tg.INPUTS,
                      outputs=mux2tg.OUTPUTS, legal=mux2tg.LEGAL, dont_use=mux2tg.DONT_USE,
                      buffered=False),
    cfglatch.NAME: Cell(cfglatch.NAME, cfglatch.draw, cfglatch.PORTS, inputs=cfglatch.INPUTS,
                        outputs=cfglatch.OUTPUTS, latch=cfglatch.LATCH),
    cfgsram.NAME: Cell(cfgsram.NAME, cfgsram.draw, cfgsram.PORTS, inputs=cfgsram.INPUTS, outputs=cfgsram.OUTPUTS, legal=cfgsram.LEGAL, latch=cfgsram.LATCH,
                       max_capacitance=cfgsram.MAX_CAPACITANCE),
    mux4pass.NAME: Cell(mux4pass.NAME, mux4pass.draw, mux4pass.PORTS, inputs=mux4pass.INPUTS,
                        outputs=mux4pass.OUTPUTS, legal=mux4pass.LEGAL,
                        settle_ns=mux4pass.SETTLE_NS, opposite_sides=True),
    famirror.NAME: Cell(famirror.NAME, famirror.draw, famirror.PORTS, inputs=famirror.INPUTS,
                        outputs=famirror.OUTPUTS, settle_ns=famirror.SETTLE_NS),
}

DRAWERS = {name: cell.draw for name, cell in CELLS.items()}
