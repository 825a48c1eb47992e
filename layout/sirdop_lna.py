# sirdop_lna layout: draws the Sirdop LNA (cells/sirdop_lna.spice) on SKY130 and writes
# build/gds/sirdop_lna.gds.
#
# Devices come from Magic's sky130 generators (run headless, one wrapper cell per distinct size);
# placement and wiring are drawn here with klayout.db. Sizes, nets and device names are read from
# the schematic, so what is drawn is what the schematic says; the table below holds the layout's
# own choices (which row, which devices are matched and how).
#
# Floorplan: on the left the PMOS row over the NMOS row over the OTA's resistors; on the right two
# rows of MIM units over the 2 MOhm DC path; between them vertical metal4 spines, a column for each
# side. Every row has a
# wiring channel on each side: a horizontal metal3 track for each net that the row needs there,
# reached by vertical metal2 (metal4 from the MIM plates) from each pin and running to the net's
# spine on its side. A track above both stacks joins a net's two spines. The ports' spines run up
# to the top edge, where the ports are labelled.
#
# Transistors: gates contacted at the bottom only (gates leave downwards, diffusion columns
# upwards, so the two never cross), each strip inside the generator's guard ring (p-tap for NMOS,
# n-tap in its own well for PMOS). Matched devices:
#   pair     two devices with a common source in one diffusion: units of two fingers sharing a
#            drain, in the order A B B A (repeated), a dummy finger at each end (gate, source and
#            drain on the common source: off, and dropped by LVS as shorted)
#   matched  two devices with no common net: unit strips of two fingers, order A B B A, each
#            strip with a shorted dummy finger at both ends
# Cin and Cri are four equal MIM units in a 2 x 2 common-centroid square (Cin on one diagonal,
# Cri on the other), so their ratio holds to the units' matching.
#
# Run: $PYTHON_EXE layout/sirdop_lna.py  (make layout). Needs magic and $PDK_ROOT (sky130A).

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "sirdop_lna"
SCHEMATIC = os.path.join(ROOT, "cells", CELL + ".spice")
BUILD = os.path.join(ROOT, "build", "layout")
OUT = os.path.join(ROOT, "build", "gds", CELL + ".gds")

# ---- the layout's table ----------------------------------------------------------------------------
# Rows, left to right. "pair A B" and "matched A B" as above; a bare name is one device. Devices of
# the schematic not listed here go to the end of the row of their kind (nfet, pfet, res, cap).
ROWS = {
    "P": ["Mb3", "Mb4", "Mvp", "Mpt", "pair M2a M2b", "matched M4a M4b", "Mp3", "Mp2",
          "Mrp", "Mipr", "Mpdip", "Mpd2", "Mpd6", "Mpd8"],
    "N": ["Mb1", "Mb2", "Mvn", "Mb5", "Mtf", "Mcm", "pair M1a M1b", "matched M3a M3b", "Mn3", "Mn2",
          "Mrn", "Mir", "Msa", "Msb", "Mpdi", "Mpd1", "Mpd3", "Mpd5", "Mpd7"],
    # MIM units: the 2 x 2 Cin/Cri square is the first two columns of the two rows
    "C1": ["Cin1", "Cri1", "Cro", "Cca"],
    "C2": ["Cri2", "Cin2", "Ccb", "Ccm"],
    # resistors of the OTA and its bias beside the transistors; the others (the 2 MOhm DC path)
    # with the MIM units
    "RL": ["Rla", "Rlb", "Rnc", "Rvp"],
    "R": [],
}
# Two stacks of rows, left and right of the spines; each row's channels lie above and below it
STACKS = [["P", "N", "RL"], ["C1", "C2", "R"]]
ROW_ORDER = STACKS[0] + STACKS[1]
PIN_SIDE = {"C1": "up", "C2": "down", "RL": "up", "R": "down"}    # the side a row's pins leave from
RES_SEGMENT_UM = 40.0      # longest straight segment of a bent resistor
# Length that Magic extracts from a generated bent res_high_po of nx segments of l at width w:
# nx*l + (nx - 1)*(0.48 - w) - 4.16 um (fits Magic's extraction of eight such resistors, 0.35 to
# 2.85 um wide, 3 to 49 bends, to 0.01 um); segments are sized from it, on a 0.01 um grid.
RES_BEND_UM = 0.48         # each bend adds this less the width
RES_ENDS_UM = -4.16        # the two ends together
FINGER_MAX_UM = 25.0       # widest MOS finger (sets nf where the schematic's finger is wider)
GAP = 1.5                  # between strips (> 1.27 um n-well spacing)
TRACK_W, TRACK_PITCH = 0.5, 1.2
# Nets kept a free track away from every other, first in each channel and spine column, each
# followed by an empty slot: the summing node and the OTA's gates (Cin/Cri ratio), the first
# stage's outputs and the mirror node (the poles beyond the crossover)
ISOLATE = ["vg", "vgi", "out1a", "out1b", "pm"]
RISER = 100                # half width of a metal2 riser, nm

# GDS layers
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), \
    (69, 44), (70, 20), (70, 44), (71, 20)
M4_TXT, M4_PIN = (71, 5), (71, 16)


def um(x):
    return int(round(x * 1000))


# ---- the schematic --------------------------------------------------------------------------------
def read_schematic(path):
    """Ports and devices (name, model, nets, params) of the cell's subcircuit."""
    text = open(path).read()
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt") and line.split()[1] == CELL:
            ports, inside = line.split()[2:], True
            continue
        if low.startswith(".ends"):
            inside = False
        if not inside or not line[0] in "Xx":
            if inside and line[0] in "CcRrLlVvIi":
                sys.exit("layout: %s holds an ideal element (%s); LVS refuses it" % (path, line))
            continue
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        pos = [w for w in words[1:] if "=" not in w]
        model, nets = pos[-1], pos[:-1]
        dev = {"name": words[0][1:], "model": model, "nets": nets,
               "p": {k.lower(): float(v) for k, v in params.items()}}
        devices.append(dev)
    if ports is None:
        sys.exit("layout: no subcircuit %s in %s" % (CELL, path))
    return ports, {d["name"]: d for d in devices}


def kind(dev):
    m = dev["model"]
    if "nfet" in m:
        return "nfet"
    if "pfet" in m:
        return "pfet"
    if "res_high_po" in m:
        return "res"
    if "cap_mim" in m:
        return "cap"
    sys.exit("layout: no drawing for %s (%s)" % (dev["name"], m))


# ---- strips: what each generator call draws and how its columns and gates are wired ---------------
def mos_fingers(dev):
    """Finger count and finger width: the schematic's nf, split further if a finger is too wide."""
    p = dev["p"]
    nf = int(p.get("nf", 1))
    w = p["w"] / nf
    while w > FINGER_MAX_UM + 1e-9:
        nf *= 2
        w = p["w"] / nf
    return nf, w


def strips_single(dev):
    d, g, s, b = dev["nets"]
    nf, w = mos_fingers(dev)
    l = dev["p"]["l"]
    if l < 0.26 and nf > 1:
        # the generator interleaves gate contacts top and bottom below L ~ 0.26: one finger a strip
        return [strip(dev, w, l, [s, d], [g], b) for _ in range(nf)]
    cols = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return [strip(dev, w, l, cols, [g] * nf, b)]


def strip(dev, w, l, cols, gates, body):
    return {"kind": kind(dev), "model": dev["model"], "w": w, "l": l, "cols": cols,
            "gates": gates, "body": body, "name": dev["name"]}


def abba(n):
    """Unit order for two devices with n units each: A B B A repeated (common centroid)."""
    seq = []
    while len(seq) < 2 * n:
        seq += ["A", "B", "B", "A"]
    seq = seq[:2 * n]
    return seq


def strips_pair(da, db_):
    (d_a, g_a, s_a, b_a), (d_b, g_b, s_b, b_b) = da["nets"], db_["nets"]
    assert s_a == s_b and b_a == b_b, "pair %s %s: no common source" % (da["name"], db_["name"])
    nf_a, w_a = mos_fingers(da)
    nf_b, w_b = mos_fingers(db_)
    assert nf_a == nf_b and abs(w_a - w_b) < 1e-9 and nf_a % 2 == 0 and da["p"]["l"] == db_["p"]["l"]
    cols, gates = [s_a, s_a], [s_a]          # left dummy: gate, source and drain on the source
    for u in abba(nf_a // 2):
        d, g = (d_a, g_a) if u == "A" else (d_b, g_b)
        gates += [g, g]
        cols += [d, s_a]
    gates.append(s_a)                        # right dummy
    cols.append(s_a)
    st = strip(da, w_a, da["p"]["l"], cols, gates, b_a)
    st["name"] = da["name"] + "_" + db_["name"]
    return [st]


def strips_matched(da, db_):
    nf_a, w_a = mos_fingers(da)
    nf_b, w_b = mos_fingers(db_)
    assert nf_a == nf_b and abs(w_a - w_b) < 1e-9 and nf_a % 2 == 0
    out = []
    for u in abba(nf_a // 2):
        dev = da if u == "A" else db_
        d, g, s, b = dev["nets"]
        out.append(strip(dev, w_a, dev["p"]["l"], [s, s, d, s, s], [s, g, g, s], b))
    return out


def strips_res(dev):
    a, b, body = dev["nets"]
    w, l = dev["p"]["w"], dev["p"]["l"]
    nx = 1                  # short: straight, laid on its side so both ends face the channel
    if l > RES_SEGMENT_UM:
        nx = 2              # long: bent, an even count so both ends are on one side
        while l / nx > RES_SEGMENT_UM:
            nx += 2
    seg = l / nx
    if nx > 1:
        seg = round((l - (nx - 1) * (RES_BEND_UM - w) - RES_ENDS_UM) / nx, 2)
    return [{"kind": "res", "model": dev["model"], "w": w, "l": seg, "nx": nx,
             "pins": [a, b], "body": body, "name": dev["name"]}]


def strips_cap(dev):
    top, bot = dev["nets"]
    return [{"kind": "cap", "model": dev["model"], "w": dev["p"]["w"], "l": dev["p"]["l"],
             "pins": [top, bot], "name": dev["name"]}]


def build_rows(devices):
    used, rows = set(), {}
    for r in ROW_ORDER:
        rows[r] = []
        for item in ROWS[r]:
            words = item.split()
            if words[0] in ("pair", "matched"):
                if words[1] not in devices or words[2] not in devices:
                    continue
                a, b = devices[words[1]], devices[words[2]]
                used.update(words[1:])
                rows[r] += strips_pair(a, b) if words[0] == "pair" else strips_matched(a, b)
            elif item in devices:
                used.add(item)
                rows[r] += make_strips(devices[item])
    default = {"pfet": "P", "nfet": "N", "res": "R", "cap": "C2"}
    for name, dev in devices.items():
        if name not in used:
            rows[default[kind(dev)]] += make_strips(dev)
    return rows


def make_strips(dev):
    k = kind(dev)
    if k in ("nfet", "pfet"):
        return strips_single(dev)
    if k == "res":
        return strips_res(dev)
    return strips_cap(dev)


# ---- Magic: one wrapper cell per distinct generator call --------------------------------------------
def gen_key(st):
    if st["kind"] in ("nfet", "pfet"):
        return (st["model"], round(st["w"], 4), st["l"], len(st["gates"]))
    if st["kind"] == "res":
        return ("res", round(st["w"], 4), round(st["l"], 4), st["nx"])
    return ("cap", st["w"], st["l"])


def gen_params(key):
    if key[0] == "res":
        _, w, l, nx = key
        return "sky130_fd_pr__res_high_po_0p35", {"w": w, "l": l, "nx": nx, "snake": int(nx > 1),
                                                   "wmax": max(w, 0.35), "wmin": min(w, 0.35)}
    if key[0] == "cap":
        _, w, l = key
        return "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l, "wmax": max(w, 30), "lmax": max(l, 30)}
    model, w, l, nf = key
    return model, {"w": w, "l": l, "nf": nf, "topc": 0, "botc": 1, "guard": 1}


def run_magic(keys):
    os.makedirs(BUILD, exist_ok=True)
    tcl = ["drc off", "proc gen {wrap dev params} {", "  load $wrap -force",
           "  box 0um 0um 0um 0um", "  set p [sky130::${dev}_defaults]",
           "  foreach {k v} $params { dict set p $k $v }",
           "  magic::gencell sky130::$dev ${wrap}_i {*}$p", "}"]
    for i, key in enumerate(keys):
        dev, params = gen_params(key)
        tcl.append("gen dev%d %s {%s}" % (i, dev, " ".join("%s %s" % kv for kv in params.items())))
    tcl += ["load devlib -force"]
    for i in range(len(keys)):
        tcl.append("box %dum 0um %dum 0um" % (i * 300, i * 300))
        tcl.append("getcell dev%d" % i)
    tcl += ["gds write %s" % os.path.join(BUILD, "devices.gds"), "quit -noprompt"]
    script = os.path.join(BUILD, "devices.tcl")
    open(script, "w").write("\n".join(tcl) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with open(os.path.join(BUILD, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], cwd=BUILD,
                       stdout=log, stderr=subprocess.STDOUT, check=True)


# ---- geometry of a generated device -----------------------------------------------------------------
def shapes(ly, cell, layer):
    li = ly.find_layer(*layer)
    if li is None:
        return []
    return [s.bbox() for s in cell.shapes(li).each() if not s.is_text()]


def ring_sides(boxes, outer):
    """The four sides of a guard ring among li boxes: those touching the outer li bbox."""
    top = max((b for b in boxes if b.top == outer.top and b.width() > b.height()), key=lambda b: b.width())
    bot = max((b for b in boxes if b.bottom == outer.bottom and b.width() > b.height()), key=lambda b: b.width())
    left = max((b for b in boxes if b.left == outer.left and b.height() > b.width()), key=lambda b: b.height())
    right = max((b for b in boxes if b.right == outer.right and b.height() > b.width()), key=lambda b: b.height())
    return top, bot, left, right


def analyse(ly, cell, st):
    """Where a generated device can be reached, in its own coordinates: MOS diffusion columns (top
    ends), gate pads (bottom), guard ring (its li box); resistor terminals; MIM plate and strip."""
    lis = shapes(ly, cell, LI)
    outer = db.Box()
    for b in lis:
        outer += b
    if st["kind"] in ("nfet", "pfet"):
        diff = shapes(ly, cell, (65, 20))[0]
        m1 = shapes(ly, cell, M1)
        cols = sorted((b for b in m1 if b.height() > 0.5 * diff.height()), key=lambda b: b.center().x)
        pads = sorted((b for b in m1 if b.top < diff.bottom), key=lambda b: b.center().x)
        assert len(cols) == len(st["cols"]) and len(pads) == len(st["gates"]), \
            "%s: generator drew %d columns, %d gate pads" % (st["name"], len(cols), len(pads))
        return {"cols": [(b.center().x, b.top) for b in cols],
                "pads": [(b.center().x, b.bottom, b.top) for b in pads],
                "ring": outer}
    if st["kind"] == "res":
        top, bot, left, right = ring_sides(lis, outer)
        ring = {top, bot, left, right}
        terms = sorted((b for b in lis if b not in ring), key=lambda b: b.center().x)
        assert len(terms) == 2, "%s: %d resistor terminals" % (st["name"], len(terms))
        return {"terms": terms, "ring": outer}
    m4 = sorted(shapes(ly, cell, M4), key=lambda b: b.area(), reverse=True)
    return {"plate": m4[0], "strip": m4[1]}


# ---- drawing helpers ----------------------------------------------------------------------------------
class Drawer:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top
        self.idx = {}

    def layer(self, lp):
        if lp not in self.idx:
            self.idx[lp] = self.ly.layer(*lp)
        return self.idx[lp]

    def box(self, lp, x1, y1, x2, y2):
        self.top.shapes(self.layer(lp)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, lp, x, y, half):
        self.box(lp, x - half, y - half, x + half, y + half)

    def via1_pad(self, x, y):
        """met1 and met2 pads 0.26 wide (x) by 0.32 (y) around a via1: fits a 0.44 um column pitch."""
        for lp in (M1, M2):
            self.box(lp, x - 130, y - 160, x + 130, y + 160)
        self.sq(VIA1, x, y, 75)

    def via2_land(self, x, ty):
        """met2 end 0.30 x 0.40 with the via2 on a track."""
        self.box(M2, x - 150, ty - 200, x + 150, ty + 200)
        self.sq(VIA2, x, ty, 100)

    def via1_stack(self, x, y, with_mcon=False):
        """met1 pad, via1, met2 pad centred at (x, y) (and an mcon from li below)."""
        if with_mcon:
            self.sq(MCON, x, y, 85)
        self.sq(M1, x, y, 160)
        self.sq(VIA1, x, y, 75)
        self.sq(M2, x, y, 160)


def ring_pin(t, ring, side):
    """A guard ring's corner on the channel's side, in the device's own coordinates."""
    g = ring.transformed(t)
    corner = db.Point(g.left + 85, g.top - 85 if side == "up" else g.bottom + 85)
    p = t.inverted() * corner
    return (p.x, p.y)


# ---- the layout ---------------------------------------------------------------------------------------
def main():
    ports, devices = read_schematic(SCHEMATIC)
    rows = build_rows(devices)
    keys = []
    for r in ROW_ORDER:
        for st in rows[r]:
            k = gen_key(st)
            if k not in keys:
                keys.append(k)
    run_magic(keys)

    ly = db.Layout()
    ly.read(os.path.join(BUILD, "devices.gds"))
    gen = {}
    for i, k in enumerate(keys):
        wrap = ly.cell("dev%d" % i)
        inst = next(wrap.each_inst())
        gen[k] = (inst.cell_index, inst.trans)
    top = ly.create_cell(CELL)
    dr = Drawer(ly, top)

    # 1. each row on its own: left edge at x = 0, top at y = 0
    placed, size = [], {}
    for r in ROW_ORDER:
        side = PIN_SIDE.get(r)
        items = []
        for st in rows[r]:
            ci, wt = gen[gen_key(st)]
            cell = ly.cell(ci)
            rot = 0
            if st["kind"] == "res" and st["nx"] == 1:
                rot = 1                  # R90: a straight resistor on its side
            elif st["kind"] == "res" and side == "up":
                rot = 2                  # R180: the bent resistor's terminals are at its bottom
            elif st["kind"] == "cap" and side == "down":
                rot = 2
            t = db.Trans(rot, False, 0, 0) * wt
            items.append((st, ci, t, cell.bbox().transformed(t), analyse(ly, cell, st)))
        if not items:
            continue
        height = max(bb.height() for _, _, _, bb, _ in items)
        x = 0
        for st, ci, t, bb, geo in items:
            # pins leave upwards (MOS columns, rows with side up): align tops; else bottoms
            dy = -height - bb.bottom if side == "down" else -bb.top
            placed.append((r, st, db.Trans(x - bb.left, dy) * t, geo))
            x += bb.width() + um(GAP)
        size[r] = (x - um(GAP), height)

    # 2. pins, in each row's own coordinates: (row, side, trans, x, y, [y2,] net, what)
    pins = []
    for r, st, t, geo in placed:
        if st["kind"] in ("nfet", "pfet"):
            for (cx, cy), net in zip(geo["cols"], st["cols"]):
                pins.append((r, "up", t, cx, cy, net, "col"))
            for (gx, gb, gt), net in zip(geo["pads"], st["gates"]):
                pins.append((r, "down", t, gx, gt, net, "gate"))
            pins.append((r, "up", t) + ring_pin(t, geo["ring"], "up") + (st["body"], "ring"))
        elif st["kind"] == "res":
            side = PIN_SIDE[r]
            for b, net in zip(geo["terms"], st["pins"]):
                # bent: the terminal's far end; straight (on its side): the terminal's centre
                yy = b.center().y if st["nx"] == 1 else b.bottom + 160
                pins.append((r, side, t, b.center().x, yy, net, "term1" if st["nx"] == 1 else "term"))
            pins.append((r, side, t) + ring_pin(t, geo["ring"], side) + (st["body"], "ring"))
        else:
            pl, sp = geo["plate"], geo["strip"]
            side = PIN_SIDE[r]
            pins.append((r, side, t, pl.center().x, pl.top, st["pins"][0], "plate"))
            pins.append((r, side, t, sp.center().x, sp.top, st["pins"][1], "strip"))

    # 3. channels: each row side's nets, in order of first use; then the two stacks top-down
    chan_nets = {}
    for p in pins:
        nets = chan_nets.setdefault((p[0], p[1]), [])
        if p[5] not in nets:
            nets.append(p[5])
    def spaced(nets):
        out = []
        for n in ISOLATE:
            if n in nets:
                out += [n, None]
        return out + [n for n in nets if n not in ISOLATE]

    chan_nets = {k: spaced(v) for k, v in chan_nets.items()}
    offset, track_y = {}, {}
    for stack in STACKS:
        y = 0
        for r in stack:
            if r not in size:
                continue
            for side in ("up", "down"):
                nets = chan_nets.get((r, side), [])
                if side == "down":
                    offset[r] = y
                    y -= size[r][1] + um(1.0)
                for i, net in enumerate(nets):
                    if net is None:
                        continue
                    # the first net's track is the nearest the row
                    if side == "up":
                        track_y[(r, side, net)] = y - um(1.5 + TRACK_PITCH * (len(nets) - 1 - i))
                    else:
                        track_y[(r, side, net)] = y - um(1.0 + TRACK_PITCH * i)
                if nets:
                    y -= um(1.5 + TRACK_PITCH * len(nets))
                y -= um(1.0)
            y -= um(2.0)
    nets_all = []
    for p in pins:
        if p[5] not in nets_all:
            nets_all.append(p[5])
    for pnet in ports:
        if pnet not in nets_all:
            sys.exit("layout: port %s has no device" % pnet)
    # spines: one column of them for the left stack's tracks and one for the right stack's, so
    # that tracks of the two stacks never meet; a net in both (and a port of the right stack)
    # joins its two spines by a track above both stacks
    in_left = {p[5] for p in pins if p[0] in STACKS[0]}
    in_right = {p[5] for p in pins if p[0] in STACKS[1]}
    joined = spaced([n for n in nets_all if n in in_right and (n in in_left or n in ports)])
    nets_all = spaced(nets_all)
    left_w = max(size[r][0] for r in STACKS[0] if r in size)
    spine_x = {("L", net): left_w + um(3.0 + TRACK_PITCH * i) for i, net in enumerate(nets_all)}
    x_r = left_w + um(3.0 + TRACK_PITCH * (len(nets_all) + 1))
    spine_x.update({("R", net): x_r + um(TRACK_PITCH * i) for i, net in enumerate(nets_all)})
    right_x0 = x_r + um(3.0 + TRACK_PITCH * len(nets_all))
    xoff = {r: (0 if r in STACKS[0] else right_x0) for r in size}
    y_join = max(track_y.values()) + um(3.0)
    join_y = {net: y_join + um(TRACK_PITCH * i) for i, net in enumerate(joined) if net}
    for r, st, t, geo in placed:
        top.insert(db.CellInstArray(gen[gen_key(st)][0], db.Trans(xoff[r], offset[r]) * t))

    # 4. pins and risers
    track_span = {}
    for r, side, t, px, py, net, what in pins:
        ty = track_y[(r, side, net)]
        p = db.Trans(xoff[r], offset[r]) * t * db.Point(px, py)
        x, y = p.x, p.y
        if what == "gate":
            cy = y - 160          # met1 pad grown downwards from the generator's gate pad
            dr.via1_pad(x, cy)
            dr.box(M2, x - RISER, cy, x + RISER, ty)
            dr.via2_land(x, ty)
        elif what == "col":
            cy = y - 160          # on the column's top end
            dr.via1_pad(x, cy)
            dr.box(M2, x - RISER, cy, x + RISER, ty)
            dr.via2_land(x, ty)
        elif what in ("ring", "term", "term1"):
            # a straight resistor's terminal (term1) already carries metal1; a bent one's and a
            # ring's are li only
            dr.via1_stack(x, y, with_mcon=(what != "term1"))
            if what == "ring":
                dr.sq(LI, x, y, 85)
            dr.box(M2, x - RISER, y, x + RISER, ty)
            dr.via2_land(x, ty)
        else:
            # MIM plate or bottom-plate strip: metal4 straight to the track, via3 down to it
            half = 500 if what == "plate" else 240
            into = -300 if side == "up" else 300     # overlap the plate's edge
            dr.box(M4, x - half, y + into, x + half, ty)
            dr.sq(VIA3, x, ty, 100)
            dr.sq(M4, x, ty, 250)
        span = track_span.setdefault((r, side, net), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    # 5. tracks to the spines, spines, joins, port labels
    spine_span = {}

    def reach(key, y):
        sp = spine_span.setdefault(key, [y, y])
        sp[0], sp[1] = min(sp[0], y), max(sp[1], y)

    for (r, side, net), (xa, xb) in track_span.items():
        ty = track_y[(r, side, net)]
        key = ("L" if r in STACKS[0] else "R", net)
        xs = spine_x[key]
        dr.box(M3, min(xa, xs) - 300, ty - um(TRACK_W) // 2, max(xb, xs) + 300, ty + um(TRACK_W) // 2)
        dr.sq(VIA3, xs, ty, 100)
        reach(key, ty)
    for net, jy in join_y.items():
        xl, xr = spine_x[("L", net)], spine_x[("R", net)]
        dr.box(M3, xl - 300, jy - um(TRACK_W) // 2, xr + 300, jy + um(TRACK_W) // 2)
        for key in (("L", net), ("R", net)):
            dr.sq(VIA3, spine_x[key], jy, 100)
            reach(key, jy)
    y_top = max(yb for _, yb in spine_span.values())
    for net in ports:
        xs = spine_x[("L", net)]
        yb = y_top + um(3.0)           # ports end in a row along the top edge
        reach(("L", net), yb)
        dr.box(M4_PIN, xs - 250, yb - 500, xs + 250, yb + 300)
        for lp in (M4_TXT, M4_PIN):
            top.shapes(dr.layer(lp)).insert(db.Text(net, db.Trans(xs, yb)))
    for key, (ya, yb) in spine_span.items():
        xs = spine_x[key]
        dr.box(M4, xs - 250, ya - 300, xs + 250, yb + 300)
    # inner nets keep the schematic's names (text only, no pin): benches probe them by name
    for net in nets_all:
        if net and net not in ports:
            key = ("L", net) if ("L", net) in spine_span else ("R", net)
            top.shapes(dr.layer(M4_TXT)).insert(db.Text(net, db.Trans(spine_x[key], spine_span[key][1])))

    # keep only the device cells (drop the wrappers and Magic's library cell)
    for name in ["devlib"] + ["dev%d" % i for i in range(len(keys))]:
        c = ly.cell(name)
        if c is not None:
            ly.delete_cell(c.cell_index())
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    bb = top.bbox()
    print("layout: %s, %d strips, %.1f x %.1f um" % (OUT, len(placed), bb.width() / 1000, bb.height() / 1000))


if __name__ == "__main__":
    main()
