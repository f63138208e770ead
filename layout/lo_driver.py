import klayout.db as db

import kit

HEIGHT = 44.0

# rows
PTAP = (28.4, 29.4)
NMOS_Y = 30.0
PMOS_Y = 35.2
NTAP = (39.0, 40.0)
NWELL = (34.3, 40.5)
CHANNEL = (33.6, 34.1)

# freeze buses above the ntap
FREEZE_DOWN = (41.0, 41.5)
FREEZE_UP = (42.1, 42.6)

# coupling caps, origin of the right one
CAP_X = 3.1
CAP_Y = 4.0

STUB_X = {"vg_p": -16.25, "vdd": -9.0, "lo": -6.5, "vss": -3.0, "frz_up": 5.0, "frz_dn": 8.5, "vg_n": 16.25}


def pad(frame, x, y, bottom, top, half=0.155):
    frame.via(x - half, y - half, x + half, y + half, bottom, top)


def mos(frame, kind, w, ng, x, y, rail, flip=False):
    """A strapped device: gate strap on the side away from the rail, sources run to the rail
    on Metal1, drains joined by a Metal2 bar across the middle. Returns the local frame."""
    layout = frame.cell.layout()
    device = kit.device(layout, kind, w=f"{w}u", l="0.13u", ng=str(ng))
    local = frame.moved(x, y, flip)
    local.place(device)

    metal1 = device.shapes(kit.layer(layout, "metal1"))
    strips = sorted({round(shape.dbbox().center().x, 3) for shape in metal1.each()})
    poly = device.dbbox_per_layer(kit.layer(layout, "gatpoly"))
    finger = w / ng

    # gate strap
    left, right = poly.left, poly.right
    centre = (left + right) / 2
    left, right = min(left, centre - 0.15), max(right, centre + 0.15)
    local.rect("gatpoly", left, finger + 0.10, right, finger + 0.58)
    local.rect("metal1", left, finger + 0.18, right, finger + 0.58)
    local.cuts("cont", left, finger + 0.18, right, finger + 0.58)

    # sources to the rail
    rail_y = local.local_y(rail)
    for x_strip in strips[0::2]:
        local.rect("metal1", x_strip - 0.08, rail_y, x_strip + 0.08, 0.0)

    # drains
    middle = finger / 2
    drains = strips[1::2]
    for x_strip in drains:
        pad(local, x_strip, middle, "metal1", "metal2")
    local.rect("metal2", drains[0] - 0.155, middle - 0.155, drains[-1] + 0.155, middle + 0.155)

    local.gate = (left, right, finger + 0.18, finger + 0.58)
    local.drains = drains
    local.middle = middle
    return local


def side(cell, mirror):
    """One gate's cap, bias resistor and freeze pulls; the left side is the mirror of the right."""
    frame = kit.Frame(cell, db.DCplxTrans(1.0, 180.0, True, 0.0, 0.0) if mirror else None)
    layout = cell.layout()

    # coupling cap
    frame.moved(CAP_X, CAP_Y).place(kit.device(layout, "cmim", w="22.3u", l="22.3u"))

    # gate stub to the top plate
    frame.rect("metal2", 20.5, 0.0, 21.5, 2.8)
    frame.via(20.5, 1.2, 21.5, 2.8, "metal2", "metal5")
    frame.rect("topvia1", 20.79, 1.79, 21.21, 2.21)
    frame.rect("topmetal1", 20.18, 1.0, 21.82, 5.0)

    # top plate to the pulls
    # the gate lands on Metal5 only on islands 0.6 um off the bottom plate, which is the
    # driver output; the wide-metal spacing applies there
    frame.via(13.5, 27.5, 14.5, 29.0, "metal2", "metal5")
    frame.rect("topvia1", 13.79, 28.04, 14.21, 28.46)
    frame.rect("topmetal1", 13.18, 25.0, 14.82, 28.9)
    frame.rect("metal2", 13.5, 27.5, 14.5, 36.355)

    # pull down
    down = mos(frame, "nmos", 1, 1, 12.5, NMOS_Y, sum(PTAP) / 2)
    frame.rect("metal2", 12.5 + down.drains[0], NMOS_Y + down.middle - 0.155, 13.5, NMOS_Y + down.middle + 0.155)
    frame.via(12.75, 31.18, 13.06, 31.68, "metal1", "metal3")
    frame.rect("metal3", 12.75, 31.18, 13.06, FREEZE_DOWN[1])
    frame.via(12.75, FREEZE_DOWN[0], 13.06, FREEZE_DOWN[1], "metal2", "metal3")

    # pull up
    up = mos(frame, "pmos", 2, 1, 10.5, PMOS_Y + 2, sum(NTAP) / 2, flip=True)
    y = PMOS_Y + 2 - up.middle
    frame.rect("metal2", 10.5 + up.drains[0], y - 0.155, 13.5, y + 0.155)
    frame.via(10.75, 34.52, 11.06, 35.02, "metal1", "metal3")
    frame.rect("metal3", 10.75, 34.52, 11.06, FREEZE_UP[1])
    frame.via(10.75, FREEZE_UP[0], 11.06, FREEZE_UP[1], "metal2", "metal3")

    # bias resistor
    frame.moved(16.0, 30.0).place(kit.device(layout, "rhigh", w="0.5u", l="6.1u"))
    frame.via(16.0, 29.5, 16.5, 29.85, "metal1", "metal2")
    frame.rect("metal2", 14.5, 29.5, 16.5, 29.85)
    frame.via(16.0, 36.2, 16.5, 36.56, "metal1", "metal3")
    frame.rect("metal3", 15.75, 36.2, 16.75, HEIGHT)


def draw(layout):
    cell = layout.create_cell("lo_driver")
    frame = kit.Frame(cell)

    side(cell, mirror=False)
    side(cell, mirror=True)

    # bottom plates to the driver
    frame.rect("metal5", -3.0, 20.0, 3.0, CAP_Y - 0.6 + 22.9)
    frame.rect("metal5", -0.5, 20.0, 0.5, 34.2)

    # ties and well
    frame.moved(-15.0, PTAP[0]).place(kit.device(layout, "ptap1", w="30u", l="1u"))
    frame.moved(-11.5, NTAP[0]).place(kit.device(layout, "ntap1", w="23u", l="1u"))
    frame.rect("nwell", -12.0, NWELL[0], 12.0, NWELL[1])
    ptap_rail = sum(PTAP) / 2
    ntap_rail = sum(NTAP) / 2

    # second stage
    n2 = mos(frame, "nmos", 15, 6, -1.68, NMOS_Y, ptap_rail)
    p2 = mos(frame, "pmos", 30, 10, -2.7, PMOS_Y + 3, ntap_rail, flip=True)
    frame.rect("metal1", -1.34, NMOS_Y + n2.gate[2], 1.34, PMOS_Y - 0.18)
    frame.rect("metal1", -4.9, CHANNEL[0], -1.34, CHANNEL[1])
    frame.rect("metal2", -0.25, NMOS_Y + n2.middle, 0.25, PMOS_Y + 3 - p2.middle)
    frame.via(-0.5, 33.5, 0.5, 34.2, "metal2", "metal5")

    # first stage
    n1 = mos(frame, "nmos", 6, 3, -7.415, NMOS_Y, ptap_rail)
    p1 = mos(frame, "pmos", 12, 6, -8.18, PMOS_Y + 2, ntap_rail, flip=True)
    frame.rect("metal1", -6.75, NMOS_Y + n1.gate[2], -6.25, PMOS_Y - 0.18)
    frame.via(-7.0, CHANNEL[0], -6.0, CHANNEL[1], "metal1", "metal3")
    n1_drain = NMOS_Y + n1.middle
    p1_drain = PMOS_Y + 2 - p1.middle
    frame.rect("metal2", -7.415 + n1.drains[-1], n1_drain - 0.155, -4.4, n1_drain + 0.155)
    frame.rect("metal2", -8.18 + p1.drains[-1], p1_drain - 0.155, -4.4, p1_drain + 0.155)
    frame.rect("metal2", -4.9, n1_drain - 0.155, -4.4, p1_drain + 0.155)
    frame.via(-4.9, CHANNEL[0], -4.4, CHANNEL[1], "metal1", "metal2")

    # freeze inverter
    ninv = mos(frame, "nmos", 0.5, 1, 6.095, NMOS_Y, ptap_rail)
    mos(frame, "pmos", 1, 1, 6.095, PMOS_Y + 1, ntap_rail, flip=True)
    frame.rect("metal1", 6.35, NMOS_Y + ninv.gate[2], 6.65, PMOS_Y - 0.18)
    frame.rect("metal1", 4.5, CHANNEL[0], 6.65, CHANNEL[1])
    frame.via(4.5, CHANNEL[0], 5.5, CHANNEL[1], "metal1", "metal3")
    frame.rect("metal2", 6.6, NMOS_Y + 0.25 - 0.155, 6.91, PMOS_Y + 0.5 + 0.155)
    frame.via(6.6, PMOS_Y + 0.5 - 0.155, 6.91, PMOS_Y + 0.5 + 0.155, "metal2", "metal3")
    frame.rect("metal3", 6.6, PMOS_Y + 0.5 - 0.155, 6.91, FREEZE_UP[1])
    frame.via(6.6, FREEZE_UP[0], 6.91, FREEZE_UP[1], "metal2", "metal3")

    # freeze buses
    frame.rect("metal2", -13.06, FREEZE_DOWN[0], 13.06, FREEZE_DOWN[1])
    frame.rect("metal2", -11.06, FREEZE_UP[0], 11.06, FREEZE_UP[1])
    frame.via(8.0, FREEZE_DOWN[0], 9.0, FREEZE_DOWN[1], "metal2", "metal3")

    # supply stubs
    frame.via(-3.5, 28.5, -2.5, 29.3, "metal1", "metal3")
    frame.via(-9.5, 39.1, -8.5, 39.9, "metal1", "metal3")

    # pins
    bottoms = {"vg_p": 36.2, "vdd": 39.1, "lo": CHANNEL[0], "vss": 28.5, "frz_up": CHANNEL[0],
               "frz_dn": FREEZE_DOWN[0], "vg_n": 36.2}
    pins = {"gate_p": ("metal2", -21.5, 0.0, -20.5, 2.8), "gate_n": ("metal2", 20.5, 0.0, 21.5, 2.8)}
    for name, x in STUB_X.items():
        box = ("metal3", x - 0.5, bottoms[name], x + 0.5, HEIGHT)
        frame.rect(*box)
        pins[name] = box
    return cell, pins
