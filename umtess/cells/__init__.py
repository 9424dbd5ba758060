"""The leaf cells, in the order the library lists them."""

from umtess.cells import fill, mux2tg, tap

DRAWERS = {
    tap.NAME: tap.draw,
    "umtess__fill_1": fill.drawer(1),
    "umtess__fill_2": fill.drawer(2),
    mux2tg.NAME: mux2tg.draw,
}
