#!/usr/bin/env python3
# Layout check of the drawn cell from its GDS and the committed crossing windows

import sys
import traceback

# Bytecode of the check's modules would land in layout/, which git does not ignore
sys.dont_write_bytecode = True

import check_devices  # noqa: E402
import check_kits  # noqa: E402
import check_windows  # noqa: E402
from check_kits import InputError  # noqa: E402
from check_nets import Cell, RuleError  # noqa: E402

USAGE = "usage: check_layout.py --kit KIT GDS WINDOWS"
RULES = ("ring", "dummies", "centroid", "mirror", "window")


class Report:
    def __init__(self):
        self.failed = []

    def figure(self, rule, text):
        print(f"{rule}: {text}")

    def fail(self, rule, text):
        print(f"FAIL {rule}: {text}")
        if rule not in self.failed:
            self.failed.append(rule)


def arguments(argv):
    if len(argv) != 4 or argv[0] != "--kit":
        raise InputError(f"arguments '{' '.join(argv)}', expected {USAGE}")
    return argv[1], argv[2], argv[3]


def main(argv):
    # INPUT
    try:
        kit_name, gds, windows_path = arguments(argv)
        kit = check_kits.kit(kit_name)
        cell = Cell(gds, kit)
        windows = check_windows.read_windows(windows_path, cell)
    except InputError as error:
        print(f"FAIL input: {error}")
        print("LAYOUT CHECK FAIL: input")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"FAIL input: the input could not be read: {type(error).__name__}: {error}")
        print("LAYOUT CHECK FAIL: input")
        return 2
    print(f"layout check of {gds} with {windows_path}, kit {kit_name}: {len(cell.gates)} gates, {len(windows)} windows")

    # RULES
    report = Report()
    steps = {
        "ring": lambda: check_devices.ring(cell, report),
        "dummies": lambda: check_devices.dummies(cell, report),
        "centroid": lambda: check_devices.centroid(cell, report),
        "mirror": lambda: check_windows.mirror(cell, windows, report),
        "window": lambda: check_windows.window(cell, windows, report),
    }
    for rule in RULES:
        try:
            steps[rule]()
        except RuleError as error:
            report.fail(rule, f"cannot be evaluated: {error}")
        except Exception as error:
            traceback.print_exc()
            report.fail(rule, f"the check crashed: {type(error).__name__}: {error}")
    if report.failed:
        print(f"LAYOUT CHECK FAIL: {', '.join(report.failed)}")
        return 1
    print("LAYOUT CHECK PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
