#!/usr/bin/env python3
"""Compare a fresh characterisation under build/lib with the committed samples under liberty/."""
import pathlib
import re
import sys

STATE_LIMIT = 0.1e-2
CAPACITANCE_LIMIT = 1e-2


def read(path):
    text = path.read_text()
    values = {}
    cell = pin = None
    depth = pin_depth = 0
    when = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if match := re.match(r"cell \((\S+)\) \{", line):
            cell, pin = match.group(1), None
        elif match := re.match(r"pin \((\S+)\) \{", line):
            pin, pin_depth = match.group(1), depth + 1
        elif match := re.match(r'when : "(.*)";', line):
            when = match.group(1)
        elif match := re.match(r"value : (\S+);", line):
            values[(cell, "state", when or "")] = float(match.group(1))
            when = None
        elif (match := re.match(r"capacitance : (\S+);", line)) and pin:
            values[(cell, "pin", pin)] = float(match.group(1))
        depth += line.count("{") - line.count("}")
        if pin and depth < pin_depth:
            pin = None
    if not values:
        sys.exit(f"{path}: no leakage or capacitance values")
    return values


def compare(committed, fresh):
    """Rows of (key, committed, fresh, relative change, limit) and the keys found in only one file."""
    rows = []
    for key in sorted(committed.keys() & fresh.keys()):
        old, new = committed[key], fresh[key]
        change = 0.0 if old == new else abs(new - old) / max(abs(old), 1e-30)
        rows.append((key, old, new, change, STATE_LIMIT if key[1] == "state" else CAPACITANCE_LIMIT))
    return rows, sorted(committed.keys() ^ fresh.keys())


def main(root):
    failed = False
    for sample in sorted((root / "liberty").glob("acleak_*.lib")):
        kit, corner = re.match(r"acleak_([^_]+)_(.+)\.lib", sample.name).groups()
        fresh_path = root / "build/lib" / kit / corner / sample.name
        if not fresh_path.is_file():
            print(f"{fresh_path}: missing")
            failed = True
            continue
        rows, unmatched = compare(read(sample), read(fresh_path))
        for kind in ("state", "pin"):
            mine = [row for row in rows if row[0][1] == kind]
            worst = max(mine, key=lambda row: row[3])
            over = [row for row in mine if row[3] > row[4]]
            print(f"{kit} {corner}: {len(mine)} {kind} values, largest change {worst[3] * 100:.4f} % "
                  f"({worst[0][0]} {worst[0][2]}), {len(over)} over {worst[4] * 100:g} %")
            for key, old, new, change, _ in over:
                print(f"  {key[0]} {key[2]}: {old:e} -> {new:e} ({change * 100:.4f} %)")
            failed |= bool(over)
        for key in unmatched:
            print(f"  {key[0]} {key[1]} {key[2]}: in one file only")
            failed = True
    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ".")))
