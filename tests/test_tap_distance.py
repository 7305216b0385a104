# ==============================================================================
# test_tap_distance.py
# Cases of the tap-distance check
# ==============================================================================

# Every case layout is described in tests/cases/tap_distance/NAME.txt, in um,
# and written to build/tests/tap_distance/NAME.gds before the check runs:
#
#   cell NAME                                  starts a cell
#   diff|tap|nwell X1 Y1 X2 Y2                 box on 65/20, 65/44 or 64/20
#   place CELL X Y [mirror]                    instance, mirrored about x
#   array CELL X Y COLUMNS ROWS DX DY          regular array of instances

import concurrent.futures
import os
import re
import subprocess
import sys
import time

import klayout.db as db

CASES  = "tests/cases/tap_distance"
OUTPUT = "build/tests/tap_distance"
CHECK  = "checks/tap_distance.py"

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "nwell": (64, 20),
}

TIME_LIMIT = 60
TILE_LIMIT = 10
ACCURACY   = 0.005


# ------------------------------------------------------------------------------
# Case layouts
# ------------------------------------------------------------------------------

def write_layout(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    lines = []
    with open(f"{CASES}/{name}.txt") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if words:
                lines.append((number, words))

    # cells first, so that a placement may name a cell described later
    for number, words in lines:
        if words[0] == "cell" and len(words) == 2:
            layout.create_cell(words[1])

    cell = None
    for number, words in lines:
        keyword, values = words[0], words[1:]
        where = f"{name}.txt line {number}"
        if keyword == "cell" and len(values) == 1:
            cell = layout.cell(values[0])
            continue
        if cell is None:
            raise ValueError(f"{where}: no cell is open")
        if keyword in LAYERS and len(values) == 4:
            layer = layout.layer(*LAYERS[keyword])
            cell.shapes(layer).insert(db.DBox(*map(float, values)))
        elif keyword == "place" and len(values) in (3, 4) and values[3:] in ([], ["mirror"]):
            child = layout.cell(values[0])
            if child is None:
                raise ValueError(f"{where}: no cell {values[0]}")
            transform = db.DTrans(db.DTrans.M0 if values[3:] else db.DTrans.R0,
                                  float(values[1]), float(values[2]))
            cell.insert(db.DCellInstArray(child.cell_index(), transform))
        elif keyword == "array" and len(values) == 7:
            child = layout.cell(values[0])
            if child is None:
                raise ValueError(f"{where}: no cell {values[0]}")
            x, y = float(values[1]), float(values[2])
            columns, rows = int(values[3]), int(values[4])
            step_x, step_y = float(values[5]), float(values[6])
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y),
                                          db.DVector(step_x, 0), db.DVector(0, step_y),
                                          columns, rows))
        else:
            raise ValueError(f"{where}: cannot parse '{' '.join(words)}'")

    layout.write(path)


# ------------------------------------------------------------------------------
# Expectations
# ------------------------------------------------------------------------------

# The printed worst point must lie in the box from (x1, y1) to (x2, y2). The
# box is a segment where a whole diffusion edge parallel to the tap is as far,
# and a single point where the worst point is unique.
def worst(kind, distance, x1, y1, x2=None, y2=None):
    return ("worst", kind, distance, (x1, y1, x1 if x2 is None else x2, y1 if y2 is None else y2))


def text(words):
    return ("text", words)


REPORT = re.compile(r"^(n-well|substrate): greatest distance (\S+) um at \((\S+), (\S+)\), rule (\S+) um")


def unmet(expectation, output):
    if expectation[0] == "text":
        return None if expectation[1] in output else f"the output lacks '{expectation[1]}'"

    _, kind, distance, (x1, y1, x2, y2) = expectation
    for line in output.splitlines():
        match = REPORT.match(line)
        if not match or match.group(1) != kind:
            continue
        found, x, y = (float(value) for value in match.group(2, 3, 4))
        if abs(found - distance) > ACCURACY:
            return f"{kind} distance {found:.3f} where {distance:.3f} was expected"
        if not (min(x1, x2) - ACCURACY <= x <= max(x1, x2) + ACCURACY
                and min(y1, y2) - ACCURACY <= y <= max(y1, y2) + ACCURACY):
            return f"{kind} worst point ({x:.3f}, {y:.3f}) lies off ({x1}, {y1}) to ({x2}, {y2})"
        return None
    return f"the output holds no {kind} distance"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

PASSES = text("tap_distance: pass")
FAILS  = text("tap_distance: fail")

# name, layout, options, exit code, expectations
CASE_TABLE = [
    ("nwell_inside",        "nwell_inside",         [],                 0,
     [worst("n-well", 5.295, 5.795, 2.8, 5.795, 3.2), worst("substrate", 4.3, 4.8, 0.8, 4.8, 1.2), PASSES]),
    ("nwell_past",          "nwell_past",           [],                 1,
     [worst("n-well", 5.305, 5.805, 2.8, 5.805, 3.2), text("past the rule"), FAILS]),
    ("substrate_inside",    "substrate_inside",     [],                 0,
     [worst("substrate", 5.295, 5.795, 0.8, 5.795, 1.2), worst("n-well", 4.3, 4.8, 2.8, 4.8, 3.2), PASSES]),
    ("substrate_past",      "substrate_past",       [],                 1,
     [worst("substrate", 5.305, 5.805, 0.8, 5.805, 1.2), text("past the rule"), FAILS]),
    ("rule_option",         "nwell_inside",         ["--rule-um", "5.29"], 1,
     [text("rule 5.290 um, past the rule"), FAILS]),
    ("diagonal",            "diagonal",             [],                 0,
     [worst("n-well", 5.0, 3.5, 10.7), worst("substrate", 4.0, 2.9, 3.9),
      text("n-well: greatest distance 5.000 um at (3.500, 10.700)"), PASSES]),
    ("worst_left",          "worst_left",           [],                 0,
     [worst("n-well", 4.0, 1.3, 2.8, 1.3, 3.2), worst("substrate", 4.0, 1.3, 0.8, 1.3, 1.2), PASSES]),
    ("worst_right",         "worst_right",          [],                 0,
     [worst("n-well", 4.0, 9.5, 2.8, 9.5, 3.2), worst("substrate", 4.0, 9.5, 0.8, 9.5, 1.2), PASSES]),
    ("worst_first_well",    "worst_first_well",     [],                 0,
     [worst("n-well", 4.0, 4.5, 2.8, 4.5, 3.2), worst("substrate", 4.0, 4.5, 0.8, 4.5, 1.2), PASSES]),
    ("worst_second_well",   "worst_second_well",    [],                 0,
     [worst("n-well", 4.0, 4.5, 8.8, 4.5, 9.2), worst("substrate", 4.0, 4.5, 6.8, 4.5, 7.2), PASSES]),
    ("interior",            "interior",             [],                 0,
     [worst("substrate", 13 / 3, 4.0, 5 / 3), worst("n-well", 4.3, 4.0, 11.0, 4.0, 11.4), PASSES]),
    ("nwell_without_tap",   "nwell_without_tap",    [],                 1,
     [text("n-well at (-3.300, 3.000) holds no tap"), worst("n-well", 3.3, 3.8, 2.8, 3.8, 3.2),
      worst("substrate", 3.3, -3.3, 0.8, 3.8, 1.2), FAILS]),
    ("ptap_in_nwell",       "ptap_in_nwell",        [],                 1,
     [worst("substrate", 10.3, 4.8, 0.8, 4.8, 1.2), worst("n-well", 4.3, 4.8, 2.8, 4.8, 3.2), FAILS]),
    ("ntap_outside_nwell",  "ntap_outside_nwell",   [],                 1,
     [worst("n-well", 11.3, 1.0, 2.8, 1.0, 3.2), worst("substrate", 4.3, 4.8, 0.8, 4.8, 1.2), FAILS]),
    ("other_cell_diffusion", "other_cell_diffusion", [],                0,
     [worst("n-well", 4.3, 4.8, 2.8, 4.8, 3.2), worst("substrate", 4.3, 4.8, 0.8, 4.8, 1.2), PASSES]),
    ("cell_option",         "other_cell_diffusion", ["--cell", "wakel_periphery"], 1,
     [text("n-well at (21.000, 3.000) holds no tap"), worst("substrate", 20.7, 21.2, 0.8, 21.2, 1.2), FAILS]),
    ("top_cell_option",     "flat_block",           ["--cell", "flat_block"], 0,
     [worst("n-well", 4.3, 4.8, 2.8, 4.8, 3.2), worst("substrate", 4.3, 4.8, 0.8, 4.8, 1.2), PASSES]),
    ("top_cell_past",       "flat_block",           ["--cell", "flat_block", "--rule-um", "4"], 1,
     [text("past the rule"), FAILS]),
    ("periphery_taps",      "periphery_taps",       [],                 0,
     [worst("substrate", 4.3, 4.8, 0.8, 4.8, 1.2), PASSES]),
    ("nested_past",         "nested_past",          [],                 1,
     [worst("n-well", 5.305, 15.805, 16.8, 15.805, 17.2), FAILS]),
    ("no_bitcell",          "no_bitcell",           [],                 1,
     [text("no instance of wakel_bitcell"), FAILS]),
    ("no_nwell_diffusion",  "no_nwell_diffusion",   [],                 1,
     [text("no diffusion of wakel_bitcell lies in an n-well"), FAILS]),
    ("no_ptap",             "no_ptap",              [],                 1,
     [text("no p-tap lies outside the n-wells"), FAILS]),
    ("two_tops",            "two_tops",             [],                 1,
     [text("exactly one top cell"), FAILS]),
    ("missing_file",        None,                   [],                 1,
     [text("is missing"), FAILS]),
    ("empty_file",          b"",                    [],                 1,
     [text("is empty"), FAILS]),
    ("garbled_file",        b"cell wakel_bitcell\ndiff 0 0 1 1\n", [],  1,
     [text("is not a GDS stream"), FAILS]),
    ("truncated_file",      "truncated",            [],                 1,
     [text("could not be read"), FAILS]),
    ("negative_rule",       "nwell_inside",         ["--rule-um", "-1"], 1,
     [text("is not a positive distance"), FAILS]),
    ("unparsed_rule",       "nwell_inside",         ["--rule-um", "five"], 1,
     [text("invalid float value"), FAILS]),
    ("ridge",               "ridge",                [],                 0,
     [worst("n-well", 4.9, 5.4, 2.8, 5.4, 3.2), worst("substrate", 4.9, 5.4, 0.8, 5.4, 1.2), PASSES]),
    ("tile",                "tile",                 [],                 0,
     [worst("substrate", 5.060, 0.0, 0.0, 43.24, 39.2), worst("n-well", 4.631, 0.0, 0.0, 43.24, 39.2), PASSES]),
    ("tile_abutting",       "tile_abutting",        [],                 0,
     [worst("substrate", 5.195, 0.0, 0.0, 43.24, 39.2), worst("n-well", 5.196, 0.0, 0.0, 43.24, 39.2), PASSES]),
]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def prepare(name, layout):
    path = f"{OUTPUT}/{name}.gds"
    if os.path.exists(path):
        os.remove(path)
    if isinstance(layout, bytes):
        with open(path, "wb") as handle:
            handle.write(layout)
    elif layout == "truncated":
        write_layout("nwell_inside", path)
        with open(path, "rb") as handle:
            content = handle.read()[:200]
        with open(path, "wb") as handle:
            handle.write(content)
    elif layout is not None:
        write_layout(layout, path)
    return path


def run_case(name, path, options, code, expectations):
    start = time.monotonic()
    try:
        result = subprocess.run([sys.executable, CHECK, *options, path], capture_output=True,
                                text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        return f"the check ran past {TIME_LIMIT} s"
    seconds = time.monotonic() - start
    output = (result.stdout + result.stderr).strip()
    flat = " | ".join(output.splitlines())

    if result.returncode != code:
        return f"exit {result.returncode} where {code} was expected ({flat})"
    if not output.endswith(FAILS[1] if code else PASSES[1]):
        return f"the last line is not the verdict ({flat})"
    for expectation in expectations:
        problem = unmet(expectation, output)
        if problem:
            return f"{problem} ({flat})"
    if name.startswith("tile") and seconds > TILE_LIMIT:
        return f"the check took {seconds:.1f} s, more than {TILE_LIMIT} s"
    return None


# Layouts are written first, one at a time, and the checks then run side by
# side because each spends most of its time starting Python and KLayout.
def main():
    os.makedirs(OUTPUT, exist_ok=True)
    paths = {}
    for name, layout, *_ in CASE_TABLE:
        try:
            paths[name] = prepare(name, layout)
        except Exception as error:
            paths[name] = error

    def verdict(case):
        name, _, options, code, expectations = case
        if isinstance(paths[name], Exception):
            return f"the case layout could not be written: {paths[name]}"
        return run_case(name, paths[name], options, code, expectations)

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        for case, reason in zip(CASE_TABLE, pool.map(verdict, CASE_TABLE)):
            if reason:
                failed += 1
                print(f"FAIL {case[0]}: {reason}")
            else:
                print(f"PASS {case[0]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
