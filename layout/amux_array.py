"""Transistor layout of amux_array, drawn with the SG13G2 kit's PCells."""

import os
from collections import defaultdict

from drawing import (BAR, BAR_CLEAR, BAR_PITCH, DEVICE_GAP, ISLAND_GAP, PAD, SPICE, STUB_PITCH, TAP, TAP_GAP,
                     TGO_ENCLOSURE, VIA, WELL_ENCLOSURE, Row, Sheet, active_width, open_kit, read_sizes, spread)

# row floorplan (um)
PITCH = 60.0
LEFT_COLUMN, RIGHT_COLUMN = 2.0, PITCH - 2.0
LEFT_BIAS, RIGHT_BIAS = 1.0, PITCH - 1.0
STRAP = 0.40
BUS_PITCH = 1.0
BUS_CLEAR = 0.35         # Mn.e is 0.24
SMALL_BAR_LEVELS = 5

# tail rows, common centroid over the rows of a block
NMOS_TAIL_ROWS = [("TN1", "TN2"), ("TN2", "TN1"), ("TN1", "TN2")]
PMOS_TAIL_ROWS = [("TP1", "TP2"), ("TP2", "TP1"), ("TP1", "TP2"), ("TP2", "TP1")]


def tail_stack(rail, rows, depth):
    """Gate edges and tap rails of a stack of tail rows that starts at a rail."""
    edges, rails = [], [rail]
    for _ in range(rows):
        edge = rail + TAP + TAP_GAP + depth
        edges.append(edge)
        rail = edge + BAR_PITCH
        rails.append(rail)
    return edges, rails


class Plan:
    """The vertical plan that every cell of the row shares, so that rails, wells and bus line up."""

    def __init__(self, sizes):
        channel = sizes["amux_channel"]
        self.n_tail, self.p_tail = channel["xtn1"][0], channel["xtp1"][0]
        small = [size for cell in ("amux_channel", "amux_idle") for name, size in sizes[cell].items()
                 if not name.startswith("xt")]
        self.n_small = max(size[0] for size in small if size[3] == "sg13_hv_nmos")
        self.p_small = max(size[0] for size in small if size[3] == "sg13_hv_pmos")
        self.n_tail_edges, self.rails_n = tail_stack(0.0, len(NMOS_TAIL_ROWS), self.n_tail)
        rail = self.rails_n[-1]
        self.small_n = rail + TAP + TAP_GAP + self.n_small
        # the small rows' bars and the via pads on them stay clear of the bus Metal3
        hanging = BAR_CLEAR + BAR / 2 + BAR_PITCH * (SMALL_BAR_LEVELS - 1) + PAD / 2
        self.shield_rail = self.small_n + hanging + BUS_CLEAR
        self.rails_n.append(self.shield_rail)
        self.bus_width = 0.6
        self.bus = {net: self.shield_rail + TAP / 2 + BUS_PITCH * i
                    for i, net in enumerate(("VSS_LOW", "IOP", "ION", "VSS_HIGH"))}
        self.small_p = self.bus["VSS_HIGH"] + self.bus_width / 2 + BUS_CLEAR + hanging
        # the well starts above the bus, so that both lines see the same substrate under them
        self.well_bottom = self.small_p - WELL_ENCLOSURE - 1.0
        self.p_tail_edges, self.rails_p = tail_stack(self.small_p + self.p_small + TAP_GAP, len(PMOS_TAIL_ROWS),
                                                     self.p_tail)
        self.top = self.rails_p[-1] + TAP
        self.well_top = self.top + WELL_ENCLOSURE
        # Metal5 lines along the row: bias and enables over the NMOS tails, VH over the PMOS tails
        # A VSS line separates VM from the enables. Without it EN0 ran beside VM over the whole
        # row, and its 57 fF kicked VM by about 10 mV at every edge of channel 0.
        self.m5 = {"VL": 2.0, "VM": 3.0, "SHIELD": 4.0}
        self.m5.update({f"EN{k}": 5.0 + k for k in range(8)})
        self.m5["VH"] = self.p_tail_edges[-1] - self.p_tail / 2
        self.m5_width = 0.5


def frame(sheet, plan, width):
    """Rails, straps, n-well and thick oxide common to every cell of the row."""
    for y in plan.rails_n:
        sheet.tap_rail("n", 0, y, width)
    for y in plan.rails_p:
        sheet.tap_rail("p", 0, y, width)
    # the rails' own Metal1 stops short of the cell's sides, so the straps reach into the neighbour
    sheet.box("m1", -0.3, plan.rails_n[0], STRAP, plan.rails_n[-1] + TAP)
    sheet.box("m1", -0.3, plan.rails_p[0], STRAP, plan.rails_p[-1] + TAP)
    # well and thick oxide run past the cell's sides, where they merge with the neighbours'
    sheet.box("nwell", -WELL_ENCLOSURE, plan.well_bottom, width + WELL_ENCLOSURE, plan.well_top)
    sheet.box("tgo", -TGO_ENCLOSURE, -TGO_ENCLOSURE, width + TGO_ENCLOSURE, plan.well_top)
    # lower shield to its rail; the upper shield comes down a stub
    for x in (3.0, width - 3.0):
        sheet.stack(x, plan.bus["VSS_LOW"], 1, 3)


def tail_rows(sheet, plan, sizes, kind):
    """The tail block: ABBA and BAAB rows, sources on the rail below, drains on two tracks."""
    edges = plan.n_tail_edges if kind == "n" else plan.p_tail_edges
    patterns = NMOS_TAIL_ROWS if kind == "n" else PMOS_TAIL_ROWS
    rail_net, bias, name = ("VSS", "VL", "xtn1") if kind == "n" else ("VDD", "VH", "xtp1")
    width, length = sizes[name][:2]
    first, second = ("TN1", "TN2") if kind == "n" else ("TP1", "TP2")
    bias_x = LEFT_BIAS if kind == "n" else RIGHT_BIAS
    block = 2 * (active_width(length, 1) + ISLAND_GAP) + active_width(length, 4)
    ys = defaultdict(list)
    for edge, (a, b) in zip(edges, patterns):
        row = Row(sheet, sizes, kind, edge, +1, width, rail_net, {first: 3, second: 5}, {bias: 0})
        row.x = (PITCH - block) / 2 - DEVICE_GAP
        row.group(name, [([a, rail_net, b, rail_net, a], [bias] * 4)], rail_net, DEVICE_GAP)
        row.finish()
        ys[first].append(row.reach_track(first, LEFT_COLUMN))
        ys[second].append(row.reach_track(second, RIGHT_COLUMN))
        ys[bias].append(row.reach_bar(bias, bias_x))
        row.draw_wires()
    return ys


def tail_columns(sheet, plan, ys_n, ys_p, low, high):
    ys_n["TN1"].append(low.reach_track("TN1", LEFT_COLUMN))
    ys_n["TN2"].append(low.reach_track("TN2", RIGHT_COLUMN))
    ys_p["TP1"].append(high.reach_track("TP1", LEFT_COLUMN))
    ys_p["TP2"].append(high.reach_track("TP2", RIGHT_COLUMN))
    for ys, x in ((ys_n["TN1"], LEFT_COLUMN), (ys_n["TN2"], RIGHT_COLUMN),
                  (ys_p["TP1"], LEFT_COLUMN), (ys_p["TP2"], RIGHT_COLUMN)):
        sheet.stub(x, min(ys), max(ys))
    sheet.stub(LEFT_BIAS, plan.m5["VL"], max(ys_n["VL"]))
    sheet.square("v4", LEFT_BIAS, plan.m5["VL"], VIA)
    sheet.stub(RIGHT_BIAS, min(ys_p["VH"]), max(ys_p["VH"]))
    sheet.square("v4", RIGHT_BIAS, plan.m5["VH"], VIA)


SMALL_N_TRACKS = {"DN1": 0, "SN1": 1, "DN2": 2, "SN2": 3, "TN1": 4, "TN2": 5, "SP1": 6, "SP2": 7, "IOP": 8, "ION": 9}
SMALL_P_TRACKS = {"DP1": 0, "SP1": 1, "DP2": 2, "SP2": 3, "TP1": 4, "TP2": 5, "SN1": 6, "SN2": 7, "IOP": 8, "ION": 9}
SMALL_N_BARS = {"INP": 0, "INN": 1, "ENB": 2, "EN": 3, "VDD": 4}
SMALL_P_BARS = {"INP": 0, "INN": 1, "ENB": 2, "EN": 3, "VSS": 4}
CHANNEL_STUBS = ["EN", "ENB", "VDD", "VSS", "SN1", "SN2", "SP1", "SP2"]


def tail_cell(kit, plan, sizes, name):
    """A cell of the row with its frame and both stacks of tails drawn."""
    sizes = sizes[name]
    sheet = Sheet(kit, name)
    frame(sheet, plan, PITCH)
    return sheet, sizes, tail_rows(sheet, plan, sizes, "n"), tail_rows(sheet, plan, sizes, "p")


def channel(kit, plan, sizes):
    sheet, sizes, ys_n, ys_p = tail_cell(kit, plan, sizes, "amux_channel")

    # PMOS switches, parkers, inverter, pair and transfer gate, mirrored towards the bus
    high = Row(sheet, sizes, "p", plan.small_p, -1, plan.p_small, "VDD", SMALL_P_TRACKS, SMALL_P_BARS)
    high.add(4.0, "xsp1", ["TP1", "SP1"], ["ENB"])
    high.add(None, "xkp1", ["SP1", "VDD"], ["EN"], gap=ISLAND_GAP)
    high.add(None, "xinvp", ["VDD", "ENB"], ["EN"])
    drain_p1 = high.add(None, "xdp1", ["IOP", "DP1"], ["ENB"])
    high.add(None, "xgpp", ["SP1", "SP2"], ["VSS"])
    high.group("xmp1", [(["DP1", "SP1"], ["INP"]),
                        (["SP2", "DP2", "SP2"], ["INN"] * 2),
                        (["SP1", "DP1", "SP1"], ["INP"] * 2),
                        (["SP2", "DP2", "SP2"], ["INN"] * 2),
                        (["SP1", "DP1"], ["INP"])], "VDD", DEVICE_GAP)
    drain_p2 = high.add(None, "xdp2", ["DP2", "ION"], ["ENB"])
    high.add(None, "xgnp", ["SN1", "SN2"], ["VSS"])
    high.add(None, "xkp2", ["VDD", "SP2"], ["EN"])
    high.add(None, "xsp2", ["SP2", "TP2"], ["ENB"], gap=ISLAND_GAP)
    high.finish()

    # NMOS switches, parkers, inverter, pair and transfer gate; the drain switches sit under the PMOS ones
    low = Row(sheet, sizes, "n", plan.small_n, +1, plan.n_small, "VSS", SMALL_N_TRACKS, SMALL_N_BARS)
    low.add(4.0, "xsn1", ["TN1", "SN1"], ["EN"])
    low.add(None, "xkn1", ["SN1", "VSS"], ["ENB"], gap=ISLAND_GAP)
    low.add(None, "xinvn", ["VSS", "ENB"], ["EN"])
    low.add(drain_p1.x, "xdn1", ["IOP", "DN1"], ["EN"])
    transfer_n = low.add(None, "xgnn", ["SN1", "SN2"], ["VDD"])
    low.group("xmn1", [(["DN1", "SN1"], ["INP"]),
                       (["SN2", "DN2", "SN2"], ["INN"] * 2),
                       (["SN1", "DN1"], ["INP"])], "VSS", DEVICE_GAP)
    pair_n = low.devices[-4]
    low.add(drain_p2.x, "xdn2", ["DN2", "ION"], ["EN"])
    low.add(None, "xgpn", ["SP1", "SP2"], ["VDD"])
    low.add(None, "xkn2", ["VSS", "SN2"], ["ENB"])
    low.add(None, "xsn2", ["SN2", "TN2"], ["EN"], gap=ISLAND_GAP)
    low.finish()

    tail_columns(sheet, plan, ys_n, ys_p, low, high)

    # bus stubs straight through both drain switches, the rest over the long NMOS transfer gate
    stubs = {net: transfer_n.poly_x[0][0] + 0.6 + STUB_PITCH * i for i, net in enumerate(CHANNEL_STUBS)}
    stubs["IOP"] = drain_p1.strip_x[0]
    stubs["ION"] = drain_p2.strip_x[1]
    stubs["INP"] = pair_n.strip_x[0]
    stubs["INN"] = pair_n.strip_x[0] + 1.2
    spread(stubs)
    bus = plan.bus
    for net in ("IOP", "ION", "SN1", "SN2", "SP1", "SP2"):
        x = stubs[net]
        sheet.stub(x, low.reach_track(net, x), high.reach_track(net, x))
        if net in bus:
            sheet.square("v3", x, bus[net], VIA)
    for net in ("INP", "INN", "ENB", "EN"):
        x = stubs[net]
        sheet.stub(x, low.reach_bar(net, x), high.reach_bar(net, x))
    # the enable also runs down over the Metal5 enable lines, where the row picks its own
    sheet.stub(stubs["EN"], plan.m5["EN0"] - 0.5, low.bar_y("EN"))
    x = stubs["VDD"]
    sheet.stub(x, low.reach_bar("VDD", x), high.rail)
    sheet.stack(x, high.rail, 1, 4)
    x = stubs["VSS"]
    sheet.stub(x, bus["VSS_LOW"], high.reach_bar("VSS", x))
    sheet.square("v3", x, bus["VSS_LOW"], VIA)
    sheet.square("v3", x, bus["VSS_HIGH"], VIA)

    low.draw_wires()
    high.draw_wires()
    return sheet, stubs


IDLE_N_TRACKS = {"SN1": 0, "SN2": 1, "VDD": 2, "TN1": 3, "TN2": 4, "ANY": 5, "IDLE": 6, "IDLEB": 7}
IDLE_P_TRACKS = {"SP1": 0, "SP2": 1, "VSS": 2, "TP1": 3, "TP2": 4, "ANY": 5, "IDLE": 6, "IDLEB": 7}
IDLE_N_BARS = {"VM": 0, "IDLE": 1, "IDLEB": 2, "ANY": 3, "PD": 0, **{f"EN{k}": 0 for k in range(8)}}
IDLE_P_BARS = {"VM": 0, "IDLEB": 1, "ANY": 2, "VH": 3}
IDLE_STUBS = ["IDLE", "IDLEB", "ANY", "VDD", "VSS"]
IDLE_LANE = 40.0


def idle(kit, plan, sizes):
    sheet, sizes, ys_n, ys_p = tail_cell(kit, plan, sizes, "amux_idle")

    # NMOS followers and tail switches, the wired NOR and the NMOS inverter halves
    low = Row(sheet, sizes, "n", plan.small_n, +1, plan.n_small, "VSS", IDLE_N_TRACKS, IDLE_N_BARS)
    low.add(4.0, "xsn1", ["TN1", "SN1"], ["IDLE"])
    low.group("xmn1", [(["VDD", "SN1"], ["VM"]),
                       (["SN2", "VDD", "SN2"], ["VM"] * 2),
                       (["SN1", "VDD"], ["VM"])], "VSS", DEVICE_GAP)
    pair_n = low.devices[-4]
    low.add(None, "xsn2", ["SN2", "TN2"], ["IDLE"])
    low.add(None, "xi2n", ["IDLE", "VSS"], ["IDLEB"])
    low.add(None, "xi1n", ["VSS", "IDLEB"], ["ANY"])
    pull_downs = [low.add(None, f"xpd{k}", ["ANY", "VSS"], [f"EN{k}"]) for k in range(8)]
    sleep = low.add(None, "xpd8", ["ANY", "VSS"], ["PD"])
    low.finish()

    # PMOS followers and tail switches, the inverter halves and the pull-up
    high = Row(sheet, sizes, "p", plan.small_p, -1, plan.p_small, "VDD", IDLE_P_TRACKS, IDLE_P_BARS)
    high.add(4.0, "xsp1", ["TP1", "SP1"], ["IDLEB"])
    high.group("xmp1", [(["VSS", "SP1"], ["VM"]),
                        (["SP2", "VSS", "SP2"], ["VM"] * 2),
                        (["SP1", "VSS", "SP1"], ["VM"] * 2),
                        (["SP2", "VSS", "SP2"], ["VM"] * 2),
                        (["SP1", "VSS"], ["VM"])], "VDD", DEVICE_GAP)
    high.add(None, "xsp2", ["SP2", "TP2"], ["IDLEB"])
    high.add(None, "xi1p", ["IDLEB", "VDD"], ["ANY"])
    high.add(None, "xi2p", ["VDD", "IDLE"], ["IDLEB"])
    pull_up = high.add(None, "xpu", ["ANY", "VDD"], ["VH"])
    high.finish()

    tail_columns(sheet, plan, ys_n, ys_p, low, high)

    # follower gates, up to VM over the NMOS tails
    x = pair_n.strip_x[0]
    sheet.stub(x, plan.m5["VM"], high.reach_bar("VM", x))
    low.reach_bar("VM", x)
    sheet.square("v4", x, plan.m5["VM"], VIA)

    # each pull-down gate down to its own enable line
    for k, device in enumerate(pull_downs):
        x = sum(device.poly_x[0]) / 2
        sheet.stub(x, plan.m5[f"EN{k}"], low.reach_bar(f"EN{k}", x))
        sheet.square("v4", x, plan.m5[f"EN{k}"], VIA)

    # the power-down gate gets a pad of its own for the port label
    x = sum(sleep.poly_x[0]) / 2
    y = low.reach_bar("PD", x)
    sheet.stub(x, y - 0.6, y + 0.6)

    # pull-up gate up to VH
    x = sum(pull_up.poly_x[0]) / 2
    sheet.stub(x, high.reach_bar("VH", x), plan.m5["VH"])
    sheet.square("v4", x, plan.m5["VH"], VIA)

    # the NOR output, the inverters and the supplies of the follower drains, in a lane past the devices
    stubs = {net: IDLE_LANE + STUB_PITCH * i for i, net in enumerate(IDLE_STUBS)}
    stubs["VM"] = pair_n.strip_x[0]
    spread(stubs)
    spread({k: sum(device.poly_x[0]) / 2 for k, device in enumerate(pull_downs)})
    for net in ("IDLE", "IDLEB", "ANY"):
        x = stubs[net]
        ys = [low.reach_track(net, x), high.reach_track(net, x)]
        ys += [row.reach_bar(net, x) for row in (low, high) if net in row.bar_x]
        sheet.stub(x, min(ys), max(ys))
    x = stubs["VDD"]
    sheet.stub(x, low.reach_track("VDD", x), high.rail)
    sheet.stack(x, high.rail, 1, 4)

    # the PMOS follower drains down to the ground lines
    x = stubs["VSS"]
    sheet.stub(x, plan.bus["VSS_LOW"], high.reach_track("VSS", x))
    sheet.square("v3", x, plan.bus["VSS_LOW"], VIA)
    sheet.square("v3", x, plan.bus["VSS_HIGH"], VIA)

    low.draw_wires()
    high.draw_wires()
    return sheet, sum(sleep.poly_x[0]) / 2, low.bar_y("PD")


def bus_lines(sheet, plan, x1, x2):
    for y in plan.bus.values():
        sheet.hline(3, x1, x2, y, plan.bus_width)


def m5_lines(sheet, plan, x1, x2):
    for y in plan.m5.values():
        sheet.hline(5, x1, x2, y, plan.m5_width)


def sizes_all():
    sizes = {}
    for name in ("amux_channel", "amux_idle"):
        sizes.update(read_sizes(os.path.join(SPICE, f"{name}.sp")))
    return sizes


END_WIDTH = 11.0


def row_end(kit, plan, sizes, name, inner):
    """Dummies that give the outer channel the same neighbours as an inner one, 1 um from its side."""
    channel = sizes["amux_channel"]
    sheet = Sheet(kit, name)
    frame(sheet, plan, END_WIDTH)
    rows = [("n", edge, +1, "xtn1", plan.n_tail, "VSS") for edge in plan.n_tail_edges]
    rows += [("n", plan.small_n, +1, "xmn1", plan.n_small, "VSS"), ("p", plan.small_p, -1, "xmp1", plan.p_small, "VDD")]
    rows += [("p", edge, +1, "xtp1", plan.p_tail, "VDD") for edge in plan.p_tail_edges]
    for kind, edge, up, device, depth, rail_net in rows:
        x = 1.0 if inner == "left" else END_WIDTH - 1.0 - active_width(channel[device][1], 1)
        row = Row(sheet, channel, kind, edge, up, depth, rail_net, {}, {})
        row.add(x, device, [rail_net] * 2, [rail_net], dummy=True)
        row.finish()
    # shield down to the VSS strap
    sheet.stack(0.2, plan.m5["SHIELD"], 1, 5)
    return sheet


def array(kit, plan, sizes):
    cell, stubs = channel(kit, plan, sizes)
    spare, sleep_x, sleep_y = idle(kit, plan, sizes)
    left = row_end(kit, plan, sizes, "amux_array_left", "right")
    right = row_end(kit, plan, sizes, "amux_array_right", "left")
    top = Sheet(kit, "amux_array")
    order = ["left", 0, 1, 2, 3, "idle", 4, 5, 6, 7, "right"]
    x = 0.0
    places = {}
    for item in order:
        child = {"left": left, "right": right, "idle": spare}.get(item, cell)
        top.place(child.cell, x, 0)
        places[item] = x
        x += END_WIDTH if item in ("left", "right") else PITCH
    length = x
    bus_lines(top, plan, 0, length)
    m5_lines(top, plan, 0, length)

    middle = (plan.small_n + plan.small_p) / 2
    for k in range(8):
        x0 = places[k]
        top.square("v4", x0 + stubs["EN"], plan.m5[f"EN{k}"], VIA)
        top.label(4, f"INP{k}", x0 + stubs["INP"], middle)
        top.label(4, f"INN{k}", x0 + stubs["INN"], middle)
        top.label(5, f"EN{k}", x0 + stubs["EN"], plan.m5[f"EN{k}"])
    for net in ("IOP", "ION"):
        top.label(3, net, length / 2, plan.bus[net])
    for net in ("VM", "VL", "VH"):
        top.label(5, net, length / 2, plan.m5[net])
    top.label(4, "PD", places["idle"] + sleep_x, sleep_y)
    top.label(1, "VSS", places[0] + 0.2, plan.rails_n[0] + 0.3)
    top.label(1, "VDD", places[0] + 0.2, plan.rails_p[0] + 0.3)
    return top, length


def main():
    kit, path = open_kit("amux_array.py")
    sizes = sizes_all()
    plan = Plan(sizes)
    top, length = array(kit, plan, sizes)
    kit.write(path)
    print(f"amux_array: {length:.2f} x {plan.top:.2f} um, 8 channels and the idle set at {PITCH:g} um, "
          f"{len(kit.cache)} PCell variants -> {path}")


if __name__ == "__main__":
    main()
