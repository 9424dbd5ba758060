import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STEPS = ("access", "route")
ROUTE_KEYS = ("global_route", "detailed_route", "drc_violations", "unrouted_nets")
TIMEOUT = 900  # seconds per OpenROAD run, which normally takes a few


class Unreadable(Exception):
    pass


# OPENROAD
def run_openroad(step, lef, out, openroad="openroad"):
    command = [openroad, "-no_init", "-no_splash", "-threads", "2", "-exit", str(HERE / f"{step}.tcl")]
    environment = dict(os.environ, UMTESS_LEF=str(Path(lef).resolve()), UMTESS_OUT=str(Path(out).resolve()))
    with open(Path(out) / f"{step}.log", "w") as log:
        try:
            return subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT).returncode
        except FileNotFoundError:
            return f"{openroad} is not installed"
        except subprocess.TimeoutExpired:
            return f"timed out after {TIMEOUT} s"


def errors_in_log(path):
    if not path.exists():
        return []
    return [line.strip() for line in path.read_text(errors="replace").splitlines() if line.startswith("[ERROR")]


# RESULTS FILES
def read_table(path):
    if not path.exists():
        raise Unreadable(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# written by "):
        raise Unreadable(f"{path.name} has no title line")
    if lines[-1] != "end":
        raise Unreadable(f"{path.name} has no end line, so its run stopped early")
    return [line.split("\t") for line in lines[1:-1]]


def read_access(path):
    rows = []
    for fields in read_table(path):
        if len(fields) != 7 or fields[0] != "pin" or not re.fullmatch(r"\d+|-", fields[5]):
            raise Unreadable(f"{path.name}: unreadable line {' '.join(fields)!r}")
        instance, master, orientation, pin, count, status = fields[1:]
        count = None if count == "-" else int(count)
        expected = {"ok": count is not None, "DRT-0073": count == 0}.get(status, count is None)
        if not expected:
            raise Unreadable(f"{path.name}: count {fields[5]} does not fit status {status}")
        rows.append((instance, master, orientation, pin, count, status))
    if not rows:
        raise Unreadable(f"{path.name} lists no cell pin")

    # one master and orientation per instance, one pin list per master
    cells = {}
    pins = {}
    for instance, master, orientation, pin, _, _ in rows:
        if cells.setdefault(instance, (master, orientation)) != (master, orientation):
            raise Unreadable(f"{path.name}: {instance} is listed with two masters or orientations")
        if pin in pins.setdefault(instance, []):
            raise Unreadable(f"{path.name}: {instance}/{pin} is listed twice")
        pins[instance].append(pin)
    lists = {}
    for instance, names in pins.items():
        lists.setdefault(cells[instance][0], set()).add(tuple(names))
    for master, names in lists.items():
        if len(names) != 1:
            raise Unreadable(f"{path.name}: the instances of {master} list different pins")
    return rows


def read_route(path):
    values = {}
    for fields in read_table(path):
        if len(fields) != 2 or fields[0] not in ROUTE_KEYS or fields[0] in values:
            raise Unreadable(f"{path.name}: unreadable line {' '.join(fields)!r}")
        values[fields[0]] = fields[1]
    missing = [key for key in ROUTE_KEYS if key not in values]
    if missing:
        raise Unreadable(f"{path.name} lacks {', '.join(missing)}")
    for key in ("drc_violations", "unrouted_nets"):
        if not re.fullmatch(r"\d+|-", values[key]):
            raise Unreadable(f"{path.name}: {key} is {values[key]!r}")
    return values


# VERDICT
def judge(access, route):
    reasons = []
    for instance, _, _, pin, count, status in access:
        if count is None:
            reasons.append(f"{instance}/{pin}: no access point count ({status})")
        elif count == 0:
            reasons.append(f"{instance}/{pin} has no access point ({status})")
    if route["global_route"] != "ok":
        reasons.append(f"global_route stopped with {route['global_route']}")
    elif route["detailed_route"] != "ok":
        reasons.append(f"detailed_route stopped with {route['detailed_route']}")
    else:
        for key, name in (("drc_violations", "DRC violations"), ("unrouted_nets", "unrouted nets")):
            if route[key] == "-":
                reasons.append(f"the number of {name} could not be read")
            elif int(route[key]) > 0:
                reasons.append(f"{route[key]} {name}")
    return reasons


def access_table(access):
    masters = {}
    orientations = {}
    for instance, master, orientation, pin, count, _ in access:
        orientations[instance] = orientation
        counts = masters.setdefault(master, {}).setdefault(instance, {})
        counts[pin] = "-" if count is None else str(count)
    width = max(len("instance"), *(len(instance) for instance in orientations))
    lines = []
    for master, counts in masters.items():
        pins = next(iter(counts.values()))
        lines.append(master)
        lines.append("  ".join([f"{'instance':<{width}}", "orient", *(f"{pin:>4}" for pin in pins)]))
        for instance, row in counts.items():
            lines.append("  ".join([f"{instance:<{width}}", f"{orientations[instance]:<6}",
                                    *(f"{row[pin]:>{max(4, len(pin))}}" for pin in pins)]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route four of each umtess row cell and judge pin access.")
    parser.add_argument("lef", help="folder with the umtess LEF files")
    parser.add_argument("out", help="folder for the results")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for step in STEPS:
        for suffix in (".tsv", ".log"):
            (out / f"{step}{suffix}").unlink(missing_ok=True)

    reasons = []
    for step in STEPS:
        status = run_openroad(step, args.lef, out, args.openroad)
        if status != 0:
            reasons.append(f"openroad {step}.tcl ended with {status}")

    access = route = None
    try:
        access = read_access(out / "access.tsv")
    except Unreadable as error:
        reasons.append(str(error))
    try:
        route = read_route(out / "route.tsv")
    except Unreadable as error:
        reasons.append(str(error))

    print("Access points per pin, from pin_access with one cell pin connected at a time:")
    if access:
        print("\n".join(access_table(access)))
    if route:
        for key in ROUTE_KEYS:
            print(f"{key}: {route[key]}")
    errors = [f"{step}.log: {line}" for step in STEPS for line in errors_in_log(out / f"{step}.log")]
    if errors:
        print("OpenROAD errors:")
        print("\n".join(f"  {line}" for line in errors))
    if access and route:
        reasons = judge(access, route) + reasons
    if reasons:
        print("Failures:")
        print("\n".join(f"  {reason}" for reason in reasons))
    print("PIN ACCESS FAIL" if reasons else "PIN ACCESS PASS")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
