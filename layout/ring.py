# Ring oscillator layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (LABEL_PURPOSE, MET1, MET2, MET3, MET4, NWELL, PIN_PURPOSE, diffusion_resistor,
                     mim, mos, poly_resistor, rect, tap_strip, via_stack)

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
STAGE_PITCH = 6.0
BANK_PITCH = 25.8
X0 = BANK_PITCH + 1.8
STAGE_X = (X0 + STAGE_PITCH, X0, X0 + 2 * STAGE_PITCH)
Y_SWITCH, Y_INPUT_P, Y_INPUT_N = 0.0, -11.9, -29.9
Y_STARVE = Y_INPUT_N - 0.6 - 0.6 - 5.2
NODE_TRACKS = {"n1": -21.6, "n2": -23.4, "n3": -25.2}
VBP_TRACK, VBN_TRACK = 2.5, -38.6
TRACK_LEFT = X0 - 1.2
WELL_LEFT = TRACK_LEFT - 1.3

stage = {}
node_x = {net: [] for net in NODE_TRACKS}
for k in range(3):
    x = STAGE_X[k]
    node, previous = f"n{k + 1}", f"n{(k + 2) % 3 + 1}"

    # Place the stage
    # The input pair has no taps of its own and shares the well and substrate ties of the
    # starving devices, which leaves room for straight links between the stacked drains.
    ps = place(device(mos, "ring_ps", "p", 50, 0.3, fingers=5), x, Y_SWITCH, mirror=True)
    pi = place(device(mos, "ring_pi", "p", 16, 0.15, fingers=2, tap=False), x, Y_INPUT_P, mirror=True)
    ni = place(device(mos, "ring_ni", "n", 6, 0.15, fingers=2, lvt=True, tap=False), x, Y_INPUT_N)
    ns = place(device(mos, "ring_ns", "n", 8.8, 0.3, fingers=2), x, Y_STARVE)
    stage[k] = (ps, pi, ni, ns)

    # Join the starving devices to the switches
    rect(top, MET1, x + 0.62, pi["s"][1], x + 0.85, ps["d"][3])
    rect(top, MET1, x + 0.03, ns["d"][3] + 0.3, x + 0.85, ni["s"][3])
    rect(top, MET1, x + 0.62, ns["d"][1], x + 0.85, ns["d"][3] + 0.53)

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

# Draw the output inverters
X_BUFFER = X0 + 2 * STAGE_PITCH + 4.8
buffer = []
for j, (p_width, p_fingers, n_width) in enumerate(((1.5, 1, 1), (6, 2, 2))):
    x = X_BUFFER + 3.5 * j

    # Align the pfet drains with those of the input pfets to keep the n3 gate link short
    p_drop = 16 / 2 - p_width / p_fingers
    pmos = place(device(mos, f"out_p{j + 1}", "p", p_width, 0.15, fingers=p_fingers), x, Y_INPUT_P - p_drop,
                 mirror=True)
    nmos = place(device(mos, f"out_n{j + 1}", "n", n_width, 0.15), x, Y_INPUT_N + 3.8 - n_width - 0.8)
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
vdd_rail = stage[0][0]["b"]
vss_rail = stage[0][3]["b"]
for pmos, nmos, _, _ in buffer:
    rect(top, MET1, pmos["b"][0], pmos["b"][1], pmos["b"][0] + 0.3, vdd_rail[3])
    rect(top, MET1, nmos["b"][0], vss_rail[1], nmos["b"][0] + 0.3, nmos["b"][3])

# Run the stage bias tracks
hwire(MET3, TRACK_LEFT, X0 + 2 * STAGE_PITCH - 0.5, VBP_TRACK, 0.5)
hwire(MET3, TRACK_LEFT, X0 + 2 * STAGE_PITCH - 0.5, VBN_TRACK, 0.5)

# Draw the band banks, one for each node
BITS = ((2, 3, 1), (2, 6, 2), (4, 6, 4), (4, 12, 8))
CAP_TOP = -40.6
BAND_TRACKS = (-53.6, -54.4, -55.2, -56.0)
SWITCH_GATE = -57.2
BANK_VSS = -78.95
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

for j, y in enumerate(BAND_TRACKS):
    port(MET2, f"b{j}", (BANK_LEFT - 0.2, y - 0.15, BANK_LEFT + 0.8, y + 0.15))

# Place the bias devices
# The pfets share the switch row and the nfets the starving row. Mirror pairs are drawn from
# fingers of one width (xmref as four of xmtm, xmcopy as twice xmpb), because the kit's threshold
# depends on width. The nfets whose source is not vss sit right of the banks, to keep their met2
# source lines clear of the plate vias, and every nfet sits where its links to the channel clear
# those of the pfets above it. The small pfets start right of the nfets, because their links reach
# down to the lowest channel tracks. Fingers of xmvm and xmvd stay at 12.8 um, because at 16 um
# the far end of the diffusion lies more than 15 um from the well tap (LU.3). xmsum and xmpm keep
# two fingers of 6 um, because as one finger of 12 um their threshold moved against that of the
# starving devices, and the ring at -40 C slowed enough to cost 9 mV of drift margin at ss.
P_ROW = (("xmpd", 9, 0.3, 1, "vbp", "vbp", "vdd"),
         ("xmvm", 128, 1, 10, "vbn", "nvi", "vdd"),
         ("xmvd", 128, 1, 10, "nvi", "nvi", "vdd"),
         ("xmcopy", 15, 1, 2, "vbn", "pbf", "vdd"),
         ("xmpb", 7.5, 1, 1, "pb", "pb", "vdd"),
         ("xmbip", 0.84, 0.15, 1, "bypass_b", "bias_bypass", "vdd"),
         ("xmbyp", 2, 0.15, 1, "pb", "bypass_b", "pbf"),
         ("xmtm", 3, 1, 1, "tgate", "ib", "vdd"),
         ("xmref", 12, 1, 4, "ib", "ib", "vdd"))
N_ROW = (("xmbin", 0.42, 0.15, 1, "bypass_b", "bias_bypass", "vss", 56.6),
         ("xmsum", 12, 5, 2, "vbn", "vbn", "vss", 58.7),
         ("xmpm", 12, 5, 2, "vbp", "vbn", "vss", 70.8),
         ("xmbyn", 1, 0.15, 1, "pb", "bias_bypass", "pbf", 82.9),
         ("xmvi", 20, 1, 2, "nvi", "ctrl", "nvs", 85.2),
         ("xmto", 5, 1, 1, "pb", "tgate", "tb", 92.3),
         ("xmtd", 2, 1, 1, "tgate", "tgate", "ta", 95.5))
CHANNEL = {"vbn": -10.0, "nvi": -10.9, "pb": -11.8, "tgate": -12.7, "ib": -13.6, "bypass_b": -14.5,
           "bias_bypass": -15.4, "vbp": -16.3, "pbf": -17.2, "ctrl": -18.1}
SOURCE_TRACKS = {"pbf": -41.2, "nvs": -40.6, "tb": -40.0, "ta": -39.4}
PBF_TOP = 3.4

links = {net: [] for net in CHANNEL}
drops = {net: [] for net in SOURCE_TRACKS}
x = X_BUFFER + 6.7
for name, w, l, fingers, drain, gate, source in P_ROW:
    if name == "xmcopy":
        x = max(x, N_ROW[-1][-1] + 2.5)
    tied = source == "vdd"
    pins = place(device(mos, name, "p", w, l, fingers=fingers, tap=tied), x + 0.9, Y_SWITCH, mirror=True)
    if tied:
        tie_sources(pins)
    else:
        sx, sy = middle(pins["s"])
        via_stack(top, sx, sy, MET1, MET2)
        vwire(MET2, sx, sy, PBF_TOP, 0.3)
        via_stack(top, sx, PBF_TOP, MET2, MET3)
        pbf_top_left = sx
    links[drain].append(middle(pins["d"]))
    links[gate].append(middle(pins["g"]))
    x = pins["d"][2] + 2.0 if "b" not in pins else max(pins["b"][2], pins["d"][2]) + 2.0
p_row_right = x

for name, w, l, fingers, drain, gate, source, x in N_ROW:
    pins = place(device(mos, name, "n", w, l, fingers=fingers, lvt=name == "xmvi"), x, Y_STARVE)
    if source == "vss":
        tie_sources(pins)
    else:
        for strip in pins["sources"]:
            sx = (strip[0] + strip[2]) / 2
            via_stack(top, sx, middle(pins["s"])[1], MET1, MET2)
            drops[source].append(sx)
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
VBP_RISER, VBN_RISER = X_BUFFER + 5.8, X_BUFFER + 9.8
links["vbp"].append((VBP_RISER, CHANNEL["vbp"]))
links["vbn"].append((VBN_RISER, CHANNEL["vbn"]))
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
resistor_ends["ta"] = chain(poly_resistor, ("temp_ta", 6, True), 1, X_FIELD, 2.3)
resistor_ends["tb"] = chain(diffusion_resistor, ("temp_tb", 0.5, 16), 5, X_FIELD + 2.3, 2.3)
resistor_ends["nvs"] = chain(diffusion_resistor, ("degen_vi", 2, 14.6), 5, X_FIELD + 14.0, 3.8)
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
# Its bottom plate joins the pbf line on met3 directly, and its top plate reaches vdd on met4.
X_CAP = pbf_x + 3.0
place(device(mim, "filter_c", 70, 70), X_CAP, PBF_TOP + 0.25 - 70)
hwire(MET3, pbf_top_left, X_CAP, PBF_TOP, 0.5)
cap_vdd = (p_row_right - 1.0, middle(stage[0][0]["b"])[1])
via_stack(top, *cap_vdd, MET1, MET4)
hwire(MET4, cap_vdd[0], X_CAP + 1.0, cap_vdd[1], 0.6)

# Tie the well beside the input pfets
# The input pfets have no taps of their own, and the leftmost ones would otherwise lie more than
# 15 um from a well tie.
well_tie = tap_strip(top, WELL_LEFT + 0.5, WELL_LEFT + 0.91, Y_INPUT_P - 8.0, "n", Y_INPUT_P - 2.0)
rect(top, MET1, well_tie[0], well_tie[1], well_tie[2], vdd_rail[3])

# Draw the supply rails and the shared well
rect(top, MET1, well_tie[0], vdd_rail[1], p_row_right, vdd_rail[3])
rect(top, MET1, GROUND_X - 0.15, vss_rail[1], pbf_x - 1.0, vss_rail[3])
rect(top, NWELL, WELL_LEFT, stage[0][1]["d"][1] - 0.4, p_row_right - 0.5, vdd_rail[3] + 0.25)

# Label the ports
port(MET1, "vdd", (TRACK_LEFT - 0.5, vdd_rail[1], TRACK_LEFT + 0.5, vdd_rail[3]))
port(MET1, "vss", (TRACK_LEFT - 0.5, vss_rail[1], TRACK_LEFT + 0.5, vss_rail[3]))
for net in ("ib", "ctrl", "bias_bypass"):
    left = min(px for px, _ in links[net])
    port(MET3, net, (left - 0.25, CHANNEL[net] - 0.25, left + 0.25, CHANNEL[net] + 0.25))
osc_x = buffer[1][2]
port(MET2, "osc", (osc_x - 0.15, NODE_TRACKS["n1"] - 0.2, osc_x + 0.15, NODE_TRACKS["n1"] + 0.2))

library.add(top)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
library.write_gds(OUTPUT)
print(f"wrote {OUTPUT}")
