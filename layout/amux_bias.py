"""Transistor layout of amux_bias, drawn with the SG13G2 kit's PCells."""

import os

from drawing import (BAR_PITCH, DEVICE_GAP, MIM_PLATE, PAD, SPICE, TAP, TAP_GAP, TGO_ENCLOSURE, VIA, WELL_ENCLOSURE,
                     Row, Sheet, open_kit, read_sizes, spread)

# floorplan (um)
CHANNEL = 1.8            # between the NMOS bars and the PMOS bars
BLOCK_X = 0.0
PLATE_SPACE = 1.0
TAB_CLEAR = MIM_PLATE + PLATE_SPACE + 0.3
CAP_GAP = 2.0            # between the Metal5 plates of neighbouring caps

# the divider's strips (um)
SEGMENTS = 6
STRIP_PITCH = 1.4        # Sal.b between the SalBlock of neighbouring strips
STRIP_CENTRE = 0.25
HEAD = 0.28              # from the body's end to the centre of its contact head
JUMPER = 1.0             # from a head to its jumper
WIRE = 0.3

# Metal4 columns, and a fraction along a cap for the ones that end on it
LANE_PITCH = 1.2
CAP_STUB, CAP_TAB = 1 / 3, 2 / 3

N_TRACKS = {"IBIAS": 0, "NB": 1, "VHT": 2, "VHA": 3, "VH": 4, "VCP": 5, "PDN": 6, "VCN": 7, "VL": 8, "XN": 9,
            "VM": 10}
N_BARS = {"IBIAS": 0, "NB": 1, "PD": 2, "PDN": 3, "VL": 4, "VCN": 5}
P_TRACKS = {"XP": 0, "VHT": 1, "VHA": 2, "VL": 3, "VCN": 4, "VH": 5, "VCP": 6, "PDN": 7, "VMT": 8}
P_BARS = {"VHT": 0, "VHA": 1, "PD": 2, "PDN": 3, "VCP": 4, "VH": 5}

# mirror groups: device, drain, gate, and the order of the drain strips, common centroid
N_MIRROR = [("xref", "IBIAS", "IBIAS"), ("xth1", "VHT", "NB"), ("xha1", "VHA", "NB"), ("xph1", "VH", "NB"),
            ("xpc1", "VCP", "NB")]
N_ORDER = [0, 1, 2, 3, 4, 3, 2, 1, 0]
P_MIRROR = [("xth2", "VHT", "VHT"), ("xha2", "VHA", "VHA"), ("xnl1", "VL", "VHA"), ("xnc1", "VCN", "VHA")]
P_ORDER = [0, 1, 2, 3, 2, 1, 0]

# wide devices drawn as fingers
FINGERS = {"xnl2": 4, "xph2": 4, "xmtop": 2}


def split(sizes, name, fingers):
    width, length, count, model = sizes[name]
    sizes[name] = (width * count / fingers, length, fingers, model)


def mirror(sizes, unit_name, members, order, rail):
    """Strips and gates of a mirror in unit fingers, two fingers on each drain strip."""
    centre = members[order[len(order) // 2]][0]
    unit = sizes[centre][0] * sizes[centre][2] / (2 * order.count(order[len(order) // 2]))
    length, model = sizes[centre][1], sizes[centre][3]
    for index, (name, _, _) in enumerate(members):
        width, other_length = sizes[name][0] * sizes[name][2], sizes[name][1]
        if abs(width - unit * 2 * order.count(index)) > 1e-6 or other_length != length:
            raise RuntimeError(f"{name} is not {2 * order.count(index)} fingers of {unit} um / {length} um")
    sizes[unit_name] = (unit, length, 1, model)
    strips, gates = [rail], []
    for index in order:
        _, drain, gate = members[index]
        strips += [drain, rail]
        gates += [gate] * 2
    return strips, gates


def divider(sheet, x, top, length):
    """xrm1 and xrm2 as straight rppd strips, interleaved, a dummy strip at each end.

    Strip 0 is a dummy, xrm1 takes the odd strips from the left and xrm2 the even ones from the right,
    so both ends of the divider and its middle are at the top. Returns the x of the VMT end, the VM join
    and the VSS end, and the dummies' x.
    """
    pcell = sheet.kit.cell("rppd", w=0.5, l=length, b="0")
    bottom = top - 2 * HEAD - length
    count = 2 * SEGMENTS + 2
    xs = [x + STRIP_PITCH * k + STRIP_CENTRE for k in range(count)]
    for k in range(count):
        sheet.place(pcell, x + STRIP_PITCH * k, bottom + HEAD)
    upper = xs[1:-1:2]
    lower = xs[-2:0:-2]

    # series joins: xrm1 on Metal1, xrm2 on Metal2, alternating between the bottom and the top ends
    for strips, metal in ((upper, 1), (lower, 2)):
        for k, (a, b) in enumerate(zip(strips, strips[1:])):
            outward = -1 if k % 2 == 0 else 1
            head = bottom if k % 2 == 0 else top
            level = head + outward * JUMPER
            for end in (a, b):
                if metal == 2:
                    sheet.square("v1", end, head, VIA)
                sheet.box(f"m{metal}", end - WIRE / 2, head - outward * WIRE / 2, end + WIRE / 2, level)
            sheet.box(f"m{metal}", min(a, b) - WIRE / 2, level - WIRE / 2, max(a, b) + WIRE / 2, level + WIRE / 2)

    # dummies: both heads strapped over the body
    for end in (xs[0], xs[-1]):
        sheet.box("m1", end - WIRE / 2, bottom, end + WIRE / 2, top)
    join = (upper[-1] + lower[0]) / 2
    sheet.box("m1", upper[-1], top - 0.15, lower[0], top + 0.15)
    return upper[0], join, lower[-1], (xs[0], xs[-1])


def bias(kit, sizes):
    sheet = Sheet(kit, "amux_bias")
    for name, fingers in FINGERS.items():
        split(sizes, name, fingers)
    n_strips, n_gates = mirror(sizes, "mirror_n", N_MIRROR, N_ORDER, "VSS")
    p_strips, p_gates = mirror(sizes, "mirror_p", P_MIRROR, P_ORDER, "VDD")
    n_depth = max(sizes[name][0] for name in ("xnl3", "xnl2", "mirror_n"))
    p_depth = max(sizes[name][0] for name in ("xph3", "xph2", "mirror_p", "xmtop"))

    # NMOS row: the mirror, the pass switch, power-down pulls, the VL branch
    edge_n = TAP + TAP_GAP + n_depth
    low = Row(sheet, sizes, "n", edge_n, +1, n_depth, "VSS", N_TRACKS, N_BARS)
    low.x = BLOCK_X + 1.0 - DEVICE_GAP
    low.group("mirror_n", [(n_strips, n_gates)], "VSS", DEVICE_GAP)
    gate_pass = low.add(None, "xpass", ["IBIAS", "NB"], ["PDN"])
    off_nb = low.add(None, "xoffnb", ["NB", "VSS"], ["PD"])
    inverter_n = low.add(None, "xinvn", ["VSS", "PDN"], ["PD"])
    off_cn = low.add(None, "xoffcn", ["VCN", "VSS"], ["PD"])
    low.add(None, "xoffl", ["VSS", "VL"], ["PD"])
    off_vm = low.add(None, "xoffm", ["VM", "VSS"], ["PD"])
    weak_n = low.add(None, "xnc2", ["VCN", "VSS"], ["VCN"])
    low.add(None, "xnl2", ["XN", "VL"] * 2 + ["XN"], ["VCN"] * 4)
    low.group("xnl3", [(["VSS", "XN"] * 2, ["VL"] * 3)], "VSS", DEVICE_GAP)
    low.finish()

    # PMOS row in the VDD well, rail above
    edge_p = low.outer() + CHANNEL + BAR_PITCH * max(P_BARS.values()) + 0.6
    high = Row(sheet, sizes, "p", edge_p, -1, p_depth, "VDD", P_TRACKS, P_BARS)
    high.x = BLOCK_X + 1.0 - DEVICE_GAP
    high.group("mirror_p", [(p_strips, p_gates)], "VDD", DEVICE_GAP)
    high.add(None, "xoffht", ["VHT", "VDD"], ["PDN"])
    high.add(None, "xoffha", ["VDD", "VHA"], ["PDN"])
    high.add(None, "xinvp", ["PDN", "VDD"], ["PD"])
    high.add(None, "xmtop", ["VDD", "VMT", "VDD"], ["PD"] * 2)
    high.add(None, "xoffcp", ["VCP", "VDD"], ["PDN"])
    high.add(None, "xoffh", ["VDD", "VH"], ["PDN"])
    weak_p = high.add(None, "xpc2", ["VCP", "VDD"], ["VCP"])
    high.add(None, "xph2", ["XP", "VH"] * 2 + ["XP"], ["VCP"] * 4)
    high.group("xph3", [(["VDD", "XP"] * 2 + ["VDD"], ["VH"] * 4)], "VDD", DEVICE_GAP)
    high.finish()
    right = max(low.x, high.x) + 1.0

    # rails, well and thick oxide
    sheet.tap_rail("n", BLOCK_X, low.rail - TAP / 2, right - BLOCK_X)
    sheet.tap_rail("p", BLOCK_X, high.rail - TAP / 2, right - BLOCK_X)
    well_top = high.rail + TAP / 2 + WELL_ENCLOSURE
    sheet.box("nwell", BLOCK_X - WELL_ENCLOSURE, edge_p - WELL_ENCLOSURE, right + WELL_ENCLOSURE, well_top)
    sheet.box("tgo", BLOCK_X - TGO_ENCLOSURE, low.rail - TAP / 2 - TGO_ENCLOSURE, right + TGO_ENCLOSURE,
              well_top)

    # decoupling of the PMOS lines above the well, top plates on VDD
    side = sizes["xcht"][0]
    mim_bottom = high.rail + TAB_CLEAR
    upper_caps = {}
    for k, (name, net) in enumerate((("xcht", "VHT"), ("xcha", "VHA"), ("xch", "VH"))):
        if sizes[name][0] != side:
            raise RuntimeError(f"{name} is not {side} um square like xcht")
        upper_caps[net] = sheet.capacitor(BLOCK_X + MIM_PLATE + k * (side + 2 * MIM_PLATE + CAP_GAP),
                                          mim_bottom, side)

    # VM decoupling, the divider and VL decoupling below the NMOS rail, bottom plates on VSS
    mim_top = low.rail - TAP / 2
    side_vm, side_vl = sizes["xcm"][0], sizes["xcl"][0]
    cap_vm = sheet.capacitor(BLOCK_X + MIM_PLATE, mim_top - side_vm, side_vm)
    vm_tab = (cap_vm.right + TAB_CLEAR, mim_top - 3.0)
    strips_x = vm_tab[0] + 2.0
    length = sizes["xrm1"][1] / SEGMENTS
    if sizes["xrm2"][:2] != sizes["xrm1"][:2]:
        raise RuntimeError("xrm1 and xrm2 differ")
    head_top = low.rail - TAP / 2 - 2.5
    x_vmt, x_join, x_ground, dummies = divider(sheet, strips_x, head_top, length)
    res_right = strips_x + STRIP_PITCH * (2 * SEGMENTS + 1) + 0.7
    cap_vl = sheet.capacitor(res_right + CAP_GAP + MIM_PLATE, mim_top - side_vl, side_vl)

    # Metal4 columns: the short lines side by side past the mirror, the cap lines under their caps
    lane = gate_pass.x - DEVICE_GAP / 2
    stubs = {net: lane + LANE_PITCH * k for k, net in enumerate(("IBIAS", "NB", "PDN", "PD", "VCN", "VCP"))}
    stubs["VL"] = cap_vl.left + side_vl * CAP_STUB
    stubs["VMT"] = x_vmt
    taps = {}
    for net, cap in upper_caps.items():
        stubs[net] = cap.left + side * CAP_STUB
        taps[net] = cap.left + side * CAP_TAB
    grounds = [cap.left + (cap.right - cap.left) * fraction for cap in (cap_vm, cap_vl) for fraction in (0.1, 0.5, 0.9)]
    spread(stubs)
    spread({**{net: stubs[net] for net in upper_caps}, **{f"VDD {net}": x for net, x in taps.items()}})
    spread({"VMT": stubs["VMT"], **{f"VSS {k}": x for k, x in enumerate(grounds)}})

    # lines between the rows, each on one stub through every track and bar that it has
    spans = {}
    for net in ("IBIAS", "NB", "PDN", "PD", "VCN", "VCP", "VL", "VHT", "VHA", "VH"):
        x = stubs[net]
        ys = []
        for row in (low, high):
            if net in row.tracks and row.track_x.get(net):
                ys.append(row.reach_track(net, x))
            if net in row.bars and row.bar_x.get(net):
                ys.append(row.reach_bar(net, x))
        if net in upper_caps:
            ys.append(upper_caps[net].bottom + 1.0)
            sheet.square("v4", x, ys[-1], VIA)
        if net == "VL":
            ys.append(cap_vl.top + TAB_CLEAR)
            sheet.top_plate_tap(cap_vl, x, ys[-1])
        sheet.stub(x, min(ys), max(ys))
        # a track just inside the edge and a bar just outside it leave a notch between their Metal3 pads
        ys.sort()
        for y1, y2 in zip(ys, ys[1:]):
            if y2 - y1 < 1.0:
                sheet.box("m3", x - PAD / 2, y1, x + PAD / 2, y2)
        spans[net] = (min(ys) + max(ys)) / 2

    # VDD onto the upper top plates, VSS onto the lower bottom plates
    for net, cap in upper_caps.items():
        sheet.top_plate_tap(cap, taps[net], high.rail)
        sheet.stack(taps[net], high.rail, 1, 4)
    for x in grounds:
        sheet.stack(x, low.rail, 1, 5)

    # divider: VMT from xmtop down to the first strip, its far end and the dummies up to the VSS rail
    x = stubs["VMT"]
    sheet.stub(x, head_top, high.reach_track("VMT", x))
    sheet.stack(x, head_top, 1, 4)
    for x in (x_ground, *dummies):
        sheet.box("m1", x - WIRE / 2, head_top, x + WIRE / 2, low.rail)

    # VM from the join over to the top plate of xcm
    y_vm = head_top + 2 * JUMPER
    sheet.box("m1", x_join - WIRE / 2, head_top, x_join + WIRE / 2, y_vm + 0.2)
    sheet.stack(x_join, y_vm, 1, 3)
    sheet.box("m3", vm_tab[0] - 0.2, y_vm - 0.2, x_join + 0.2, y_vm + 0.2)
    sheet.box("m3", vm_tab[0] - 0.2, vm_tab[1] - 0.2, vm_tab[0] + 0.2, y_vm + 0.2)
    sheet.top_plate_tap(cap_vm, *vm_tab)
    sheet.square("v3", *vm_tab, VIA)

    # VM's power-down pull, from its drain track down to the VM wire
    x = off_vm.strip_x[0]
    sheet.stub(x, y_vm, low.reach_track("VM", x))
    sheet.square("v3", x, y_vm, VIA)
    sheet.box("m3", min(x, vm_tab[0]) - 0.2, y_vm - 0.2, max(x, x_join) + 0.2, y_vm + 0.2)

    low.draw_wires()
    high.draw_wires()

    # ports
    sheet.label(1, "VSS", BLOCK_X + 0.5, low.rail)
    sheet.label(1, "VDD", BLOCK_X + 0.5, high.rail)
    for net in ("IBIAS", "VL", "VH", "VHT", "PD"):
        sheet.label(4, net, stubs[net], spans[net])
    sheet.label(3, "VM", (vm_tab[0] + x_join) / 2, y_vm)
    return sheet


def main():
    kit, path = open_kit("amux_bias.py")
    sizes = read_sizes(os.path.join(SPICE, "amux_bias.sp"))["amux_bias"]
    box = bias(kit, sizes).cell.dbbox()
    kit.write(path)
    print(f"amux_bias: {box.width():.2f} x {box.height():.2f} um, {len(kit.cache)} PCell variants -> {path}")


if __name__ == "__main__":
    main()
