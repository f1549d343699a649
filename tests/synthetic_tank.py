import klayout.db as db

TOP_METAL1, TOP_VIA1, METAL5, VIA4, METAL4, VIA3, METAL3, VIA2, METAL2 = 126, 125, 67, 66, 50, 49, 30, 29, 10

# cuts of the landing, in nm from the wire's centre line, and how far each riser runs below the track
TOP_VIA1_CUTS = (-1260, -420, 420, 1260)
VIA4_CUTS = (-1200, -720, -240, 240, 720, 1200)
RISE = 10000


def rect(layout, top, layer, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, 0)).insert(db.Box(x1, y1, x2, y2))


def cut(layout, top, layer, size, x, y):
    rect(layout, top, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def draw_tank_wire(layout, top, wire, track, risers, with_track=True, with_foot=True):
    """A TopMetal1 wire, in nm, landed through Metal5 on a Metal4 track, with a Metal3 riser at each x of risers.

    The landing sits where the track crosses the wire: four TopVia1 and six Via4 in a row. Each riser has
    one Via3 on the track and one Via2 with a Metal2 pad RISE below it.
    """
    x1, y1, x2, y2 = wire
    middle = (x1 + x2) // 2
    level = (track[1] + track[3]) // 2
    rect(layout, top, TOP_METAL1, *wire)
    rect(layout, top, METAL5, x1 + 500, track[1], x2 - 500, track[3])
    for offset in TOP_VIA1_CUTS:
        cut(layout, top, TOP_VIA1, 420, middle + offset, level)
    for offset in VIA4_CUTS:
        cut(layout, top, VIA4, 190, middle + offset, level)
    if with_track:
        rect(layout, top, METAL4, *track)
    for x in risers:
        cut(layout, top, VIA3, 190, x, level)
        rect(layout, top, METAL3, x - 150, level - RISE - 155, x + 150, level + 155)
        if with_foot:
            cut(layout, top, VIA2, 190, x, level - RISE)
            rect(layout, top, METAL2, x - 250, level - RISE - 250, x + 250, level - RISE + 250)
