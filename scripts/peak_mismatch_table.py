#!/usr/bin/env python3
"""Markdown table of the peak searches over mismatch that `make peak-mismatch` ran.

Usage: peak_mismatch_table.py RUN_FOLDER
RUN_FOLDER is the --out folder of that run (build/peak_mismatch/run).
"""

import re
import sys
from pathlib import Path

FIGURES = ["code_p1", "code_p2", "offset_p1_mv", "offset_p2_mv", "codes_in_range"]


def sample(log):
    text = log.read_text(errors="replace")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^(?:\w+\.)?{name} = (\S+)$", text)
        values[name] = float(found[-1]) if found else None
    return values


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    logs = sorted(Path(argv[1]).glob("spec/peak_trim/*_sample_*/run.log"))
    if not logs:
        print(f"peak_mismatch_table.py: no sample logs under {argv[1]}", file=sys.stderr)
        return 1
    rows = []
    for log in logs:
        corner, seed = re.match(r"(.+)_sample_(\d+)$", log.parent.name).groups()
        rows.append((corner, int(seed), sample(log)))
    rows.sort()
    print("| corner | sample | peak-1 code | peak-2 code | peak-1 offset (mV) | peak-2 offset (mV) | in 4 to 59 |")
    print("|---|---|---|---|---|---|---|")
    failed = 0
    for corner, seed, values in rows:
        if None in values.values():
            failed += 1
            print(f"| {corner} | {seed} | failed | | | | |")
            continue
        print(f"| {corner} | {seed} | {values['code_p1']:.0f} | {values['code_p2']:.0f} | "
              f"{values['offset_p1_mv']:.2f} | {values['offset_p2_mv']:.2f} | "
              f"{'yes' if values['codes_in_range'] else 'no'} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
