import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import lo_driver  # noqa: E402

# switch row
# slot k holds one switch, centred at (k - 3.5) * PITCH. the order puts i and q on one centroid,
# and within each mixer s1 with s4 on the same centroid as s2 with s3
PITCH = 14.0
HALF = 5.25
ROW = ["i1", "q1", "i2", "q2", "q3", "i3", "q4", "i4"]
RF = {"1": "rf_p", "2": "rf_n", "3": "rf_p", "4": "rf_n"}
BB = {"1": "p", "2": "n", "3": "n", "4": "p"}

# each driver sits over or under the middle of its two switches, its gate routes in the gaps outside them
DRIVERS = {
    "drv_0": {"slot": 1, "side": 1, "flip": False, "lo": "lo_0", "gate_p": "i1", "gate_n": "i2",
              "vg_p": "vg_ip", "vg_n": "vg_in", "frz_up": "freeze", "frz_dn": "vss"},
    "drv_270": {"slot": 5, "side": 1, "flip": True, "lo": "lo_270", "gate_p": "q4", "gate_n": "q3",
                "vg_p": "vg_qp", "vg_n": "vg_qn", "frz_up": "vss", "frz_dn": "freeze"},
    "drv_90": {"slot": 2, "side": -1, "flip": False, "lo": "lo_90", "gate_p": "q1", "gate_n": "q2",
               "vg_p": "vg_qp", "vg_n": "vg_qn", "frz_up": "vss", "frz_dn": "freeze"},
    "drv_180": {"slot": 6, "side": -1, "flip": True, "lo": "lo_180", "gate_p": "i4", "gate_n": "i3",
                "vg_p": "vg_ip", "vg_n": "vg_in", "frz_up": "vss", "frz_dn": "freeze"},
}

# heights above the row's axis, mirrored below it
RING = (2.6, 3.4)
RF_BUS = (4.4, 6.4)
RF_FAR = (7.2, 9.2)
BB_BUSES = ["i_p", "i_n", "q_p", "q_n"]
BB_FIRST, BB_PITCH, BB_WIDTH = 10.0, 1.6, 1.0
DRIVER_Y = 17.4
RING_X = 62.0
DUMMY_W = 2.34
# source and drain strips over the PCell's 0.16 um Metal1, at its 0.51 um finger pitch: 0.29 um is the widest
# that leaves 0.22 um between strips (M1.e, for lines wider than 0.3 um over a run of more than 1 um) and still
# takes one 0.19 um via1 with 0.05 um on each side (V1.c1)
STRIP = 0.29


def slot_x(slot):
    return (slot - 3.5) * PITCH


def bb_bus(name):
    low = BB_FIRST + BB_BUSES.index(name) * BB_PITCH
    return low, low + BB_WIDTH


def side_frame(cell, side):
    """A frame drawing above the row's axis, or mirrored below it."""
    return kit.Frame(cell, kit.db.DCplxTrans(1.0, 0.0, side < 0, 0.0, 0.0))


def switch(cell, name, strap_side):
    """One switch with its gate strap, and its source and drain strips taken to the buses."""
    layout = cell.layout()
    mixer, index = name[0], name[1]
    centre = slot_x(ROW.index(name))
    device = kit.device(layout, "nmos", w="40u", l="0.13u", ng=20)
    kit.place(cell, device, centre - HALF, -1.0)

    # gate straps over and under the fingers, so that the rf and the baseband strips each cross one.
    # with one strap, the strips that crossed it were rf on some switches and baseband on others,
    # and the unequal gate coupling gave an im2 offset of several trim codes
    for side in (1, -1):
        strap = side_frame(cell, side)
        strap.rect("gatpoly", centre - 4.91, 1.13, centre + 4.91, 1.68)
        strap.cuts("cont", centre - 4.91, 1.18, centre + 4.91, 1.68)
        strap.rect("metal1", centre - 4.95, 1.22, centre + 4.95, 1.68)

    # the driven strap runs out into the gap where the driver's route lands
    strap = side_frame(cell, strap_side)
    route = gate_route_x(name)
    strap.rect("metal1", min(centre - 4.95, route - 0.5), 1.22, max(centre + 4.95, route + 0.5), 1.68)
    strap.via(route - 0.5, 1.22, route + 0.5, 1.68, "metal1", "metal2")

    # rf on the ten inner strips, baseband on the eleven others
    rf_net, bb_net = RF[index], f"{mixer}_{BB[index]}"
    rf_side = 1 if rf_net == "rf_p" else -1
    for strip in range(21):
        x = centre - HALF + 0.15 + 0.51 * strip
        left, right = x - STRIP / 2, x + STRIP / 2
        kit.rect(cell, "metal1", left, -1.0, right, 1.0)
        side = rf_side if strip % 2 else -rf_side
        net = rf_net if strip % 2 else bb_net
        bus = RF_BUS if net.startswith("rf") else bb_bus(net)
        lane = side_frame(cell, side)
        lane.via(left, 0.1, right, 0.95, "metal1", "metal2")
        lane.rect("metal2", left, 0.1, right, bus[1])
        lane.via(left, bus[0], right, bus[1], "metal2", "metal3")


def gate_route_x(name):
    """The gap beside a switch that its gate route comes down, on the side away from its driver's middle."""
    slot = ROW.index(name)
    for driver in DRIVERS.values():
        if name in (driver["gate_p"], driver["gate_n"]):
            return slot_x(slot) + (PITCH / 2 if slot > driver["slot"] else -PITCH / 2)
    raise KeyError(name)


def gate_side(name):
    return next(driver["side"] for driver in DRIVERS.values() if name in (driver["gate_p"], driver["gate_n"]))


def dummy(cell, x_inner, outward):
    """A short dummy closing the row, every terminal on the substrate tie."""
    layout = cell.layout()
    device = kit.device(layout, "nmos", w="8u", l="0.13u", ng=4)
    x1 = x_inner if outward > 0 else x_inner - DUMMY_W
    kit.place(cell, device, x1, -1.0)
    kit.rect(cell, "gatpoly", x1 + 0.34, 1.13, x1 + 2.0, 1.68)
    kit.cuts(cell, "cont", x1 + 0.34, 1.18, x1 + 2.0, 1.68)
    kit.rect(cell, "metal1", x1 + 0.07, -1.0, x1 + DUMMY_W - 0.07, RING[1])


def ring(cell):
    """Substrate ties around the row."""
    layout = cell.layout()
    width = RING[1] - RING[0]
    across = kit.device(layout, "ptap1", w=f"{2 * RING_X}u", l=f"{width}u")
    for side in (1, -1):
        kit.place(cell, across, -RING_X, RING[0] if side > 0 else -RING[1])
        kit.rect(cell, "metal1", -RING_X, side * RING[0], RING_X, side * RING[1])
    upright = kit.device(layout, "ptap1", w=f"{width}u", l=f"{2 * RING[1]}u")
    for x in (-RING_X - width, RING_X):
        kit.place(cell, upright, x, -RING[1])
        kit.rect(cell, "metal1", x, -RING[1], x + width, RING[1])


def row(cell):
    ring(cell)
    for name in ROW:
        switch(cell, name, gate_side(name))
    dummy(cell, slot_x(0) - HALF - (PITCH - 2 * HALF), -1)
    dummy(cell, slot_x(7) + HALF + (PITCH - 2 * HALF), 1)


def joiner_x(name):
    """Baseband buses above and below the row meet outside the ring, i at the left and q at the right."""
    step = BB_BUSES.index(name) % 2
    x = RING_X + 2.5 + 1.8 * step
    return -x if name.startswith("i") else x


def buses(cell, rf_end):
    """rf on metal 3 and 4 nearest the row, rf_p above and rf_n below; baseband on metal 3 beyond.

    Each rf net also runs a second bus on the far side, beyond the other net's. The gate routes
    cross both rf nets equally, where with one bus each a route crossed its own switch's rf net
    above the row and the other net below it.
    """
    for side, near, far in ((1, "rf_p", "rf_n"), (-1, "rf_n", "rf_p")):
        lane = side_frame(cell, side)
        lane.via(rf_end, RF_BUS[0], RING_X + 1.0, RF_BUS[1], "metal3", "metal4")
        x = rf_joiner_x(far)
        lane.via(x - 0.5, RF_FAR[0], RING_X + 1.0, RF_FAR[1], "metal3", "metal4")
        lane.via(x - 0.5, RF_FAR[0], x + 0.5, RF_FAR[1], "metal2", "metal3")
        side_frame(cell, -side).via(x - 0.5, RF_BUS[0], x + 0.5, RF_BUS[1], "metal2", "metal3")
        lane.rect("metal2", x - 0.5, -RF_BUS[1], x + 0.5, RF_FAR[1])
    for name in BB_BUSES:
        x = joiner_x(name)
        low, high = bb_bus(name)
        for side in (1, -1):
            lane = side_frame(cell, side)
            lane.rect("metal3", min(x, -RING_X - 1.0), low, max(x, RING_X + 1.0), high)
            lane.via(x - 0.5, low, x + 0.5, high, "metal2", "metal3")
        kit.rect(cell, "metal2", x - 0.5, -high, x + 0.5, high)


def rf_joiner_x(net):
    """The riser that joins an rf net's bus on one side with its far bus on the other."""
    return -(RING_X + 6.1 + (1.8 if net == "rf_n" else 0.0))


# rails beyond the drivers, nearest first, and the left-hand risers that join those above and below
RAILS = {1: ["lo_0", "lo_270", "freeze", "vg_ip", "vg_in", "vg_qp", "vg_qn", "vdd_lo", "vss"],
         -1: ["lo_90", "lo_180", "freeze", "vg_ip", "vg_in", "vg_qp", "vg_qn", "vdd_lo", "vss"]}
RISERS = ["vss", "vdd_lo", "freeze", "vg_ip", "vg_in", "vg_qp", "vg_qn"]
RAIL_WIDTH = {"vdd_lo": 2.0, "vss": 2.0}
RAIL_SPACE = 0.6
RISER_X, RISER_PITCH = -72.0, 1.8
RF_END = -86.0


def rail_span(side, net):
    """Rail heights beyond the drivers, above the row or mirrored below it."""
    low = DRIVER_Y + lo_driver.HEIGHT + 1.2
    for name in RAILS[side]:
        high = low + RAIL_WIDTH.get(name, 1.0)
        if name == net:
            return low, high
        low = high + RAIL_SPACE
    raise KeyError(net)


def riser_x(net):
    return RISER_X - RISER_PITCH * RISERS.index(net)


def driver_trans(entry):
    centre = slot_x(entry["slot"])
    if entry["side"] > 0:
        return kit.db.DCplxTrans(1, 180 if entry["flip"] else 0, entry["flip"], centre, DRIVER_Y)
    return kit.db.DCplxTrans(1, 180 if entry["flip"] else 0, not entry["flip"], centre, -DRIVER_Y)


def drivers(cell):
    """The four drivers, their gate routes down to the straps, and their pins up to the rails."""
    driver, pins = lo_driver.draw(cell.layout())
    for entry in DRIVERS.values():
        trans = driver_trans(entry)
        cell.insert(kit.db.DCellInstArray(driver.cell_index(), trans))
        side = entry["side"]
        lane = side_frame(cell, side)
        for pin in ("gate_p", "gate_n"):
            box = trans * kit.db.DBox(*pins[pin][1:])
            x = gate_route_x(entry[pin])
            lane.rect("metal2", x - 0.5, 1.22, x + 0.5, DRIVER_Y + 1.0)
            assert abs(box.center().x - x) < 1e-6, (pin, box, x)
        nets = {"lo": entry["lo"], "vg_p": entry["vg_p"], "vg_n": entry["vg_n"], "frz_up": entry["frz_up"],
                "frz_dn": entry["frz_dn"], "vdd": "vdd_lo", "vss": "vss"}
        for pin, net in nets.items():
            box = trans * kit.db.DBox(*pins[pin][1:])
            low, high = rail_span(side, net)
            lane.rect("metal3", box.left, DRIVER_Y + lo_driver.HEIGHT - 1.0, box.right, high)
            lane.via(box.left, low, box.right, high, "metal3", "metal4")


def rails(cell):
    right = max(slot_x(entry["slot"]) for entry in DRIVERS.values()) + 27.0
    for side in (1, -1):
        lane = side_frame(cell, side)
        for net in RAILS[side]:
            low, high = rail_span(side, net)
            left = riser_x(net) - 0.5 if net in RISERS else -RING_X
            lane.rect("metal4", left, low, right, high)
            if net in RISERS:
                lane.via(left, low, left + 1.0, high, "metal4", "metal5")
    for net in RISERS:
        x = riser_x(net)
        high = rail_span(1, net)[1]
        kit.rect(cell, "metal5", x - 0.5, -high, x + 0.5, high)


def substrate_strap(cell):
    """The ring's ties reach the vss riser under the baseband risers."""
    x = riser_x("vss")
    kit.rect(cell, "metal1", x - 0.5, -0.5, -RING_X, 0.5)
    kit.via(cell, x - 0.5, -0.5, x + 0.5, 0.5, "metal1", "metal5")


def ports(cell):
    for side, net in ((1, "rf_p"), (-1, "rf_n")):
        side_frame(cell, side).label("metal3", net, RF_END, RF_BUS[0], RF_END + 1.0, RF_BUS[1])
    for name in BB_BUSES:
        x = joiner_x(name)
        kit.label(cell, "metal2", "bb_" + name, x - 0.5, -0.5, x + 0.5, 0.5)
    for side in (1, -1):
        for net in RAILS[side]:
            if side < 0 and net in RISERS:
                continue
            low, high = rail_span(side, net)
            side_frame(cell, side).label("metal4", net, -RING_X, low, -RING_X + 1.0, high)


def draw(layout):
    cell = layout.create_cell("core")
    row(cell)
    buses(cell, RF_END)
    drivers(cell)
    rails(cell)
    substrate_strap(cell)
    ports(cell)
    return cell


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout", "core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout = kit.new_layout()
    draw(layout)
    layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
