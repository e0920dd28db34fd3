#!/usr/bin/env python3
"""Compare two output trees state by state: results within a relative tolerance, every other
file of lib/ and report/ byte for byte. Exits 1 on any difference."""

import json
import math
import sys
from pathlib import Path

# fields that name a run, its time or its inputs, not a figure
RUN_FIELDS = {"fingerprint", "log", "seconds", "peak_kb", "run", "worker", "workers", "model_loads"}


def close(a, b, tolerance):
    if a == b:
        return True
    if not (math.isfinite(a) and math.isfinite(b)):
        return False
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


def walk(before, after, where, tolerance, out):
    if isinstance(before, dict) and isinstance(after, dict):
        for key in sorted(set(before) | set(after)):
            if key in RUN_FIELDS:
                continue
            if key not in before or key not in after:
                out.append(f"{where}.{key}: only in {'after' if key in after else 'before'}")
                continue
            walk(before[key], after[key], f"{where}.{key}", tolerance, out)
    elif isinstance(before, list) and isinstance(after, list):
        if len(before) != len(after):
            out.append(f"{where}: {len(before)} entries before, {len(after)} after")
            return
        for index, (b, a) in enumerate(zip(before, after)):
            walk(b, a, f"{where}[{index}]", tolerance, out)
    elif isinstance(before, (int, float)) and isinstance(after, (int, float)) and not isinstance(before, bool):
        if not close(float(before), float(after), tolerance):
            out.append(f"{where}: {before!r} before, {after!r} after")
    elif before != after:
        out.append(f"{where}: {before!r} before, {after!r} after")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: compare_results.py BEFORE AFTER [TOLERANCE]")
    before, after = Path(sys.argv[1]), Path(sys.argv[2])
    tolerance = float(sys.argv[3]) if len(sys.argv) > 3 else 1e-9
    out = []
    states = 0
    for file in sorted((before / "results").rglob("*.json")):
        relative = file.relative_to(before)
        other = after / relative
        if not other.is_file():
            out.append(f"{relative}: missing after")
            continue
        old, new = json.loads(file.read_text()), json.loads(other.read_text())
        states += sum(len(cell["states"]) for cell in old["cells"])
        walk(old, new, str(relative), tolerance, out)
    for folder in ("lib", "report"):
        for file in sorted((before / folder).rglob("*")):
            if not file.is_file():
                continue
            relative = file.relative_to(before)
            other = after / relative
            if not other.is_file():
                out.append(f"{relative}: missing after")
            elif file.read_bytes() != other.read_bytes():
                out.append(f"{relative}: differs")
        for file in sorted((after / folder).rglob("*")):
            if file.is_file() and not (before / file.relative_to(after)).exists():
                print(f"{file.relative_to(after)}: new")
    for line in out:
        print(line)
    print(f"{states} states compared, {len(out)} differences")
    sys.exit(1 if out else 0)


if __name__ == "__main__":
    main()
