"""Transistor layout of amux_tia, drawn with the SG13G2 kit's PCells."""

import os

from drawing import (BAR_PITCH, DEVICE_GAP, MIM_PLATE, SPICE, TAP, TAP_GAP, TGO_ENCLOSURE, VIA, WELL_ENCLOSURE,
                     Row, Sheet, open_kit, read_sizes)

# kit rule values (um)
WELL_SPACE = 6.0         # NW.b1, and NBL.c between the nBuLay that the kit derives from both wells

# floorplan (um)
N_DEPTH, PAIR_DEPTH, P_DEPTH = 18.75, 15.0, 27.5
CHANNEL = 1.8            # between the NMOS bars and the pair's bars
BLOCK_X = 35.0           # left end of the transistor rows, right of Cc
PLATE_SPACE = 1.0
TIE_OFFSET = 1.0         # from a source row's gate edge to the tie past its bars

N_TRACKS = {"OUT": 0, "k1": 1, "k2": 2, "d1": 3, "x1": 4}
N_BARS = {"vcas": 0, "d1": 1, "x1": 2, "PD": 3}
PAIR_TRACKS = {"d1": 0, "x1": 1}
PAIR_BARS = {"IN": 0, "VM": 1}
P1_TRACKS = {"OUT": 0, "tail": 1, "vcas": 2}
P2_TRACKS = {"OUT": 0}
P_BARS = {"VHT": 0}


def tap_rail(sheet, kind, x1, x2, row):
    sheet.tap_rail(kind, x1, row.rail - TAP / 2, x2 - x1)


def tia(kit, sizes):
    sheet = Sheet(kit, "amux_tia")

    # NMOS row: power-down clamp, output driver, mirror load, cascodes and cascode bias, VSS rail below
    edge_n = TAP + TAP_GAP + N_DEPTH
    low = Row(sheet, sizes, "n", edge_n, +1, N_DEPTH, "VSS", N_TRACKS, N_BARS)
    low.x = BLOCK_X + 1.0 - DEVICE_GAP
    clamp = low.add(None, "xoff", ["OUT", "VSS"], ["PD"])
    drive = low.add(None, "xdrv", ["VSS", "OUT"] * 4 + ["VSS"], ["x1"] * 8)
    low.group("xld1", [(["k1", "VSS", "k2", "VSS", "k1"], ["d1"] * 4)], "VSS", DEVICE_GAP)
    low.group("xcas1", [(["d1", "k1", "d1"], ["vcas"] * 2),
                        (["x1", "k2", "x1", "k2", "x1"], ["vcas"] * 4),
                        (["d1", "k1", "d1"], ["vcas"] * 2)], "VSS", DEVICE_GAP)
    cascodes = low.devices[-4:-1]
    low.add(None, "xcb2", ["vcas", "VSS"], ["vcas"])
    low.finish()
    n_right = low.x

    # input pair in a well of its own, tied to the tail, rail above
    edge_pair = low.outer() + CHANNEL + BAR_PITCH * max(PAIR_BARS.values()) + 0.6
    pair = Row(sheet, sizes, "p", edge_pair, -1, PAIR_DEPTH, "tail", PAIR_TRACKS, PAIR_BARS)
    pattern = ["d1", "tail", "x1", "tail"] * 2 + ["d1"]
    gates = ["IN", "VM", "VM", "IN"] * 2
    pair.x = cascodes[0].x - DEVICE_GAP
    pair.group("xin1", [(pattern, gates)], "tail", DEVICE_GAP)
    pair.finish()
    pair_left, pair_right = pair.devices[0].x, pair.x

    # PMOS rows in the VDD well, sharing the VDD rail between them
    tail_well_top = pair.rail + TAP / 2 + WELL_ENCLOSURE
    edge_p1 = tail_well_top + WELL_SPACE + WELL_ENCLOSURE + TIE_OFFSET + TAP
    high = Row(sheet, sizes, "p", edge_p1, -1, P_DEPTH, "VDD", P1_TRACKS, P_BARS)
    high.x = BLOCK_X + 1.0 - DEVICE_GAP
    high.add(None, "xsrc", ["VDD", "OUT"] * 4 + ["VDD"], ["VHT"] * 8)
    high.add(None, "xtail", ["VDD", "tail"] * 2 + ["VDD"], ["VHT"] * 4)
    bias = high.add(None, "xcb1", ["vcas", "VDD"], ["VHT"])
    high.finish()

    edge_p2 = high.rail + TAP / 2 + TAP_GAP + P_DEPTH
    top = Row(sheet, sizes, "p", edge_p2, +1, P_DEPTH, "VDD", P2_TRACKS, P_BARS)
    top.x = BLOCK_X + 1.0 - DEVICE_GAP
    top.add(None, "xsrc", ["VDD", "OUT"] * 4 + ["VDD"], ["VHT"] * 8)
    top.finish()
    right = max(n_right, high.x, top.x) + 1.0

    # rails, wells and thick oxide
    tap_rail(sheet, "n", BLOCK_X, right, low)
    tap_rail(sheet, "p", pair_left, pair_right, pair)
    tap_rail(sheet, "p", BLOCK_X, right, high)
    sheet.box("nwell", pair_left - WELL_ENCLOSURE, edge_pair - WELL_ENCLOSURE,
              pair_right + WELL_ENCLOSURE, tail_well_top)

    # The source rows are deeper than LU.a allows from the shared rail alone, so each gets a second
    # VDD tie past its bars, strapped to the rail at the left end.
    tie_low = edge_p1 - TIE_OFFSET - TAP
    tie_high = edge_p2 + TIE_OFFSET
    sheet.tap_rail("p", BLOCK_X, tie_low, right - BLOCK_X)
    sheet.tap_rail("p", BLOCK_X, tie_high, right - BLOCK_X)
    sheet.box("m1", BLOCK_X - 0.3, tie_low, BLOCK_X + 0.4, tie_high + TAP)
    sheet.box("nwell", BLOCK_X - WELL_ENCLOSURE, tie_low - WELL_ENCLOSURE,
              right + WELL_ENCLOSURE, tie_high + TAP + WELL_ENCLOSURE)
    sheet.box("tgo", BLOCK_X - TGO_ENCLOSURE, -TGO_ENCLOSURE, right + TGO_ENCLOSURE, tie_high + TAP + TGO_ENCLOSURE)

    # output: driver drains, both source rows and Cc's Metal5 plate, down the left side
    x_out = BLOCK_X + 0.4
    sheet.stub(x_out, low.reach_track("OUT", x_out), top.reach_track("OUT", x_out))
    high.reach_track("OUT", x_out)

    # VHT to both source rows, beside the output
    x_vht = drive.x + 1.5
    sheet.stub(x_vht, high.reach_bar("VHT", x_vht), top.reach_bar("VHT", x_vht))

    # first-stage nodes, from the cascode drains up to the pair's drains
    x_d1 = cascodes[0].strip_x[0]
    x_x1 = cascodes[1].strip_x[0]
    for net, x in (("d1", x_d1), ("x1", x_x1)):
        ys = [low.reach_track(net, x), low.reach_bar(net, x), pair.reach_track(net, x)]
        sheet.stub(x, min(ys), max(ys))

    # tail from xtail's drains down to the pair's rail and well
    x_tail = pair_right - 0.6
    sheet.stub(x_tail, pair.rail, high.reach_track("tail", x_tail))
    sheet.stack(x_tail, pair.rail, 1, 4)

    # cascode bias from xcb1 down to the cascode gates
    x_vcas = bias.strip_x[0]
    if x_vcas < pair_right + 1.0:
        x_vcas = pair_right + 1.0
    sheet.stub(x_vcas, low.reach_bar("vcas", x_vcas), high.reach_track("vcas", x_vcas))

    # Cc, left of the rows: Metal5 plate on OUT, TopMetal1 on k2
    side_cc = sizes["xcc"][0]
    cc = sheet.capacitor(BLOCK_X - 2.2 - MIM_PLATE - side_cc, low.track_y("k2") - 2.0, side_cc)
    y_plate = low.track_y("OUT") + 2.0
    sheet.box("m4", cc.right - 1.0, y_plate - 0.3, x_out, y_plate + 0.3)
    sheet.square("v4", cc.right - 0.7, y_plate, VIA)
    x_k2 = cc.right + MIM_PLATE + PLATE_SPACE + 0.3
    y_k2 = low.track_y("k2")
    sheet.top_plate_tap(cc, x_k2, y_k2)
    sheet.stack(x_k2, y_k2, 2, 4)
    low.track_x["k2"].append(x_k2)

    # Rf, one rppd folded once right of the rows, both ends at the bottom: IN on the left, FB on the right
    in_y = pair.bar_y("IN")
    res_x = right + 2.0
    sheet.place(kit.cell("rppd", w=1.0, l=sizes["xrf"][1], b="1"), res_x, in_y + 0.28)
    in_x, fb_x = res_x + 0.5, res_x + 1.68

    # input: the pair's IN bar out to Rf on Metal1, and under FB on Metal2 to Cf's top plate
    pair.bar_x["IN"].append(in_x)
    cf_side = sizes["xcf"][0]
    cf = sheet.capacitor(res_x + 6.0, in_y + 24.0, cf_side)
    x_cf = cf.left + cf_side / 2
    y_cf = cf.bottom - MIM_PLATE - PLATE_SPACE - 0.3
    sheet.top_plate_tap(cf, x_cf, y_cf)
    sheet.stack(x_cf, y_cf, 2, 4)
    y_in = in_y - 1.4
    sheet.stack(in_x - 0.8, in_y, 1, 2)
    sheet.box("m2", in_x - 1.0, y_in - 0.15, in_x - 0.6, in_y + 0.2)
    sheet.box("m2", in_x - 1.0, y_in - 0.15, x_cf + 0.2, y_in + 0.15)
    sheet.box("m2", x_cf - 0.2, y_in - 0.15, x_cf + 0.2, y_cf + 0.2)

    # FB: the other end of Rf up to Cf's Metal5 plate
    x_fb = cf.left + 0.7
    sheet.box("m1", fb_x - 0.48, in_y - 0.15, x_fb + 0.2, in_y + 0.15)
    sheet.box("m1", x_fb - 0.2, in_y - 0.15, x_fb + 0.2, cf.bottom + 1.2)
    sheet.stack(x_fb, cf.bottom + 1.0, 1, 5)

    # Cvm, right of Cf: Metal5 plate on VSS, TopMetal1 on VM
    vm_side = sizes["xcvm"][0]
    cvm = sheet.capacitor(cf.right + MIM_PLATE * 2 + 2.0, MIM_PLATE + 0.4, vm_side)
    sheet.box("m1", right - 1.0, low.rail - 0.13, cvm.left + 1.2, low.rail + 0.13)
    sheet.box("m1", cvm.left + 0.8, low.rail - 0.13, cvm.left + 1.2, cvm.bottom + 1.2)
    sheet.stack(cvm.left + 1.0, cvm.bottom + 1.0, 1, 5)
    y_vm = pair.bar_y("VM")
    x_vm = cvm.left - MIM_PLATE - PLATE_SPACE - 0.3
    sheet.top_plate_tap(cvm, x_vm, y_vm)
    sheet.stack(x_vm, y_vm, 3, 4)
    vm_start = pair_right + 0.3
    pair.bar_x["VM"] += [vm_start - 0.25, vm_start + 0.25]
    sheet.stack(vm_start, y_vm, 1, 3)
    sheet.box("m3", vm_start - 0.2, y_vm - 0.2, x_vm + 0.2, y_vm + 0.2)

    # one gate contact alone is under the Metal1 area rule
    x_pd = sum(clamp.poly_x[0]) / 2
    low.bar_x["PD"] += [x_pd - 0.6, x_pd + 0.6]

    low.draw_wires()
    pair.draw_wires()
    high.draw_wires()
    top.draw_wires()

    # ports
    sheet.label(1, "VSS", BLOCK_X + 0.5, low.rail)
    sheet.label(1, "VDD", BLOCK_X + 0.5, high.rail)
    sheet.label(4, "OUT", x_out, (edge_n + edge_p1) / 2)
    sheet.label(4, "VHT", x_vht, (high.bar_y("VHT") + top.bar_y("VHT")) / 2)
    sheet.label(1, "IN", in_x, in_y)
    sheet.label(3, "VM", x_vm - 2.0, y_vm)
    sheet.label(1, "FB", x_fb, in_y)
    sheet.label(1, "PD", x_pd, low.bar_y("PD"))
    return sheet, cvm.right + MIM_PLATE, tie_high + TAP + WELL_ENCLOSURE


def main():
    kit, path = open_kit("amux_tia.py")
    sizes = read_sizes(os.path.join(SPICE, "amux_tia.sp"))["amux_tia"]
    _, width, height = tia(kit, sizes)
    kit.write(path)
    print(f"amux_tia: {width:.2f} x {height:.2f} um, {len(kit.cache)} PCell variants -> {path}")


if __name__ == "__main__":
    main()
