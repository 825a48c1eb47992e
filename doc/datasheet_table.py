"""The datasheet's electrical-characteristics table from a signoff run's figures.

    python3 doc/datasheet_table.py [--config signoff/sirdop.toml] [--run LABEL] VALUES [VALUES ...]

VALUES is a spec/values.csv that `signoff run` or `signoff sim` leaves (or a folder holding
spec/values.csv, such as build/signoff/sirdop or a `signoff sim --out` folder); several are merged
(one `signoff sim` a bench). Its lines are ``row,where,value,unit,netlist``; where is the corner,
then ``sample N`` for a mismatch sample and any other condition. The rows' limits, figures and the
benches' decks come from the configuration (its [[spec]] and [[bench]] entries, and those of the
files it includes).

It prints one markdown line a row of the configuration, in its order:

  min, max   the least and greatest value over every corner and sample, each with where it was
  typ        the value at tt (no sample, no condition); if there is none, the median of the tt
             values (mismatch samples), marked "median of N"
  source     "model" for the model's and the agreement's figures; otherwise signoff's netlist word;
             where that word is "schematic" and the bench's deck (or a file it includes)
             instantiates a drawn cell of the configuration ([[cell]] with `extracted`), which
             signoff simulates extracted, "extracted CELL, other blocks schematic"
  run        the --run label (default: the VALUES paths)

A row with no value in VALUES reads "no figure in this run". A missing file, a header without the
five columns, a line that does not parse, a row or corner the configuration does not know, a row
given twice at one place, or a unit that differs from the row's, raises TableError (exit 1): no
table is printed.
"""
import csv
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = ("row", "where", "value", "unit", "netlist")
MODEL_BENCHES = ("model", "agreement")


class TableError(Exception):
    """A values file or the configuration is missing or garbled: no table."""


def load_config(path, root=ROOT):
    """[[spec]], [[bench]], [[corner]] and [[cell]] entries of a configuration and its includes."""
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if not os.path.isfile(full):
        raise TableError(f"{path}: no such configuration")
    try:
        with open(full, "rb") as fh:
            top = tomllib.load(fh)
    except tomllib.TOMLDecodeError as err:
        raise TableError(f"{path}: {err}") from None
    inc = top.get("include", [])
    inc = [inc] if isinstance(inc, str) else inc
    out = {k: list(top.get(k, [])) for k in ("spec", "bench", "corner", "cell")}
    for p in inc:
        sub = load_config(p, root)
        for k in out:
            out[k] = sub[k] + out[k]
    return out


def deck_mentions(deck, names, root=ROOT, seen=None):
    """The names (cells) that a deck instantiates by name, directly or through its .include files
    inside the project."""
    seen = set() if seen is None else seen
    full = deck if os.path.isabs(deck) else os.path.join(root, deck)
    if full in seen or not os.path.isfile(full):
        return set()
    seen.add(full)
    found = set()
    with open(full, encoding="ascii", errors="replace") as fh:
        for line in fh:
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            m = re.match(r"\.include\s+\"?([^\"\s]+)", s, re.IGNORECASE)
            if m:
                found |= deck_mentions(m.group(1), names, root, seen)
                continue
            words = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", s))
            found |= {n for n in names if n in words}
    return found


def parse_where(where, corners):
    """(corner, sample or None, condition or '') of a values.csv 'where' field."""
    parts = where.split()
    if not parts or parts[0] not in corners:
        raise TableError(f"where {where!r}: no corner of the configuration ({', '.join(corners)})")
    rest = " ".join(parts[1:])
    sample = None
    m = re.search(r"\bsample (\d+)\b", rest)
    if m:
        sample = int(m.group(1))
        rest = (rest[:m.start()] + rest[m.end():]).strip()
    return parts[0], sample, rest


def read_values(path):
    """The lines of one values.csv: dicts with row, where, value (float), text, unit, netlist."""
    if os.path.isdir(path):
        path = os.path.join(path, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file (signoff leaves spec/values.csv in its run folder)")
    with open(path, newline="", encoding="utf-8", errors="replace") as fh:
        rows = list(csv.reader(fh))
    if not rows or tuple(c.strip() for c in rows[0]) != HEADER:
        raise TableError(f"{path}:1: expected the header {','.join(HEADER)}")
    out = []
    for n, r in enumerate(rows[1:], start=2):
        if not any(c.strip() for c in r):
            continue
        if len(r) != len(HEADER):
            raise TableError(f"{path}:{n}: {len(r)} fields, expected {len(HEADER)}: {','.join(r)}")
        name, where, text, unit, netlist = (c.strip() for c in r)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{n}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{n}: value {text!r} is not finite")
        if not name or not where or not netlist:
            raise TableError(f"{path}:{n}: an empty field: {','.join(r)}")
        out.append({"row": name, "where": where, "value": value, "text": text, "unit": unit,
                    "netlist": netlist, "file": path, "line": n})
    return out


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = ", ".join(parts) or "printed"
    if spec.get("stretch") and parts:
        text += " (stretch)"
    return text


def summarise(spec, lines, corners):
    """(min, typ, max) texts of one row's lines."""
    parsed = [(parse_where(v["where"], corners), v) for v in lines]
    lo = min(parsed, key=lambda p: p[1]["value"])
    hi = max(parsed, key=lambda p: p[1]["value"])
    nominal_tt = [v for (c, s, cond), v in parsed if c == "tt" and s is None and not cond]
    if len(nominal_tt) == 1:
        typ = nominal_tt[0]["text"]
    else:
        tt = [v["value"] for (c, _, _), v in parsed if c == "tt"]
        typ = f"{statistics.median(tt):.4g} (median of {len(tt)})" if tt else "-"
    return (f"{lo[1]['text']} ({lo[1]['where']})", typ, f"{hi[1]['text']} ({hi[1]['where']})")


def source_of(spec, lines, config, root=ROOT):
    bench = spec["figure"].split(".", 1)[0]
    if bench in MODEL_BENCHES:
        return "model"
    words = sorted({v["netlist"] for v in lines})
    drawn = [c["name"] for c in config["cell"] if c.get("extracted")]
    decks = [b["deck"] for b in config["bench"] if b.get("name") == bench and b.get("deck")]
    extracted = sorted(set().union(*[deck_mentions(d, drawn, root) for d in decks])) if decks else []
    text = "/".join(words)
    if extracted and words == ["schematic"]:
        return "extracted " + ", ".join(extracted) + ", other blocks schematic"
    if extracted and "extracted" not in words:
        text += ", extracted " + ", ".join(extracted)
    return text


def table(values, config, run, root=ROOT):
    specs = config["spec"]
    corners = [c["name"] for c in config["corner"]]
    by_row = {}
    known = {s["name"]: s for s in specs}
    for v in values:
        spec = known.get(v["row"])
        if spec is None:
            raise TableError(f"{v['file']}:{v['line']}: row {v['row']!r} is not in the configuration")
        parse_where(v["where"], corners)
        if any(w["where"] == v["where"] for w in by_row.get(v["row"], [])):
            raise TableError(f"{v['file']}:{v['line']}: row {v['row']!r} at {v['where']!r} twice")
        if spec.get("unit") and v["unit"] != spec["unit"]:
            raise TableError(f"{v['file']}:{v['line']}: unit {v['unit']!r}, the row's is "
                             f"{spec['unit']!r}")
        by_row.setdefault(v["row"], []).append(v)
    out = ["| row | figure | limit | min | typ (tt) | max | unit | source | run |",
           "|---|---|---|---|---|---|---|---|---|"]
    seen = set()
    for spec in specs:
        name = spec["name"]
        if name in seen:
            continue
        seen.add(name)
        lines = by_row.get(name)
        unit = spec.get("unit", "")
        if not lines:
            out.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | no figure in this run "
                       f"| | | {unit} | | {run} |")
            continue
        lo, typ, hi = summarise(spec, lines, corners)
        out.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | {lo} | {typ} | {hi} | "
                   f"{unit} | {source_of(spec, lines, config, root)} | {run} |")
    return "\n".join(out)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    config, run = "signoff/sirdop.toml", None
    for opt in ("--config", "--run"):
        if opt in argv:
            k = argv.index(opt)
            if k + 1 >= len(argv):
                print(f"datasheet_table: error: {opt} needs a value", file=sys.stderr)
                return 2
            if opt == "--config":
                config = argv[k + 1]
            else:
                run = argv[k + 1]
            del argv[k:k + 2]
    if not argv or any(a.startswith("-") for a in argv):
        print("usage: python3 doc/datasheet_table.py [--config CONFIG] [--run LABEL] VALUES ...",
              file=sys.stderr)
        return 2
    try:
        cfg = load_config(config)
        values = [v for p in argv for v in read_values(p)]
        print(table(values, cfg, run or ", ".join(argv)))
    except TableError as err:
        print(f"datasheet_table: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
