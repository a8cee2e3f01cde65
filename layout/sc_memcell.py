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
NWELL = (31, 0)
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
GATE_INSET = 0.15                # lets a source or drain stripe run past the gate strap
                                 # (short gates keep the full strap for Metal1 area)
VIA = 0.19
STRAP = 0.30                     # Metal2 strap across a device
MIM_VIA, MIM_VIA_PITCH = 0.42, 1.26
WELL_MARGIN = 0.62               # NWell around thick-oxide P+ Activ and ties, and to N+ Activ
WELL_SPACE = 1.80                # between wells on different nets
TIE = 0.50                       # width of an NWell tie
TIE_SPACE = 0.45                 # from P+ Activ to its well tie

# DEVICES
# name: (model, w, l, ng, drain, gate, source, side of the gate strap, terminal of the leftmost stripe)
DEVICES = {
    "xmc": ("nmos", 30.0, 1.0, 2, "bus", "boost", "drain1", "bottom", "s"),   # storage cascode
    "xm1": ("nmos", 8.0, 2.0, 2, "drain1", "gate", "vss", "top", "s"),        # storage transistor T1
    "xms": ("nmos", 1.0, 0.45, 1, "bus", "phi", "gate", "top", "d"),          # track switch
    "xmb": ("nmos", 0.5, 5.0, 1, "boost", "shift", "vss", "top", "s"),        # booster stage
    "xmf": ("pmos", 10.0, 1.0, 1, "vss", "drain1", "shift", "bottom", "d"),   # level shift, well on shift
    "xmbs": ("pmos", 0.8, 2.0, 1, "boost", "vbp", "vdd", "top", "d"),         # booster load, well on vdd
    "xmfs": ("pmos", 1.6, 2.0, 1, "shift", "vbp", "vdd", "bottom", "d"),      # level-shift source, well on vdd
}
CM_SIDE = 11.5                   # cap_cmim, top plate amp, bottom plate gate

SHIELD, SHIELD_LEVEL = METAL3, 3
GAP = 2.0                        # between the cascode and the T1 column
BOOSTER_GAP = 1.6                # between the T1 column and the booster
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


def vertical(cell, x, y0, y1, layer=METAL1):
    box(cell, layer, x - STRIPE / 2, y0, x + STRIPE / 2, y1)


def horizontal(cell, y, x0, x1, layer=METAL2):
    box(cell, layer, min(x0, x1) - VIA / 2 - 0.05, y - STRAP / 2, max(x0, x1) + VIA / 2 + 0.05, y + STRAP / 2)


class Mos:
    """An hv MOS drawn as ng vertical fingers, sources and drains alternating from the left."""

    def __init__(self, cell, name, x, y):
        model, w, l, ng, drain, gate, source, side, first = DEVICES[name]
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
            vertical(cell, centre, y, y + self.height)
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
        inset = GATE_INSET if self.gate_x[1] - self.gate_x[0] - 2 * GATE_INSET > 0.36 else 0.0
        contacts_y(cell, self.gate_y, self.gate_x[0] + inset, self.gate_x[1] - inset)
        box(cell, METAL1, self.gate_x[0] + inset, self.gate_y - STRIPE / 2, self.gate_x[1] - inset, self.gate_y + STRIPE / 2)

        # P+ IMPLANT
        # It covers the gate strap as well, so the poly is not split between two dopings.
        if model == "pmos":
            box(cell, PSD, x - 0.18, min(y - 0.40, far - 0.07), self.right() + 0.18, max(self.top() + 0.40, far + 0.07))

    def net(self, name):
        return [centre for centre, net in self.stripes if net == name][0]

    def nets(self, name):
        return [centre for centre, net in self.stripes if net == name]

    def right(self):
        return self.x + self.width

    def top(self):
        return self.y + self.height


def strap(cell, device, net, y, x_end):
    """A Metal2 strap at height y from x_end over every stripe of net, with one Via1 on each."""
    xs = device.nets(net)
    horizontal(cell, y, min(xs + [x_end]), max(xs + [x_end]))
    for x in xs:
        via1(cell, x, y)


def well_tie(cell, x, y0, y1):
    box(cell, ACTIV, x, y0, x + TIE, y1)
    contacts_x(cell, x + TIE / 2, y0, y1)
    vertical(cell, x + TIE / 2, y0, y1)
    return x + TIE / 2


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def draw():
    library = gdstk.Library("sc_memcell", unit=1e-6, precision=1e-9)
    cell = library.new_cell("sc_memcell")

    # STORAGE STACK AND SWITCH
    # The cascode fills the first column under CM. T1 sits low in the second column and the
    # switch high, so the gate net stays on the far side of the column from the bus.
    cascode = Mos(cell, "xmc", 0.0, 0.0)
    column = cascode.right() + GAP
    t1 = Mos(cell, "xm1", column, 0.0)
    switch_height = DEVICES["xms"][1] / DEVICES["xms"][3]
    switch = Mos(cell, "xms", column, cascode.top() - switch_height)

    # BOOSTER
    # The stage sits at the bottom of the third column, and the two wells above it side by side.
    booster = t1.right() + BOOSTER_GAP
    stage = Mos(cell, "xmb", booster, 0.0)
    follower = Mos(cell, "xmf", booster + WELL_MARGIN, stage.gate_y + 1.6)
    shift_tie = well_tie(cell, follower.right() + TIE_SPACE, follower.y, follower.top())
    shift_well = (booster, follower.gate_y - GATE_STRAP / 2 - WELL_MARGIN,
                  shift_tie + TIE / 2 + WELL_MARGIN, follower.top() + WELL_MARGIN)
    supply_well_x = shift_well[2] + WELL_SPACE
    boost_load = Mos(cell, "xmbs", supply_well_x + WELL_MARGIN, follower.y)
    shift_source = Mos(cell, "xmfs", boost_load.x, boost_load.gate_y + GATE_STRAP / 2 + 0.5 + GATE_STRAP + END_CAP)
    supply_tie = well_tie(cell, boost_load.right() + TIE_SPACE, boost_load.y, shift_source.top())
    supply_well = (supply_well_x, boost_load.y - WELL_MARGIN, supply_tie + TIE / 2 + WELL_MARGIN, shift_source.top() + WELL_MARGIN)
    for well in (shift_well, supply_well):
        box(cell, NWELL, *well)

    # DRAIN1
    low = 0.6
    strap(cell, cascode, "drain1", low, follower.gate_x[0] + follower.l / 2)
    via1(cell, t1.net("drain1"), low)
    box(cell, METAL2, follower.gate_x[0] + follower.l / 2 - STRAP / 2, low, follower.gate_x[0] + follower.l / 2 + STRAP / 2, follower.gate_y + STRAP / 2)
    via1(cell, follower.gate_x[0] + follower.l / 2, follower.gate_y)

    # BUS
    high = cascode.top() - 0.6
    strap(cell, cascode, "bus", high, switch.net("bus"))
    via1(cell, switch.net("bus"), high)

    # BOOST
    # The stage's and the load's drains run down to a Metal2 line under the cascode's gate strap.
    boost_y = cascode.gate_y
    vertical(cell, stage.net("boost"), boost_y - 0.2, stage.y)
    vertical(cell, boost_load.net("boost"), boost_y - 0.2, boost_load.y)
    horizontal(cell, boost_y, cascode.gate_x[0] + 0.5, boost_load.net("boost"))
    for x in (cascode.gate_x[0] + 0.5, stage.net("boost"), boost_load.net("boost")):
        via1(cell, x, boost_y)

    # SHIFT
    # The level shift's source, its tie and the stage's gate strap are one piece of Metal1.
    box(cell, METAL1, follower.net("shift") - STRIPE / 2, follower.y, shift_tie + STRIPE / 2, follower.top())
    vertical(cell, follower.net("shift"), stage.gate_y - STRIPE / 2, follower.y)
    shift_y = (shift_source.y + shift_source.top()) / 2
    horizontal(cell, shift_y, shift_tie, shift_source.net("shift"))
    via1(cell, shift_tie, shift_y)
    via1(cell, shift_source.net("shift"), shift_y)

    # VBP AND VDD
    box(cell, METAL1, boost_load.gate_x[0] + GATE_INSET, boost_load.gate_y, boost_load.gate_x[1] - GATE_INSET, shift_source.gate_y)
    for device in (boost_load, shift_source):
        box(cell, METAL1, device.net("vdd") - STRIPE / 2, device.y, supply_tie, device.top())

    # GATE
    # The switch's source stripe runs down as the gate route and lands on T1's gate strap.
    gate_x = switch.net("gate")
    vertical(cell, gate_x, t1.gate_y - STRIPE / 2, switch.y + 0.2)
    stack_x = t1.right() + 0.6
    box(cell, METAL1, t1.gate_x[0] + GATE_INSET, t1.gate_y - STRIPE / 2, stack_x, t1.gate_y + STRIPE / 2)

    # BOUNDS OF THE DEVICES
    left = cascode.x - 0.6
    right = supply_well[2] + 0.6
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
    # T1's and the stage's sources run down to the ring, the level shift's drain up to it.
    for x in t1.nets("vss") + stage.nets("vss"):
        vertical(cell, x, outer[1] + 0.1, 0.5)
    vertical(cell, follower.net("vss"), follower.top() - 0.5, outer[3] - 0.1)

    # CM AND THE SHIELD UNDER IT
    # A Metal3 plate on vss lies between CM's bottom plate (gate) and the bus wiring. Metal4
    # shields as well but loads the gate with almost twice the capacitance. The plate's via
    # stack stands just outside MIM, where Magic reads Metal5 as plain metal.
    mim_right = stack_x - 0.3
    mim_bottom = cascode.y + cascode.height / 2 - CM_SIDE / 2
    mim = (mim_right - CM_SIDE, mim_bottom, mim_right, mim_bottom + CM_SIDE)
    shield = (outer[0] + 0.05, mim[1] - 0.8, stack_x - 0.6, mim[3] + 0.8)
    box(cell, SHIELD, *shield)
    for y in row_of(0.5, shield[1] + 0.3, shield[3] - 0.3, 1.5):
        via_stack(cell, outer[0] + middle, y + 0.25, 1, SHIELD_LEVEL)
    box(cell, MIM, *mim)
    box(cell, METAL5, mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6)
    box(cell, TOPMETAL1, mim[0] + 0.08, mim[1] + 0.08, mim[2] - 0.08, mim[3] - 0.08)
    for x in row_of(MIM_VIA, mim[0] + 0.5, mim[2] - 0.5, MIM_VIA_PITCH):
        for y in row_of(MIM_VIA, mim[1] + 0.5, mim[3] - 0.5, MIM_VIA_PITCH):
            box(cell, VMIM, x, y, x + MIM_VIA, y + MIM_VIA)
    via_stack(cell, stack_x, t1.gate_y, 1, 5, pad=0.6)

    # PORTS
    label(cell, METAL2, "bus", cascode.net("bus"), high)
    label(cell, METAL1, "gate", stack_x, t1.gate_y)
    label(cell, TOPMETAL1, "amp", (mim[0] + mim[2]) / 2, (mim[1] + mim[3]) / 2)
    label(cell, METAL1, "phi", switch.gates[0] + switch.l / 2, switch.gate_y)
    label(cell, METAL1, "vss", outer[0] + middle, outer[1] + middle)
    label(cell, METAL1, "vdd", supply_tie, (boost_load.y + shift_source.top()) / 2)
    label(cell, METAL1, "vbp", (boost_load.gate_x[0] + boost_load.gate_x[1]) / 2, (boost_load.gate_y + shift_source.gate_y) / 2)
    return library


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sc_memcell.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(target)
