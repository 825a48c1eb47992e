"""Merge the parallel fingers of an extracted netlist into one device each (build step).

Magic extracts every finger of a multi-finger transistor as a device of its own; the drawn LNA has
179 of them for 38 schematic transistors, and every one costs a model evaluation at every time
point of the system deck. Fingers in parallel (same model, gate, bulk and length, the same two
channel nets in either order) become one device with their widths and finger counts added; each
net keeps the junction area and perimeter that its fingers gave it (a finger's drain or source
area is credited to its net, whatever the orientation). Shorted dummies (drain, gate and source on
one net) are merged the same way and kept, since Magic gives them the shared diffusion's junction.
Every other line (capacitors, resistors, MIM units, the subcircuit lines) passes unchanged.

Usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
A device line that cannot be read, or a netlist with no subcircuit, stops it (exit 1)."""
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class NetlistError(ValueError):
    """The extracted netlist is not what Magic writes."""


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not m:
        raise NetlistError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def parse_mos(line):
    """(name, d, g, s, b, model, params) of an extracted transistor line, or None."""
    tok = line.split()
    if len(tok) < 6 or not tok[0].upper().startswith("X") or not MOS.match(tok[5]):
        return None
    params = {}
    for t in tok[6:]:
        if "=" not in t:
            raise NetlistError(f"unreadable parameter {t!r} in: {line}")
        k, v = t.split("=", 1)
        params[k.lower()] = number(v)
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"no {k} in: {line}")
    other = set(params) - {"w", "l", "nf", "ad", "as", "pd", "ps"}
    if other:                            # a multiplier or anything else would be lost in the sum
        raise NetlistError(f"parameter(s) {sorted(other)} not merged, in: {line}")
    return tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], params


def fmt(x):
    return f"{x:.6g}"


def merge(lines):
    """The netlist's lines with parallel fingers merged; returns (lines, fingers in, devices out)."""
    groups, out = {}, []
    n_in = 0
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    for line in lines:
        dev = parse_mos(line)
        if dev is None:
            out.append(("line", line))
            continue
        n_in += 1
        name, d, g, s, b, model, p = dev
        key = (model, frozenset((d, s)), g, b, p["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "l": p["l"], "w": 0.0, "nf": 0.0, "area": {}, "perim": {}}
            out.append(("dev", key))
        grp = groups[key]
        grp["w"] += p["w"]
        grp["nf"] += p.get("nf", 1.0)
        for net, a, pr in ((d, p.get("ad", 0.0), p.get("pd", 0.0)),
                           (s, p.get("as", 0.0), p.get("ps", 0.0))):
            grp["area"][net] = grp["area"].get(net, 0.0) + a
            grp["perim"][net] = grp["perim"].get(net, 0.0) + pr
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        g = groups[item]
        d, s = g["d"], g["s"]
        if d == s:                       # shorted dummy: both ends on one net
            ad = as_ = g["area"][d] / 2
            pd = ps = g["perim"][d] / 2
        else:
            ad, as_, pd, ps = g["area"][d], g["area"][s], g["perim"][d], g["perim"][s]
        text.append(f"{g['name']} {d} {g['g']} {s} {g['b']} {g['model']} w={fmt(g['w'])} "
                    f"l={fmt(g['l'])} nf={int(round(g['nf']))} ad={fmt(ad)} as={fmt(as_)} "
                    f"pd={fmt(pd)} ps={fmt(ps)}")
    return text, n_in, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            lines = f.read().splitlines()
        text, n_in, n_out = merge(lines)
    except (OSError, NetlistError) as exc:
        print(f"merge_fingers: error: {exc}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write("* fingers merged by layout/merge_fingers.py (generated; do not edit)\n")
        f.write("\n".join(text) + "\n")
    print(f"merge_fingers: {n_in} fingers -> {n_out} devices: {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
