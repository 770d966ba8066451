# Ring oscillator layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (LABEL_PURPOSE, MET1, MET2, MET3, MET4, NWELL, PIN_PURPOSE, SD, diffusion_resistor,
                     guard_ring, mim, mos, poly_resistor, rect, snap, tap_strip, via_stack)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "ring.gds")

library = gdstk.Library()
top = gdstk.Cell("ring")
cells = {}


def device(function, name, *args, **options):
    if name not in cells:
        cells[name] = function(name, *args, **options)
        library.add(cells[name][0])
    return cells[name]


def place(drawn, x, y, mirror=False):
    """Place a device cell and return its pins in top-cell coordinates."""
    cell, pins = drawn
    top.add(gdstk.Reference(cell, (x, y), x_reflection=mirror))

    def move(box):
        x0, y0, x1, y1 = box
        if mirror:
            y0, y1 = -y1, -y0
        return (x0 + x, y0 + y, x1 + x, y1 + y)

    return {key: [move(b) for b in value] if key == "sources" else move(value)
            for key, value in pins.items()}


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def hwire(layer, x0, x1, y, width):
    rect(top, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width):
    rect(top, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def port(layer, name, box):
    rect(top, (layer[0], PIN_PURPOSE[layer]), *box)
    x, y = middle(box)
    top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=LABEL_PURPOSE[layer]))


def tie_sources(pins):
    """Strap every source strip of a device to its own tap rail."""
    rail = pins["b"]
    for strip in pins["sources"]:
        rect(top, MET1, strip[0], min(strip[1], rail[1]), strip[2], max(strip[3], rail[3]))


# Draw the ring stages
# Stage 1 sits between stages 2 and 3, so the long track goes to n2, whose bank lies right under the
# stages, and n1 and n3 reach the banks to the left and right. The columns are centred so that those
# two risers run about the same distance. The pfets are mirrored so that drains and gates face the tracks.
# Each device is (width, length, fingers, low threshold), and the rows below follow their finger widths.
SWITCH_P = (50, 0.35, 5, True)
INPUT_P = (16, 0.35, 2, True)
INPUT_N = (6, 0.15, 2, True)
SWITCH_N = (60, 0.3, 6, True)
DIODE_P = (9, 0.35, 1, True)
STAGE_PITCH = 6.0
BANK_PITCH = 25.8
X0 = BANK_PITCH + 1.8
STAGE_X = (X0 + STAGE_PITCH, X0, X0 + 2 * STAGE_PITCH)
Y_SWITCH = 0.0
Y_INPUT_P = Y_SWITCH - SWITCH_P[0] / SWITCH_P[2] - 1.9
NODE_TRACKS = {f"n{k + 1}": Y_INPUT_P - INPUT_P[0] / INPUT_P[2] - 1.7 - 1.8 * k for k in range(3)}
Y_INPUT_N = NODE_TRACKS["n3"] - 1.7 - INPUT_N[0] / INPUT_N[2]
Y_STARVE = Y_INPUT_N - 2.0 - SWITCH_N[0] / SWITCH_N[2]
VBP_TRACK, VBN_TRACK = Y_SWITCH + 2.5, Y_STARVE - 2.3
TRACK_LEFT = X0 - 1.2
WELL_LEFT = TRACK_LEFT - 1.3


def stage_device(name, kind, size, x, y, **options):
    """A device from its size entry, a pfet mirrored so that its drains and gate face the tracks."""
    w, l, fingers, lvt = size
    return place(device(mos, name, kind, w, l, fingers=fingers, lvt=lvt, **options), x, y, kind == "p")


stage = {}
node_x = {net: [] for net in NODE_TRACKS}
for k in range(3):
    x = STAGE_X[k]
    node, previous = f"n{k + 1}", f"n{(k + 2) % 3 + 1}"

    # Place the stage
    # The input pair has no taps of its own and shares the well and substrate ties of the
    # starving devices, which leaves room for straight links between the stacked drains.
    ps = stage_device("ring_ps", "p", SWITCH_P, x, Y_SWITCH)
    pi = stage_device("ring_pi", "p", INPUT_P, x, Y_INPUT_P, tap=False)
    ni = stage_device("ring_ni", "n", INPUT_N, x, Y_INPUT_N, tap=False)
    ns = stage_device("ring_ns", "n", SWITCH_N, x, Y_STARVE)
    stage[k] = (ps, pi, ni, ns)

    # Join the starving devices to the switches
    rect(top, MET1, ps["d"][0], pi["s"][1], ps["d"][0] + 0.23, ps["d"][3])
    rect(top, MET1, x + 0.03, ns["d"][3] + 0.3, ns["d"][0] + 0.23, ni["s"][3])
    rect(top, MET1, ns["d"][0], ns["d"][1], ns["d"][0] + 0.23, ns["d"][3] + 0.53)

    # Tie supply-side sources
    tie_sources(ps)
    tie_sources(ns)

    # Link drains and input gates across the tracks
    drain_x = middle(pi["d"])[0]
    gate_x = middle(pi["g"])[0]
    for box in (pi["d"], ni["d"], pi["g"], ni["g"]):
        via_stack(top, *middle(box), MET1, MET2)
    vwire(MET2, drain_x, middle(pi["d"])[1], middle(ni["d"])[1], 0.3)
    vwire(MET2, gate_x, middle(pi["g"])[1], middle(ni["g"])[1], 0.3)
    via_stack(top, drain_x, NODE_TRACKS[node], MET2, MET3)
    via_stack(top, gate_x, NODE_TRACKS[previous], MET2, MET3)
    node_x[node].append(drain_x)
    node_x[previous].append(gate_x)

    # Connect the bias gates
    via_stack(top, *middle(ps["g"]), MET1, MET2)
    vwire(MET2, gate_x, middle(ps["g"])[1], VBP_TRACK, 0.3)
    via_stack(top, gate_x, VBP_TRACK, MET2, MET3)
    via_stack(top, *middle(ns["g"]), MET1, MET2)
    vwire(MET2, gate_x, middle(ns["g"])[1], VBN_TRACK, 0.3)
    via_stack(top, gate_x, VBN_TRACK, MET2, MET3)

# Place the pfet diode
# It shares the vreg well with the stages and joins their vbp track directly.
X_BUFFER = X0 + 2 * STAGE_PITCH + 4.8
X_DIODE = X_BUFFER + 1.9
diode = stage_device("xmpd", "p", DIODE_P, X_DIODE, Y_SWITCH)
tie_sources(diode)
for box in (diode["g"], diode["d"]):
    bx, by = middle(box)
    via_stack(top, bx, by, MET1, MET2)
    vwire(MET2, bx, by, VBP_TRACK, 0.3)
    via_stack(top, bx, VBP_TRACK, MET2, MET3)

# Set out the guard rings beside the vreg well
# The p+ ring sits between the vreg well and an n+ ring in its own well, which the vdd well beyond
# merges with.
diode_well = cells["xmpd"][0].get_polygons(layer=NWELL[0], datatype=NWELL[1])
VREG_WELL_RIGHT = X_DIODE + max(point[0] for polygon in diode_well for point in polygon.points)
P_RING_X = VREG_WELL_RIGHT + 0.9
N_RING_X = VREG_WELL_RIGHT + 1.9

# Draw the output inverters
# The first one sits on vreg beside the stages. The second one sits on vdd outside the guard rings, so
# nout crosses them on met3.
X_BUFFER_OUT = N_RING_X + 1.5
buffer = []
INVERTERS = (((1.5, 0.35, 1, True), (1, 0.15, 1, False)), ((6, 0.15, 2, False), (2, 0.15, 1, False)))
for j, (p_size, n_size) in enumerate(INVERTERS):
    x = (X_BUFFER, X_BUFFER_OUT)[j]

    # Align the pfet drains with those of the input pfets to keep the n3 gate link short
    p_drop = INPUT_P[0] / INPUT_P[2] - p_size[0] / p_size[2]
    pmos = stage_device(f"out_p{j + 1}", "p", p_size, x, Y_INPUT_P - p_drop)
    n_y = Y_INPUT_N + INPUT_N[0] / INPUT_N[2] - n_size[0] / n_size[2]
    nmos = stage_device(f"out_n{j + 1}", "n", n_size, x, n_y)
    tie_sources(pmos)
    tie_sources(nmos)
    for box in (pmos["d"], nmos["d"], pmos["g"], nmos["g"]):
        via_stack(top, *middle(box), MET1, MET2)
    drain_x = middle(pmos["d"])[0]
    gate_x = middle(pmos["g"])[0]
    vwire(MET2, drain_x, middle(pmos["d"])[1], middle(nmos["d"])[1], 0.3)
    vwire(MET2, gate_x, middle(pmos["g"])[1], middle(nmos["g"])[1], 0.3)
    buffer.append((pmos, nmos, drain_x, gate_x))

# Connect the inverter inputs
via_stack(top, buffer[0][3], NODE_TRACKS["n3"], MET2, MET3)
node_x["n3"].append(buffer[0][3])
via_stack(top, buffer[0][2], NODE_TRACKS["n2"], MET2, MET3)
via_stack(top, buffer[1][3], NODE_TRACKS["n2"], MET2, MET3)
hwire(MET3, buffer[0][2], buffer[1][3], NODE_TRACKS["n2"], 0.5)

# Run the node tracks
# Each track spans only its own links. They are 1.3 um apart because at 0.4 um the middle one took
# 2.7 fF from each neighbour.
for net, y in NODE_TRACKS.items():
    hwire(MET3, min(node_x[net]), max(node_x[net]), y, 0.5)

# Tie the inverters to the rails
vreg_rail = stage[0][0]["b"]
vss_rail = stage[0][3]["b"]
for pmos, nmos, _, _ in buffer:
    rect(top, MET1, pmos["b"][0], pmos["b"][1], pmos["b"][0] + 0.3, vreg_rail[3])
    rect(top, MET1, nmos["b"][0], vss_rail[1], nmos["b"][0] + 0.3, nmos["b"][3])

# Run the stage bias tracks
hwire(MET3, TRACK_LEFT, X0 + 2 * STAGE_PITCH - 0.5, VBP_TRACK, 0.5)
hwire(MET3, TRACK_LEFT, X0 + 2 * STAGE_PITCH - 0.5, VBN_TRACK, 0.5)

# Draw the band banks, one for each node
BITS = ((2, 3, 1), (2, 6, 2), (4, 6, 4), (4, 12, 8))
CAP_TOP = VBN_TRACK - 2.0
BAND_TRACKS = tuple(CAP_TOP - 13.0 - 0.8 * j for j in range(4))
SWITCH_GATE = CAP_TOP - 16.6
BANK_VSS = CAP_TOP - 38.35
BANK_LEFT = -1.0
GROUND_X = BANK_LEFT + BANK_PITCH - 0.6
bank_right = BANK_LEFT + 3 * BANK_PITCH
buses = []
for k in range(3):
    left = BANK_LEFT + k * BANK_PITCH
    bus_left = left + 0.195
    for j, (w, l, switch_w) in enumerate(BITS):
        cap = place(device(mim, f"bank_c{j}", w, l), left, CAP_TOP - l)
        via_x, via_y = middle(cap["b"])
        # The wider switches keep two fingers around one drain, because a single finger doubles the
        # drain junction on the plate and slowed band 0 by 3.6 %.
        fingers = 2 if switch_w > 2 else 1
        finger_width = switch_w / fingers
        switch = place(device(mos, f"bank_s{j}", "n", switch_w, 0.15, fingers=fingers),
                       via_x - 0.585, SWITCH_GATE - finger_width - 0.43)
        keeper_x = switch["b"][2] + 1.3
        keeper = place(device(poly_resistor, "bank_keeper", 17.5, True), keeper_x,
                       switch["d"][3] - 19.5)

        # Join plate, switch and keeper
        vwire(MET1, via_x, via_y, switch["d"][3] - 0.15, 0.23)
        rect(top, MET1, switch["d"][0], switch["d"][1], keeper_x + 0.125, switch["d"][3])

        # Connect the switch gate
        gate_x, gate_y = middle(switch["g"])
        vwire(MET1, gate_x, gate_y, BAND_TRACKS[j], 0.23)
        via_stack(top, gate_x, BAND_TRACKS[j], MET1, MET2)

        # Ground the switch and keeper
        tie_sources(switch)
        first_source = switch["sources"][0]
        rect(top, MET1, first_source[0], BANK_VSS - 0.15, first_source[2], switch["b"][3])
        rect(top, MET1, keeper_x - 0.125, BANK_VSS - 0.15, keeper_x + 0.125, keeper["b"][3])
        bus_right = cap["t"][2]
        left += w + 3.2

    # Join the top plates
    rect(top, MET4, bus_left, CAP_TOP - 0.595, bus_right, CAP_TOP - 0.195)
    buses.append((bus_left, bus_right))

# Run the band lines and the bank ground
for y in BAND_TRACKS:
    hwire(MET2, BANK_LEFT - 0.2, bank_right, y, 0.3)
hwire(MET1, BANK_LEFT, bank_right, BANK_VSS, 0.3)
vwire(MET1, GROUND_X, BANK_VSS, middle(stage[0][3]["b"])[1], 0.3)

# Connect the plates to the nodes
# Each riser climbs from its bus to the nearest end of its node track, with no stub. The middle bank
# lies under the n2 track, and the outer ones meet n1 and n3 at the track ends that face them.
bus_y = CAP_TOP - 0.395
turn_y = CAP_TOP + 0.9
landing = (min(node_x["n1"]), (min(node_x["n2"]) + max(node_x["n2"])) / 2, max(node_x["n3"]))
for k in range(3):
    track_y = NODE_TRACKS[f"n{k + 1}"]
    start = min(max(landing[k], buses[k][0] + 0.2), buses[k][1] - 0.2)
    vwire(MET4, start, bus_y, turn_y, 0.4)
    hwire(MET4, start, landing[k], turn_y, 0.4)
    vwire(MET4, landing[k], turn_y, track_y, 0.4)
    via_stack(top, landing[k], track_y, MET3, MET4)


# Place the bias devices
# Each pfet is (name, width, length, fingers, low threshold, drain, gate, source), and each nfet adds the
# least gap to its left neighbour. The pfets share the switch row and the nfets the starving row. Mirror
# pairs are drawn from fingers of one width (xmcopy as twice xmpb), because the kit's threshold depends on
# width. The nfets whose source is not vss sit right of the banks, to keep their met2 source lines clear
# of the plate vias, and each nfet moves right until its links to the channel clear those of the pfets
# above it. The small pfets start right of the nfets, because their links reach down to the lowest channel
# tracks. Fingers of xmvm and xmvd stay at 12.8 um, because at 16 um the far end of the diffusion lies
# more than 15 um from the well tap (LU.3). xmsum and xmpm are single fingers of 10 um, the finger width
# of the starving nfets that they mirror into. The pfet cascodes take their sources down to the two top
# channel tracks, which no nfet link reaches. The nfet cascodes take theirs up from the first source strip
# to the bottom tracks.
P_ROW = (("xmvm", 128, 1, 10, True, "nvc", "nvi", "vdd"),
         ("xmvc", 96, 1, 8, True, "vbn", "ib", "nvc"),
         ("xmvd", 128, 1, 10, True, "nvi", "nvi", "vdd"),
         ("xmcopy", 15, 1, 2, True, "ncc", "pbf", "vdd"),
         ("xmcc", 32, 1, 4, True, "vbn", "ib", "ncc"),
         ("xmpb", 7.5, 1, 1, True, "pb", "pb", "vdd"),
         ("xmbip", 0.84, 0.15, 1, False, "bypass_b", "bias_bypass", "vdd"),
         ("xmbyp", 2, 0.15, 1, False, "pb", "bypass_b", "pbf"),
         ("xmtm", 15, 4, 2, False, "tgate", "ib", "vdd"),
         ("xmref", 12, 1, 4, False, "ib", "ib", "vdd"))
N_ROW_LEFT = 56.6
N_ROW = (("xmbin", 0.42, 0.15, 1, False, "bypass_b", "bias_bypass", "vss", 0),
         ("xmsum", 10, 0.5, 1, True, "vbn", "vbn", "vss", 1.37),
         ("xmpm", 10, 0.5, 1, True, "vbp", "vbn", "vss", 1.23),
         ("xmbyn", 1, 0.15, 1, False, "pb", "bias_bypass", "pbf", 1.23),
         ("xmvi", 20, 1, 2, True, "nvd", "ctrl", "nvs", 1.57),
         ("xmvk", 80, 0.5, 8, True, "nvi", "vreg", "nvd", 1.57),
         ("xmto", 5, 1, 1, True, "nto", "tgate", "tb", 1.57),
         ("xmtk", 16, 0.5, 2, False, "pb", "vreg", "nto", 1.57),
         ("xmtd", 2, 1, 1, True, "tgate", "tgate", "ta", 1.62))
CHANNEL = {"nvc": -8.2, "ncc": -9.1, "vbn": -10.0, "nvi": -10.9, "pb": -11.8, "tgate": -12.7, "ib": -13.6,
           "bypass_b": -14.5, "bias_bypass": -15.4, "vbp": -16.3, "pbf": -17.2, "ctrl": -18.1, "vreg": -19.0,
           "nvd": -19.9, "nto": -20.8}
SOURCE_TRACKS = {net: Y_STARVE - 4.9 + 0.6 * i for i, net in enumerate(("pbf", "nvs", "tb", "ta"))}
PBF_TOP = Y_SWITCH + 3.4

links = {net: [] for net in CHANNEL}
drops = {net: [] for net in SOURCE_TRACKS}


def source_top(pins):
    """The top of an nfet's first source strip, where a source that meets the channel leaves it."""
    strip = pins["sources"][0]
    return ((strip[0] + strip[2]) / 2, strip[3] - 0.16)


def set_out_n_row(risers):
    """Left ends of the nfets, each its gap or more from the last, where its links clear the risers."""
    def clear(x, low, high):
        return all(abs(x - rx) >= 0.65 or high + 0.4 < r_low or low - 0.4 > r_high
                   for rx, r_low, r_high in risers)

    places = []
    x = N_ROW_LEFT
    for name, w, l, fingers, lvt, drain, gate, source, gap in N_ROW:
        pins = device(mos, name, "n", w, l, fingers=fingers, lvt=lvt)[1]
        ends = [(middle(pins[key]), CHANNEL[net]) for key, net in (("d", drain), ("g", gate))]
        if source not in SOURCE_TRACKS and source != "vss":
            ends.append((source_top(pins), CHANNEL[source]))
        x += gap
        while not all(clear(x + px, min(py + Y_STARVE, y), max(py + Y_STARVE, y)) for (px, py), y in ends):
            x += 0.05
        x = snap(x)
        places.append(x)
        x += fingers * l + (fingers + 1) * SD
    return places, x


VREG_RISER, VBP_RISER, VBN_RISER = X_BUFFER_OUT + 2.1, X_BUFFER_OUT + 2.9, X_BUFFER_OUT + 3.7
VREG_TRACK = middle(vreg_rail)[1]
x = max(X_BUFFER + 10.45, VBN_RISER + 1.07)
for name, w, l, fingers, lvt, drain, gate, source in P_ROW:
    if name == "xmcopy":
        # Set out the nfets under the pfets placed so far
        risers = [(px, min(py, CHANNEL[net]), max(py, CHANNEL[net]))
                  for net, ends in links.items() for px, py in ends]
        risers += [(VREG_RISER, CHANNEL["vreg"], VREG_TRACK), (VBP_RISER, CHANNEL["vbp"], VBP_TRACK),
                   (VBN_RISER, VBN_TRACK, CHANNEL["vbn"])]
        n_row_x, n_row_right = set_out_n_row(risers)
        x = max(x, n_row_right + 0.92)
    drawn = device(mos, name, "p", w, l, fingers=fingers, lvt=lvt, tap=source != "pbf")
    pins = place(drawn, x + 0.9, Y_SWITCH, mirror=True)
    if source == "vdd":
        tie_sources(pins)
    elif source == "pbf":
        sx, sy = middle(pins["s"])
        via_stack(top, sx, sy, MET1, MET2)
        vwire(MET2, sx, sy, PBF_TOP, 0.3)
        via_stack(top, sx, PBF_TOP, MET2, MET3)
        pbf_top_left = sx
    else:
        # Take the source down from its last strip, clear of the drain and gate links
        strip = pins["sources"][-1]
        links[source].append(((strip[0] + strip[2]) / 2, middle(pins["s"])[1]))
    links[drain].append(middle(pins["d"]))
    links[gate].append(middle(pins["g"]))
    x = pins["d"][2] + 2.0 if "b" not in pins else max(pins["b"][2], pins["d"][2]) + 2.0
p_row_right = x

for (name, w, l, fingers, lvt, drain, gate, source, _), x in zip(N_ROW, n_row_x):
    pins = place(device(mos, name, "n", w, l, fingers=fingers, lvt=lvt), x, Y_STARVE)
    if source == "vss":
        tie_sources(pins)
    elif source in SOURCE_TRACKS:
        for strip in pins["sources"]:
            sx = (strip[0] + strip[2]) / 2
            via_stack(top, sx, middle(pins["s"])[1], MET1, MET2)
            drops[source].append(sx)
    else:
        links[source].append(source_top(pins))
    links[drain].append(middle(pins["d"]))
    links[gate].append(middle(pins["g"]))

# Connect the pins to the channel
for net, ends in links.items():
    y = CHANNEL[net]
    for px, py in ends:
        via_stack(top, px, py, MET1, MET2)
        vwire(MET2, px, py, y, 0.3)
        via_stack(top, px, y, MET2, MET3)

# Run the channel tracks and carry the bias lines to the stages
links["vbp"].append((VBP_RISER, CHANNEL["vbp"]))
links["vbn"].append((VBN_RISER, CHANNEL["vbn"]))
links["vreg"].append((VREG_RISER, CHANNEL["vreg"]))
X_FIELD = p_row_right + 1.5
for net, ends in links.items():
    xs = [px for px, _ in ends]
    hwire(MET3, min(xs), max(xs), CHANNEL[net], 0.5)
vwire(MET2, VBP_RISER, CHANNEL["vbp"], VBP_TRACK, 0.3)
via_stack(top, VBP_RISER, CHANNEL["vbp"], MET2, MET3)
via_stack(top, VBP_RISER, VBP_TRACK, MET2, MET3)
hwire(MET3, X0 + 2 * STAGE_PITCH, VBP_RISER, VBP_TRACK, 0.5)
vwire(MET2, VBN_RISER, CHANNEL["vbn"], VBN_TRACK, 0.3)
via_stack(top, VBN_RISER, CHANNEL["vbn"], MET2, MET3)
via_stack(top, VBN_RISER, VBN_TRACK, MET2, MET3)
hwire(MET3, X0 + 2 * STAGE_PITCH, VBN_RISER, VBN_TRACK, 0.5)

# Carry vreg to the channel for the nfet cascodes
# It leaves the vreg rail on met3 between the last stage and the first inverter, where no met2 crosses
# the rail.
vreg_tap = X_BUFFER - 1.5
via_stack(top, vreg_tap, VREG_TRACK, MET1, MET3)
hwire(MET3, vreg_tap, VREG_RISER, VREG_TRACK, 0.5)
vwire(MET2, VREG_RISER, CHANNEL["vreg"], VREG_TRACK, 0.3)
via_stack(top, VREG_RISER, CHANNEL["vreg"], MET2, MET3)
via_stack(top, VREG_RISER, VREG_TRACK, MET2, MET3)

# Draw the resistor field
# Long resistors are drawn as series segments, which the match merges back into one device.
FIELD_TOP = -1.0


def chain(function, args, count, x, pitch):
    """Series segments joined head to head; returns the first and last free heads."""
    heads = []
    for i in range(count):
        segment = device(function, *args)
        head_top = args[1] + 2.08 if function is poly_resistor else args[2] + 0.515
        heads.append(place(segment, x + i * pitch, FIELD_TOP - head_top))
    for i in range(count - 1):
        key = "b" if i % 2 == 0 else "a"
        first, second = heads[i][key], heads[i + 1][key]
        y0, y1 = max(first[1], second[1]), min(first[3], second[3])
        rect(top, MET1, first[0], y0, second[2], y1)
    return heads[0]["a"], heads[-1]["a" if count % 2 == 0 else "b"]


resistor_ends = {}
resistor_ends["ta"] = chain(poly_resistor, ("temp_ta", 3, True), 1, X_FIELD, 2.3)
resistor_ends["tb"] = chain(diffusion_resistor, ("temp_tb", 0.5, 11), 5, X_FIELD + 2.3, 2.3)
resistor_ends["nvs"] = chain(diffusion_resistor, ("degen_vi", 2, 12), 5, X_FIELD + 14.0, 3.8)
x_filter = X_FIELD + 34.0
resistor_ends["pb"] = chain(poly_resistor, ("filter_r", 17, False), 10, x_filter, 2.3)

# Run the source lines to the field
# A device left of another takes the deeper track, so no drop crosses another source line.
for net, y in SOURCE_TRACKS.items():
    if net == "pbf":
        hx = x_filter + 9 * 2.3 + 0.9
    else:
        head = resistor_ends[net][0]
        hx = middle(head)[0]
    xs = drops[net] + [hx]
    for sx in drops[net]:
        vwire(MET2, sx, Y_STARVE - 0.45, y, 0.3)
    hwire(MET2, min(xs), max(xs), y, 0.3)
    if net != "pbf":
        vwire(MET2, hx, y, middle(head)[1], 0.3)
        via_stack(top, hx, middle(head)[1], MET1, MET2)

# Connect the filter resistor
pb_head, pbf_head = resistor_ends["pb"]
hx, hy = middle(pb_head)
via_stack(top, hx, hy, MET1, MET2)
vwire(MET2, hx, hy, CHANNEL["pb"], 0.3)
via_stack(top, hx, CHANNEL["pb"], MET2, MET3)
hwire(MET3, max(px for px, _ in links["pb"]), hx, CHANNEL["pb"], 0.5)
pbf_x = x_filter + 9 * 2.3 + 0.9
hx, hy = middle(pbf_head)
rect(top, MET1, hx - 0.125, hy - 0.2, pbf_x + 0.16, hy + 0.2)
via_stack(top, pbf_x, hy, MET1, MET2)
vwire(MET2, pbf_x, SOURCE_TRACKS["pbf"], PBF_TOP, 0.3)
via_stack(top, pbf_x, CHANNEL["pbf"], MET2, MET3)
hwire(MET3, max(px for px, _ in links["pbf"]), pbf_x, CHANNEL["pbf"], 0.5)
via_stack(top, pbf_x, PBF_TOP, MET2, MET3)

# Ground the resistor ends
for net in ("ta", "tb", "nvs"):
    end = resistor_ends[net][1]
    rect(top, MET1, end[0], middle(stage[0][3]["b"])[1], end[0] + 0.25, end[3])

# Place the filter capacitor
# pbf takes the top plate, so the vdd bottom plate shields it from the substrate. The pbf line climbs
# to met4 1.7 um short of the plate, because other met3 must keep 1.34 um from the cap (capm.11).
X_CAP = pbf_x + 3.0
place(device(mim, "filter_c", 70, 70), X_CAP, PBF_TOP + 0.25 - 70)
hwire(MET3, pbf_top_left, X_CAP - 1.7, PBF_TOP, 0.5)
via_stack(top, X_CAP - 1.7, PBF_TOP, MET3, MET4)
hwire(MET4, X_CAP - 1.7, X_CAP + 1.0, PBF_TOP, 0.6)
cap_vdd = (p_row_right - 1.0, middle(stage[0][0]["b"])[1])
via_stack(top, *cap_vdd, MET1, MET3)
hwire(MET3, cap_vdd[0], X_CAP + 1.0, cap_vdd[1], 0.6)

# Tie the well beside the input pfets
# The input pfets have no taps of their own, and the leftmost ones would otherwise lie more than
# 15 um from a well tie.
well_tie = tap_strip(top, WELL_LEFT + 0.5, WELL_LEFT + 0.91, Y_INPUT_P - 8.0, "n", Y_INPUT_P - 2.0)
rect(top, MET1, well_tie[0], well_tie[1], well_tie[2], vreg_rail[3])

# Set out the guard rings
# The p+ ring to vss encloses the stages, the first inverter, the pfet diode, xcdreg and
# the banks. An n+ ring to vdd in its own well runs outside it all the way round, 1.5 um out.
P_RING_TOP, N_RING_TOP = vreg_rail[3] + 0.89, vreg_rail[3] + 2.29
P_RING_LEFT, N_RING_LEFT = BANK_LEFT - 1.2, BANK_LEFT - 2.7
P_RING_BOTTOM, N_RING_BOTTOM = BANK_VSS - 1.45, BANK_VSS - 2.85
P_RING_RIGHT, N_RING_RIGHT = bank_right + 1.1, bank_right + 2.6
P_RING_STEP, N_RING_STEP = Y_STARVE - 3.4, Y_STARVE - 2.3
p_ring = ((P_RING_LEFT, P_RING_TOP), (P_RING_X, P_RING_TOP), (P_RING_X, P_RING_STEP),
          (P_RING_RIGHT, P_RING_STEP), (P_RING_RIGHT, P_RING_BOTTOM), (P_RING_LEFT, P_RING_BOTTOM))
n_ring = ((N_RING_LEFT, N_RING_TOP), (N_RING_X, N_RING_TOP), (N_RING_X, N_RING_STEP),
          (N_RING_RIGHT, N_RING_STEP), (N_RING_RIGHT, N_RING_BOTTOM), (N_RING_LEFT, N_RING_BOTTOM))
vss_ties, vdd_ties = [], []

# Draw the local decoupling
# Each capacitor is (width, length, fingers), an nfet whose gate is the rail and whose drains, sources
# and body are vss. xcdreg fills the room left of the stages and xcdvdd lies above the rings.
VREG_DECAP = (40, 10, 2)
VDD_DECAP = (40, 10, 4)
DECAP_X = BANK_LEFT + 1.5
DECAP_SPINE = P_RING_LEFT + 0.8


def decap(name, size, x, y, mirror=False):
    """Nfet gate capacitance to a supply, its drains, sources and body on vss."""
    w, l, fingers = size
    pins = place(device(mos, name, "n", w, l, fingers=fingers), x, y, mirror)
    tie_sources(pins)
    last = pins["sources"][-1]
    rect(top, MET1, pins["d"][0], pins["d"][1], last[2], pins["d"][3])
    rect(top, MET1, last[0], min(last[1], pins["d"][1]), last[2], max(last[3], pins["d"][3]))
    return pins


# Place xcdreg and tie its gate to the vreg rail
vreg_decap = decap("xcdreg", VREG_DECAP, DECAP_X, vreg_rail[1] - 1.3 - (VREG_DECAP[0] / VREG_DECAP[2] + 0.58))
spine_x, spine_y = middle(vreg_decap["g"])
via_stack(top, spine_x, spine_y, MET1, MET2)
vwire(MET2, spine_x, spine_y, middle(vreg_rail)[1], 0.3)
via_stack(top, spine_x, middle(vreg_rail)[1], MET1, MET2)
rect(top, MET1, DECAP_SPINE - 0.15, vreg_decap["b"][1], vreg_decap["b"][0] + 0.3, vreg_decap["b"][3])
vss_ties.append(rect(top, MET1, DECAP_SPINE - 0.16, vss_rail[1], DECAP_SPINE + 0.16, P_RING_TOP + 0.165))

# Place xcdvdd above the rings
# The row is mirrored so that its gate head meets the n+ ring.
VDD_DECAP_Y = N_RING_TOP + 1.5 + VDD_DECAP[0] / VDD_DECAP[2]
vdd_decap = decap("xcdvdd", VDD_DECAP, DECAP_X - 0.5, VDD_DECAP_Y, mirror=True)
head = vdd_decap["g"]
vdd_ties.append(rect(top, MET1, head[0], N_RING_TOP - 0.165, head[2], head[3]))
tap = vdd_decap["b"]

# Carry the row's vss over the n+ ring to the p+ ring on met2
rect(top, MET1, DECAP_SPINE - 0.15, tap[1], tap[0] + 0.3, tap[3])
jumper_top = N_RING_TOP + 1.0
rect(top, MET1, DECAP_SPINE - 0.15, jumper_top, DECAP_SPINE + 0.15, tap[3])
via_stack(top, DECAP_SPINE, jumper_top, MET1, MET2)
vwire(MET2, DECAP_SPINE, jumper_top, P_RING_TOP, 0.3)
via_stack(top, DECAP_SPINE, P_RING_TOP, MET1, MET2)

# Draw the supply rails and the wells
# vreg and vdd share the row of tap rails, split at the guard rings.
rect(top, MET1, spine_x - 0.16, vreg_rail[1], VREG_WELL_RIGHT - 0.3, vreg_rail[3])
vdd_rail = rect(top, MET1, N_RING_X, vreg_rail[1], p_row_right, vreg_rail[3])
vdd_ties.append(vdd_rail)
vss_ties.append(rect(top, MET1, P_RING_LEFT, vss_rail[1], pbf_x - 1.0, vss_rail[3]))
well_bottom = stage[0][1]["d"][1] - 0.4
rect(top, NWELL, WELL_LEFT, well_bottom, VREG_WELL_RIGHT, vreg_rail[3] + 0.25)
rect(top, NWELL, N_RING_X, well_bottom, p_row_right - 0.5, vreg_rail[3] + 0.25)

# Tie the bank ground to the p+ ring
for x in [BANK_LEFT + 0.3 + k * BANK_PITCH for k in range(3)] + [bank_right - 0.3]:
    vss_ties.append(rect(top, MET1, x - 0.15, P_RING_BOTTOM - 0.165, x + 0.15, BANK_VSS + 0.15))

# Run the band lines out past the rings
for y in BAND_TRACKS:
    hwire(MET2, N_RING_LEFT - 1.5, BANK_LEFT - 0.2, y, 0.3)

# Draw the guard rings
metal = top.get_polygons(layer=MET1[0], datatype=MET1[1])
p_metal = guard_ring(top, p_ring, "p", metal, vss_ties)
guard_ring(top, n_ring, "n", metal + p_metal, vdd_ties)

# Label the ports
port(MET1, "vreg", (TRACK_LEFT - 0.5, vreg_rail[1], TRACK_LEFT + 0.5, vreg_rail[3]))
port(MET1, "vdd", (vdd_rail[0] + 1.0, vdd_rail[1], vdd_rail[0] + 2.0, vdd_rail[3]))
port(MET1, "vss", (TRACK_LEFT - 0.5, vss_rail[1], TRACK_LEFT + 0.5, vss_rail[3]))
for net in ("ib", "ctrl", "bias_bypass"):
    left = min(px for px, _ in links[net])
    port(MET3, net, (left - 0.25, CHANNEL[net] - 0.25, left + 0.25, CHANNEL[net] + 0.25))
for j, y in enumerate(BAND_TRACKS):
    port(MET2, f"b{j}", (N_RING_LEFT - 1.65, y - 0.15, N_RING_LEFT - 0.65, y + 0.15))
osc_x = buffer[1][2]
port(MET2, "osc", (osc_x - 0.15, NODE_TRACKS["n1"] - 0.2, osc_x + 0.15, NODE_TRACKS["n1"] + 0.2))

library.add(top)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
library.write_gds(OUTPUT)
print(f"wrote {OUTPUT}")
