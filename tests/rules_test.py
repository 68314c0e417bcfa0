#!/usr/bin/env python3
"""Known-answer cases for layout/check_rules.py."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "layout", "check_rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

# A lone Metal1 strip, and a contacted tie beside a small N+ area, so every
# layer the check needs is present and LU.b passes
STRIP = [(METAL1, (-60, -70, -59, -69.8))]
BASE = STRIP + [
    (ACTIV, (-60, -60, -59, -59)),
    (PSD, (-60.2, -60.2, -58.8, -58.8)),
    (CONT, (-59.58, -59.58, -59.42, -59.42)),
    (ACTIV, (-58, -60, -57, -59)),
]


def substrate_tie(x, y):
    return [
        (ACTIV, (x, y, x + 1, y + 1)),
        (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
        (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
    ]


def lines_side_by_side(layer, first_width, gap, second_width, length, second_length=None):
    second_length = length if second_length is None else second_length
    second_x = first_width + gap
    return [
        (layer, (0, 0, first_width, length)),
        (layer, (second_x, 0, second_x + second_width, second_length)),
    ]


def write_gds(path, shapes, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (number, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(number, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.passed = 0
        self.failed = 0

    def check(self, gds, *extra):
        result = subprocess.run(
            [sys.executable, CHECK, gds, *extra],
            capture_output=True, text=True, timeout=600)
        return result.returncode, result.stdout + result.stderr

    def case(self, name, shapes, expect_pass, figures=None, violations=None, with_tie=True):
        path = os.path.join(self.folder, f"{name}.gds")
        write_gds(path, (BASE if with_tie else STRIP) + shapes)
        code, output = self.check(path)
        problems = verdict(code, output, expect_pass)
        for pattern, value in (figures or {}).items():
            match = re.search(pattern, output)
            if not match:
                problems.append(f"no line matching {pattern!r}")
            elif abs(float(match.group(1)) - value) > 0.002:
                problems.append(f"{pattern!r} read {match.group(1)}, expected {value:.3f}")
        for pattern in violations or []:
            if not re.search(pattern, output):
                problems.append(f"no violation matching {pattern!r}")
        self.report(name, problems, output)

    def failure(self, name, path, *extra):
        code, output = self.check(path, *extra)
        self.report(name, verdict(code, output, False), output)

    def report(self, name, problems, output):
        if problems:
            self.failed += 1
            print(f"FAIL {name}: {'; '.join(problems)}")
            for line in output.splitlines():
                print(f"    {line}")
        else:
            self.passed += 1
            print(f"PASS {name}")


def verdict(code, output, expect_pass):
    lines = output.strip().splitlines()
    last = lines[-1] if lines else ""
    if expect_pass:
        if code != 0 or last != "rules: PASS":
            return [f"expected a pass, got exit {code} and {last!r}"]
    elif code == 0 or last != "rules: FAIL":
        return [f"expected a failure, got exit {code} and {last!r}"]
    return []


def spacing_cases(runner):
    least = r"{rule}: \d+ violations, least gap beside wide \w+ ([0-9.]+) um"

    runner.case("m1_wide_gap_0.215_fails", lines_side_by_side(METAL1, 0.4, 0.215, 0.2, 5), False,
                {least.format(rule=r"M1\.e"): 0.215}, [r"M1\.e violation"])
    runner.case("m1_wide_gap_0.225_passes", lines_side_by_side(METAL1, 0.4, 0.225, 0.2, 5), True,
                {least.format(rule=r"M1\.e"): 0.225})
    runner.case("m2_wide_gap_0.235_fails", lines_side_by_side(METAL2, 0.5, 0.235, 0.2, 5), False,
                {least.format(rule=r"M2\.e"): 0.235}, [r"M2\.e violation"])
    runner.case("m2_wide_gap_0.245_passes", lines_side_by_side(METAL2, 0.5, 0.245, 0.2, 5), True,
                {least.format(rule=r"M2\.e"): 0.245})
    runner.case("m4_wide_gap_0.235_fails", lines_side_by_side(METAL4, 0.5, 0.235, 0.2, 5), False,
                {least.format(rule=r"M4\.e"): 0.235}, [r"M4\.e violation"])
    runner.case("m4_wide_gap_0.245_passes", lines_side_by_side(METAL4, 0.5, 0.245, 0.2, 5), True)

    runner.case("m3_10um_gap_0.59_fails", lines_side_by_side(METAL3, 10.2, 0.59, 0.3, 10.2), False,
                {least.format(rule=r"M3\.f"): 0.59}, [r"M3\.f violation"])
    runner.case("m3_10um_gap_0.61_passes", lines_side_by_side(METAL3, 10.2, 0.61, 0.3, 10.2), True,
                {least.format(rule=r"M3\.f"): 0.61})
    runner.case("m3_width_exactly_10um_passes", lines_side_by_side(METAL3, 10.0, 0.59, 0.3, 12), True)
    runner.case("m3_run_exactly_10um_passes", lines_side_by_side(METAL3, 10.2, 0.59, 0.3, 10.0), True)
    runner.case("m1_10um_gap_0.59_fails", lines_side_by_side(METAL1, 10.2, 0.59, 0.3, 10.2), False,
                violations=[r"M1\.f violation"])

    runner.case("tm2_wide_gap_4.99_fails", lines_side_by_side(TOPMETAL2, 6, 4.99, 2, 60), False,
                {least.format(rule=r"TM2\.bR"): 4.99}, [r"TM2\.bR violation"])
    runner.case("tm2_wide_gap_5.01_passes", lines_side_by_side(TOPMETAL2, 6, 5.01, 2, 60), True,
                {least.format(rule=r"TM2\.bR"): 5.01})
    runner.case("tm2_run_49.9_passes", lines_side_by_side(TOPMETAL2, 6, 4.0, 2, 60, 49.9), True)
    runner.case("tm2_inside_ind_passes",
                lines_side_by_side(TOPMETAL2, 6, 4.0, 2, 60) + [(IND, (-5, -5, 20, 65))], True)

    runner.case("m1_narrow_pair_gap_0.19_passes", lines_side_by_side(METAL1, 0.3, 0.19, 0.3, 5), True)
    runner.case("m2_narrow_pair_gap_0.22_passes", lines_side_by_side(METAL2, 0.39, 0.22, 0.39, 5), True)
    runner.case("m1_run_0.99_passes", lines_side_by_side(METAL1, 0.4, 0.2, 0.2, 5, 0.99), True)
    runner.case("m2_run_0.99_passes", lines_side_by_side(METAL2, 0.5, 0.22, 0.2, 5, 0.99), True)

    # The wide line on either side of the gap
    runner.case("m1_wide_then_narrow_fails", lines_side_by_side(METAL1, 0.4, 0.2, 0.2, 5), False,
                violations=[r"M1\.e violation at \(0\.500, 2\.500\) gap 0\.200 um"])
    runner.case("m1_narrow_then_wide_fails", lines_side_by_side(METAL1, 0.2, 0.2, 0.4, 5), False,
                violations=[r"M1\.e violation at \(0\.300, 2\.500\) gap 0\.200 um"])
    runner.case("m2_wide_then_narrow_fails", lines_side_by_side(METAL2, 0.5, 0.22, 0.2, 5), False,
                violations=[r"M2\.e violation at \(0\.610, 2\.500\) gap 0\.220 um"])
    runner.case("m2_narrow_then_wide_fails", lines_side_by_side(METAL2, 0.2, 0.22, 0.5, 5), False,
                violations=[r"M2\.e violation at \(0\.310, 2\.500\) gap 0\.220 um"])

    # Two wide lines make one violation, not one from each side
    runner.case("m2_two_wide_lines_gap_0.236_fails", lines_side_by_side(METAL2, 0.76, 0.236, 0.76, 5), False,
                {r"M2\.e: (\d+) violations": 1}, [r"M2\.e violation at \(0\.878, 2\.500\)"])

    # The least gap is the smaller of two, whichever side it is on
    near_left = [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.45, 0, 0.85, 5)), (METAL1, (1.15, 0, 1.35, 5))]
    near_right = [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.5, 0, 0.9, 5)), (METAL1, (1.15, 0, 1.35, 5))]
    runner.case("m1_least_gap_left", near_left, True, {least.format(rule=r"M1\.e"): 0.25})
    runner.case("m1_least_gap_right", near_right, True, {least.format(rule=r"M1\.e"): 0.25})


def latchup_cases(runner):
    largest = r"LU\.b: largest distance to a substrate tie ([0-9.]+) um"
    nplus = [(ACTIV, (0, 0, 1, 1))]

    # Distances run from the far side of the N+ square at x = 0
    runner.case("tie_at_19um_passes", nplus + substrate_tie(19, 0), True, {largest: 19.0})
    runner.case("tie_at_21um_fails", nplus + substrate_tie(21, 0), False, {largest: 21.0},
                [r"LU\.b violation at \(0\.500, 0\.500\)"])
    runner.case("tie_at_21um_diagonal_fails", nplus + substrate_tie(14.849, 14.849), False,
                {largest: 21.0})
    runner.case("long_nplus_far_end_fails", [(ACTIV, (0, 0, 25, 1))] + substrate_tie(-3, 0), False,
                {largest: 27.0}, [r"LU\.b violation at \(21\.500, 0\.500\)"])
    runner.case("uncontacted_tie_fails", nplus + [(ACTIV, (19, 0, 20, 1)), (PSD, (18.8, -0.2, 20.2, 1.2))],
                False, violations=[r"LU\.b violation"], with_tie=False)
    runner.case("nplus_in_nwell_needs_no_tie", [(ACTIV, (100, 0, 101, 1)), (NWELL, (99, -1, 102, 2))], True)

    # The largest distance is the farther of two, whichever side it is on
    far_right = [(ACTIV, (-5, 0, -4, 1)), (ACTIV, (15, 0, 16, 1))] + substrate_tie(0, 0)
    far_left = [(ACTIV, (-15, 0, -14, 1)), (ACTIV, (5, 0, 6, 1))] + substrate_tie(0, 0)
    runner.case("tie_farther_area_right", far_right, True, {largest: 15.0}, with_tie=False)
    runner.case("tie_farther_area_left", far_left, True, {largest: 15.0}, with_tie=False)


def input_cases(runner, folder):
    runner.failure("missing_file_fails", os.path.join(folder, "absent.gds"))

    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 20)
    runner.failure("garbled_file_fails", garbled)

    no_activ = os.path.join(folder, "no_activ.gds")
    write_gds(no_activ, [(METAL1, (0, 0, 1, 1))])
    runner.failure("no_activ_fails", no_activ)

    no_metal1 = os.path.join(folder, "no_metal1.gds")
    write_gds(no_metal1, [(ACTIV, (0, 0, 1, 1))] + substrate_tie(3, 0))
    runner.failure("no_metal1_fails", no_metal1)

    clean = os.path.join(folder, "clean.gds")
    write_gds(clean, BASE)
    runner.failure("missing_top_cell_fails", clean, "--top", "nosuchcell")


def main():
    folder = tempfile.mkdtemp(prefix="rules_test_")
    try:
        runner = Runner(folder)
        latchup_cases(runner)
        spacing_cases(runner)
        input_cases(runner, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    print(f"{runner.passed} passed, {runner.failed} failed")
    return 1 if runner.failed else 0


if __name__ == "__main__":
    sys.exit(main())
