#!/usr/bin/env python3
# Cases for scripts/rules.py: each tests/cases/rules/*.txt becomes a GDS that the script checks
import glob
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rules")
MISSES = os.path.join(ROOT, "tests", "cases", "rules_known_misses")
WORK = os.path.join(ROOT, "build", "work", "rules", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "rules.py")

# typed from the layer table of the SG13G2 layout rules
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def read_case(path):
    case = {"rects": [], "file": "gds", "expect": {}}
    offset = None
    for number, line in enumerate(open(path), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "rect" and len(words) == 6 and words[1] in LAYERS:
            case["rects"].append((words[1], [float(value) for value in words[2:]], offset))
        elif words[0] == "place" and len(words) == 3:
            offset = (float(words[1]), float(words[2]))
        elif words[0] == "file" and len(words) == 2:
            case["file"] = words[1]
        elif words[0] == "expect" and len(words) == 3:
            case["expect"][words[1]] = int(words[2])
        else:
            raise ValueError("%s:%d: cannot read '%s'" % (path, number, line.strip()))
    if "exit" not in case["expect"]:
        raise ValueError("%s: no expected exit status" % path)
    return case


def write_gds(case, gds):
    if case["file"] == "missing":
        return
    if case["file"] == "text":
        with open(gds, "w") as handle:
            handle.write("HEADER 600\nBGNLIB\nthis is not a stream file\n")
        return

    layout = db.Layout()
    layout.dbu = 0.001
    if case["file"] != "nocell":
        top = layout.create_cell(os.path.basename(gds)[:-4])
        child = None
        for name, (x1, y1, x2, y2), offset in case["rects"]:
            cell = top
            if offset is not None:
                if child is None:
                    child = layout.create_cell("child")
                    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*offset)))
                cell = child
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(gds)

    # a stream cut short in the middle of its records
    if case["file"] == "garbled":
        data = open(gds, "rb").read()
        with open(gds, "wb") as handle:
            handle.write(data[: len(data) // 2])


def run_case(name, case):
    gds = os.path.join(WORK, name + ".gds")
    if os.path.exists(gds):
        os.remove(gds)
    write_gds(case, gds)

    result = subprocess.run([sys.executable, SCRIPT, gds], capture_output=True, text=True)
    output = result.stdout + result.stderr
    problems = []
    if result.returncode != case["expect"]["exit"]:
        problems.append("exit %d, expected %d" % (result.returncode, case["expect"]["exit"]))

    summary = re.search(r"^%s: LU\.b (\d+) violations, wide-space (\d+) violations$" % re.escape(name),
                        result.stdout, re.M)
    counts = {}
    if summary:
        counts = {"LU.b": int(summary.group(1)), "wide-space": int(summary.group(2))}
        for rule in counts:
            listed = len(re.findall(r"^%s: %s (?!\d+ violations)" % (re.escape(name), re.escape(rule)),
                                    result.stdout, re.M))
            if listed != counts[rule]:
                problems.append("%d %s lines under a count of %d" % (listed, rule, counts[rule]))
    elif case["expect"]["exit"] != 2:
        problems.append("no summary line")
    elif "not checked" not in result.stdout:
        problems.append("no reason printed for the unchecked file")

    for rule, expected in case["expect"].items():
        if rule != "exit" and counts.get(rule) != expected:
            problems.append("%s %s violations, expected %d" % (rule, counts.get(rule, "no"), expected))
    return problems, output


def main():
    os.makedirs(WORK, exist_ok=True)
    misses = {}
    if os.path.exists(MISSES):
        for line in open(MISSES):
            words = line.split("#")[0].split(None, 1)
            if words:
                misses[words[0]] = words[1].strip() if len(words) > 1 else ""

    paths = sorted(glob.glob(os.path.join(CASES, "*.txt")))
    if not paths:
        print("no cases in %s" % CASES)
        print("0 passed, 0 failed")
        return 1

    passed = failed = unlisted = 0
    for path in paths:
        name = os.path.basename(path)[:-4]
        try:
            problems, output = run_case(name, read_case(path))
        except (ValueError, OSError) as error:
            problems, output = [str(error)], ""

        if not problems:
            passed += 1
            print("PASS %s" % name)
            if name in misses:
                print("  listed as a miss but passes: %s" % name)
            continue

        failed += 1
        if name in misses:
            print("MISS %s: %s (listed: %s)" % (name, "; ".join(problems), misses[name]))
        else:
            unlisted += 1
            print("FAIL %s: %s" % (name, "; ".join(problems)))
            print("  " + output.strip().replace("\n", "\n  "))

    print("%d passed, %d failed" % (passed, failed))
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
