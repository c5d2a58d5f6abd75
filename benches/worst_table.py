#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# worst_table.py   Every row's worst in two sign-off reports, side by side
# ---------------------------------------------------------------------------
"""Prints a Markdown table of each spec row's worst figure in two sign-off
reports (build/signoff/NAME/report.json) and their difference. A row found
in only one report is printed with a dash for the other.

usage: worst_table.py BEFORE_REPORT AFTER_REPORT [BEFORE_LABEL AFTER_LABEL]
"""

import json
import re
import sys

UNIT = re.compile(r"^\S+ (\S+) \((?:at most|at least)")


def rows(path):
    """{row: (worst, unit, limit text)} of one report's spec check."""
    with open(path) as handle:
        report = json.load(handle)
    try:
        figures = report["figures"]
        items = report["checks"]["spec"]["items"]
    except KeyError as missing:
        raise SystemExit(f"worst_table: {path} has no {missing}")
    found = {}
    for item in items:
        name = item["name"]
        if f"spec.{name}" not in figures:
            continue
        unit = UNIT.match(item.get("text", ""))
        limit = re.search(r"\((at most [^)]*|at least [^)]*)\)", item.get("text", ""))
        found[name] = (figures[f"spec.{name}"], unit[1] if unit else "", limit[1] if limit else "")
    return found


def main(before_path, after_path, before_label="before", after_label="after"):
    before, after = rows(before_path), rows(after_path)
    print(f"| row | limit | {before_label} | {after_label} | change | unit |")
    print("|---|---|---|---|---|---|")
    for name in list(before) + [name for name in after if name not in before]:
        old, new = before.get(name), after.get(name)
        change = f"{new[0] - old[0]:+.4g}" if old and new else "-"
        limit = (new or old)[2]
        unit = (new or old)[1]
        print(f"| {name} | {limit} | {old[0]:.5g} | " if old else f"| {name} | {limit} | - | ", end="")
        print(f"{new[0]:.5g} | {change} | {unit} |" if new else f"- | {change} | {unit} |")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
