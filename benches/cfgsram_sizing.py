import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mux4pass_margin as margin                    # noqa: E402
from umtess.cells import cfgsram                    # noqa: E402
from umtess.draw import DrawError                   # noqa: E402
from umtess.rules import load_rules                 # noqa: E402

ROOT = margin.ROOT
RULES = load_rules()
CELL = "umtess__cfgsram_1"
SCHEMATIC = ROOT / "cdl" / f"{CELL}.cdl"
MUX = ROOT / "cdl" / f"{margin.CELL}.cdl"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
MUX_EXTRACTED = margin.EXTRACTED
REPORT = ROOT / "runs" / "cfgsram_sizing.md"
FOLDER = ROOT / "build" / "cfgsram_sizing"
BENCHES = ROOT / "benches"

ACCESS = (0.42, 0.5, 0.65)          # um
PULL_DOWN = (0.42, 0.5, 0.65)
PULL_UP = (0.42, 0.55)
HOLD = "5e-6"                       # s, the shortened retention hold
ROLES = ("access", "pull_down", "pull_up")
PARAMETERS = {"access": "wa", "pull_down": "wn", "pull_up": "wp"}

DECKS = {
    "write": {"required": ("errors",), "timed": ("write_rise_ps", "write_fall_ps")},
    "retention": {"required": ("flips", "excursion_mv"), "timed": ()},
    "disturb": {"required": ("flips", "margin_mv", "switch_q_mv", "switch_qn_mv",
                             "excursion_mv"), "timed": ()},
    "capacitance": {"required": ("d_ff", "gate_ff"), "timed": ()},
}
MARK = "cfgsram_variant"


class SizingError(Exception):
    pass


# VARIANTS
def variants():
    return [{"access": access, "pull_down": down, "pull_up": up}
            for access, down, up in itertools.product(ACCESS, PULL_DOWN, PULL_UP)]


def label(variant):
    return (f"access {variant['access']:g}, pull-down {variant['pull_down']:g}, "
            f"pull-up {variant['pull_up']:g}")


def fits(variant):
    """Whether the cell's own script draws the variant in its sites."""
    try:
        cfgsram.draw(RULES, access_width=variant["access"], pull_down_width=variant["pull_down"],
                     pull_up_width=variant["pull_up"])
    except DrawError:
        return False
    return True


# SCHEMATIC
def role(words):
    """Role of a device line of the cell, from its gate net and model."""
    gate, model = words[2].upper(), words[5]
    if "nfet" in model and gate == "GATE":
        return "access"
    if "nfet" in model and gate in ("Q", "Q_N"):
        return "pull_down"
    if "pfet" in model and gate in ("Q", "Q_N"):
        return "pull_up"
    raise SizingError(f"device {words[0]} has no known role")


def parameterised(path=SCHEMATIC, sizes=None):
    """The cell with each device's width a parameter of its role, or fixed at `sizes`."""
    lines, counts = [], {name: 0 for name in ROLES}
    found = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            found = words[1] == CELL
        if not words or not words[0].upper().startswith("X"):
            lines.append(line)
            continue
        kind = role(words)
        counts[kind] += 1
        width = f"{{{PARAMETERS[kind]}}}" if sizes is None else f"{sizes[kind]:g}"
        line, changed = re.subn(r"\bw=\S+", f"w={width}", line)
        if changed != 1:
            raise SizingError(f"device {words[0]} has no single width")
        lines.append(line)
    if not found or counts != {"access": 2, "pull_down": 2, "pull_up": 2}:
        raise SizingError(f"{path}: expected {CELL} with two devices of each role, "
                          f"found {counts}")
    return "\n".join(lines) + "\n"


# DECKS
def control(deck_text):
    """(before, body): the deck up to its .control line, and the lines up to .endc."""
    match = re.search(r"^\.control\n(.*?)^\.endc\n", deck_text, re.S | re.M)
    if not match:
        raise SizingError("deck has no .control section")
    return deck_text[:match.start()], match.group(1), deck_text[match.end():]


def study_deck(name, corner, netlist, pdk_root, sized):
    """A bench deck whose control section runs once for each variant in `sized`, after
    an alterparam of its widths, each run headed by its variant's number."""
    text = (BENCHES / f"cfgsram_{name}.sp").read_text()
    if name == "retention":
        if text.count("let hold = 50e-6\n") != 1:
            raise SizingError("retention deck has no 'let hold = 50e-6' line")
        text = text.replace("let hold = 50e-6\n", f"let hold = {HOLD}\n")
    before, body, after = control(text)
    loop = [".control"]
    for number, variant in enumerate(sized):
        if variant is not None:
            loop += [f"alterparam {PARAMETERS[kind]}={variant[kind]:g}" for kind in ROLES]
            loop.append("reset")
        loop.append(f"echo {MARK} = {number}")
        loop.append(body.rstrip("\n"))
    loop.append(".endc\n")
    deck = before + "\n".join(loop) + after
    return margin.with_header(deck, margin.header(corner, netlist, pdk_root))


def split(output, count):
    """ngspice's output cut into the parts printed by each variant's run."""
    parts, current = {}, None
    for line in output.splitlines():
        match = re.match(rf"^\s*{MARK}\s*=\s*(\d+)\s*$", line)
        if match:
            current = int(match.group(1))
            if current in parts:
                raise SizingError(f"variant {current} printed twice")
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    if sorted(parts) != list(range(count)):
        raise SizingError(f"runs of variants {sorted(parts)} printed, not 0 to {count - 1}")
    return {number: "\n".join(lines) for number, lines in parts.items()}


def figures(name, text):
    """The deck's figures from one variant's part; write times only after a clean write."""
    found = margin.parse(text, DECKS[name]["required"])
    if DECKS[name]["timed"] and found["errors"] == 0:
        found.update(margin.parse(text, DECKS[name]["timed"]))
    return found


def run_deck(name, corner, netlist, pdk_root, folder, sized):
    deck = study_deck(name, corner, netlist, pdk_root, sized)
    where = Path(folder) / corner["name"] / name
    try:
        output = margin.simulate(deck, where, name=name)
        parts = split(output, len(sized))
        return {number: figures(name, part) for number, part in parts.items()}, None
    except (margin.MarginError, SizingError) as error:
        return None, str(error)


def widths(path):
    """{role: width} of a netlist of the cell, each role's devices all of one width."""
    found = {name: set() for name in ROLES}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        match = re.search(r"\bw=([0-9.eE+-]+)", line)
        if not match:
            raise SizingError(f"{path}: device {words[0]} has no width")
        found[role(words)].add(round(float(match.group(1)), 4))
    for name, values in found.items():
        if len(values) != 1:
            raise SizingError(f"{path}: {name} devices of widths {sorted(values)}, not one")
    return {name: values.pop() for name, values in found.items()}


def combined_netlist(folder, cell_text, mux_text):
    path = Path(folder) / "netlist.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell_text + "\n" + mux_text)
    return path


def run_study(netlist, pdk_root, folder, jobs, sized):
    """{(corner, deck): ({variant number: figures}, error)} at every corner."""
    tasks = [(corner, name) for corner in margin.corners() for name in DECKS]
    with ThreadPoolExecutor(jobs) as pool:
        results = pool.map(lambda task: run_deck(task[1], task[0], netlist, pdk_root,
                                                 folder, sized), tasks)
        return {(corner["name"], name): result for (corner, name), result
                in zip(tasks, results)}


# JUDGING
def collect(results, number):
    """{corner: merged figures, or None} and the errors, for one variant."""
    merged, errors = {}, []
    for corner in margin.corners():
        figures_here = {}
        for name in DECKS:
            found, error = results[(corner["name"], name)]
            if error:
                errors.append(f"{corner['name']} {name}: {error}")
                figures_here = None
                break
            figures_here.update({f"{name}.{key}": value for key, value in found[number].items()})
        merged[corner["name"]] = figures_here
    return merged, errors


def failures(corner_figures):
    """Reasons why a variant fails at one corner; an empty list passes."""
    if corner_figures is None:
        return ["no figures"]
    reasons = []
    if corner_figures["write.errors"] != 0:
        reasons.append(f"{corner_figures['write.errors']:g} writes not stored")
    if corner_figures["retention.flips"] != 0:
        reasons.append(f"{corner_figures['retention.flips']:g} flips in the hold")
    if corner_figures["disturb.flips"] != 0 or corner_figures["disturb.margin_mv"] <= 0:
        reasons.append("flips under disturbance")
    return reasons


def worst(merged, key, greatest=True):
    """(corner, value) of the greatest (or least) figure among the corners that have it."""
    found = [(name, figures[key]) for name, figures in merged.items()
             if figures is not None and key in figures]
    if not found:
        return None
    pick = max if greatest else min
    return pick(found, key=lambda pair: pair[1])


def summary(variant, merged, errors):
    failing = {name: failures(figures) for name, figures in merged.items()}
    failing = {name: reasons for name, reasons in failing.items() if reasons}
    capacitance = {key: worst(merged, f"capacitance.{key}") for key in ("d_ff", "gate_ff")}
    load = None
    if all(capacitance.values()):
        load = capacitance["d_ff"][1] + capacitance["gate_ff"][1]
    return {"variant": variant, "merged": merged, "errors": errors, "failing": failing,
            "qualifies": not failing and not errors and load is not None,
            "capacitance": capacitance, "load": load,
            "margin": worst(merged, "disturb.margin_mv", greatest=False),
            "rise": worst(merged, "write.write_rise_ps"),
            "fall": worst(merged, "write.write_fall_ps")}


def device_width(variant):
    return 2 * sum(variant[kind] for kind in ROLES)


def choose(summaries):
    """The qualifying variant with the least GATE plus D capacitance (to 0.01 fF), then
    the one that the cell script draws in its sites, then the greatest least hold margin."""
    qualified = [entry for entry in summaries if entry["qualifies"]]
    if not qualified:
        return None
    return min(qualified, key=lambda entry: (round(entry["load"], 2),
                                             not fits(entry["variant"]),
                                             -entry["margin"][1]))


# REPORT
def data_line():
    """The write deck's data line capacitance, as written there."""
    match = re.search(r"^\.param cline=(\d+)f$", (BENCHES / "cfgsram_write.sp").read_text(), re.M)
    if not match:
        raise SizingError("the write deck has no '.param cline=NNNf' line")
    return f"{match.group(1)} fF"


def number(found, form, unit=""):
    if found is None:
        return "missing"
    return f"{format(found[1], form)}{unit} ({found[0]})"


def report(summaries, pick, command, seconds, extracted=None):
    lines = [f"<!-- generated by `{command}`; do not edit -->", "",
             "# Configuration cell sizing study", "",
             f"Every run is on the schematic of `{CELL}` (`cdl/{CELL}.cdl`) with the widths "
             "of its three device pairs changed, at the 20 corners of the operating range, "
             "all lengths 0.15 um. The schematic has no wiring and no junction areas, so D "
             "and the storage nodes carry less capacitance than the layout will.", "",
             "The decks are the storage benches of the central configuration, run once for "
             "each variant after an alterparam of its widths:", "",
             "- `benches/cfgsram_write.sp`: seven writes, GATE edges of 1 ns, D and D_N each "
             f"from an inv_1 through the {data_line()} of a 32-row data line. The write time is GATE at half supply to "
             "the later of Q and Q_N there, the worst of the writes that change the value.",
             f"- `benches/cfgsram_retention.sp` with its hold shortened to {float(HOLD) * 1e6:g} us: "
             "flips of a stored 0 and 1 with GATE low and both data lines at the other levels.",
             "- `benches/cfgsram_disturb.sp`: two cells on the selects of a switch mux whose "
             "four inputs toggle together with 50 ps edges. The hold margin is the least "
             "distance of a storage node from the switching point of the inverter that it "
             "drives, found in the same run.",
             "- `benches/cfgsram_capacitance.sp`: the charge drawn over a 1 ns rail-to-rail "
             "ramp by D with GATE low and by GATE with D and D_N at the stored levels, over "
             "the swing, the greater of both stored values and both edges.", "",
             "A variant qualifies when it stores every write and flips nowhere at all 20 "
             "corners. Among those, the pick has the least GATE plus D capacitance, its worst "
             "corner, compared to 0.01 fF. Then comes area: a variant fits when the cell's "
             "script (`umtess/cells/cfgsram.py`) draws it in the cell's sites, which holds "
             "every PMOS of the study and every NMOS pair whose pull-downs are at least as "
             "wide as its access devices. Variants still equal differ in no capacitance or "
             "area of the cell, so the one with the greatest least hold margin is taken.",
             ""]
    if pick is None:
        lines += ["No variant qualifies.", ""]
    else:
        variant = pick["variant"]
        lines += [f"The pick is {label(variant)} um: GATE {pick['capacitance']['gate_ff'][1]:.2f} fF "
                  f"and D {pick['capacitance']['d_ff'][1]:.2f} fF at worst, a least hold margin "
                  f"of {pick['margin'][1]:.0f} mV ({pick['margin'][0]}), and writes within "
                  f"{pick['rise'][1]:.0f} ps rising ({pick['rise'][0]}) and "
                  f"{pick['fall'][1]:.0f} ps falling ({pick['fall'][0]}).", ""]
        equal = [entry for entry in summaries if entry["qualifies"]
                 and round(entry["load"], 2) == round(pick["load"], 2)
                 and fits(entry["variant"]) == fits(variant)]
        smallest = min(equal, key=lambda entry: device_width(entry["variant"]))
        if smallest is not pick:
            lines += [f"Of the variants equal to it in capacitance and cell area, "
                      f"{label(smallest['variant'])} um has the narrowest devices; it holds "
                      f"with {smallest['margin'][1]:.0f} mV ({smallest['margin'][0]}), "
                      f"{pick['margin'][1] - smallest['margin'][1]:.0f} mV less than the pick, "
                      f"and writes within {max(smallest['rise'][1], smallest['fall'][1]):.0f} ps.",
                      ""]
    lines += ["| access NMOS (um) | pull-down NMOS (um) | pull-up PMOS (um) | corners failing "
              "| worst write 0 to 1 (ps) | worst write 1 to 0 (ps) | least hold margin (mV) "
              "| GATE (fF) | D (fF) | GATE + D (fF) | fits 6 sites | qualifies |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in summaries:
        variant = entry["variant"]
        failing = len(entry["failing"])
        load = "missing" if entry["load"] is None else f"{entry['load']:.2f}"
        mark = " (pick)" if entry is pick else ""
        lines.append(f"| {variant['access']:g} | {variant['pull_down']:g} | {variant['pull_up']:g} "
                     f"| {failing} | {number(entry['rise'], '.0f')} | {number(entry['fall'], '.0f')} "
                     f"| {number(entry['margin'], '.0f')} "
                     f"| {number(entry['capacitance']['gate_ff'], '.2f')} "
                     f"| {number(entry['capacitance']['d_ff'], '.2f')} | {load} "
                     f"| {'yes' if fits(variant) else 'no'} "
                     f"| {'yes' if entry['qualifies'] else 'no'}{mark} |")
    lines.append("")
    troubled = [entry for entry in summaries if entry["failing"] or entry["errors"]]
    if troubled:
        lines += ["## Failures", ""]
        for entry in troubled:
            where = "; ".join(f"{name}: {', '.join(reasons)}"
                              for name, reasons in entry["failing"].items())
            errors = "; ".join(entry["errors"])
            lines.append(f"- {label(entry['variant'])}: {where or errors}")
        lines.append("")
    if pick is not None:
        lines += corner_table("## The pick at every corner", pick["merged"])
    if extracted is not None:
        lines += corner_table("## The pick on the extracted cell", extracted["merged"],
                              extracted["text"])
    lines += [f"The study took {seconds / 60:.0f} minutes of wall time.", ""]
    return "\n".join(lines)


def corner_table(title, merged, text=None):
    lines = [title, ""]
    if text:
        lines += [text, ""]
    lines += ["| corner | write 0 to 1 (ps) | write 1 to 0 (ps) | write errors "
              "| retention flips | retention excursion (mV) | switching point Q, Q_N (mV) "
              "| disturb excursion (mV) | hold margin (mV) | disturb flips | GATE (fF) | D (fF) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, found in merged.items():
        if found is None:
            lines.append(f"| {name} | missing |" + " |" * 10)
            continue

        def value(key, form):
            return format(found[key], form) if key in found else "missing"
        lines.append(f"| {name} | {value('write.write_rise_ps', '.0f')} "
                     f"| {value('write.write_fall_ps', '.0f')} | {value('write.errors', 'g')} "
                     f"| {value('retention.flips', 'g')} | {value('retention.excursion_mv', '.2g')} "
                     f"| {value('disturb.switch_q_mv', '.0f')}, {value('disturb.switch_qn_mv', '.0f')} "
                     f"| {value('disturb.excursion_mv', '.0f')} | {value('disturb.margin_mv', '.0f')} "
                     f"| {value('disturb.flips', 'g')} | {value('capacitance.gate_ff', '.2f')} "
                     f"| {value('capacitance.d_ff', '.2f')} |")
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/cfgsram_sizing.py")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--extracted", action="store_true",
                        help="run the pick on the extracted netlist as well")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("cfgsram_sizing: PDK_ROOT is not set", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        cell = parameterised() + ".param " + " ".join(
            f"{PARAMETERS[kind]}={value:g}" for kind, value in
            zip(ROLES, (ACCESS[0], PULL_DOWN[0], PULL_UP[0]))) + "\n"
        netlist = combined_netlist(arguments.folder / "schematic", cell, MUX.read_text())
        sized = variants()
        results = run_study(netlist, pdk_root, arguments.folder / "schematic",
                            arguments.jobs, sized)
        summaries = [summary(variant, *collect(results, k)) for k, variant in enumerate(sized)]
        pick = choose(summaries)
        extracted = None
        if arguments.extracted:
            for path in (EXTRACTED, MUX_EXTRACTED):
                if not path.is_file():
                    raise SizingError(f"there is no netlist {path}")
            if pick is None or widths(EXTRACTED) != pick["variant"]:
                raise SizingError(f"{EXTRACTED} has widths {widths(EXTRACTED)}, not the pick's")
            netlist = combined_netlist(arguments.folder / "extracted", EXTRACTED.read_text(),
                                       MUX_EXTRACTED.read_text())
            results = run_study(netlist, pdk_root, arguments.folder / "extracted",
                                arguments.jobs, [None])
            merged, errors = collect(results, 0)
            if errors:
                raise SizingError("; ".join(errors))
            first = EXTRACTED.read_text().splitlines()[:1]
            extracted = {"merged": merged,
                         "text": f"The same decks on `build/extracted/{CELL}.spice` with the "
                                 f"extracted switch mux. "
                                 + (f"The netlist's first line: {first[0].lstrip('* ').strip()}"
                                    if first and first[0].startswith("*") else "")}
    except (OSError, SizingError, margin.MarginError) as error:
        print(f"cfgsram_sizing: {error}", file=sys.stderr)
        return 1

    command = "python3 benches/cfgsram_sizing.py" + (" --extracted" if arguments.extracted
                                                     else "")
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report(summaries, pick, command, time.monotonic() - started,
                                       extracted))
    if pick is None:
        print("cfgsram_sizing: no variant qualifies", file=sys.stderr)
        return 1
    print(f"cfgsram_sizing: pick {label(pick['variant'])} um; see {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
