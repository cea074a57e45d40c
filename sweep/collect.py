#!/usr/bin/env python3
"""sweep/collect.py -- writes sweep/results.md (to stdout) from the records of sweep/run.sh.

Usage: python3 sweep/collect.py sweep/runs sweep/pvt.toml

Each record sweep/runs/POINT.BENCH.log holds, in lines that begin with '#', the commit that the
run was made on and whether the tree was clean, the command, the exit status, wall and CPU
seconds and the load, between '# ---- signoff sim printed:' and '# ----' what `signoff sim`
printed, and between '# ---- the run printed:' and '# ----' every 'name = number' line of the
run's own output (signoff sim cuts its figure line short); or a '# not run:' line with the
reason. A run whose status is not 0 with no row missed,
whose record has no figure line, or whose record is cut short (no exit status) is a failed run
and is written as such; a row that `signoff sim` printed as missed is written as missed. Every
record has its line; a header line that is not understood stops the collection (exit 1).
"""
import re
import sys
import tomllib
from pathlib import Path

FIG = re.compile(r"^(\S+) (\S+)(?: [^:]*)?: (.*)$")   # BENCH POINT [AT]: figures
OWN = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")   # name = number, the run's own line
ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.*)$")
HEAD = re.compile(r"^# (commit|started|command|load before|load after|not run|exit|seconds|cpu_seconds)(?::)? (.*)$")
# the order of the benches in the tables: the blocks' design benches short first, as sweep/run.sh
# runs them, among the benches swept before in their order (others follow, sorted)
ORDER = ["frontend", "bgr", "vref", "dqs_rx", "clkgen", "srlatch", "xbar_design", "bgr_ramp", "rdac6",
         "loop_design", "demux4_design", "settle", "dac", "strongarm", "dly_line", "offset",
         "offset_design", "delay", "loop", "link"]


def config(cfg: Path):
    """Corners and [[spec]] rows of the sweep's configuration and of the files it includes."""
    seen, specs = {}, []
    todo = [cfg]
    root = cfg.parent.parent
    while todo:
        f = todo.pop(0)
        d = tomllib.loads(f.read_text())
        for c in d.get("corner", []):
            seen.setdefault(c["name"], c)
        specs += d.get("spec", [])
        inc = d.get("include")
        if inc:
            for i in ([inc] if isinstance(inc, str) else inc):
                todo.append(root / i)
    return seen, specs


def describe(c):
    rc = f", res/cap {c['res']}" if "res" in c else ""
    vq = c.get("params", {}).get("vddq", "?")
    return f"{c['process']}, VDD {c['vdd']} V, VDDQ {vq} V, {c['temp']} C{rc}"


def read_record(f: Path):
    head, body, own, inside = {}, [], [], None
    for line in f.read_text(errors="replace").splitlines():
        if line == "# ---- signoff sim printed:":
            inside = body
            continue
        if line == "# ---- the run printed:":
            inside = own
            continue
        if inside is not None and line == "# ----":
            inside = None
            continue
        if inside is not None:
            inside.append(line)
            continue
        m = HEAD.match(line)
        if not m:
            sys.exit(f"collect: {f}: a line not understood: {line!r}")
        head[m.group(1)] = m.group(2)
    if "commit" not in head:
        sys.exit(f"collect: {f}: no commit line")
    # the run's own figures (records since the section was added), as one figure line of the bench
    kv = []
    for line in own:
        m = OWN.match(line)
        if not m:
            sys.exit(f"collect: {f}: a figure line not understood: {line!r}")
        kv.append(f"{m.group(1)}={m.group(2)}")
    if kv:
        # the run's own line, whole, in place of signoff sim's cut one
        p, b = f.name[:-len(".log")].split(".", 1)
        body = [l for l in body if not ((m := FIG.match(l)) and m.group(1) == b and "=" in m.group(3))]
        body.append(f"{b} {p}: " + ", ".join(kv))
    return head, body


def judge(p, b, head, body, specs):
    if "not run" in head:
        return dict(status="not run: " + head["not run"], figs=[], rows=[], secs="-", cpu="-",
                    tail=[])
    figs, rows = [], []
    for line in body:
        m = ROW.match(line)
        if m:
            rows.append((m.group(1), m.group(2), m.group(3)))
            continue
        m = FIG.match(line)
        if m and m.group(1) == b and "=" in m.group(3):
            figs.append(m.group(3))
    # every row of a figure that this bench printed, judged at this point whatever the corners
    # that the row names (the sweep's points are not the locked corners)
    rb = b[:-len("_design")] if b.endswith("_design") else b   # BENCH_design prints BENCH's figures
    for f in figs:
        for kv in f.split(", "):
            if "=" not in kv:
                continue
            k, v = kv.split("=", 1)
            try:
                x = float(v)
            except ValueError:
                continue
            for sp in specs:
                if sp["figure"] != f"{rb}.{k}" or sp.get("stretch") or "statistic" in sp:
                    continue
                bad = ("min" in sp and x < sp["min"]) or ("max" in sp and x > sp["max"])
                if bad and not any(r[0] == sp["name"] and r[1] == "missed" for r in rows):
                    lim = " ".join(f"{a} {sp[a]}" for a in ("min", "max") if a in sp)
                    rows.append((sp["name"], "missed",
                                 f"{x:g} {sp.get('unit', '')} ({lim}) at {p}, judged by collect.py"))
    rc = head.get("exit")
    # signoff sim exits 1 when a row misses: a run with figures and a missed row is a miss; one
    # with no figures, cut short, or failing with every row met, is a failed run
    missed = sorted({r[0] for r in rows if r[1] == "missed"})
    if rc is None:
        status = "run failed (cut short: no exit status)"
    elif rc.isdigit() and int(rc) > 128:
        status = f"run stopped (signal {int(rc) - 128}, status {rc})"
    elif not figs or (rc != "0" and not missed):
        status = f"run failed (status {rc})"
    elif missed:
        status = "missed: " + ", ".join(missed)
    else:
        status = "ok"
    return dict(status=status, figs=figs, rows=rows, secs=head.get("seconds", "?"),
                cpu=head.get("cpu_seconds", "?"), tail=[l for l in body if l.strip()][-6:])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: collect.py RECORD_DIR PVT_TOML")
    rec, cfg = Path(sys.argv[1]), Path(sys.argv[2])
    cs, specs = config(cfg)
    files = sorted(rec.glob("*.log"))
    if not files:
        sys.exit(f"collect: no records in {rec}")
    res, commits = {}, {}
    for f in files:
        parts = f.name[:-len(".log")].split(".")
        if len(parts) != 2:
            sys.exit(f"collect: {f}: not named POINT.BENCH.log")
        p, b = parts
        head, body = read_record(f)
        key = (head["commit"], head.get("started", "?"))
        commits.setdefault(key, []).append(f"{p}.{b}")
        res[(p, b)] = judge(p, b, head, body, specs)
    order = list(cs)
    points = sorted({p for p, _ in res}, key=lambda p: (order.index(p) if p in order else len(order), p))
    benches = sorted({b for _, b in res}, key=lambda b: (ORDER.index(b) if b in ORDER else len(ORDER), b))

    print("# Chosel: PVT sweep results")
    print()
    print("GENERATED by sweep/collect.py from the records in sweep/runs/ (written by sweep/run.sh,")
    print("`make sweep-pvt`); do not edit. Each bench at each point is one")
    print("`signoff sim sweep/pvt.toml BENCH --corner POINT --samples 0 -j 1` (nominal, no mismatch);")
    print("'missed' names the rows of the specification or the project that miss at that point (each")
    print("row's bound applied to the figure printed there, whatever the corners that the row names in")
    print("CI), 'run failed' a run that ended in error, 'run stopped' one ended by a signal, 'not run' a")
    print("bench left out, with its reason, and 'no record' a run that had not started or ended when the")
    print("records were collected.")
    print()
    print("Runs made on:")
    for (c, started), runs in commits.items():
        print(f"- commit {c}, sweep started {started}: {len(runs)} records")
    print()
    def cell(p, b):
        r = res.get((p, b))
        if r is None:
            return "no record"
        return "not run" if r["status"].startswith("not run") else r["status"]
    print("| point | PVT | " + " | ".join(benches) + " |")
    print("|---|---|" + "---|" * len(benches))
    for p in points:
        c = cs.get(p)
        print(f"| {p} | {describe(c) if c else '?'} | " + " | ".join(cell(p, b) for b in benches) + " |")
    print()
    # the reasons of the benches not run, once each
    why = {}
    for (p, b), r in res.items():
        if r["status"].startswith("not run"):
            why.setdefault((b, r["status"][len("not run: "):]), []).append(p)
    for (b, reason), ps in sorted(why.items()):
        at = "every point" if len(ps) == len(points) else ", ".join(ps)
        print(f"Not run: {b} at {at}: {reason}.")
    if why:
        print()
    print("CPU seconds of each run (user and system, ngspice and the model included, from")
    print("/usr/bin/time), with the wall seconds in brackets; the runs shared the machine with other work:")
    print()
    print("| point | " + " | ".join(benches) + " |")
    print("|---|" + "---|" * len(benches))
    for p in points:
        cells = []
        for b in benches:
            r = res.get((p, b))
            cells.append("-" if r is None or r["cpu"] == "-" else f"{r['cpu']} ({r['secs']})")
        print(f"| {p} | " + " | ".join(cells) + " |")
    print()
    for p in points:
        print(f"## {p}")
        print()
        for b in benches:
            r = res.get((p, b))
            if r is None:
                print(f"- **{b}**: no record")
                continue
            if r["status"].startswith("not run"):
                continue
            print(f"- **{b}** ({r['status']}, {r['cpu']} CPU s, {r['secs']} s):")
            for f in r["figs"]:
                print(f"  - {f}")
            for name, verdict, rest in r["rows"]:
                print(f"  - row {name} {verdict}: {rest}")
            if r["status"].startswith(("run failed", "run stopped")):
                for l in r["tail"]:
                    print(f"  - log: `{l.strip()}`")
        print()


if __name__ == "__main__":
    main()
