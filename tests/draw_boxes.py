import os
import sys
import klayout.db as pya

# boxes of a text case (layer x1 y1 x2 y2 [child]) into a GDS; child boxes go through an instance
layers = {'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal4': (50, 0),
          'Metal5': (67, 0), 'TopMetal2': (134, 0)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('case')
child = layout.create_cell('case_child')
top.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(0, 0)))
with open(os.environ['ENNAF_CASE']) as handle:
    for number, line in enumerate(handle, 1):
        words = line.split()
        if not words or words[0].startswith('#'):
            continue
        if words[0] not in layers or len(words) not in (5, 6) or words[5:] not in ([], ['child']):
            print('%s:%d: unread line' % (os.environ['ENNAF_CASE'], number))
            sys.exit(2)
        cell = child if words[5:] else top
        x1, y1, x2, y2 = (float(word) for word in words[1:5])
        cell.shapes(layout.layer(*layers[words[0]])).insert(pya.DBox(x1, y1, x2, y2))
layout.write(os.environ['ENNAF_GDS'])
