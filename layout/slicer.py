"""Slicer layout"""

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}

# nmos PCell geometry, um from the Activ's lower left corner
FINGER_PITCH = 0.51
STRIP_LEFT = 0.07
GATE_LEFT = 0.34
GATE_LENGTH = 0.13
STRIP_WIDTH = 0.16

# rows and routing, um
ROW_GAP = 1.6           # two gate straps and two tracks between rows
STRAP_NEAR = 0.36       # poly strap from the Activ, clear of the other gates' 0.18 ends
STRAP_FAR = 0.66
CUT = 0.19              # Via1 to Via3
WIRE = 0.30
CLOCK_X = {"ck": 1.9, "ckb": 2.45}   # each clock on both sides, so it couples alike to both halves
CLOCK_LAYER = {"ck": "Metal3", "ckb": "Metal4"}   # they overlap between the latches
BUS_X = {"mp": -3.0, "mn": 3.0, "outp": -3.6, "outn": 3.6}
LOAD_X = 5.0
RING_WIDTH = 0.62
RING_INNER_X = 6.2
NEUTRALISER_WIDTH = 1.95  # as xms_neut_p in the schematic, set on the extraction's memory case


def um(value):
    return int(round(value * 1000))


class Slicer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("slicer")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def label(self, layer, text, x, y):
        self.square(layer + ".pin", x, y, 0.2)
        self.top.shapes(self.index[layer + ".pin"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    # vias
    def via1(self, x, y):
        self.square("Via1", x, y, CUT)
        self.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via2(self, x, y):
        self.square("Via2", x, y, CUT)
        self.rect("Metal2", x - 0.24, y - 0.15, x + 0.24, y + 0.15)
        self.rect("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via3(self, x, y):
        self.square("Via3", x, y, CUT)
        self.rect("Metal3", x - 0.15, y - 0.24, x + 0.15, y + 0.24)
        self.rect("Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, 0.30)
        self.square("Cont", x, y, 0.16)
        self.rect("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # devices
    def row(self, y, finger_width, fingers, extra=()):
        """An nmos PCell of `fingers` fingers centred on the axis; returns strip and gate x."""
        width = 0.30 + FINGER_PITCH * fingers
        left = -width / 2
        self.pcell("nmos", {"w": f"{finger_width * fingers:.3f}u", "l": "0.13u", "ng": str(fingers)}, left, y)
        strips = [left + STRIP_LEFT + STRIP_WIDTH / 2 + FINGER_PITCH * i for i in range(fingers + 1)]
        gates = [left + GATE_LEFT + GATE_LENGTH / 2 + FINGER_PITCH * i for i in range(fingers)]
        return strips, gates, left, width

    def side_device(self, y, finger_width, left):
        """A one-finger nmos beside a row, its Activ starting at `left`."""
        self.pcell("nmos", {"w": f"{finger_width:.3f}u", "l": "0.13u", "ng": "1"}, left, y)
        strips = [left + STRIP_LEFT + STRIP_WIDTH / 2 + FINGER_PITCH * i for i in range(2)]
        return strips, left + GATE_LEFT + GATE_LENGTH / 2

    def strap(self, gates, bottom, top, height, contacts):
        """Joins gates by a poly strap above (top=True) or below the Activ, contacted at each x in contacts."""
        if top:
            near, far = bottom + height + STRAP_NEAR, bottom + height + STRAP_FAR
            edge = bottom + height
        else:
            near, far = bottom - STRAP_NEAR, bottom - STRAP_FAR
            edge = bottom
        for gate in gates:
            self.rect("GatPoly", gate - GATE_LENGTH / 2, edge, gate + GATE_LENGTH / 2, far)
        left = min(min(gates) - GATE_LENGTH / 2, min(contacts) - 0.15)
        right = max(max(gates) + GATE_LENGTH / 2, max(contacts) + 0.15)
        self.rect("GatPoly", left, near, right, far)
        centre = (near + far) / 2
        for x in contacts:
            self.poly_contact(x, centre)
        return centre

    def clock_switch(self, y, finger_width, top, clock):
        """A two-finger clock switch on the axis, its gate taken out to both lines of its clock."""
        strips, gates, left, width = self.row(y, finger_width, 2)
        ends = (left - 0.35, left + width + 0.35)
        strap_y = self.strap(gates, y, top, finger_width, ends)
        for end, line in zip(ends, (-CLOCK_X[clock], CLOCK_X[clock])):
            self.rect("Metal1", end, strap_y - WIRE / 2, line, strap_y + WIRE / 2)
            self.via1(line, strap_y)
            self.via2(line, strap_y)
            if CLOCK_LAYER[clock] == "Metal4":
                self.via3(line, strap_y)
        return strips, strap_y

    def strip_to(self, x, from_y, to_y):
        """Runs a source or drain strip on Metal1 to a Via1 at to_y."""
        self.rect("Metal1", x - STRIP_WIDTH / 2, from_y, x + STRIP_WIDTH / 2, to_y)
        self.via1(x, to_y)

    def tail(self, strips, from_y, track_y):
        """Joins a pair row's three source strips on a track."""
        for x in (strips[0], strips[2], strips[4]):
            self.strip_to(x, from_y, track_y)
        self.track(strips[0], strips[4], track_y)

    def pair(self, y, finger_width, top, left_gate, right_gate, extra_left=(), extra_right=()):
        """A row of two two-finger devices, each with its own inner drain, gates strapped on one side.

        The left device's gates and any extra gates given for that side share one strap with a contact
        at the outer end, and likewise on the right. Returns the strips and the straps' centre.
        """
        strips, gates, left, width = self.row(y, finger_width, 4)
        beside = 0.81 + 0.5   # a side device and its gap
        ends = (left - 0.35 - (beside if extra_left else 0.0), left + width + 0.35 + (beside if extra_right else 0.0))
        strap_y = self.strap(list(gates[:2]) + list(extra_left), y, top, finger_width, (ends[0],))
        self.strap(list(gates[2:]) + list(extra_right), y, top, finger_width, (ends[1],))
        for end, net in zip(ends, (left_gate, right_gate)):
            if net in BUS_X:
                self.to_bus(net, end, strap_y, "Metal1")
        return strips, strap_y, ends

    def switch_sources(self, strips, y1, y2):
        """Runs a clock switch's two source strips on Metal1 into a substrate tie."""
        for x in (strips[0], strips[2]):
            self.rect("Metal1", x - STRIP_WIDTH / 2, y1, x + STRIP_WIDTH / 2, y2)

    def track(self, x1, x2, y):
        self.rect("Metal2", min(x1, x2) - 0.15, y - WIRE / 2, max(x1, x2) + 0.15, y + WIRE / 2)

    def to_bus(self, net, x, y, layer="Metal2"):
        """Carries a wire ending at x over to its net's bus and drops it there."""
        bus = BUS_X[net]
        if layer == "Metal1":
            self.rect("Metal1", x, y - WIRE / 2, bus, y + WIRE / 2)
            self.via1(bus, y)
        else:
            self.track(x, bus, y)
        self.via2(bus, y)

    def bus(self, net, y1, y2):
        x = BUS_X[net]
        self.rect("Metal3", x - WIRE / 2, y1 - 0.24, x + WIRE / 2, y2 + 0.24)

    def ptap_bar(self, x1, y1, x2, y2):
        """Substrate tie drawn as a bar: Activ under pSD with a row of contacts."""
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.rect("Metal1", x1, y1, x2, y2)
        along_x = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if along_x else (y2 - y1)
        count = int((length - 0.30) // 0.36) + 1
        start = ((x1 + x2) if along_x else (y1 + y2)) / 2 - (count - 1) * 0.36 / 2
        for i in range(count):
            if along_x:
                self.square("Cont", start + 0.36 * i, (y1 + y2) / 2, 0.16)
            else:
                self.square("Cont", (x1 + x2) / 2, start + 0.36 * i, 0.16)


def draw():
    s = Slicer()
    gap = ROW_GAP
    below = lambda y: y - (STRAP_NEAR + STRAP_FAR) / 2          # noqa: E731 strap centre under a row
    above = lambda y, h: y + h + (STRAP_NEAR + STRAP_FAR) / 2   # noqa: E731 strap centre over a row

    # master rows, bottom up
    r1, r1_h = 0.0, 2.0          # clock switch of the regeneration pair, ck
    r2, r2_h = r1 + r1_h + gap, 1.5
    r3, r3_h = r2 + r2_h + gap, 1.0
    r4, r4_h = r3 + r3_h + gap, 3.0

    # middle tie and slave rows
    mid_bottom = r4 + r4_h + STRAP_FAR + 0.24
    mid_top = mid_bottom + RING_WIDTH
    r5, r5_h = mid_top + 0.24 + STRAP_FAR, 2.0
    r6, r6_h = r5 + r5_h + gap, 2.0
    r7, r7_h = r6 + r6_h + gap, 1.0
    r8, r8_h = r7 + r7_h + gap, 2.0
    ring_bottom = r1 - STRAP_FAR - 0.24 - RING_WIDTH
    ring_top = r8 + r8_h + STRAP_FAR + 0.24 + RING_WIDTH

    # tracks in the gaps
    low = lambda y: y + 0.51            # noqa: E731 track at the lower strap's height
    high = lambda y: y + gap - 0.51     # noqa: E731 track at the upper strap's height

    # master clock switch of the regeneration pair: vss, mregen, vss
    strips, ck_low = s.clock_switch(r1, r1_h, False, "ck")
    s.switch_sources(strips, ring_bottom + 0.2, r1)
    mregen_y = r2 - 0.8
    s.strip_to(strips[1], r1 + r1_h, mregen_y)

    # master regeneration pair: xmm_regen_p on the left, xmm_regen_n on the right
    strips, _, _ = s.pair(r2, 1.5, False, "mp", "mn")
    s.tail(strips, r2, mregen_y)
    mn_y, mp_y = low(r2 + r2_h), high(r2 + r2_h)
    s.strip_to(strips[1], r2 + r2_h, mn_y)
    s.strip_to(strips[3], r2 + r2_h, mp_y)
    regen_mn, regen_mp = strips[1], strips[3]

    # master data pair: xmm_data_p on the left, xmm_data_n on the right
    # The inputs leave on Metal2 at the cell's sides, each crossing its own side's bus alike.
    strips, input_y, ends = s.pair(r3, 1.0, True, "inp", "inn")
    s.strip_to(strips[1], r3, mn_y)
    s.strip_to(strips[3], r3, mp_y)
    s.track(regen_mn, BUS_X["mn"], mn_y)
    s.via2(BUS_X["mn"], mn_y)
    s.track(regen_mp, BUS_X["mp"], mp_y)
    s.via2(BUS_X["mp"], mp_y)
    edge = RING_INNER_X + RING_WIDTH
    for end, side, net in ((ends[0], -1, "inp"), (ends[1], 1, "inn")):
        s.via1(end, input_y)
        s.track(end, side * (edge - 0.15), input_y)
        s.label("Metal2", net, side * (edge - 0.15), input_y)
    mdata_y = high(r3 + r3_h)
    s.tail(strips, r3 + r3_h, mdata_y)

    # master clock switch of the data pair: vss, mdata, vss
    strips, ckb_low = s.clock_switch(r4, r4_h, True, "ckb")
    s.strip_to(strips[1], r4, mdata_y)
    s.switch_sources(strips, r4 + r4_h, mid_bottom + 0.2)

    # slave clock switch of the data pair: vss, sdata, vss
    strips, ck_high = s.clock_switch(r5, r5_h, False, "ck")
    s.switch_sources(strips, mid_top - 0.2, r5)
    sdata_y = r6 - 0.8
    s.strip_to(strips[1], r5 + r5_h, sdata_y)

    # slave data pair: xms_data_p on the left, xms_data_n on the right, a neutraliser at each end
    # The gates are strapped below the row, so the master buses end there and never run beside
    # the slave buses, which start above it.
    left = -(0.30 + FINGER_PITCH * 4) / 2
    neut_p, neut_p_gate = s.side_device(r6, NEUTRALISER_WIDTH, left - 0.5 - 0.81)
    neut_n, neut_n_gate = s.side_device(r6, NEUTRALISER_WIDTH, -left + 0.5)
    strips, mp_top, _ = s.pair(r6, 2.0, False, "mp", "mn", (neut_p_gate,), (neut_n_gate,))
    s.tail(strips, r6, sdata_y)
    outn_y, outp_y = low(r6 + r6_h), high(r6 + r6_h)
    s.strip_to(strips[1], r6 + r6_h, outn_y)
    s.strip_to(strips[3], r6 + r6_h, outp_y)
    for x in neut_p:
        s.strip_to(x, r6 + NEUTRALISER_WIDTH, outp_y)
    for x in neut_n:
        s.strip_to(x, r6 + NEUTRALISER_WIDTH, outn_y)
    slave_outn, slave_outp = strips[1], strips[3]

    # slave regeneration pair: xms_regen_p on the left, xms_regen_n on the right
    strips, outn_top, _ = s.pair(r7, 1.0, True, "outp", "outn")
    s.strip_to(strips[1], r7, outn_y)
    s.strip_to(strips[3], r7, outp_y)
    s.track(slave_outn, BUS_X["outn"], outn_y)
    s.via2(BUS_X["outn"], outn_y)
    s.track(slave_outp, BUS_X["outp"], outp_y)
    s.via2(BUS_X["outp"], outp_y)
    sregen_y = high(r7 + r7_h)
    s.tail(strips, r7 + r7_h, sregen_y)

    # slave clock switch of the regeneration pair: vss, sregen, vss
    strips, ckb_high = s.clock_switch(r8, r8_h, True, "ckb")
    s.strip_to(strips[1], r8, sregen_y)
    s.switch_sources(strips, r8 + r8_h, ring_top - 0.2)

    # clock lines, each clock on both sides of the axis
    for clock, y1, y2 in (("ck", ck_low, ck_high), ("ckb", ckb_low, ckb_high)):
        for x in (-CLOCK_X[clock], CLOCK_X[clock]):
            s.rect(CLOCK_LAYER[clock], x - WIRE / 2, y1 - 0.25, x + WIRE / 2, y2 + 0.25)
    s.label("Metal3", "ck", -CLOCK_X["ck"], ck_low)
    s.label("Metal4", "ckb", CLOCK_X["ckb"], ckb_high)

    # loads, each with vdd at its bottom
    # The slave's output heads are at the top, so the slave buses start above the slave data row.
    master_load = 2.0
    slave_load = 16.5
    params = {"w": "1u", "l": "9u", "b": 0}
    heads = {}
    for side, master_net, slave_net in ((-1, "mp", "outp"), (1, "mn", "outn")):
        x = side * LOAD_X
        s.pcell("rppd", params, x - 0.5, master_load)
        s.pcell("rppd", params, x - 0.5, slave_load)
        heads[master_net] = (x, master_load + 9.28)
        heads[slave_net] = (x, slave_load + 9.28)
        for y in (master_load - 0.28, slave_load - 0.28):
            s.via1(x, y)
            s.via2(x, y)
            s.via3(x, y)
        s.rect("Metal4", x - 0.25, master_load - 0.53, x + 0.25, slave_load - 0.03)
    s.rect("Metal4", -LOAD_X, master_load - 0.53, LOAD_X, master_load - 0.03)
    s.label("Metal4", "vdd", 0.0, master_load - 0.28)
    for net, (x, y) in heads.items():
        s.via1(x, y)
        s.to_bus(net, x, y)

    # buses
    # Each bus spans the same height as its partner, so the clocks see alike loads on both.
    for net in ("mp", "mn"):
        s.bus(net, below(r2), mp_top)
    for net in ("outp", "outn"):
        s.bus(net, outn_y, heads[net][1])
    s.label("Metal3", "outp", BUS_X["outp"], above(r7, r7_h))
    s.label("Metal3", "outn", BUS_X["outn"], above(r7, r7_h))

    # guard ring with a bar between the latches
    outer = RING_INNER_X + RING_WIDTH
    s.ptap_bar(-outer, ring_bottom, outer, ring_bottom + RING_WIDTH)
    s.ptap_bar(-outer, ring_top - RING_WIDTH, outer, ring_top)
    s.ptap_bar(-RING_INNER_X, mid_bottom, RING_INNER_X, mid_top)
    for x in (-outer, RING_INNER_X):
        s.ptap_bar(x, ring_bottom + RING_WIDTH, x + RING_WIDTH, ring_top - RING_WIDTH)
    s.label("Metal1", "vss", 0.0, ring_bottom + RING_WIDTH / 2)
    return s


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/slicer.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    print(f"drawing the slicer into {out}")
    s = draw()
    s.top.flatten(True)
    s.layout.write(out)
    box = s.top.dbbox()
    print(f"slicer: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    main()
