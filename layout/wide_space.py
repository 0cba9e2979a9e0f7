import json
import os
import sys
import klayout.db as pya

# The kit's deck checks M1.e, Mn.e and their 10 um forms as a separation between the metal and
# its own wide part. Where the wide part and the neighbour are both pieces of the layer, that
# separation reports nothing, so 0.21 um between two 5.6 um plates passes it. Here the spacing
# of the whole layer is measured, and a pair counts when one side of it lies on a wide part for
# more than the rule's run.

gds = os.environ.get('ENNAF_GDS', 'build/layout/ennaf_dac_core.gds')
kit = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2')
rules_file = os.path.join(kit, 'libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json')

families = {
    'M1': [('M1', (8, 0))],
    'Mn': [('M2', (10, 0)), ('M3', (30, 0)), ('M4', (50, 0)), ('M5', (67, 0))],
    'TM2': [('TM2', (134, 0))],
}


def stop(message):
    print('wide_space: ' + message)
    sys.exit(2)


def interval(edge, direction):
    ends = sorted([edge.p1.x * direction[0] + edge.p1.y * direction[1],
                   edge.p2.x * direction[0] + edge.p2.y * direction[1]])
    return ends


def facing_run(piece, other):
    # length of piece projected onto the line of the other edge, where the two overlap
    length = other.length()
    if length == 0:
        return 0.0
    direction = ((other.p2.x - other.p1.x) / length, (other.p2.y - other.p1.y) / length)
    low, high = interval(piece, direction)
    other_low, other_high = interval(other, direction)
    return max(0.0, min(high, other_high) - max(low, other_low))


def violations(region, space, width, run, dbu):
    wide = region.sized(-int(round(width / 2 / dbu))).sized(int(round(width / 2 / dbu)))
    wide_edges = wide.edges()
    pairs = region.space_check(int(round(space / dbu)), False, pya.Metrics.Projection, None,
                               int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        for side, other in [(pair.first, pair.second), (pair.second, pair.first)]:
            on_wide = pya.Edges([side]) & wide_edges
            if any(facing_run(piece, other) > run / dbu for piece in on_wide.each()):
                found.append(pair)
                break
    return found


if not os.path.isfile(rules_file):
    stop('no rule values at ' + rules_file)
with open(rules_file) as handle:
    rules = json.load(handle).get('drc_rules')
if not isinstance(rules, dict):
    stop('no drc_rules in ' + rules_file)
if not os.path.isfile(gds):
    stop('no layout at ' + gds)

layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    stop('unreadable layout %s: %s' % (gds, error))
tops = layout.top_cells()
if len(tops) != 1:
    stop('%s has %d top cells' % (gds, len(tops)))
top = tops[0]
dbu = layout.dbu

total = 0
checked = 0
for family, members in families.items():
    for suffix in ['e', 'f', 'bR']:
        key = '%s_%s' % (family, suffix)
        if key not in rules:
            continue
        try:
            space = float(rules[key])
            width = float(rules[key + '_w'])
            run = float(rules[key + '_cr'])
        except (KeyError, TypeError, ValueError):
            stop('rule %s has no width or run in %s' % (key, rules_file))
        for name, number in members:
            index = layout.find_layer(*number)
            region = pya.Region() if index is None else \
                pya.Region(top.begin_shapes_rec(index)).merged()
            found = violations(region, space, width, run, dbu)
            checked += 1
            rule = '%s.%s' % (name, suffix)
            for pair in sorted(found, key=lambda pair: (pair.bbox().center().x, pair.bbox().center().y)):
                centre = pair.bbox().center()
                print('violation %s at %.3f %.3f space %.3f run %.3f' % (
                    rule, centre.x * dbu, centre.y * dbu, pair.distance() * dbu,
                    max(pair.first.length(), pair.second.length()) * dbu))
            print('rule %s space %.2f width %.2f run %.2f: %d' % (rule, space, width, run, len(found)))
            total += len(found)

if checked == 0:
    stop('no wide-line rule found in ' + rules_file)
print('wide_space %s %s: %d violations' % (top.name, gds, total))
sys.exit(1 if total else 0)
