import os
import pya

output = os.environ.get('ENNAF_GDS', 'build/layout/ennaf_dac_core.gds')

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('ennaf_dac_core')
stdcells = pya.Layout()
stdcells.read(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds'))

layers = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'NWell': (31, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
    'Metal3': (30, 0), 'Metal4': (50, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0),
}
texts = {'Metal1': (8, 25), 'Metal2': (10, 25), 'Metal3': (30, 25), 'Metal4': (50, 25),
         'Metal5': (67, 25), 'TopMetal1': (126, 25)}
cache = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layers[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, name, x, y):
    top.shapes(layout.layer(*texts[layer])).insert(pya.DText(name, x, y))


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, 'SG13_dev', {k: v for k, v in params.items()})
    top.insert(pya.DCellInstArray(cache[key].cell_index(), pya.DTrans(x, y)))


metals = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']


def via(bottom, top_layer, x, y, columns=1, bare=()):
    place('via_stack', x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=columns)
    # landing pads for the minimum metal area, except on a long track
    first = 0 if bottom == 'GatPoly' else metals.index(bottom)
    last = metals.index(top_layer) if top_layer in metals else len(metals) - 1
    for metal in metals[first:last + 1]:
        if metal not in bare:
            box(metal, x - 0.225, y - 0.225, x + 0.225, y + 0.225)


def stdcell(name, x, y):
    if name not in cache:
        cell = layout.create_cell(name)
        cell.copy_tree(stdcells.cell(name))
        cache[name] = cell
    top.insert(pya.DCellInstArray(cache[name].cell_index(), pya.DTrans(x, y)))


# unit array
# 8 x 8 units in a ring of dummies. Rows 2 to 5 hold the lsb units, and rows 0, 1, 6 and 7 the
# msb units, each placed point-symmetric to the one before it. The pitch is tight so that the
# topmetal1 between units lies over bottom plates and not over the substrate, where its fringe
# would load the bridge. The ring sits further out to leave room for the pickups, the right-hand
# gap holds the bridge precharge switch, and the lower gap between bus and bridge holds the
# bridge capacitor.
pitch = 6.0
ring_space = 4.4
switch_space = 8.0
guard_space = 17.0
guard_distance = 8.0
unit = '4.4u'
centre = 2.2
strip = 1.64


def ux(column):
    return column * pitch + ring_space * ((column >= 0) + (column >= 8)) + switch_space * (column >= 8)


def uy(row):
    return row * pitch + ring_space * ((row >= 0) + (row >= 8)) + guard_space * ((row >= 2) + (row >= 6))


def gap(index):
    return (ux(index) + 4.4 + ux(index + 1)) / 2


def gap_y(index):
    return (uy(index) + 4.4 + uy(index + 1)) / 2


units = {}
order = [(1, 3), (0, 3), (1, 4), (0, 4), (1, 2), (0, 2), (1, 5), (0, 5),
         (1, 1), (0, 1), (1, 6), (0, 6), (1, 0), (0, 0), (1, 7), (0, 7)]
for pair, (row, column) in enumerate(order):
    units[(row, column)] = 'plate_msb%d' % (2 * pair)
    units[(7 - row, 7 - column)] = 'plate_msb%d' % (2 * pair + 1) if 2 * pair + 1 < 31 else 'dummy'
# A bottom plate on the bus or the bridge would couple to the plates beside it, and a plate
# that moves with the code must not couple to the bus. The bridge capacitor therefore sits
# below the lsb units, its place among them is left empty, and the msb dummy is a grounded
# bottom plate with no capacitor.
units[(2, 3)] = 'empty'
units[(5, 4)] = 'plate_lsb0'
for row, column in [(3, 3), (4, 4)]:
    units[(row, column)] = 'plate_lsb1'
for row, column in [(3, 4), (4, 3), (2, 4), (5, 3)]:
    units[(row, column)] = 'plate_lsb2'
for row, column in [(3, 2), (4, 5), (4, 2), (3, 5), (2, 2), (5, 5), (2, 5), (5, 2)]:
    units[(row, column)] = 'plate_lsb3'
for row in range(2, 6):
    for column in [0, 1, 6, 7]:
        units[(row, column)] = 'plate_lsb4'

for row in range(-1, 9):
    for column in range(-1, 9):
        name = units.get((row, column))
        if name == 'dummy':
            box('Metal5', ux(column) - 0.6, uy(row) - 0.6, ux(column) + 5.0, uy(row) + 5.0)
        elif name != 'empty':
            place('cmim', ux(column), uy(row), w=unit, l=unit)

# bridge capacitor
# Its top plate joins the lower bus sheet and its bottom plate runs under the guard to the
# bridge sheet.
cb_x = ux(3)
cb_y = uy(1) + 6.6
cb_length = 4.42
place('cmim', cb_x, cb_y, w=unit, l='%gu' % cb_length)
wire('TopMetal1', cb_x + centre, uy(1) + 5.2, cb_x + centre, cb_y + 1.0, strip)
cb_via_y = uy(2) - 2.3
wire('Metal5', cb_x + centre, cb_y + cb_length, cb_x + centre, cb_via_y, 0.5)
via('Metal5', 'TopMetal1', cb_x + centre, cb_via_y)
wire('TopMetal1', cb_x + centre, cb_via_y, cb_x + centre, uy(2), strip)

# top plates: one topmetal1 sheet for each bus half and one for the bridge
# A bus sheet covers the bottom plates of its outer units as fully as the inner ones, so that
# every msb unit carries the same fringe. The bridge sheet ends over the plates, because its
# fringe to the substrate would load the bridge.
for first, last in [(0, 1), (6, 7)]:
    box('TopMetal1', ux(0) - 0.8, uy(first) - 0.8, ux(7) + 5.2, uy(last) + 5.2)
box('TopMetal1', ux(0) - 0.4, uy(2) - 0.4, ux(7) + 4.8, uy(5) + 4.8)
for row in [0, 6]:
    wire('TopMetal1', gap(-1), uy(row) + centre, ux(0), uy(row) + centre, strip)

# dummy ring and guards, grounded
# The guards run between the bus and bridge rows, so the bridge sees ground and not the bus.
ring_low = ux(-1) + centre
ring_high = ux(8) + centre
for y in [uy(-1) + centre, uy(8) + centre]:
    wire('TopMetal1', ring_low, y, ring_high, y, strip)
    wire('Metal5', ring_low, y, ring_high, y, 1.0)
for x in [ring_low, ring_high]:
    wire('TopMetal1', x, uy(-1) + centre, x, uy(8) + centre, strip)
    wire('Metal5', x, uy(-1) + centre, x, uy(8) + centre, 1.0)
lower_guard = uy(2) - 0.4 - guard_distance - strip / 2
upper_guard = uy(5) + 4.8 + guard_distance + strip / 2
for y in [lower_guard, upper_guard]:
    wire('TopMetal1', ring_low, y, ring_high, y, strip)

# The lsb tracks leave the array past both edges of the lower bus sheet, where its fringe
# would reach them, so grounded metal5 covers them there, clear of the bridge capacitor and
# its strap. Shield and unit plates are both wider than 0.39 um, so they keep the 0.24 um of
# M5.e, which the kit's deck does not see between two pieces of one layer (layout/wide_space.py).
shield_top = lower_guard - strip / 2
box('Metal5', ring_low, uy(-1) + 5.0, ring_high, uy(0) - 0.84)
box('Metal5', ring_low, uy(1) + 5.24, cb_x - 2.1, shield_top)
box('Metal5', cb_x + 6.5, uy(1) + 5.24, ring_high, shield_top)
for index in [-1, 7]:
    via('Metal5', 'TopMetal1', gap(index), uy(-1) + centre)
    via('Metal5', 'TopMetal1', gap(index), uy(8) + centre)
    via('Metal5', 'TopMetal1', ring_low, gap_y(index))
    via('Metal5', 'TopMetal1', ring_high, gap_y(index))

# bottom plates
# Every unit takes its own track down its column. Coupling between plates kicks a plate that
# its weak driver must restore within phase 1, and a kick from the msb plates to the lsb plates
# changes with the code, so the msb tracks of a column lie together in its middle, each long
# track beside a short one, and the lsb tracks run apart from them in the channel. The upper
# four rows run on metal2 in the array and every track is on metal4 in the channel, whose
# metal2 belongs to the drivers.
lanes = [3, 5, 1, 6, 0, 7, 2, 4]
channel_top = uy(-1) - 1.5
track_pitch = 1.05
nets = ['bus'] + ['plate_lsb%d' % k for k in range(5)] + ['plate_msb%d' % k for k in range(31)]
track = {net: channel_top - 2.3 - track_pitch * index - 1.5 * net.startswith('plate_msb')
         for index, net in enumerate(nets)}
track['bus'] = channel_top - 0.3
reach = {net: [] for net in nets}


def drop(net, x, y):
    wire('Metal4', x, y, x, track[net], 0.28)
    via('Metal3', 'Metal4', x, track[net], bare=['Metal3'])
    reach[net].append(x)


for (row, column), name in units.items():
    x = ux(column) - 0.25 + 0.7 * lanes[row]
    y = uy(row) + centre
    if name in ('empty', 'dummy'):
        continue
    if row >= 4:
        via('Metal2', 'Metal5', x, y)
        wire('Metal2', x, y, x, channel_top + 0.6, 0.28)
        via('Metal2', 'Metal4', x, channel_top + 0.6)
        drop(name, x, channel_top + 0.6)
    else:
        via('Metal4', 'Metal5', x, y)
        drop(name, x, y)

# bus pickups
# Both halves come down outside the ring, so no bus wire runs beside a plate track.
outside = ux(-1) - 2.0
for row in [0, 6]:
    via('Metal5', 'TopMetal1', gap(-1), uy(row) + centre)
    via('Metal4', 'Metal5', gap(-1), uy(row) + centre)
    wire('Metal4', gap(-1), uy(row) + centre, outside, uy(row) + centre, 0.28)
drop('bus', outside, uy(6) + centre)

# msb dummy to the ring
dummy_row, dummy_column = [key for key, name in units.items() if name == 'dummy'][0]
wire('Metal5', ux(dummy_column - 1) + 4.4, uy(dummy_row) + centre, ux(dummy_column), uy(dummy_row) + centre, 1.0)


# unit drivers
# one slot for each msb unit and 2^k parallel slots for lsb k, each a pmos to vrefh above an
# nmos to vrefl
slot_pitch = 1.7
slot_x = 0.0
driver_y = track[nets[-1]] - 5.5
slots = ['plate_msb%d' % k for k in range(31)]
for k in range(5):
    slots += ['plate_lsb%d' % k] * (2 ** k)
lines = {'plate_msb%d' % k: 'dmb%d' % k for k in range(31)}
lines.update({'plate_lsb%d' % k: 'dlb%d' % k for k in range(5)})
pmos_y = driver_y + 1.8
gate_y = driver_y + 1.03
groups = {}
for index, net in enumerate(slots):
    x = slot_x + slot_pitch * index
    place('nmos', x, driver_y, w='0.15u', l='0.6u', ng=1)
    place('pmos', x, pmos_y, w='0.2u', l='0.16u', ng=1)
    box('GatPoly', x + 0.37, pmos_y - 0.13, x + 0.53, driver_y + 0.405)
    via('GatPoly', 'Metal1', x + 0.45, gate_y)
    via('Metal1', 'Metal2', x + 0.45, gate_y)
    wire('Metal2', x + 0.45, gate_y, x + 0.45, driver_y - 2.7, 0.3)
    box('Metal1', x + 1.04, driver_y + 0.02, x + 1.27, pmos_y + 0.28)
    box('Metal1', x + 0.6, pmos_y + 0.02, x + 1.27, pmos_y + 0.28)
    box('Metal1', x + 0.07, pmos_y + 0.02, x + 0.3, driver_y + 2.9)
    box('Metal1', x + 0.07, driver_y + 0.28, x + 0.3, driver_y - 0.5)
    via('Metal1', 'Metal2', x + 1.155, gate_y)
    wire('Metal2', x + 1.155, gate_y, x + 1.155, track[net], 0.3)
    via('Metal2', 'Metal3', x + 1.155, track[net], bare=['Metal3'])
    reach[net].append(x + 1.155)
    groups.setdefault(lines[net], []).append(x + 0.45)
    if index % 4 == 0:
        place('ntap1', x + 0.3, driver_y + 3.21, w='1u', l='1u')
        place('ptap1', x + 0.3, driver_y - 1.89, w='1u', l='1u')
slot_end = slot_x + slot_pitch * len(slots)
for name, xs in groups.items():
    wire('Metal2', min(xs), driver_y - 2.7, max(xs), driver_y - 2.7, 0.4)
    label('Metal2', name, min(xs), driver_y - 2.7)
for net, xs in reach.items():
    wire('Metal3', min(xs) - 0.3, track[net], max(xs) + 0.3, track[net], 0.3)

# rails
left = -48.0
right = slot_end + 14.0
box('NWell', slot_x - 0.5, driver_y + 1.49, slot_end, driver_y + 4.3)
box('Metal1', left, driver_y + 3.2, right, driver_y + 4.0)
box('Metal1', slot_x - 1.0, driver_y + 2.55, slot_end + 1.0, driver_y + 2.95)
box('Metal1', slot_x - 0.5, driver_y - 0.7, slot_end, driver_y - 0.3)
box('Metal1', left, driver_y - 1.9, right, driver_y - 1.1)
label('Metal1', 'vdd', left + 1.0, driver_y + 3.6)
label('Metal1', 'vrefh', slot_x, driver_y + 2.75)
label('Metal1', 'vrefl', slot_x, driver_y - 0.5)
label('Metal1', 'vss', left + 1.0, driver_y - 1.5)
label('Metal3', 'bus', outside, track['bus'])

# ring to ground
ground_x = ring_low
via('Metal4', 'Metal5', ground_x, uy(-1) + centre)
wire('Metal4', ground_x, uy(-1) + centre, ground_x, driver_y - 1.5, 0.5)
via('Metal1', 'Metal4', ground_x, driver_y - 1.5, 2)

# precharge gate drive and injection compensation
cell_x = -24.0
cell_y = driver_y - 1.5
names = [('gatein', 'sg13g2_inv_1', 1.44), ('gatedrive', 'sg13g2_inv_2', 1.92),
         ('compdelay1', 'sg13g2_inv_1', 1.44), ('compdelay2', 'sg13g2_inv_1', 1.44),
         ('compdrive', 'sg13g2_inv_1', 1.44)]
pins = {}
x = cell_x
for name, kind, width in names:
    stdcell(kind, x, cell_y)
    pins[name] = (x + (0.47 if kind == 'sg13g2_inv_1' else 0.445), x + (0.97 if kind == 'sg13g2_inv_1' else 1.23))
    x += width
cells_end = x
box('NWell', cell_x - 0.3, driver_y + 1.49, cells_end + 0.3, driver_y + 4.3)
box('Metal1', cell_x, cell_y + 3.56, cells_end, driver_y + 4.0)
for offset in [0.5, 4.5]:
    place('ntap1', cell_x + offset, driver_y + 3.21, w='1u', l='1u')
place('ptap1', cell_x - 1.6, driver_y - 1.89, w='1u', l='1u')
pin_y = cell_y + 1.685
for first, second in [('gatein', 'gatedrive'), ('gatedrive', 'compdelay1'),
                      ('compdelay1', 'compdelay2'), ('compdelay2', 'compdrive')]:
    box('Metal1', pins[first][1], cell_y + 1.52, pins[second][0], cell_y + 1.85)
label('Metal1', 'phi1e_b', pins['gatein'][0], pin_y)
for name in ['gatedrive', 'compdrive']:
    place('via_stack', pins[name][1], pin_y, b_layer='Metal1', t_layer='Metal2', vn_columns=1, vn_rows=1)
    box('Metal2', pins[name][1] - 0.225, pin_y - 0.225, pins[name][1] + 0.225, pin_y + 0.225)

# precharge gate line under the drivers
gate_line = driver_y - 4.0
gate_x = pins['gatedrive'][1]
wire('Metal2', gate_x, pin_y, gate_x, gate_line, 0.3)
via('Metal2', 'Metal3', gate_x, gate_line)

# compensation capacitor above the cells
comp_x = pins['compdrive'][1] - 1.0
comp_y = driver_y + 7.0
place('cmim', comp_x, comp_y, w='2.62u', l='2.62u')
box('Metal5', comp_x - 0.6, comp_y - 2.0, comp_x + 1.8, comp_y)
wire('Metal2', pins['compdrive'][1], pin_y, pins['compdrive'][1], comp_y - 1.5, 0.3)
via('Metal2', 'Metal5', pins['compdrive'][1], comp_y - 1.5)
wire('TopMetal1', comp_x + 1.31, comp_y + 1.31, comp_x + 1.31, comp_y + 5.5, strip)
via('Metal5', 'TopMetal1', comp_x + 1.31, comp_y + 5.5)
via('Metal4', 'Metal5', comp_x + 1.31, comp_y + 5.5)
drop('bus', comp_x + 1.31, comp_y + 5.5)


# precharge switches
vrefh_y = driver_y + 4.6


def precharge(x, y):
    place('pmos', x, y, w='28u', l='0.13u', ng=8)
    box('GatPoly', x - 0.8, y - 0.55, x + 4.04, y - 0.18)
    for finger in range(8):
        box('GatPoly', x + 0.34 + 0.51 * finger, y - 0.55, x + 0.47 + 0.51 * finger, y)
    for strip_index in range(9):
        strip_x = x + 0.07 + 0.51 * strip_index
        if strip_index % 2:
            box('Metal1', strip_x, y + 3.5, strip_x + 0.16, y + 4.3)
        else:
            box('Metal1', strip_x, y, strip_x + 0.16, y - 1.2)
    box('Metal1', x + 0.58, y + 4.0, x + 3.8, y + 4.3)
    box('Metal1', x + 0.07, y - 1.2, x + 4.31, y - 0.9)
    box('NWell', x - 0.31, y - 0.31, x + 6.2, y + 3.81)
    place('ntap1', x + 5.0, y + 1.0, w='1u', l='1u')
    via('GatPoly', 'Metal1', x - 0.5, y - 0.37)


# bus switch at the left with the cells
# gate down on metal2 to the gate line, source to vrefh on metal3, drain up to the bus track
bus_switch_x = -36.0
bus_switch_y = driver_y + 6.5
precharge(bus_switch_x, bus_switch_y)
box('Metal1', bus_switch_x + 5.14, bus_switch_y + 1.09, bus_switch_x + 5.64, driver_y + 3.6)
via('Metal1', 'Metal2', bus_switch_x - 0.5, bus_switch_y - 0.37)
wire('Metal2', bus_switch_x - 0.5, bus_switch_y - 0.37, bus_switch_x - 0.5, gate_line, 0.3)
via('Metal2', 'Metal3', bus_switch_x - 0.5, gate_line)
via('Metal1', 'Metal3', bus_switch_x + 2.2, bus_switch_y - 1.05)
wire('Metal3', bus_switch_x + 2.2, bus_switch_y - 1.05, bus_switch_x + 2.2, vrefh_y, 0.4)
via('Metal1', 'Metal4', bus_switch_x + 2.2, bus_switch_y + 4.15)
drop('bus', bus_switch_x + 2.2, bus_switch_y + 4.15)
wire('Metal3', -36.5, gate_line, slot_end + 3.5, gate_line, 0.3)

# bridge switch in the right-hand gap, a few um from the bridge sheet
# Gate, source and body come up on metal4 from the driver row, the body crossing over on metal5
# above the channel.
bridge_switch_x = ux(7) + 7.1
bridge_switch_y = uy(2) + 0.5
precharge(bridge_switch_x, bridge_switch_y)
pickup_y = bridge_switch_y + 5.0
box('Metal1', bridge_switch_x + 2.05, bridge_switch_y + 4.3, bridge_switch_x + 2.35, pickup_y)
via('Metal1', 'Metal5', bridge_switch_x + 2.2, pickup_y)
via('Metal5', 'TopMetal1', bridge_switch_x + 2.2, pickup_y)
wire('TopMetal1', ux(7) + 4.4, pickup_y, bridge_switch_x + 2.2, pickup_y, strip)
gate_x = bridge_switch_x - 0.5
via('Metal1', 'Metal4', gate_x, bridge_switch_y - 0.37)
wire('Metal4', gate_x, bridge_switch_y - 0.37, gate_x, gate_line, 0.28)
via('Metal3', 'Metal4', gate_x, gate_line)
source_x = bridge_switch_x + 2.2
via('Metal1', 'Metal4', source_x, bridge_switch_y - 1.05)
wire('Metal4', source_x, bridge_switch_y - 1.05, source_x, vrefh_y, 0.28)
via('Metal3', 'Metal4', source_x, vrefh_y)
body_x = bridge_switch_x + 5.5
body_y = uy(-1) - 1.2
vdd_x = slot_end + 2.0
via('Metal1', 'Metal4', body_x, bridge_switch_y + 1.5)
wire('Metal4', body_x, bridge_switch_y + 1.5, body_x, body_y, 0.28)
via('Metal4', 'Metal5', body_x, body_y)
wire('Metal5', body_x, body_y, vdd_x, body_y, 0.5)
via('Metal4', 'Metal5', vdd_x, body_y)
wire('Metal4', vdd_x, body_y, vdd_x, driver_y + 3.6, 0.28)
via('Metal1', 'Metal4', vdd_x, driver_y + 3.6)

# vrefh from the rail to both switches
for rail_x, switch_x in [(slot_x - 0.7, bus_switch_x + 2.2), (slot_end + 0.6, source_x)]:
    via('Metal1', 'Metal3', rail_x, driver_y + 2.75)
    wire('Metal3', rail_x, driver_y + 2.75, rail_x, vrefh_y, 0.4)
    wire('Metal3', rail_x, vrefh_y, switch_x, vrefh_y, 0.4)

# bus track, now that every pickup is known
wire('Metal3', min(reach['bus']), track['bus'], max(reach['bus']), track['bus'], 0.3)

os.makedirs(os.path.dirname(output) or '.', exist_ok=True)
layout.write(output)
