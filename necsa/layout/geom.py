"""Plain-python shape collection (integer nm) and via/contact arrays.

Stdlib only; nothing here touches pya, so the geometry can be inspected and
moved before it is written into a KLayout cell.
"""
from .tech import R, VIAS, snap


class GeomError(RuntimeError):
    pass


def box(x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    return (x0, y0, x1, y1)


def overlap(a, b):
    x0, y0 = max(a[0], b[0]), max(a[1], b[1])
    x1, y1 = min(a[2], b[2]), min(a[3], b[3])
    if x1 <= x0 or y1 <= y0:
        return None
    return (x0, y0, x1, y1)


def bbox_of(boxes):
    boxes = list(boxes)
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _fit(span, size, space):
    """count and start offset of `size` cuts at `space` centred in `span`."""
    if span < size:
        return 0, 0
    n = (span + space) // (size + space)
    used = n * size + (n - 1) * space
    return n, (span - used) // 2


class Shapes:
    """Boxes on named layers (tech.LAYERS keys) plus labels, all in nm."""

    def __init__(self):
        self.boxes = []      # (layer, (x0, y0, x1, y1))
        self.texts = []      # ((layer, datatype), text, x, y)
        self.raw = []        # ((layer, datatype), box) -- pin shapes

    def rect(self, layer, x0, y0, x1, y1):
        b = box(x0, y0, x1, y1)
        if b[2] - b[0] <= 0 or b[3] - b[1] <= 0:
            raise GeomError(f"empty {layer} box {b}")
        self.boxes.append((layer, b))
        return b

    def add_box(self, layer, b):
        return self.rect(layer, *b)

    def label(self, ld, text, x, y):
        self.texts.append((ld, text, snap(x), snap(y)))

    def pin_box(self, ld, b):
        self.raw.append((ld, box(*b)))

    def cuts(self, cut, region, enc=None, min_n=1, what=""):
        """Fill `region` (where both metals exist) with `cut` shapes of via
        definition VIAS[cut] (or 'cont'), keeping `enc` to the region edges.
        Returns the number of cuts; raises GeomError below min_n."""
        if cut == "cont":
            size, space, space_big, e = R["cont"], R["cont_s"], R["cont_s_big"], R["m1_cont_endcap"]
            big_n = 4
        else:
            _, _, size, space, space_big, e0, e1 = VIAS[cut]
            e = max(e0, e1)
            big_n = 3
        if enc is not None:
            e = enc
        x0, y0, x1, y1 = region
        # cut edges on the 5 nm grid: work on the shrunk region
        sx, sy = x1 - x0 - 2 * e, y1 - y0 - 2 * e
        nx, ox = _fit(sx, size, space)
        ny, oy = _fit(sy, size, space)
        if nx > big_n and ny > big_n:
            nx, ox = _fit(sx, size, space_big)
            ny, oy = _fit(sy, size, space_big)
            space = space_big
        n = nx * ny
        if n < min_n:
            raise GeomError(f"no room for {cut} in {region} {what}")
        for i in range(nx):
            for j in range(ny):
                cx0 = snap(x0 + e + ox + i * (size + space))
                cy0 = snap(y0 + e + oy + j * (size + space))
                self.boxes.append((cut, (cx0, cy0, cx0 + size, cy0 + size)))
        return n

    def translated(self, dx, dy):
        out = Shapes()
        out.boxes = [(l, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for l, b in self.boxes]
        out.texts = [(ld, t, x + dx, y + dy) for ld, t, x, y in self.texts]
        out.raw = [(ld, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for ld, b in self.raw]
        return out

    def extend(self, other):
        self.boxes += other.boxes
        self.texts += other.texts
        self.raw += other.raw

    def bbox(self, layers=None):
        return bbox_of(b for l, b in self.boxes if layers is None or l in layers)
