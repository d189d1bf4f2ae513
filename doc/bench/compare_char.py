#!/usr/bin/env python3
# Two char table folders compared file by file and number by number
import math
import os
import sys


def last_digit(value):
    """One unit in the 7th significant digit, where the tables stop."""
    if value == 0.0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - 6)


def files(root):
    return sorted(os.path.relpath(os.path.join(folder, name), root) for folder, _, names in os.walk(root) for name in names)


def compare(reference, candidate, worst):
    changed = 0
    with open(reference, "rb") as old, open(candidate, "rb") as new:
        for number, (line_old, line_new) in enumerate(zip(old, new), 1):
            if line_old == line_new:
                continue
            changed += 1
            fields_old = line_old.decode().rstrip("\n").split(",")
            fields_new = line_new.decode().rstrip("\n").split(",")
            if len(fields_old) != len(fields_new):
                sys.exit(f"{candidate}:{number}: {len(fields_new)} fields where the reference has {len(fields_old)}")
            for column, (a, b) in enumerate(zip(fields_old, fields_new)):
                if a == b:
                    continue
                try:
                    x, y = float(a), float(b)
                except ValueError:
                    sys.exit(f"{candidate}:{number} column {column + 1}: '{b}' where the reference has '{a}'")
                scale = max(abs(x), abs(y))
                relative = abs(x - y) / scale if scale > 0 else 0.0
                unit = max(last_digit(x), last_digit(y))
                digits = abs(x - y) / unit if unit > 0 else 0.0
                worst["numbers"] += 1
                if relative > worst["relative"][0]:
                    worst["relative"] = (relative, candidate, number, a, b)
                if digits > worst["digits"][0]:
                    worst["digits"] = (digits, candidate, number, a, b)
        if old.read(1) or new.read(1):
            sys.exit(f"{candidate}: not as many lines as the reference")
    return changed


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: compare_char.py REFERENCE_FOLDER NEW_FOLDER")
    reference, candidate = sys.argv[1:]
    names = files(reference)
    if files(candidate) != names:
        sys.exit(f"the folders do not hold the same files: {sorted(set(names) ^ set(files(candidate)))}")

    worst = {"numbers": 0, "relative": (0.0,), "digits": (0.0,)}
    identical = 0
    for name in names:
        changed = compare(os.path.join(reference, name), os.path.join(candidate, name), worst)
        if changed:
            print(f"{name}: {changed} lines differ")
        else:
            identical += 1
    print(f"{identical} of {len(names)} files byte-identical, {worst['numbers']} numbers differ")
    if worst["numbers"]:
        print("largest relative difference: {:.3e} in {} line {} ({} against {})".format(*worst["relative"]))
        print("largest difference in units of the 7th digit: {:.1f} in {} line {} ({} against {})".format(*worst["digits"]))
    sys.exit(0 if identical == len(names) else 1)


main()
