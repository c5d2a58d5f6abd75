#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# worst_table.py   Every row's worst in two sign-off reports, side by side
# ---------------------------------------------------------------------------
"""Prints a Markdown table of each spec row's worst figure in two sign-off
reports (build/signoff/NAME/report.json) and their difference. A row found
in only one report is printed with a dash for the other; a stretch row,
which the report does not itemise, is printed without its limit and unit.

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
    texts = {item["name"]: item.get("text", "") for item in items}
    found = {}
    for key, value in figures.items():
        if not key.startswith("spec."):
            continue
        name = key[len("spec."):]
        unit = UNIT.match(texts.get(name, ""))
        limit = re.search(r"\((at most [^)]*|at least [^)]*)\)", texts.get(name, ""))
        found[name] = (value, unit[1] if unit else "", limit[1] if limit else "(stretch, not itemised)")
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
