import pathlib
import sys

import gdstk

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1 = (126, 0)
PSD = (14, 0)
THICKOX = (44, 0)
SUBSTRATE = (40, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), TOPMETAL1: (126, 25)}

# RULES
CONT_SIZE, CONT_SPACE = 0.16, 0.20
CONT_TO_GATE = 0.11
END_DIFF = 0.34                  # source or drain at the end of a row of fingers
INNER_DIFF = 0.38                # shared source or drain between two fingers
STRIPE = 0.26                    # Metal1 on a source or drain, wide enough for Via1
END_CAP = 0.18
GATE_STRAP = 0.30                # poly, keeps its contacts 0.25 um from Activ
VIA = 0.19
STRAP = 0.30                     # Metal2 strap across a device
MIM_VIA, MIM_VIA_PITCH = 0.42, 1.26

# DEVICES
# name: (w, l, ng, drain, gate, source, side of the gate strap, terminal of the leftmost stripe)
DEVICES = {
    "xmc": (60.0, 2.0, 4, "bus", "vcn", "drain1", "bottom", "s"),    # storage cascode
    "xm1": (8.0, 2.0, 2, "drain1", "gate", "vss", "top", "s"),       # storage transistor T1
    "xms": (1.0, 0.45, 1, "bus", "phi", "gate", "top", "d"),         # track switch
}
CM_SIDE = 11.5                   # cap_cmim, top plate amp, bottom plate gate

SHIELD, SHIELD_LEVEL = METAL3, 3
GAP = 2.0                        # between device columns
RING = 0.6                       # ptap ring width


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def row_of(size, low, high, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = (low + high - size - (count - 1) * pitch) / 2
    return [start + k * pitch for k in range(count)]


def contacts_x(cell, x, y0, y1):
    for y in row_of(CONT_SIZE, y0 + 0.07, y1 - 0.07, CONT_SIZE + CONT_SPACE):
        box(cell, CONT, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, y + CONT_SIZE)


def contacts_y(cell, y, x0, x1):
    for x in row_of(CONT_SIZE, x0 + 0.07, x1 - 0.07, CONT_SIZE + CONT_SPACE):
        box(cell, CONT, x, y - CONT_SIZE / 2, x + CONT_SIZE, y + CONT_SIZE / 2)


def via1(cell, x, y):
    box(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via_stack(cell, x, y, bottom, top, pad=0.5):
    """Single vias from metal index bottom to top (1 is Metal1), with square pads between."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(bottom, top):
        box(cell, vias[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for level in range(bottom, top + 1):
        box(cell, metals[level - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


class Mos:
    """An hv nMOS drawn as ng vertical fingers, sources and drains alternating from the left."""

    def __init__(self, cell, name, x, y):
        w, l, ng, drain, gate, source, side, first = DEVICES[name]
        order = (source, drain) if first == "s" else (drain, source)
        self.l, self.height = l, w / ng
        self.x, self.y = x, y
        self.stripes = []            # (x centre, net)
        self.width = 2 * END_DIFF + ng * l + (ng - 1) * INNER_DIFF
        box(cell, ACTIV, x, y, x + self.width, y + self.height)

        # SOURCES AND DRAINS
        left = x
        for k in range(ng + 1):
            diff = END_DIFF if k in (0, ng) else INNER_DIFF
            centre = x + 0.07 + CONT_SIZE / 2 if k == 0 else left + CONT_TO_GATE + CONT_SIZE / 2
            contacts_x(cell, centre, y, y + self.height)
            box(cell, METAL1, centre - STRIPE / 2, y, centre + STRIPE / 2, y + self.height)
            self.stripes.append((centre, order[k % 2]))
            left += diff + l

        # GATES AND THEIR STRAP
        self.gates = [x + END_DIFF + k * (l + INNER_DIFF) for k in range(ng)]
        self.gate_x = (self.gates[0], self.gates[-1] + l)
        for left in self.gates:
            box(cell, POLY, left, y - END_CAP, left + l, y + self.height + END_CAP)
        near = y + self.height + END_CAP if side == "top" else y - END_CAP
        far = near + GATE_STRAP if side == "top" else near - GATE_STRAP
        box(cell, POLY, self.gate_x[0], near, self.gate_x[1], far)
        self.gate_y = (near + far) / 2
        contacts_y(cell, self.gate_y, *self.gate_x)
        box(cell, METAL1, self.gate_x[0], self.gate_y - STRIPE / 2, self.gate_x[1], self.gate_y + STRIPE / 2)

    def net_stripes(self, net):
        return [centre for centre, name in self.stripes if name == net]

    def right(self):
        return self.x + self.width

    def top(self):
        return self.y + self.height


def strap(cell, device, net, y, x_end=None):
    """A Metal2 strap at height y over every stripe of net, with one Via1 on each."""
    xs = device.net_stripes(net)
    x0, x1 = min(xs), max(xs)
    if x_end is not None:
        x0, x1 = min(x0, x_end), max(x1, x_end)
    box(cell, METAL2, x0 - VIA / 2 - 0.05, y - STRAP / 2, x1 + VIA / 2 + 0.05, y + STRAP / 2)
    for x in xs:
        via1(cell, x, y)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def draw():
    library = gdstk.Library("sc_memcell", unit=1e-6, precision=1e-9)
    cell = library.new_cell("sc_memcell")

    # PLACEMENT
    # The cascode fills the first column under CM. T1 sits low in the second column and the
    # switch high, so the gate net stays on the far side of the column from the bus.
    cascode = Mos(cell, "xmc", 0.0, 0.0)
    column = cascode.right() + GAP
    t1 = Mos(cell, "xm1", column, 0.0)
    switch_height = DEVICES["xms"][0] / DEVICES["xms"][2]
    switch = Mos(cell, "xms", column, cascode.top() - switch_height)

    # DRAIN1
    low = 0.6
    strap(cell, cascode, "drain1", low, x_end=t1.net_stripes("drain1")[0])
    via1(cell, t1.net_stripes("drain1")[0], low)

    # BUS
    high = cascode.top() - 0.6
    strap(cell, cascode, "bus", high, x_end=switch.net_stripes("bus")[0])
    via1(cell, switch.net_stripes("bus")[0], high)

    # GATE
    # The switch's source stripe runs down as the gate route and lands on T1's gate strap.
    gate_x = switch.net_stripes("gate")[0]
    box(cell, METAL1, gate_x - STRIPE / 2, t1.gate_y - STRIPE / 2, gate_x + STRIPE / 2, switch.y + 0.2)
    box(cell, METAL1, t1.gate_x[0], t1.gate_y - STRIPE / 2, max(t1.gate_x[1], gate_x + STRIPE / 2), t1.gate_y + STRIPE / 2)

    # BOUNDS OF THE DEVICES
    left = cascode.x - 0.6
    right = max(t1.right(), switch.right(), gate_x + 1.0) + 0.6
    bottom = cascode.gate_y - 0.6
    top = max(cascode.top(), switch.gate_y) + 0.6
    box(cell, THICKOX, left, bottom, right, top)

    # SUBSTRATE RING
    inner = (left - 0.4, bottom - 0.4, right + 0.4, top + 0.4)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    for layer, grow in ((ACTIV, 0.0), (METAL1, 0.0), (SUBSTRATE, 0.0), (PSD, 0.03)):
        x0, y0, x1, y1 = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
        width = RING + 2 * grow
        box(cell, layer, x0, y0, x1, y0 + width)
        box(cell, layer, x0, y1 - width, x1, y1)
        box(cell, layer, x0, y0, x0 + width, y1)
        box(cell, layer, x1 - width, y0, x1, y1)
    middle = RING / 2
    contacts_y(cell, outer[1] + middle, outer[0] + RING, outer[2] - RING)
    contacts_y(cell, outer[3] - middle, outer[0] + RING, outer[2] - RING)
    contacts_x(cell, outer[0] + middle, outer[1], outer[3])
    contacts_x(cell, outer[2] - middle, outer[1], outer[3])

    # VSS
    # T1's sources run down in Metal1 to the ring.
    for x in t1.net_stripes("vss"):
        box(cell, METAL1, x - STRIPE / 2, outer[1] + 0.1, x + STRIPE / 2, t1.y + 0.5)

    # SHIELD UNDER CM
    # A Metal3 plate on vss lies between CM's bottom plate (gate) and the bus wiring. Metal4
    # shields as well but loads the gate with almost twice the capacitance.
    centre = (cascode.x + cascode.width / 2, cascode.y + cascode.height / 2)
    mim = (centre[0] - CM_SIDE / 2, centre[1] - CM_SIDE / 2, centre[0] + CM_SIDE / 2, centre[1] + CM_SIDE / 2)
    shield = (outer[0] + 0.05, mim[1] - 0.8, mim[2] + 0.8, mim[3] + 0.8)
    box(cell, SHIELD, *shield)
    for y in row_of(0.5, shield[1] + 0.3, shield[3] - 0.3, 1.5):
        via_stack(cell, outer[0] + middle, y + 0.25, 1, SHIELD_LEVEL)

    # CM
    box(cell, MIM, *mim)
    box(cell, METAL5, mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6)
    box(cell, TOPMETAL1, mim[0] + 0.08, mim[1] + 0.08, mim[2] - 0.08, mim[3] - 0.08)
    for x in row_of(MIM_VIA, mim[0] + 0.5, mim[2] - 0.5, MIM_VIA_PITCH):
        for y in row_of(MIM_VIA, mim[1] + 0.5, mim[3] - 0.5, MIM_VIA_PITCH):
            box(cell, VMIM, x, y, x + MIM_VIA, y + MIM_VIA)

    # BOTTOM PLATE TO THE GATE ROUTE
    tab_y = (t1.gate_y + switch.y) / 2
    box(cell, METAL5, mim[2], tab_y - 0.4, gate_x + 0.4, tab_y + 0.4)
    via_stack(cell, gate_x, tab_y, 1, 5, pad=0.6)

    # PORTS
    label(cell, METAL2, "bus", cascode.net_stripes("bus")[0], high)
    label(cell, METAL1, "gate", gate_x, tab_y)
    label(cell, TOPMETAL1, "amp", (mim[0] + mim[2]) / 2, (mim[1] + mim[3]) / 2)
    label(cell, METAL1, "vcn", cascode.gates[0] + 0.5, cascode.gate_y)
    label(cell, METAL1, "phi", switch.gates[0] + switch.l / 2, switch.gate_y)
    label(cell, METAL1, "vss", outer[0] + middle, outer[1] + middle)
    return library


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sc_memcell.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(target)
