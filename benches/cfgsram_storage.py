import argparse
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mux4pass_margin as margin                    # noqa: E402

ROOT = margin.ROOT
CELL = "umtess__cfgsram_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
MUX_EXTRACTED = margin.EXTRACTED
REPORT = ROOT / "runs" / "cfgsram_storage.md"
FOLDER = ROOT / "build" / "cfgsram_storage"
BENCHES = ROOT / "benches"

# FIGURES AND LIMITS
# Every figure each deck must print. The limits are those of the deck's rows in the
# configuration, read at run time, so that the 20 corners are judged as signoff judges
# its three.
FIGURES = {
    "write": ("errors", "write_rise_ps", "write_fall_ps", "write_time_ps"),
    "retention": ("excursion_zero_mv", "excursion_one_mv", "excursion_mv", "flips"),
    "disturb": ("switch_q_mv", "switch_qn_mv", "margin_mv", "excursion_mv", "flips"),
    "powerup": ("q_end_mv", "qn_end_mv", "invalid"),
}
CONFIG = ROOT / "signoff" / "central.toml"
LEAST = {"disturb.margin_mv", "disturb.switch_q_mv", "disturb.switch_qn_mv"}


class StorageError(Exception):
    pass


def read_limits(path=CONFIG):
    """{deck.figure: {min or max: value}} from the configuration's rows on the four decks.

    A row that only some corners or conditions hold, a stretch row, a figure that its deck
    does not print, a repeated figure, a row without a bound and a deck without a row are
    errors, because none of them can be applied to every corner as written.
    """
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StorageError(f"{path}: cannot be read: {error}") from None
    limits = {}
    for row in config.get("spec", []):
        bench, _, name = str(row.get("figure", "")).partition(".")
        deck = bench.removeprefix("cfgsram_")
        if bench != f"cfgsram_{deck}" or deck not in FIGURES:
            continue
        where = f"{path}: row {row.get('name')}"
        if any(key in row for key in ("corners", "at", "samples")) or row.get("stretch"):
            raise StorageError(f"{where} does not hold at every corner as written")
        if name not in FIGURES[deck]:
            raise StorageError(f"{where} judges {name}, which {deck} does not print")
        key = f"{deck}.{name}"
        if key in limits:
            raise StorageError(f"{where} judges {key} a second time")
        limits[key] = {kind: row[kind] for kind in ("min", "max") if kind in row}
        if not limits[key]:
            raise StorageError(f"{where} has no min or max")
    unjudged = [deck for deck in FIGURES if not any(key.startswith(f"{deck}.") for key in limits)]
    if unjudged:
        raise StorageError(f"{path}: no row judges {', '.join(unjudged)}")
    return limits


LIMITS = read_limits()


def greater_is_worse(key):
    return key not in LEAST


def parse(output, deck):
    """{deck.figure: value}, each at its worst where it is printed more than once.

    A figure that is missing, or printed with anything but one finite number, is an error.
    """
    least = [name for name in FIGURES[deck] if not greater_is_worse(f"{deck}.{name}")]
    try:
        found = margin.parse(output, FIGURES[deck], least)
    except margin.MarginError as error:
        raise StorageError(f"{deck}: {error}") from None
    return {f"{deck}.{name}": value for name, value in found.items()}


def judge(figures, limits=LIMITS):
    """Reasons why a corner fails; an empty list passes. A limited figure that is
    absent fails as well."""
    reasons = []
    for key, limit in limits.items():
        if key not in figures:
            reasons.append(f"{key} missing")
            continue
        value = figures[key]
        if "max" in limit and value > limit["max"]:
            reasons.append(f"{key} {value:.4g} above {limit['max']:g}")
        if "min" in limit and value < limit["min"]:
            reasons.append(f"{key} {value:.4g} below {limit['min']:g}")
    return reasons


def worst(results, key):
    """(corner, value) of the worst figure among the corners that have it."""
    found = [(result["corner"]["name"], result["figures"][key]) for result in results
             if result.get("figures") and key in result["figures"]]
    if not found:
        return None
    pick = max if greater_is_worse(key) else min
    return pick(found, key=lambda pair: pair[1])


# RUNS
def run_corner(corner, decks, netlists, pdk_root, folder):
    result = {"corner": corner, "figures": None, "reasons": []}
    figures = {}
    for deck, text in decks.items():
        lines = margin.header(corner, netlists[0], pdk_root)
        lines += [f".include {Path(path).resolve()}" for path in netlists[1:]]
        try:
            output = margin.simulate(margin.with_header(text, lines),
                                     Path(folder) / corner["name"], name=f"cfgsram_{deck}")
            figures.update(parse(output, deck))
        except (margin.MarginError, StorageError) as error:
            result["reasons"].append(str(error))
    if not result["reasons"]:
        result["figures"] = figures
        result["reasons"] = judge(figures)
    return result


def run_all(netlists, pdk_root, folder, jobs):
    for path in netlists:
        if not Path(path).is_file():
            raise StorageError(f"there is no netlist {path}")
    decks = {}
    for deck in FIGURES:
        path = BENCHES / f"cfgsram_{deck}.sp"
        if not path.is_file():
            raise StorageError(f"there is no deck {path}")
        decks[deck] = path.read_text()
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda corner: run_corner(corner, decks, netlists, pdk_root,
                                                       folder), margin.corners()))


# REPORT
COLUMNS = [("write 0 to 1 (ps)", "write.write_rise_ps", ".0f"),
           ("write 1 to 0 (ps)", "write.write_fall_ps", ".0f"),
           ("write errors", "write.errors", "g"),
           ("retention excursion (mV)", "retention.excursion_mv", ".2g"),
           ("retention flips", "retention.flips", "g"),
           ("switching point Q (mV)", "disturb.switch_q_mv", ".0f"),
           ("switching point Q_N (mV)", "disturb.switch_qn_mv", ".0f"),
           ("disturb excursion (mV)", "disturb.excursion_mv", ".0f"),
           ("hold margin (mV)", "disturb.margin_mv", ".0f"),
           ("disturb flips", "disturb.flips", "g"),
           ("power-up Q (mV)", "powerup.q_end_mv", ".0f"),
           ("power-up Q_N (mV)", "powerup.qn_end_mv", ".0f"),
           ("power-up invalid", "powerup.invalid", "g")]


def limit_text(key):
    limit = LIMITS[key]
    return ", ".join(f"{kind} {value:g}" for kind, value in limit.items())


def report(results, netlists, command, seconds):
    failed = [result for result in results if result["reasons"]]
    shown = []
    for path in netlists:
        path = Path(path).resolve()
        shown.append(f"`{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}`")
    lines = [f"<!-- generated by `{command}`; do not edit -->", "",
             "# Configuration cell storage", "",
             f"The four storage benches of `{CELL}` (`benches/cfgsram_write.sp`, "
             "`cfgsram_retention.sp`, `cfgsram_disturb.sp` and `cfgsram_powerup.sp`) ran on "
             f"{' and '.join(shown)} at {len(results)} corners of the operating range, "
             "judged against the limits of the rows in `signoff/central.toml`. "
             + ("Every corner passed." if not failed
                else f"{len(failed)} of {len(results)} corners failed."), ""]
    first = Path(netlists[0]).read_text().splitlines()[:1]
    if first and first[0].startswith("*"):
        lines += [f"The netlist's first line: {first[0].lstrip('* ').strip()}", ""]
    lines += ["| figure | limit | worst | corner |", "|---|---|---|---|"]
    for key in LIMITS:
        found = worst(results, key)
        lines.append(f"| {key} | {limit_text(key)} | "
                     + (f"{found[1]:.4g} | {found[0]} |" if found else "missing | |"))
    for key in ("write.write_rise_ps", "write.write_fall_ps", "disturb.excursion_mv"):
        found = worst(results, key)
        lines.append(f"| {key} | | " + (f"{found[1]:.4g} | {found[0]} |" if found
                                         else "missing | |"))
    lines += ["", "| corner | " + " | ".join(title for title, _, _ in COLUMNS) + " | result |",
              "|---" * (len(COLUMNS) + 2) + "|"]
    for result in results:
        figures = result["figures"] or {}
        cells = [format(figures[key], form) if key in figures else "missing"
                 for _, key, form in COLUMNS]
        verdict = "pass" if not result["reasons"] else "fail: " + "; ".join(result["reasons"])
        lines.append(f"| {result['corner']['name']} | " + " | ".join(cells) + f" | {verdict} |")
    lines += ["", f"The run took {seconds / 60:.1f} minutes of wall time.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/cfgsram_storage.py")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    parser.add_argument("--mux-netlist", type=Path, default=MUX_EXTRACTED)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("cfgsram_storage: PDK_ROOT is not set", file=sys.stderr)
        return 2
    netlists = [arguments.netlist, arguments.mux_netlist]
    started = time.monotonic()
    try:
        results = run_all(netlists, pdk_root, arguments.folder, arguments.jobs)
    except StorageError as error:
        print(f"cfgsram_storage: {error}", file=sys.stderr)
        return 1

    command = "python3 benches/cfgsram_storage.py"
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report(results, netlists, command, time.monotonic() - started))
    failed = [result for result in results if result["reasons"]]
    for result in failed:
        print(f"cfgsram_storage: {result['corner']['name']}: {'; '.join(result['reasons'])}",
              file=sys.stderr)
    print(f"cfgsram_storage: {len(results) - len(failed)} of {len(results)} corners pass; "
          f"see {arguments.report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
