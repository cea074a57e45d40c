#!/usr/bin/env python3
"""Print the figures of a `signoff run` by bench and corner, as markdown tables.

Reads every run folder's output under build/signoff/lane/spec/BENCH/CORNER/: command.log for the
command benches (the lines `name = number` they print) and run.log for the decks (the lines
`name = number` of their measures). For the README's results table and its table of CPU time;
it judges nothing (signoff does). A folder without its log is named as missing.
"""
import argparse
import re
import sys
from pathlib import Path

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = ["tt", "ss", "ff"]


def figures(path):
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        m = FIG.match(line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--spec", default="build/signoff/lane/spec")
    ap.add_argument("--only", nargs="*", help="benches to print (default: all)")
    a = ap.parse_args()
    spec = Path(a.spec)
    if not spec.is_dir():
        sys.exit(f"results: {spec} is missing: run `make signoff` first")
    for bench in sorted(p.name for p in spec.iterdir() if p.is_dir()):
        if a.only and bench not in a.only:
            continue
        corners = [c for c in CORNERS if (spec / bench / c).is_dir()]
        corners += sorted(p.name for p in (spec / bench).iterdir() if p.is_dir() and p.name not in corners)
        figs = {}
        for c in corners:
            d = spec / bench / c
            log = d / "command.log" if (d / "command.log").is_file() else d / "run.log"
            figs[c] = figures(log) if log.is_file() else None
        names = []
        for c in corners:
            for n in (figs[c] or {}):
                if n not in names:
                    names.append(n)
        print(f"\n### {bench}\n")
        print("| figure | " + " | ".join(corners) + " |")
        print("|---|" + "---|" * len(corners))
        for n in names:
            row = [(figs[c] or {}).get(n, "") if figs[c] is not None else "(no log)" for c in corners]
            print(f"| `{n}` | " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()
