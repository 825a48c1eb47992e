"""Figures of the controller's flow (flow/run.sh): the stock OpenROAD flow on sky130hd.

Reads the reports of one flow run and prints, one per line as "name = number" (signoff reads
them as the figures flow.NAME):

  violations           routing DRC violations left by the detailed router plus nets that break
                       the antenna rule at the router's last check
  slack_slow_ns        worst of setup (with recovery) and hold (with removal) slack at the slow
                       Liberty, ss 100 C 1.60 V, with the SDC's derate
  slack_fast_ns        the same at the fast Liberty, ff -40 C 1.95 V (the kit's fastest view;
                       the channel's 1.98 V maximum is 30 mV above it)
  derate_pct           the on-chip-variation derate the timer held while it reported those slacks
                       (the smaller of early and late, over cell and net delays on clock and data)
  leakage_ua           the controller's library leakage at ff 100 C 1.95 V, in uA at that supply
  leakage_seq_ua       the part of it in registers (the flip-flops alone)
  power_mw             the controller's total library power at tt 25 C 1.80 V (vectorless)

Inputs (paths relative to the flow's WORK_HOME unless given):
  logs/.../5_2_route.log       the detailed router's log: its last violation count and the last
                               antenna check
  reports/.../5_route_drc.rpt  the router's violation list (must agree with the log)
  reports/.../6_corners.rpt    the timer's check of the constraints (must be clean) and per-corner
                               worst slack from the final report session (flow/corners.tcl)
  reports/.../6_corners.sdc    the constraints as the timer held them in that session
  power.rpt                    report_power at the leakage and typical views (flow/power.tcl)

Anything missing, garbled or inconsistent raises FlowReportError; main() then exits 1."""
import os
import re
import sys

CORNERS = ("slow", "fast")
PLATFORM_PATH = os.path.join("sky130hd", "sirdop_ctrl", "base")


class FlowReportError(ValueError):
    """A report of the flow is missing or not what the flow writes."""


def _read(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as exc:
        raise FlowReportError(f"{what}: cannot read {path}: {exc.strerror}") from exc


# ---- routing: DRC and antenna ---------------------------------------------------------------

_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
_ANT_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
_ANT_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", re.M)
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


def route_violations(route_log, drc_rpt):
    """(drc, antenna_nets) from the detailed router's log and its violation report."""
    if "DRT-0199" not in route_log:
        raise FlowReportError("route log: no violation count from the detailed router")
    counts = _DRT_COUNT.findall(route_log)
    if len(counts) != route_log.count("DRT-0199"):
        raise FlowReportError("route log: a violation count line that cannot be read")
    drc = int(counts[-1])
    listed = len(_DRC_ENTRY.findall(drc_rpt))
    if listed != drc:
        raise FlowReportError(f"route DRC report lists {listed} violations, the router's log {drc}")
    if route_log.count("ANT-0002") != len(_ANT_NETS.findall(route_log)) or \
            route_log.count("ANT-0001") != len(_ANT_PINS.findall(route_log)):
        raise FlowReportError("route log: an antenna check line that cannot be read")
    nets = _ANT_NETS.findall(route_log)
    pins = _ANT_PINS.findall(route_log)
    if not nets or len(nets) != len(pins):
        raise FlowReportError("route log: no complete antenna check after detailed routing")
    antenna = int(nets[-1])
    if (antenna == 0) != (int(pins[-1]) == 0):
        raise FlowReportError("route log: antenna nets and pins disagree")
    return drc, antenna


# ---- timing per corner ----------------------------------------------------------------------

_GROUP_ROW = re.compile(r"^(\S.*?)\s+(\S+)\s*$")


def corner_slacks(text, corners=CORNERS):
    """{corner: {"max": worst setup slack, "min": worst hold slack}} from flow/corners.tcl.

    Each block is "Corner: C", "Check: max|min", the timer's slack_only table (one row per path
    group: setup and recovery under max, hold and removal under min) and "End of check"; the
    worst row of a block is its slack. The full paths after "Worst paths:" are not read."""
    found = {}
    block = None            # (corner, check, rows) while inside a block
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        i += 1
        if block is None:
            if line.startswith("Worst paths:"):
                break                                   # the paths in full follow: not read
            if not line.startswith("Corner:"):
                continue
            parts = line.split()
            nxt = lines[i].split() if i < len(lines) else []
            if len(parts) != 2 or len(nxt) != 2 or nxt[0] != "Check:" or nxt[1] not in ("max", "min"):
                raise FlowReportError(f"corner report: cannot read {line!r}")
            i += 1
            if nxt[1] in found.get(parts[1], {}):
                raise FlowReportError(f"corner report: {nxt[1]} slack twice at {parts[1]}")
            block = (parts[1], nxt[1], [])
            continue
        if line.startswith("End of check"):
            corner, check, rows = block
            if not rows:
                raise FlowReportError(f"corner report: no path group at {corner} ({check})")
            found.setdefault(corner, {})[check] = min(rows)
            block = None
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("Group") or set(stripped) == {"-"}:
            continue
        m = _GROUP_ROW.match(stripped)
        try:
            value = float(m.group(2)) if m else float("nan")
        except ValueError:
            value = float("nan")
        if value != value or abs(value) == float("inf"):
            raise FlowReportError(f"corner report: cannot read {line!r}")
        block[2].append(value)
    if block is not None:
        raise FlowReportError(f"corner report: {block[0]} ({block[1]}) ends early")
    for c in corners:
        if c not in found:
            raise FlowReportError(f"corner report: no corner {c}")
        for kind in ("max", "min"):
            if kind not in found[c]:
                raise FlowReportError(f"corner report: no {kind} slack at {c}")
    return found


def setup_check(text):
    """The timer's check_setup section of flow/corners.tcl's report must be there and empty."""
    start = text.find("Setup check:")
    end = text.find("End of setup check")
    if start < 0 or end < start:
        raise FlowReportError("corner report: no check of the constraints")
    body = text[start + len("Setup check:"):end].strip()
    if body:
        first = body.splitlines()[0].strip()
        raise FlowReportError(f"corner report: the constraints leave paths out ({first}); "
                              "the slacks would not cover them")


def worst_slack(slacks):
    """The worse of the setup and hold slack at one corner."""
    return min(slacks["max"], slacks["min"])


# ---- derate as the timer held it ------------------------------------------------------------

_KINDS = ("cell_delay", "net_delay")
_PATHS = ("clock", "data")


def derate_pct(sdc):
    """Smallest global derate, in %, over early/late x cell/net delay x clock/data.

    Reads the set_timing_derate lines that OpenSTA's write_sdc gives; a derate set on objects
    only (cells, instances, nets) is no global derate. Every combination must be covered, early
    below 1 and late above 1."""
    table = {}
    for raw in sdc.replace("\\\n", " ").splitlines():
        line = raw.strip()
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        if any(w.startswith("[") for w in words):
            continue                                    # on objects: not a global derate
        flags = {w for w in words if w.startswith("-")}
        values = [w for w in words if not w.startswith("-")]
        if len(values) != 1:
            raise FlowReportError(f"SDC: cannot read {line!r}")
        try:
            value = float(values[0])
        except ValueError as exc:
            raise FlowReportError(f"SDC: cannot read {line!r}") from exc
        known = {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                 "-cell_delay", "-net_delay", "-cell_check"}
        if flags - known or len(flags & {"-early", "-late"}) != 1:
            raise FlowReportError(f"SDC: cannot read {line!r}")
        when = "early" if "-early" in flags else "late"
        kinds = [k for k in _KINDS if "-" + k in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = list(_KINDS)
        paths = [p for p in _PATHS if "-" + p in flags] or list(_PATHS)
        for k in kinds:
            for p in paths:
                table[(when, k, p)] = value
    pcts = []
    for when in ("early", "late"):
        for k in _KINDS:
            for p in _PATHS:
                if (when, k, p) not in table:
                    raise FlowReportError(f"SDC: no {when} derate on {k.replace('_', ' ')} ({p})")
                v = table[(when, k, p)]
                pct = (1.0 - v if when == "early" else v - 1.0) * 100.0
                if pct < 0:
                    raise FlowReportError(f"SDC: {when} derate {v} works the wrong way")
                pcts.append(pct)
    return min(pcts)


# ---- power ----------------------------------------------------------------------------------

_POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(.*)$")


def power_tables(text):
    """{corner: {group: (internal, switching, leakage, total) in W}} from report_power output."""
    tables = {}
    corner = None
    for line in text.splitlines():
        if line.startswith("Corner:"):
            parts = line.split()
            if len(parts) != 2 or parts[1] in tables:
                raise FlowReportError(f"power report: cannot read {line!r}")
            corner = parts[1]
            tables[corner] = {}
            continue
        m = _POWER_ROW.match(line)
        if m and corner is not None:
            cols = m.group(2).split()
            try:
                nums = tuple(float(x) for x in cols[:4])
            except ValueError as exc:
                raise FlowReportError(f"power report: cannot read {line!r}") from exc
            if len(nums) != 4:
                raise FlowReportError(f"power report: cannot read {line!r}")
            tables[corner][m.group(1)] = nums
    for c, rows in tables.items():
        for group in ("Sequential", "Total"):
            if group not in rows:
                raise FlowReportError(f"power report: no {group} row at {c}")
    return tables


def liberty_voltage(text):
    m = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", text, re.M)
    if not m:
        raise FlowReportError("Liberty: no nom_voltage")
    return float(m.group(1))


# ---- the run --------------------------------------------------------------------------------

def figures(work, power_rpt, leak_lib):
    logs = os.path.join(work, "logs", PLATFORM_PATH)
    reports = os.path.join(work, "reports", PLATFORM_PATH)
    drc, antenna = route_violations(_read(os.path.join(logs, "5_2_route.log"), "route log"),
                                    _read(os.path.join(reports, "5_route_drc.rpt"), "route DRC report"))
    corners_rpt = _read(os.path.join(reports, "6_corners.rpt"), "corner report")
    setup_check(corners_rpt)
    slacks = corner_slacks(corners_rpt)
    derate = derate_pct(_read(os.path.join(reports, "6_corners.sdc"), "SDC of the corner report"))
    power = power_tables(_read(power_rpt, "power report"))
    volts = liberty_voltage(_read(leak_lib, "leakage Liberty"))
    for c in ("leak", "typ"):
        if c not in power:
            raise FlowReportError(f"power report: no corner {c}")
    return {
        "violations": drc + antenna,
        "drc": drc,
        "antenna": antenna,
        "slack_slow_ns": worst_slack(slacks["slow"]),
        "slack_fast_ns": worst_slack(slacks["fast"]),
        "slacks": slacks,
        "derate_pct": derate,
        "leakage_ua": power["leak"]["Total"][2] / volts * 1e6,
        "leakage_seq_ua": power["leak"]["Sequential"][2] / volts * 1e6,
        "leak_volts": volts,
        "power_mw": power["typ"]["Total"][3] * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m sirdop.flow WORK_HOME POWER_RPT LEAKAGE_LIBERTY", file=sys.stderr)
        return 2
    try:
        f = figures(*argv)
    except FlowReportError as exc:
        print(f"flow: error: {exc}", file=sys.stderr)
        return 1
    s = f["slacks"]
    print(f"* routing: {f['drc']} DRC violations, {f['antenna']} antenna nets")
    for c in CORNERS:
        print(f"* {c}: setup {s[c]['max']:.3f} ns, hold {s[c]['min']:.3f} ns")
    print(f"* leakage at {f['leak_volts']:.2f} V (ff 100 C): leakage_ua: all cells; leakage_seq_ua: flip-flops")
    print(f"violations = {f['violations']}")
    print(f"slack_slow_ns = {f['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {f['slack_fast_ns']:.3f}")
    print(f"derate_pct = {round(f['derate_pct'], 3):g}")
    print(f"leakage_ua = {f['leakage_ua']:.3f}")
    print(f"leakage_seq_ua = {f['leakage_seq_ua']:.3f}")
    print(f"power_mw = {f['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
