import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
TIMEOUT = 300  # seconds per OpenROAD or OpenSTA run, which normally takes one or two
KINDS = {"CORE": "logic", "CORE_WELLTAP": "tap", "CORE_SPACER": "fill"}
ROUNDING = 1.5e-4 + 1e-9  # ns, three values printed to 0.1 ps


class Unreadable(Exception):
    pass


# FLOW OUTPUTS
def read_figures(path):
    """Die, core, row count and instances from figures.tcl's table."""
    if not Path(path).exists():
        raise Unreadable(f"{path} is missing")
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0] != "# written by flow/central/figures.tcl":
        raise Unreadable(f"{path} has no title line")
    if lines[-1] != "end":
        raise Unreadable(f"{path} has no end line, so its run stopped early")
    figures = {"instances": {}}
    for line in lines[1:-1]:
        fields = line.split("\t")
        try:
            if fields[0] in ("die", "core") and len(fields) == 5 and fields[0] not in figures:
                box = tuple(float(field) for field in fields[1:])
                if not (all(map(math.isfinite, box)) and box[2] > box[0] and box[3] > box[1]):
                    raise ValueError
                figures[fields[0]] = box
            elif fields[0] == "rows" and len(fields) == 2 and "rows" not in figures:
                figures["rows"] = int(fields[1])
                if figures["rows"] < 1:
                    raise ValueError
            elif fields[0] == "instance" and len(fields) == 6 and fields[3] in KINDS \
                    and fields[1] not in figures["instances"]:
                width, height = float(fields[4]), float(fields[5])
                if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
                    raise ValueError
                figures["instances"][fields[1]] = (fields[2], KINDS[fields[3]], width * height)
            else:
                raise ValueError
        except ValueError:
            raise Unreadable(f"{path}: unreadable line {line!r}") from None
    missing = [key for key in ("die", "core", "rows") if key not in figures]
    if missing or not figures["instances"]:
        raise Unreadable(f"{path} lacks {', '.join(missing) or 'instances'}")
    return figures


def read_netlist(path):
    """Instances of a flat structural netlist: name to (master, {pin: net})."""
    if not Path(path).exists():
        raise Unreadable(f"{path} is missing")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", Path(path).read_text(), flags=re.S)
    instances = {}
    for master, name, body in re.findall(r"^\s*(umtess__\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
        if name in instances or not pins:
            raise Unreadable(f"{path}: instance {name} is unreadable or listed twice")
        instances[name] = (master, {pin: net.strip() for pin, net in pins.items() if net.strip()})
    if not instances:
        raise Unreadable(f"{path} holds no umtess instance")
    return instances


STAGE = re.compile(r"^\s*(?:(\d+\.\d+)\s+)?(\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)"
                   r"(?:\s+\((\w+)\))?$")


def read_path(text):
    """The worst path of timing.tcl's report, with its unannotated drivers."""
    if "timing.tcl done" not in text.splitlines():
        raise Unreadable("the timing run did not finish")
    start = re.findall(r"^Startpoint: (\S+)", text, re.M)
    end = re.findall(r"^Endpoint: (\S+)", text, re.M)
    arrival = re.findall(r"^\s+(-?\d+\.\d+)\s+data arrival time$", text, re.M)
    if len(start) != 1 or len(end) != 1 or len(arrival) != 2 or arrival[0] != arrival[1].lstrip("-"):
        raise Unreadable("the timing report holds no single path with its arrival")
    lines = text.splitlines()
    first = next((i for i, line in enumerate(lines) if line.rstrip().endswith("Description")), None)
    last = next((i for i, line in enumerate(lines) if line.endswith("data arrival time")), None)
    if first is None or last is None or last < first:
        raise Unreadable("the timing report has no path table")
    stages = []
    for line in lines[first + 2:last]:
        if "clock" in line or "external delay" in line:
            continue
        found = STAGE.match(line)
        if not found:
            raise Unreadable(f"unreadable path line {line!r}")
        cap, slew, delay, time, edge, pin, cell = found.groups()
        stages.append({"pin": pin, "cell": cell, "edge": "rise" if edge == "^" else "fall",
                       "cap": float(cap) if cap else None, "slew": float(slew),
                       "delay": float(delay), "time": float(time)})
    # Each time is the last one plus the stage's delay; three roundings to 0.1 ps allow
    # 0.15 ps between them. The last time is the arrival, printed from the same value.
    delay = float(arrival[0])
    if not stages or not math.isfinite(delay) or delay <= 0 or stages[-1]["time"] != delay:
        raise Unreadable("the path's stages do not end at its arrival")
    for before, after in zip(stages, stages[1:]):
        if abs(after["time"] - before["time"] - after["delay"]) > ROUNDING:
            raise Unreadable(f"the path's time at {after['pin']} is not the sum of its delays")

    counts = re.findall(r"^Found (\d+) (?:unannotated|partially unannotated) drivers\.$", text, re.M)
    if len(counts) != 2:
        raise Unreadable("the report lacks the parasitic annotation counts")
    after = text[text.index("unannotated drivers."):]
    unannotated = re.findall(r"^ (\S+/\S+)$", after, re.M)
    if len(unannotated) != int(counts[0]) + int(counts[1]):
        raise Unreadable("the unannotated drivers are not all listed")
    return {"start": start[0], "end": end[0], "delay": delay, "stages": stages,
            "unannotated": unannotated, "ratings": read_ratings(lines)}


RATING_CHECKS = {"max capacitance": "max_capacitance", "max slew": "max_transition",
                 "max fanout": "max_fanout"}
RATING = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \(VIOLATED\)$")


def read_ratings(lines):
    """Pins past a Liberty limit (max_capacitance, max_transition, max_fanout), from the
    violators that report_check_types lists between timing.tcl's two markers."""
    if lines.count("rating checks") != 1 or lines.count("rating checks done") != 1:
        raise Unreadable("the report lacks its rating checks")
    first, last = lines.index("rating checks"), lines.index("rating checks done")
    if last < first:
        raise Unreadable("the rating checks end before they start")
    found, check = [], None
    for line in lines[first + 1:last]:
        if not line.strip() or set(line.strip()) == {"-"} or line.startswith("Pin "):
            continue
        if line.strip() in RATING_CHECKS:
            check = RATING_CHECKS[line.strip()]
            continue
        match = RATING.match(line)
        if not match or check is None:
            raise Unreadable(f"unreadable rating line {line!r}")
        pin, limit, value, slack = match[1], float(match[2]), float(match[3]), float(match[4])
        if not all(math.isfinite(number) for number in (limit, value, slack)) or slack >= 0 \
                or abs(limit - value - slack) > 2e-5:
            raise Unreadable(f"the rating line {line!r} does not hold together")
        found.append({"check": check, "pin": pin, "limit": limit, "value": value})
    return found


def read_route_log(path):
    """Violations after detailed routing and antenna violations of the last check."""
    if not Path(path).exists():
        raise Unreadable(f"{path} is missing")
    text = Path(path).read_text(errors="replace")
    violations = re.findall(r"Number of violations = (\d+)\.", text)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not violations or not nets or not pins:
        raise Unreadable(f"{path} lacks the router's or the antenna check's count")
    return {"drc": int(violations[-1]), "antenna_nets": int(nets[-1]), "antenna_pins": int(pins[-1])}


# CHECKS
def judge(figures, netlist, routed, paths, route, cells):
    """Reasons the routed block is not what its netlist and configuration ask for."""
    reasons = []
    masters = {master for master, _, _ in figures["instances"].values()}
    for master in sorted(masters - set(cells)):
        reasons.append(f"{master} is not a cell of the configuration")
    for cell in cells:
        if cell not in masters:
            reasons.append(f"{cell} is not used")
    logic = {name: master for name, (master, kind, _) in figures["instances"].items() if kind == "logic"}
    if logic != {name: master for name, (master, _) in netlist.items()}:
        reasons.append("the placed logic instances are not exactly those of the netlist")
    if {name: master for name, (master, _) in routed.items()} != logic:
        reasons.append("the final netlist's instances are not the placed logic instances")
    elif any(routed[name][1] != netlist[name][1] for name in netlist if name in routed):
        reasons.append("the final netlist connects an instance differently from the netlist")
    for corner, path in paths.items():
        for pin in path["unannotated"]:
            name, _, port = pin.rpartition("/")
            if name not in routed or port in routed[name][1]:
                reasons.append(f"{corner}: {pin} drives a net with no parasitics")
    if route["drc"]:
        reasons.append(f"{route['drc']} violations after detailed routing")
    if route["antenna_nets"] or route["antenna_pins"]:
        reasons.append(f"{route['antenna_nets']} nets and {route['antenna_pins']} pins break antenna rules")
    return reasons


def areas(figures):
    """Core area, cell areas by kind and utilisation."""
    x0, y0, x1, y1 = figures["core"]
    core = (x1 - x0) * (y1 - y0)
    by_kind = {kind: 0.0 for kind in KINDS.values()}
    for _, kind, area in figures["instances"].values():
        by_kind[kind] += area
    return {"core": core, **by_kind, "utilisation": (by_kind["logic"] + by_kind["tap"]) / core,
            "logic_utilisation": by_kind["logic"] / core}


# REPORT
def render(figures, paths, route, corners, command):
    die = figures["die"]
    core = figures["core"]
    area = areas(figures)
    counts = {}
    for master, kind, _ in figures["instances"].values():
        counts[(kind, master)] = counts.get((kind, master), 0) + 1
    lines = [
        "<!-- written by flow/central/report.py; do not edit -->",
        "# Routed block of the central cells",
        "",
        f"`{command}`, which runs OpenROAD-flow-scripts on `flow/central/slice.v` with OR_SEED = 1 "
        "and two threads, then OpenSTA at each corner of `signoff/central.toml` on the flow's "
        "netlist and parasitics (the kit's nominal OpenRCX rules).",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die | {die[2] - die[0]:.3f} x {die[3] - die[1]:.3f} um |",
        f"| core | {core[2] - core[0]:.3f} x {core[3] - core[1]:.3f} um, {figures['rows']} rows, "
        f"{area['core']:.2f} um2 |",
        f"| logic cell area | {area['logic']:.4f} um2 |",
        f"| tap cell area | {area['tap']:.4f} um2 |",
        f"| utilisation, logic and taps | {100 * area['utilisation']:.1f}% |",
        f"| utilisation, logic alone | {100 * area['logic_utilisation']:.1f}% |",
        f"| violations after detailed routing | {route['drc']} |",
        f"| antenna violations (nets, pins) | {route['antenna_nets']}, {route['antenna_pins']} |",
        "",
        "| kind | cell | instances |",
        "|---|---|---|",
        *(f"| {kind} | `{master}` | {count} |" for (kind, master), count in sorted(counts.items())),
        "",
        "Worst path at each corner (input transition 0.1 ns, 5 fF on each output):",
        "",
        "| corner | from | to | delay (ns) |",
        "|---|---|---|---|",
        *(f"| {corner} | {paths[corner]['start']} | {paths[corner]['end']} | {paths[corner]['delay']:.4f} |"
          for corner in corners),
    ]
    lines += ["", "Pins past a limit of their cell's Liberty at each corner (reported, not judged; "
              "`signoff/pending` lists them):", "",
              "| corner | limit | pin | Liberty | block |", "|---|---|---|---|---|"]
    for corner in corners:
        ratings = paths[corner]["ratings"]
        if not ratings:
            lines.append(f"| {corner} | none | | | |")
        for rating in ratings:
            lines.append(f"| {corner} | {rating['check']} | {rating['pin']} | {rating['limit']:.5f} "
                         f"| {rating['value']:.5f} |")
    for corner in corners:
        lines += ["", f"Path at {corner}:", "", "| pin | cell | edge | slew (ns) | load (pF) | delay (ns) | time (ns) |",
                  "|---|---|---|---|---|---|---|"]
        for stage in paths[corner]["stages"]:
            load = "" if stage["cap"] is None else f"{stage['cap']:.4f}"
            lines.append(f"| {stage['pin']} | {stage['cell'] or ''} | {stage['edge']} | {stage['slew']:.4f} "
                         f"| {load} | {stage['delay']:.4f} | {stage['time']:.4f} |")
    return "\n".join(lines) + "\n"


# TOOLS
def run_tool(command, environment, log):
    try:
        done = subprocess.run(command, env=dict(os.environ, **environment), capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise Unreadable(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise Unreadable(f"{command[0]} timed out after {TIMEOUT} s") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Unreadable(f"{command[0]} ended with {done.returncode}; see {log}")
    return done.stdout


def configuration(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = {corner["name"]: corner["lib"][0] for corner in config["corner"]}
    return config["library"]["cells"], corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures and checks of the central routed block.")
    parser.add_argument("--results", required=True, help="the flow's results folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    parser.add_argument("--netlist", required=True, help="the netlist given to the flow")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--out", required=True, help="folder for the tool runs")
    parser.add_argument("--report", required=True)
    parser.add_argument("--command", default="make routed")
    args = parser.parse_args(argv)

    results = Path(args.results)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        cells, corners = configuration(args.config)
        run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "figures.tcl")],
                 {"UMTESS_ODB": str(results / "6_final.odb"), "UMTESS_OUT": str(out / "figures.tsv")},
                 out / "figures.log")
        figures = read_figures(out / "figures.tsv")
        netlist = read_netlist(args.netlist)
        routed = read_netlist(results / "6_final.v")
        paths = {}
        for corner, liberty in corners.items():
            text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "timing.tcl")],
                            {"UMTESS_LIBERTY": liberty, "UMTESS_NETLIST": str(results / "6_final.v"),
                             "UMTESS_SPEF": str(results / "6_final.spef"),
                             "UMTESS_SDC": str(HERE / "constraint.sdc")},
                            out / f"timing_{corner}.log")
            paths[corner] = read_path(text)
        route = read_route_log(Path(args.logs) / "5_2_route.log")
    except (Unreadable, OSError, KeyError, IndexError, tomllib.TOMLDecodeError) as error:
        print(f"ROUTED BLOCK FAIL: {error}")
        return 1

    reasons = judge(figures, netlist, routed, paths, route, cells)
    Path(args.report).write_text(render(figures, paths, route, list(corners), args.command))
    print(Path(args.report).read_text())
    for reason in reasons:
        print(f"  {reason}")
    print("ROUTED BLOCK FAIL" if reasons else "ROUTED BLOCK PASS")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
