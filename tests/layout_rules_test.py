#!/usr/bin/env python3
# ============================================================================
# layout_rules_test.py  Known-answer tests of the layout rule script
# ============================================================================

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
CASES = os.path.join(ROOT, "tests", "cases", "layout_rules")
SCRATCH = os.path.join(ROOT, "build", "tests", "layout_rules")
TIMEOUT = 300

# Typed from the kit's layer map, apart from the script's own table, so that
# a wrong layer number in the script shows up here.
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


class CaseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

def load_case(path):
    case = {"boxes": [], "cell": None, "input": "gds", "expect": {}, "status": None,
            "refusal": None}
    child = None
    with open(path) as file:
        lines = file.read().splitlines()

    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            keyword, arguments = words[0], words[1:]
            if keyword == "box" and len(arguments) == 5:
                if arguments[0] not in LAYERS:
                    raise ValueError(f"unknown layer {arguments[0]}")
                coordinates = [float(value) for value in arguments[1:]]
                case["boxes"].append((child, arguments[0], coordinates))
            elif keyword == "child" and len(arguments) == 2:
                if child is not None:
                    raise ValueError("one child only")
                child = (float(arguments[0]), float(arguments[1]))
            elif keyword == "cell" and len(arguments) == 1:
                case["cell"] = arguments[0]
            elif keyword == "input" and arguments in (["missing"], ["garbled"], ["truncated"]):
                case["input"] = arguments[0]
            elif keyword == "expect" and len(arguments) == 2 and arguments[0] in RULES:
                case["expect"][arguments[0]] = int(arguments[1])
            elif keyword == "status" and arguments in (["0"], ["1"], ["2"]):
                case["status"] = int(arguments[0])
            elif keyword == "refusal" and arguments:
                case["refusal"] = " ".join(arguments)
            else:
                raise ValueError("not understood")
        except ValueError as error:
            raise CaseError(f"line {number}: {line.strip()} ({error})")

    if case["status"] is None:
        raise CaseError("no status")
    if case["status"] == 2 and (case["expect"] or not case["refusal"]):
        raise CaseError("a refused layout needs a refusal and no counts")
    if case["status"] != 2 and (case["status"] == 1) != any(case["expect"].values()):
        raise CaseError("status does not match the expected counts")
    return case


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Every case is one top cell named test. Boxes after a child statement go into
# one subcell, placed at the given offset, to test the flattening.

def write_input(case, path):
    if os.path.exists(path):
        os.remove(path)
    if case["input"] == "missing":
        return
    if case["input"] == "garbled":
        with open(path, "w") as file:
            file.write("this is not a GDS stream\n")
        return

    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("test")
    subcell = None
    for child, name, (x1, y1, x2, y2) in case["boxes"]:
        target = top
        if child is not None:
            if subcell is None:
                subcell = layout.create_cell("part")
                offset = db.DTrans(db.DVector(*child))
                top.insert(db.DCellInstArray(subcell.cell_index(), offset))
            target = subcell
        target.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)

    if case["input"] == "truncated":
        size = os.path.getsize(path)
        with open(path, "r+b") as file:
            file.truncate(size // 2)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def run_case(name):
    case = load_case(os.path.join(CASES, name + ".case"))
    gds = os.path.join(SCRATCH, name + ".gds")
    write_input(case, gds)

    command = [sys.executable, SCRIPT, gds] + ([case["cell"]] if case["cell"] else [])
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return False, f"time-out after {TIMEOUT} s"

    counts = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\S+) violations = (\d+)", line.strip())
        if match:
            counts.setdefault(match.group(1), []).append(int(match.group(2)))

    notes = [f"exit {result.returncode}"]
    ok = result.returncode == case["status"]
    if not ok:
        notes[0] += f" (expected {case['status']})"

    if case["status"] == 2:
        if counts:
            ok = False
            notes.append(f"counts printed: {sorted(counts)}")
        if case["refusal"] not in result.stderr:
            ok = False
            notes.append(f"reason {result.stderr.strip() or 'none'!r} "
                         f"(expected {case['refusal']!r})")
        else:
            notes.append(f"refused: {result.stderr.strip()}")
        return ok, ", ".join(notes)

    for rule in RULES:
        expected = case["expect"].get(rule, 0)
        values = counts.pop(rule, [])
        if values != [expected]:
            ok = False
            notes.append(f"{rule} {values or 'not printed'} (expected {expected})")
        elif rule in case["expect"]:
            notes.append(f"{rule} {expected}")
    if counts:
        ok = False
        notes.append(f"unknown rules {sorted(counts)}")
    return ok, ", ".join(notes)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# A runner error is never taken as a listed miss.

def main():
    misses = {}
    misses_path = os.path.join(CASES, "misses.txt")
    if os.path.isfile(misses_path):
        with open(misses_path) as file:
            for line in file:
                words = line.split(None, 1)
                if words and not words[0].startswith("#"):
                    misses[words[0]] = words[1].strip() if len(words) > 1 else ""

    try:
        import klayout.db
    except ImportError as error:
        print(f"FAIL klayout.db cannot be imported by {sys.executable} ({error})")
        print("rules: 0 passed, 1 failed")
        return 1

    os.makedirs(SCRATCH, exist_ok=True)
    names = sorted(os.path.splitext(os.path.basename(path))[0]
                   for path in glob.glob(os.path.join(CASES, "*.case")))
    passed = failed = 0
    if not names:
        print(f"FAIL no cases in {CASES}")
        failed += 1

    for name in names:
        broken = False
        try:
            ok, text = run_case(name)
        except Exception as error:
            broken, ok, text = True, False, f"runner error: {error}"
        listed = name in misses
        if ok:
            passed += 1
            print(f"PASS {name}: {text}" + (" (listed miss, now passing)" if listed else ""))
        elif listed and not broken:
            print(f"MISS {name}: {text} (listed: {misses[name]})")
        else:
            failed += 1
            print(f"FAIL {name}: {text}")

    print(f"rules: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
