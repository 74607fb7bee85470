# Resonator core layout

import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ["PDK_ROOT"]
sys.path.insert(0, PDK_ROOT + "/sky130A/libs.tech/klayout/pymacros")
from cells import sky130  # noqa: E402

PORTS = ("VDDA VSS PD SHORT VINP VINN AP AN BP BN SAP SAN SBP SBN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 "
         "QTRIM0 QTRIM1 QTRIM2 QTRIM3 VBT VBP VBPC VCM").split()

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
PIN_LAYERS = {"met3": (70, 16)}
TEXT_LAYERS = {"met3": (70, 5)}

MAX_FINGER_W = 40.0
TAP_EVERY = 20.0
TRACK = 0.6
TRUNK = 0.8
RISER = 1.2
NODE_PITCH = 6.0
UNIT = 3.95


def snap(value):
    return round(value / 0.005) * 0.005


# Netlist reading

def read_subckts(path):
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    subckts, current = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = {"ports": words[2:], "devices": []}
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
            current["devices"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten():
    library = {}
    for name in ("resonator", "gm_cell", "q_cell"):
        library.update(read_subckts(os.path.join(ROOT, "cells", name + ".spice")))
    devices = {}

    def walk(subckt, prefix, netmap):
        for name, nodes, model, params in library[subckt]["devices"]:
            nets = [netmap.get(n, prefix + n) for n in nodes]
            if model in library:
                inner = dict(zip(library[model]["ports"], nets))
                walk(model, prefix + name + ".", inner)
            else:
                devices[prefix + name] = {"model": model, "nets": nets,
                                          "w": float(params.get("w", 0)), "l": float(params.get("l", 0)),
                                          "m": int(params.get("m", 1))}

    walk("resonator", "", {p: p for p in library["resonator"]["ports"]})
    return devices


DEVICES = flatten()

# Drawing helpers

layout = db.Layout()
layout.dbu = 0.001
sky130()
top = layout.create_cell("resonator")
LAYER = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
array = layout.create_cell("array")


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_row(cell, layer, x1, y1, x2, y2, size=0.17, pitch=0.34):
    """Fill a strip with contacts along its long side."""
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - size) / pitch) + 1)
    start = ((x1 if horizontal else y1) + (length - (count - 1) * pitch) / 2)
    for i in range(count):
        c = start + i * pitch
        if horizontal:
            square(cell, layer, c, (y1 + y2) / 2, size)
        else:
            square(cell, layer, (x1 + x2) / 2, c, size)


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)


pcells = {}


def device_cell(kind, model, w, l, nf=1):
    key = (kind, model, w, l, nf)
    if key not in pcells:
        if kind == "res":
            params = {"type": model, "len": l - 0.12, "w": w, "gr": 0}
            cell = layout.create_cell("res_poly", "skywater130", params)
        else:
            params = {"type": model, "w": w, "l": l, "nf": nf, "bulk": "None", "gate_con_pos": "top"}
            cell = layout.create_cell(kind, "skywater130", params)
        index = layout.convert_cell_to_static(cell.cell_index())
        static = layout.cell(index)
        if static.bbox().area() == 0:
            raise SystemExit("PCell failed: %s %s w=%s l=%s" % (kind, model, w, l))
        static.name = "%s_w%s_l%s" % (model.replace("sky130_fd_pr__", ""), str(w).replace(".", "p"), str(l).replace(".", "p"))
        if nf > 1:
            static.name += "_nf%d" % nf
        if kind != "res":
            widen_npc(static)
        pcells[key] = static
    return pcells[key]


def widen_npc(cell):
    """Hold npc 0.1 um about every poly contact (licon.15): the fet PCell leaves 0.065 to 0.09 um."""
    contacts = (db.Region(cell.shapes(LAYER["licon"])) & db.Region(cell.shapes(LAYER["poly"]))).sized(round(0.1 / layout.dbu))
    grown = (db.Region(cell.shapes(LAYER["npc"])) + contacts).merged()
    cell.shapes(LAYER["npc"]).clear()
    for polygon in grown.each():
        cell.shapes(LAYER["npc"]).insert(polygon.bbox())


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


# Connections that go on to the channel, as (net, layer, y, x_right), and every device drawn
exits = []
placed = set()

# Transistor rows


def fingers_of(name, count=None):
    device = DEVICES[name]
    if count is None:
        count = max(1, math.ceil(device["w"] / MAX_FINGER_W - 1e-9))
    width = snap(device["w"] / count)
    if abs(width * count - device["w"]) > 0.005 * device["w"]:
        raise SystemExit("%s: W=%g does not split into %d fingers" % (name, device["w"], count))
    return [(name, width)] * count, count


def centroid(names, count=2, paired=False):
    """Interleave matched devices as ABCD DCBA, count fingers each; paired gives AABB BBAA."""
    per_device = max(count, *(fingers_of(n)[1] for n in names))
    if per_device > 1:
        per_device += per_device % 2
    fingers = {n: fingers_of(n, per_device)[0][0] for n in names}
    order = []
    if paired and per_device % 4 == 0:
        for i in range(per_device // 2):
            order += [n for n in (names if i % 2 == 0 else names[::-1]) for _ in range(2)]
    else:
        for i in range(per_device):
            order += names if i % 2 == 0 else names[::-1]
    return [fingers[n] for n in order]


def single(*names, count=None):
    result = []
    for n in names:
        result += fingers_of(n, count)[0]
    return result


def shared(fingers, middle):
    """Merge neighbouring fingers of one device into two-finger units around a shared middle terminal."""
    units, index = [], 0
    while index < len(fingers):
        finger = fingers[index]
        if finger is not None and index + 1 < len(fingers) and fingers[index + 1] == finger:
            units.append((finger[0], finger[1], middle))
            index += 2
        else:
            units.append(finger)
            index += 1
    return units


def ring(cell, x1, y1, x2, y2, well):
    """Tap ring with li, met1 and contacts on every side."""
    t = 0.5
    implant = "nsdm" if well == "n" else "psdm"
    sides = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box(cell, "tap", sx1, sy1, sx2, sy2)
        box(cell, implant, sx1 - 0.15, sy1 - 0.15, sx2 + 0.15, sy2 + 0.15)
        box(cell, "li", sx1 + 0.085, sy1 + 0.085, sx2 - 0.085, sy2 - 0.085)
        box(cell, "met1", sx1 + 0.085, sy1 + 0.085, sx2 - 0.085, sy2 - 0.085)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        contact_row(cell, "licon", sx1 + 0.6, sy1, sx2 - 0.6, sy2)
        contact_row(cell, "mcon", sx1 + 0.6, sy1, sx2 - 0.6, sy2, pitch=0.36)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        contact_row(cell, "licon", sx1, sy1 + 0.6, sx2, sy2 - 0.6)
        contact_row(cell, "mcon", sx1, sy1 + 0.6, sx2, sy2 - 0.6, pitch=0.36)


def tap_column(cell, x, y1, y2, well):
    implant = "nsdm" if well == "n" else "psdm"
    box(cell, "tap", x, y1, x + 0.5, y2)
    box(cell, implant, x - 0.15, y1, x + 0.65, y2)
    box(cell, "li", x + 0.085, y1, x + 0.415, y2)
    contact_row(cell, "licon", x, y1 + 0.6, x + 0.5, y2 - 0.6)


def tracks_for(nets, y0, pitch=TRACK):
    return {net: snap(y0 + i * pitch) for i, net in enumerate(nets)}


def draw_tracks(cell, tracks, vias, keep):
    """Horizontal met2 tracks; a kept track runs on to the channel at its left."""
    for net, y in tracks.items():
        xs = vias[net]
        x1, x2 = min(xs) - 0.25, max(xs) + 0.25
        box(cell, "met2", x1, y - 0.15, x2, y + 0.15)
        for x in xs:
            via1(cell, x, y)
        if net in keep:
            exits.append((net, "met2", y, x1))


def mos_row(cell, kind, fingers, pitch=TRACK, gap=0.35, mirror=False):
    """One ringed row of single-finger devices in its own cell; returns height, width and tracks.

    A None in fingers leaves a wider gap. With mirror, every other finger has its source on the right,
    so that neighbouring fingers face each other with equal terminals."""
    well = "n" if kind == "pfet" else "p"
    ring_net = "VDDA" if kind == "pfet" else "VSS"
    body_implant = "psdm" if kind == "pfet" else "nsdm"
    devices = [f[0] for f in fingers if f is not None]
    sources = list(dict.fromkeys(DEVICES[n]["nets"][2] for n in devices))
    drains = list(dict.fromkeys(DEVICES[n]["nets"][0] for n in devices))
    gate_nets = list(dict.fromkeys(DEVICES[n]["nets"][1] for n in devices))
    sd_nets = list(dict.fromkeys([n for n in sources if n != ring_net][:1] + [ring_net] + sources + drains))
    width_max = max(f[1] for f in fingers if f is not None)
    sd_tracks = tracks_for(sd_nets, 1.25, pitch)
    yd = 1.25 + pitch * len(sd_nets) + 0.6
    gate_tracks = tracks_for(gate_nets, yd + width_max + 1.2, pitch)
    y_top = yd + width_max + 1.2 + pitch * len(gate_nets) + 0.45
    vias = {}

    x = 1.1
    last_tap = 0.25
    group_start = x
    groups, taps = [], []
    index = 0
    for finger in fingers:
        if finger is None:
            x += 1.5
            index = 0
            continue
        name, w = finger[:2]
        middle = finger[2] if len(finger) > 2 else None
        device = DEVICES[name]
        l = device["l"]
        length = 0.6 + l if middle is None else 0.9 + 2 * l
        if x + length - last_tap > TAP_EVERY:
            tap_x = x - gap + 0.3
            groups.append((group_start, x - gap))
            taps.append(tap_x)
            last_tap = tap_x + 0.25
            x = tap_x + 0.5 + 0.3
            group_start = x
        place(cell, device_cell(kind, device["model"], w, l, 1 if middle is None else 2), x, yd)
        placed.add(name)
        d, g, s = device["nets"][:3]
        if middle is None:
            left, right = (d, s) if mirror and index % 2 else (s, d)
            terminals = ((left, x + 0.15), (right, x + length - 0.15))
            gates = [x + 0.3 + l / 2]
        else:
            inner, outer = (s, d) if middle == "s" else (d, s)
            terminals = ((outer, x + 0.15), (inner, x + length / 2), (outer, x + length - 0.15))
            gates = [x + 0.3 + l / 2, x + 0.6 + 1.5 * l]
        for net, xs in terminals:
            ty = sd_tracks[net]
            box(cell, "met1", xs - 0.13, ty - 0.2, xs + 0.13, yd + min(0.3, w / 2))
            vias.setdefault((net, ty), []).append(xs)
        for xg in gates:
            ty = gate_tracks[g]
            box(cell, "met1", xg - 0.13, yd + w + 0.3, xg + 0.13, ty + 0.2)
            vias.setdefault((g, ty), []).append(xg)
        x += length + gap
        index += 1
    groups.append((group_start, x - gap))
    x_end = x - gap + 0.6

    for gx1, gx2 in groups:
        box(cell, body_implant, gx1 - 0.15, yd - 0.15, gx2 + 0.15, yd + width_max + 0.15)
    for tx in taps:
        tap_column(cell, tx, 0.0, y_top, well)
    ring(cell, 0.0, 0.0, x_end + 0.5, y_top, well)
    if kind == "pfet":
        box(cell, "nwell", -0.2, -0.2, x_end + 0.7, y_top + 0.2)
    vias.setdefault((ring_net, sd_tracks[ring_net]), []).append(x_end + 0.25)
    return y_top, x_end + 0.5, vias


def res_row(cell, resistors, pitch=TRACK):
    """Poly resistors side by side in their own cell, heads wired to track slots above and below."""
    lower, upper = ["VSS"], []
    for name, flip in resistors:
        a, b = DEVICES[name]["nets"][:2]
        if flip:
            a, b = b, a
        if a not in lower:
            lower.append(a)
        if b not in upper:
            upper.append(b)
    length_max = max(DEVICES[n]["l"] for n, _ in resistors)
    lower_tracks = tracks_for(lower, 1.25, pitch)
    yc = 1.25 + pitch * len(lower) + 0.6 + length_max / 2 + 2.4
    upper_tracks = tracks_for(upper, yc + length_max / 2 + 2.4 + 0.6, pitch)
    y_top = yc + length_max / 2 + 2.4 + 0.6 + pitch * len(upper) + 0.45
    vias = {}

    x = 2.0
    group = None
    for name, flip in resistors:
        device = DEVICES[name]
        key = (device["model"], device["l"])
        if group is not None and group[0] != key:
            fill_resistors(cell, group, yc)
            x += 1.5
            group = None
        if group is None:
            group = [key, x, x]
        w = 0.35 if device["model"].endswith("0p35") else 0.69
        place(cell, device_cell("res", device["model"], w, device["l"]), x, yc)
        placed.add(name)
        a, b = device["nets"][:2]
        if flip:
            a, b = b, a
        half = device["l"] / 2
        box(cell, "met1", x - 0.13, lower_tracks[a] - 0.2, x + 0.13, yc - half - 1.0)
        box(cell, "met1", x - 0.13, yc + half + 1.0, x + 0.13, upper_tracks[b] + 0.2)
        vias.setdefault((a, lower_tracks[a]), []).append(x)
        vias.setdefault((b, upper_tracks[b]), []).append(x)
        group[2] = x
        x += 2.0
    fill_resistors(cell, group, yc)
    x_end = x - 2.0 + 1.5
    ring(cell, 0.0, 0.0, x_end + 0.5, y_top, "p")
    vias.setdefault(("VSS", lower_tracks["VSS"]), []).append(x_end + 0.25)
    return y_top, x_end + 0.5, vias


def fill_resistors(cell, group, yc):
    """Merge the implant, npc and rpm of neighbouring resistors so no narrow gaps remain."""
    (_, length), x1, x2 = group
    half = length / 2
    box(cell, "rpm", x1 - 0.635, yc - half - 2.3, x2 + 0.635, yc + half + 2.3)
    box(cell, "psdm", x1 - 0.455, yc - half - 2.21, x2 + 0.455, yc + half + 2.21)
    box(cell, "npc", x1 - 0.44, yc - half - 2.195, x2 + 0.44, yc + half + 2.195)


# Row plan, bottom to top

GYRATOR = ["XGAB", "XGBA"]


def pair(cells, a, b):
    return [c + "." + d for c in cells for d in (a, b)]


def both(device, middle, count):
    """Gyrator pair in common centroid, then XGIN, as two-finger units around the source node."""
    fingers = centroid([c + "." + device for c in GYRATOR], count, paired=True)
    return shared(fingers + [None] + single("XGIN." + device, count=count), middle)


def cm_sense(cell):
    return single(*[cell + "." + d for d in ("XM11", "XM9", "XM10", "XM12", "XM15", "XM13", "XM14", "XM16")])


def divider():
    names = [n for n in DEVICES if n.startswith("XQ.") and DEVICES[n]["model"].startswith("sky130_fd_pr__pfet")
             and int(re.sub(r"\D", "", n[4:])) >= 20]
    return single(*sorted(names, key=lambda n: (int(re.sub(r"\D", "", n[4:])), n)))


def bank_gates(kind):
    """The gates that hold the bank on while SHORT is high, bit by bit."""
    names = [n for n in DEVICES if "." not in n and DEVICES[n]["model"].startswith("sky130_fd_pr__" + kind)
             and DEVICES[n]["nets"][0].startswith("BANK")]
    return single(*sorted(names, key=lambda n: int(n[2:])))


# Each Gm cell's source nodes stay inside five rows: input pair and tail on each side of the
# degeneration resistors, the lower two rows mirrored so that their source tracks face the resistors.
PAIR = {"pitch": 1.2, "gap": 2.0}
TAIL = {"pitch": 1.2, "gap": 0.8}
ROWS = [
    ("res", [("XQ.XR%d" % i, (i - 1) % 4 >= 2) for i in range(1, 15)], False, {}),
    ("nfet", centroid(["XQ.XM3", "XQ.XM1", "XQ.XM2", "XQ.XM4"], 1)
     + single("XQ.XM8", "XQ.XM10", "XQ.XM12", "XQ.XM14", "XM2", "XM27", "XM28", "XM29", "XM30", "XM31", "XM32")
     + [None] + bank_gates("nfet"),
     False, {}),
    ("pfet", centroid(["XQ.XM5", "XQ.XM6"], 1) + single("XQ.XM7", "XQ.XM9", "XQ.XM11", "XQ.XM13", "XM1")
     + [None] + bank_gates("pfet"), False, {}),
    ("pfet", divider(), False, {}),
    ("nfet", both("XM1", "s", 4), True, PAIR),
    ("nfet", centroid(["XGAB.XM3", "XGBA.XM3"]) + [None] + single("XGIN.XM3"), True, TAIL),
    ("res", [("XR%d" % i, False) for i in (5, 9, 10, 6, 7, 11, 12, 8, 1, 2, 3, 4)], False, {"pitch": 1.2}),
    ("nfet", centroid(["XGAB.XM4", "XGBA.XM4"]) + [None] + single("XGIN.XM4"), False, TAIL),
    ("nfet", both("XM2", "s", 4), False, PAIR),
    ("pfet", shared(centroid(pair(GYRATOR, "XM7", "XM8"), paired=True), "d") + centroid(pair(GYRATOR, "XM5", "XM6"))
     + shared(centroid(pair(["XGIN"], "XM7", "XM8"), paired=True), "d") + centroid(pair(["XGIN"], "XM5", "XM6"))
     + single(*[c + "." + d for c in ("XGAB", "XGBA", "XGIN") for d in ("XM17", "XM18", "XM19")]), False, {}),
    ("nfet", cm_sense("XGAB") + cm_sense("XGBA") + cm_sense("XGIN"), False, {}),
    ("res", [(c + "." + r, False) for c, r in (("XGAB", "XR5"), ("XGBA", "XR5"), ("XGBA", "XR6"), ("XGAB", "XR6"),
                                                ("XGIN", "XR5"), ("XGIN", "XR6"))], False, {}),
]


# Capacitor array


def unit_cell():
    """One MIM unit; the bottom plate reaches past the top edge for its via."""
    cell = layout.create_cell("mim_unit")
    box(cell, "capm", 0, 0, UNIT, UNIT)
    box(cell, "met3", -0.14, -0.14, UNIT + 0.14, UNIT + 0.8)
    box(cell, "met4", 0.195, 0.195, UNIT - 0.195, UNIT - 0.195)
    count = 9
    start = (UNIT - (count - 1) * 0.4) / 2
    for i in range(count):
        for j in range(count):
            via3(cell, start + i * 0.4, start + j * 0.4)
    return cell


NODES = ["AP", "AN", "BP", "BN"]
FIXED = {"AP": "XCAP", "AN": "XCAN", "BP": "XCBP", "BN": "XCBN"}
SWITCH_LENGTH = 0.15


def bank_units(node):
    """Bottom-plate nets of one node's units, low bit first, with the switch of each bit."""
    bits = []
    for bit in range(6):
        cap = DEVICES[FIXED[node] + str(bit)]
        net = cap["nets"][1]
        switch = [n for n, d in DEVICES.items() if "." not in n and d["model"].startswith("sky130_fd_pr__nfet")
                  and d["nets"][0] == net]
        bits.append((net, cap["m"], switch[0]))
    return bits, DEVICES[FIXED[node]]["nets"][1], DEVICES[FIXED[node]]["m"]


def cap_plan():
    """Column pairs AP AN BP BN BN BP AN AP, so each node is common-centroid across the array.

    The bank sits at the top of each column next to its switches, low bits in the pair nearer the centre,
    because every femtofarad of wire on a bank net stays on the node while its switch is off."""
    pattern = []
    for node in NODES + NODES[::-1]:
        pattern += [node, node]
    content = {c: [] for c in range(len(pattern))}
    switches_at = []
    for node in NODES:
        cols = [c for c, n in enumerate(pattern) if n == node]
        inner = cols[:2]
        bits, fixed_net, fixed_count = bank_units(node)
        for bit, (net, count, switch) in enumerate(bits):
            allowed = sorted(inner) if bit < 4 else cols
            for _ in range(count):
                target = min(allowed, key=lambda c: (len(content[c]), c))
                content[target].append(net)
        height = math.ceil((sum(len(content[c]) for c in cols) + fixed_count) / len(cols))
        for _ in range(fixed_count):
            target = min(cols, key=lambda c: (len(content[c]), c))
            content[target].append(fixed_net)
        for c in cols:
            bank = [n for n in content[c] if n != fixed_net]
            fixed = [n for n in content[c] if n == fixed_net]
            content[c] = bank + [None] * (height - len(content[c])) + fixed
        for net, count, switch in bits:
            fingers = fingers_of(switch, count=None)[1]
            holders = [c for c in cols if net in content[c]]
            switches_at.append((switch, net, holders, fingers))
    rows = max(len(v) for v in content.values())
    for c in content:
        content[c] += [None] * (rows - len(content[c]))
    return pattern, rows, content, switches_at


def cap_array(x0, y0):
    """Unit array ringed by dummies, node buses below it, bank lines and switches above it."""
    unit = unit_cell()
    pattern, rows, content, switches_at = cap_plan()
    px, py = UNIT + 0.4 + 1.2, UNIT + 1.0 + 1.2
    total_cols, total_rows = len(pattern) + 2, rows + 2
    array_top = y0 + total_rows * py - 1.2
    bus_order = ["AP", "BP", "AN", "BN"]
    bus_y = {n: y0 - 3.0 - i * 2.4 for i, n in enumerate(bus_order)}
    lines_base = array_top + 2.0
    vss_y = y0 - 1.6
    x_right = x0 + total_cols * px

    # Give each switched net a track slot 1.5 um from the next, so its switch sits right above it.
    switch_slot = {}
    per_column = {}
    for switch, net, holders, fingers in switches_at:
        chosen = sorted(holders, key=lambda c: (per_column.get(c, 0), c))[:fingers]
        for c in chosen:
            switch_slot.setdefault(c, []).append((net, switch))
            per_column[c] = per_column.get(c, 0) + 1

    track_x, column_of = {}, {}
    tracks = []
    for col in range(total_cols):
        xc = x0 + col * px
        if col in (0, total_cols - 1):
            node, nets = "VSS", ["VSS"] * total_rows
        else:
            node = pattern[col - 1]
            nets = [None] + content[col - 1][::-1] + [None]
        # Spread the tracks over the plate width, switched nets at the ends and in the middle.
        present = list(dict.fromkeys(n for n in nets if n))
        switched = [net for net, _ in switch_slot.get(col - 1, [])]
        slots = [None] * len(present)
        for net, i in zip(switched, [0, len(slots) - 1, len(slots) // 2]):
            slots[i] = net
        for net in present:
            if net not in slots:
                slots[slots.index(None)] = net
        pitch = 3.6 / max(1, len(slots) - 1)
        x_of = {net: xc + 0.1 + pitch * i for i, net in enumerate(slots)}
        for row, net in enumerate(nets):
            yu = y0 + row * py + 0.2
            place(array, unit, xc, yu)
            if net is None or node == "VSS":
                via3(array, xc + UNIT / 2, yu + UNIT + 0.5)
            if net is not None and row + 1 < total_rows and nets[row + 1] == net:
                box(array, "met3", xc - 0.14, yu + UNIT + 0.8, xc + UNIT + 0.14, yu + py - 0.14)
        for net, x in x_of.items():
            rows_of = [r for r, n in enumerate(nets) if n == net]
            if net == "VSS":
                y_via = y0 + min(rows_of) * py + 0.2 + UNIT + 0.5
                tracks.append((net, x, vss_y - 0.2, y_via + 0.2))
            else:
                y_via = y0 + max(rows_of) * py + 0.2 + UNIT + 0.5
                tracks.append((net, x, y_via - 0.2, None))
                track_x.setdefault(net, []).append(x)
            via2(array, x, y_via)
        strap_bottom = y0 if node == "VSS" else bus_y[node] - 0.5
        box(array, "met4", xc + UNIT / 2 - 0.5, strap_bottom, xc + UNIT / 2 + 0.5, array_top)
        if node != "VSS":
            for dx in (-0.2, 0.2):
                via3(array, xc + UNIT / 2 + dx, bus_y[node])
        for net, _ in switch_slot.get(col - 1, []):
            column_of.setdefault(net, []).append((x_of[net], col))

    # Pack the bank lines that join a net's columns into as few levels as their spans allow.
    levels, line_y = [], {}
    for net in sorted(track_x, key=lambda n: min(track_x[n])):
        if len(track_x[net]) < 2:
            continue
        x1, x2 = min(track_x[net]) - 0.25, max(track_x[net]) + 0.25
        for i, end in enumerate(levels):
            if end + 0.5 < x1:
                levels[i] = x2
                break
        else:
            levels.append(x2)
            i = len(levels) - 1
        line_y[net] = lines_base + i * TRACK
        box(array, "met1", x1, line_y[net] - 0.15, x2, line_y[net] + 0.15)
        for x in track_x[net]:
            via1(array, x, line_y[net])
    y_strip = lines_base + len(levels) * TRACK + 0.6

    drops = {x: net for net, places in column_of.items() for x, _ in places}
    y_sw_via, y_strip_top = bank_switches(drops, y_strip)
    for net, x, y1, y2 in tracks:
        if y2 is None:
            y2 = y_sw_via + 0.2 if x in drops else line_y[net] + 0.2
        box(array, "met2", x - 0.14, y1, x + 0.14, y2)

    for node in bus_order:
        box(array, "met3", x0 - 0.4, bus_y[node] - 0.4, x_right, bus_y[node] + 0.4)
        exits.append((node, "met3", bus_y[node], x0 - 0.4))
    box(array, "met1", x0 - 0.4, vss_y - 0.15, x_right, vss_y + 0.15)
    for net, x, y1, y2 in tracks:
        if net == "VSS":
            via1(array, x, vss_y)
    exits.append(("VSS", "met1", vss_y, x0 - 0.4))
    return y_strip_top, x_right


def bank_switches(drops, y0):
    """Bank switches in one ringed strip, each drain dropping straight onto its own bank track."""
    fingers = []
    for x, net in sorted(drops.items()):
        switch = [n for n, d in DEVICES.items() if "." not in n and d["nets"][0] == net
                  and d["model"].startswith("sky130_fd_pr__nfet")][0]
        count = sum(1 for n in drops.values() if n == net)
        fingers.append((x, switch, fingers_of(switch, count)[0][0][1]))
    width_max = max(w for _, _, w in fingers)
    yd = y0 + 1.4
    gate_nets = sorted({DEVICES[s]["nets"][1] for _, s, _ in fingers})
    gate_tracks = tracks_for(gate_nets, yd + width_max + 1.2)
    y_top = yd + width_max + 1.2 + TRACK * len(gate_nets) + 0.45
    gate_vias = {n: [] for n in gate_nets}
    last = None
    for x, switch, w in fingers:
        device = DEVICES[switch]
        l = device["l"]
        xf = x - (0.45 + l)
        if last is not None and xf < last + 0.35:
            raise SystemExit("bank switches overlap at x=%.2f" % x)
        last = xf + 0.6 + l
        place(array, device_cell("nfet", device["model"], w, l), xf, yd)
        placed.add(switch)
        box(array, "met1", x - 0.13, yd - 0.6, x + 0.13, yd + min(0.3, w / 2))
        via1(array, x, yd - 0.4)
        xs = xf + 0.15
        box(array, "met1", xs - 0.13, y0 + 0.3, xs + 0.13, yd + min(0.3, w / 2))
        xg = xf + 0.3 + l / 2
        box(array, "met1", xg - 0.13, yd + w + 0.3, xg + 0.13, gate_tracks[device["nets"][1]] + 0.2)
        gate_vias[device["nets"][1]].append(xg)
    x1 = fingers[0][0] - 2.0
    x2 = last + 1.0
    box(array, "nsdm", fingers[0][0] - 0.75, yd - 0.125, last + 0.125, yd + width_max + 0.125)
    ring(array, x1, y0, x2, y_top, "p")
    via1(array, x1 + 0.25, y0 + 0.25)
    box(array, "met2", x1, y0 + 0.05, x1 + 0.45, y0 + 0.45)
    exits.append(("VSS", "met2", y0 + 0.25, x1))
    draw_tracks(array, gate_tracks, gate_vias, set(gate_nets))
    return yd - 0.4, y_top


# Assembly

def build():
    y = 0.0
    x_max = 0.0
    tracks = []
    for index, (kind, items, flip, options) in enumerate(ROWS):
        cell = layout.create_cell("row%d" % index)
        if kind == "res":
            height, width, vias = res_row(cell, items, **options)
        else:
            height, width, vias = mos_row(cell, kind, items, **options)
        height = snap(height)
        if flip:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, y + height))))
        else:
            place(top, cell, 0.0, y)
        for (net, ty), xs in vias.items():
            tracks.append((net, snap(y + height - ty if flip else y + ty), xs))
        x_max = max(x_max, width)
        y = snap(y + height + 2.0)

    route(tracks)

    # Place the array right of the channel with its node buses just below the lowest node exit.
    row_exits = len(exits)
    cap_array(0.0, 0.0)
    others = {e[0] for e in exits} - set(NODES)
    x_nodes = x_max + 3.0 + len(others) * TRUNK + 2.0
    dx = snap(x_nodes + (len(NODES) - 1) * NODE_PITCH + 3.0)
    dy = snap(min(e[2] for e in exits[:row_exits] if e[0] in NODES) - 1.0)
    place(top, array, dx, dy)
    exits[row_exits:] = [(net, layer, snap(ey + dy), snap(ex + dx)) for net, layer, ey, ex in exits[row_exits:]]

    missing = [n for n in DEVICES if n not in placed and not DEVICES[n]["model"].startswith("sky130_fd_pr__cap")]
    if missing:
        raise SystemExit("not placed: " + " ".join(missing))
    channel(x_max + 3.0, x_nodes)
    return top


def riser_x(spans, y1, y2, risers):
    """Pick a riser column inside the common span of a net's tracks, clear of other risers."""
    lo = max(x1 for x1, _ in spans)
    hi = min(x2 for _, x2 in spans)
    if lo <= hi:
        x = (lo + hi) / 2
    else:
        centres = sorted((x1 + x2) / 2 for x1, x2 in spans)
        x = centres[len(centres) // 2]
    for step in range(60):
        candidate = snap(x + RISER * ((step + 1) // 2) * (1 if step % 2 else -1))
        if candidate < 0.5:
            continue
        if all(abs(candidate - rx) >= RISER or y1 > ry2 + 1.0 or y2 < ry1 - 1.0 for rx, ry1, ry2 in risers):
            return candidate
    raise SystemExit("no riser column between y=%.1f and %.1f" % (y1, y2))


def route(tracks):
    """Draw the met2 tracks; ports go on to the channel, other nets that span rows get a met3 riser."""
    # The bank gate lines run from their drivers in the rows to the switches above the array.
    to_channel = set(PORTS) | {DEVICES[n]["nets"][1] for n in DEVICES if n.startswith("XM")
                               and DEVICES[n]["nets"][0].startswith("T")}
    by_net = {}
    for net, y, xs in tracks:
        by_net.setdefault(net, []).append((y, xs))
    risers = []
    for net in sorted(by_net, key=lambda n: -len(by_net[n])):
        items = by_net[net]
        spans = [(min(xs) - 0.25, max(xs) + 0.25) for _, xs in items]
        if net not in PORTS and len(items) > 1:
            y1, y2 = min(y for y, _ in items), max(y for y, _ in items)
            x = riser_x(spans, y1, y2, risers)
            risers.append((x, y1, y2))
            box(top, "met3", x - 0.2, y1 - 0.25, x + 0.2, y2 + 0.25)
            spans = [(min(x1, x - 0.3), max(x2, x + 0.3)) for x1, x2 in spans]
            for y, _ in items:
                via2(top, x, y)
        for (y, xs), (x1, x2) in zip(items, spans):
            box(top, "met2", x1, y - 0.15, x2, y + 0.15)
            for x in xs:
                via1(top, x, y)
            if net in to_channel:
                exits.append((net, "met2", y, x2))


def channel(x0, x_nodes):
    """One vertical met3 trunk per net that leaves its block; the node trunks lie next to the array."""
    bus_y = {e[0]: e[2] for e in exits if e[1] == "met3"}
    nodes = sorted(bus_y, key=lambda n: bus_y[n])
    others = sorted({e[0] for e in exits} - set(nodes), key=lambda n: (n not in PORTS, n))
    for port in PORTS:
        if port not in nodes + others:
            raise SystemExit("port %s has no connection" % port)

    # Space the node trunks widely to keep the coupling between nodes small.
    trunk_x = {net: x_nodes + i * NODE_PITCH for i, net in enumerate(nodes)}
    trunk_x.update({net: x0 + i * TRUNK for i, net in enumerate(others)})
    span = {}
    for net, layer, y, x_from in exits:
        x = trunk_x[net]
        lo, hi = span.get(net, (y, y))
        span[net] = (min(lo, y), max(hi, y))
        if layer == "met3":
            box(top, "met3", min(x_from, x - 0.2), y - 0.4, max(x_from, x + 0.2), y + 0.4)
            continue
        if x_from < x:
            box(top, layer, x_from - 0.1, y - 0.15, x + 0.2, y + 0.15)
        else:
            box(top, layer, x - 0.2, y - 0.15, x_from + 0.1, y + 0.15)
        if layer == "met1":
            via1(top, x, y)
            box(top, "met2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        via2(top, x, y)
    for net, x in trunk_x.items():
        lo, hi = span[net]
        if net in nodes:
            lo -= 0.4
        box(top, "met3", x - 0.2, lo - 0.2, x + 0.2, max(hi, lo + 2.0) + 0.2)
        if net in PORTS:
            ym = (lo + max(hi, lo + 2.0)) / 2
            top.shapes(layout.layer(*PIN_LAYERS["met3"])).insert(db.DBox(x - 0.2, ym - 0.5, x + 0.2, ym + 0.5))
            top.shapes(layout.layer(*TEXT_LAYERS["met3"])).insert(db.DText(net, db.DTrans(db.DVector(x, ym))))


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "resonator.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    print("drawing resonator from %d schematic devices" % len(DEVICES))
    build()
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(out, options)
    box_um = top.dbbox()
    print("wrote %s, %.0f x %.0f um" % (out, box_um.width(), box_um.height()))
