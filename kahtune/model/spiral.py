import os

import numpy as np

MU0 = 4e-7 * np.pi

TOP_METAL2 = (134, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
PINS = ((134, 2), (126, 2))
THICKNESS = {TOP_METAL2: 3.0e-6, TOP_METAL1: 2.0e-6}


def load_pcell_library():
    """Register the kit's SG13_dev PCell library in a standalone klayout.db and return it."""
    from kahtune.layout.kit import library

    return library()


def build(path, w, s, d, nr_r, top="inductor2_probe"):
    """Place one inductor2 PCell (dimensions in metres) in a new GDS at path."""
    import klayout.db as db

    load_pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    params = {"w": f"{w * 1e6:.4f}u", "s": f"{s * 1e6:.4f}u", "d": f"{d * 1e6:.4f}u", "nr_r": int(nr_r)}
    pcell = layout.create_cell("inductor2", "SG13_dev", params)
    if pcell is None:
        raise RuntimeError("inductor2 PCell could not be created")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def _strip_centre(points):
    """Centre line of a strip polygon whose two ends are edges of the hull."""
    count = len(points)
    if count < 4 or count % 2:
        raise ValueError(f"polygon with {count} points is not a strip")
    half = count // 2
    best = None
    for start in range(half):
        left = [points[(start + 1 + k) % count] for k in range(half)]
        right = [points[(start - k) % count] for k in range(half)]
        gaps = np.hypot(*(np.array(left) - np.array(right)).T)
        if best is None or gaps.max() < best[0]:
            best = (gaps.max(), left, right, gaps[0])
    _, left, right, width = best
    line = (np.array(left) + np.array(right)) / 2
    return _simplify(line), width


def _simplify(line):
    kept = [line[0]]
    for point in line[1:]:
        if np.hypot(*(point - kept[-1])) > 1e-9:
            kept.append(point)
    out = [kept[0]]
    for k in range(1, len(kept) - 1):
        a, b = kept[k] - out[-1], kept[k + 1] - kept[k]
        if abs(a[0] * b[1] - a[1] * b[0]) > 1e-9 * np.hypot(*a) * np.hypot(*b) or np.dot(a, b) < 0:
            out.append(kept[k])
    out.append(kept[-1])
    return np.array(out)


def _join(first, second, first_tags, second_tags):
    """Join two centre lines whose ends overlap at a via or abut, cutting the overlap."""
    p, q = first[-2], first[-1]
    r, s = second[0], second[1]
    u, v = q - p, s - r
    cross = u[0] * v[1] - u[1] * v[0]
    if abs(cross) < 1e-9 * np.hypot(*u) * np.hypot(*v):
        return np.vstack([first[:-1], second[1:]]), first_tags + second_tags[1:]
    t = ((r - p)[0] * v[1] - (r - p)[1] * v[0]) / cross
    corner = p + t * u
    return np.vstack([first[:-1], [corner], second[1:]]), first_tags + second_tags


def centre_line(gds_path):
    """Centre line of the inductor conductor from pin to pin, as points in metres and the width and
    thickness of each segment."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds_path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    scale = layout.dbu * 1e-6

    strips = []
    for layer in (TOP_METAL2, TOP_METAL1):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            if polygon.holes():
                raise ValueError(f"{gds_path}: conductor polygon with a hole on {layer}")
            points = [(p.x, p.y) for p in polygon.each_point_hull()]
            line, width = _strip_centre(points)
            strips.append({"layer": layer, "polygon": polygon, "line": line, "width": width})
    if not strips:
        raise ValueError(f"{gds_path}: no TopMetal2 or TopMetal1 shapes")

    pins = db.Region()
    for layer in PINS:
        index = layout.find_layer(*layer)
        if index is not None:
            pins += db.Region(top.begin_shapes_rec(index))

    vias = db.Region()
    index = layout.find_layer(*TOP_VIA2)
    if index is not None:
        vias = db.Region(top.begin_shapes_rec(index))

    def touches(point, first, second):
        if not second["polygon"].inside(db.Point(int(round(point[0])), int(round(point[1])))):
            return False
        if first["layer"] == second["layer"]:
            return True
        # the TopMetal1 feed runs under turns without contact, so a change of layer needs a via
        overlap = db.Region(first["polygon"]) & db.Region(second["polygon"])
        return not vias.interacting(overlap).is_empty()

    # links between strip ends
    links = {}
    for a, first in enumerate(strips):
        for end in (0, -1):
            point = first["line"][end]
            for b, second in enumerate(strips):
                if a != b and touches(point, first, second):
                    links.setdefault(a, set()).add(b)
                    links.setdefault(b, set()).add(a)

    def on_pin(point):
        probe = db.Region(db.Box(int(point[0]) - 1, int(point[1]) - 1, int(point[0]) + 1, int(point[1]) + 1))
        return not probe.interacting(pins).is_empty()

    starts = [k for k, strip in enumerate(strips) if on_pin(strip["line"][0]) or on_pin(strip["line"][-1])]
    if len(starts) != 2:
        raise ValueError(f"{gds_path}: expected two terminal strips, found {len(starts)}")

    # walk from one pin to the other
    order = [starts[0]]
    while order[-1] != starts[1]:
        nexts = [k for k in links.get(order[-1], ()) if k not in order]
        if len(nexts) != 1:
            raise ValueError(f"{gds_path}: conductor does not form one path (branch at strip {order[-1]})")
        order.append(nexts[0])
    if len(order) != len(strips):
        raise ValueError(f"{gds_path}: {len(strips) - len(order)} conductor shapes are off the path")

    path = strips[order[0]]["line"]
    if not on_pin(path[0]):
        path = path[::-1]
    tags = [(strips[order[0]]["width"], strips[order[0]]["layer"])] * (len(path) - 1)
    for k in order[1:]:
        line = strips[k]["line"]
        if np.hypot(*(line[-1] - path[-1])) < np.hypot(*(line[0] - path[-1])):
            line = line[::-1]
        path, tags = _join(path, line, tags, [(strips[k]["width"], strips[k]["layer"])] * (len(line) - 1))

    widths = np.array([width for width, _ in tags]) * scale
    return path * scale, widths, np.array([THICKNESS[layer] for _, layer in tags])


def self_inductance(length, width, thickness):
    """Self inductance of a straight rectangular bar (Grover)."""
    return MU0 / (2 * np.pi) * length * (np.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))


def _parallel(a1, a2, b1, b2, distance):
    """Mutual inductance of parallel filaments spanning [a1, a2] and [b1, b2] along a common axis."""
    distance = max(distance, 1e-12)

    def term(u):
        return u * np.arcsinh(u / distance) - np.hypot(u, distance)

    return MU0 / (4 * np.pi) * (term(a2 - b1) + term(a1 - b2) - term(a2 - b2) - term(a1 - b1))


def _inclined(start_a, end_a, start_b, end_b):
    """Neumann integral of 1/r for coplanar filaments whose lines meet at an angle (Grover)."""
    axis_a = (end_a - start_a) / np.hypot(*(end_a - start_a))
    axis_b = (end_b - start_b) / np.hypot(*(end_b - start_b))
    length_a = np.hypot(*(end_a - start_a))
    length_b = np.hypot(*(end_b - start_b))
    x, y = np.linalg.solve(np.array([axis_a, -axis_b]).T, start_b - start_a)
    mu, nu = -x, -y
    r1 = np.hypot(*(end_a - end_b))
    r2 = np.hypot(*(end_a - start_b))
    r3 = np.hypot(*(start_a - start_b))
    r4 = np.hypot(*(start_a - end_b))

    def term(weight, ratio):
        # a filament ending on the other line gives 0 * atanh(1), whose limit is 0
        if abs(weight) < 1e-9 * (length_a + length_b):
            return 0.0
        return weight * np.arctanh(min(ratio, 1 - 1e-15))

    return 2 * (term(mu + length_a, length_b / (r1 + r2)) + term(nu + length_b, length_a / (r1 + r4))
                - term(mu, length_b / (r3 + r4)) - term(nu, length_a / (r2 + r3)))


def mutual_inductance(start_a, end_a, start_b, end_b):
    """Mutual inductance of two coplanar straight filaments, signed by current direction."""
    axis = end_a - start_a
    length_a = np.hypot(*axis)
    axis = axis / length_a
    other = end_b - start_b
    length_b = np.hypot(*other)
    cosine = float(np.dot(axis, other / length_b))
    if abs(cosine) < 1e-9:
        return 0.0
    if abs(cosine) > 1 - 1e-9:
        along_start = float(np.dot(start_b - start_a, axis))
        along_end = float(np.dot(end_b - start_a, axis))
        offset = start_b - start_a
        across = abs(float(axis[0] * offset[1] - axis[1] * offset[0]))
        low, high = sorted((along_start, along_end))
        return cosine * _parallel(0.0, length_a, low, high, across)
    return MU0 / (4 * np.pi) * cosine * _inclined(start_a, end_a, start_b, end_b)


def inductance(points, widths, thicknesses):
    """Sum of self and mutual partial inductances over a polyline (Greenhouse)."""
    points = np.asarray(points, dtype=float)
    count = len(points) - 1
    total = 0.0
    for i in range(count):
        length = np.hypot(*(points[i + 1] - points[i]))
        total += self_inductance(length, widths[i], thicknesses[i])
        for j in range(i + 1, count):
            total += 2 * mutual_inductance(points[i], points[i + 1], points[j], points[j + 1])
    return total


def gds_inductance(gds_path):
    return inductance(*centre_line(gds_path))
