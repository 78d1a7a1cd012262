"""Schematics drawn with a net label on every pin."""

from rickl.schematic.rectifier import header, number

# Pin offsets of the symbols that generated schematics place, at rotation 0
MOS_N = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
MOS_P = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
RESISTOR = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}
POLY_STRING = {"p": (0, -60), "n": (0, 60), "vss": (-40, 0)}
PNP_ARRAY = {"e1": (0, -40), "e8": (20, -40), "b": (-40, 0), "c": (0, 40)}

MOS_SYMBOLS = {"n": MOS_N, "p": MOS_P}


class Sheet:
    """Symbols placed on a grid, each pin tied to its net by a label."""

    def __init__(self, source, generator, columns=8, pitch=(240, 240)):
        self.lines = header(source, generator)
        self.parts = []
        self.columns = columns
        self.pitch = pitch
        self.count = 0
        self.labels = 0

    def text(self, words, x, y, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def place(self, symbol, attributes, pins, nets):
        """Place one symbol at the next grid point and label each of its pins with its net."""
        column, row = self.count % self.columns, self.count // self.columns
        x, y = column * self.pitch[0], row * self.pitch[1]
        self.count += 1
        self.parts.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.labels += 1
            flip = 1 if dx > 0 else 0
            self.parts.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def ports(self, ports):
        """One pin symbol per port, in the subcircuit's order, left of the grid."""
        for index, (port, kind) in enumerate(ports):
            self.parts.append(f"C {{devices/{kind}.sym}} -200 {index * 60 - 320} 0 1 "
                              f"{{name=p{index + 1} lab={port}}}")

    def text_out(self):
        return "\n".join(self.lines + self.parts) + "\n"


def mos_attributes(name, mos):
    """Kit transistor attributes in the form of the kit's own symbols, with the layout's finger count."""
    return (f"name={name}\nL={number(mos.l)}\nW={number(mos.w)}\nnf={mos.fingers}\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
            f"model={mos.model}\nspiceprefix=X")


def box_symbol(source, generator, left, right, top, bottom, words, order):
    """Rectangular subcircuit symbol: pins on the left, right, top and bottom edges, 40 apart.

    xschem takes a subcircuit's port order from its symbol, so the pins are written in `order`.
    """
    lines = header(source, generator)
    lines[lines.index("K {}")] = "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    height = max(len(left), len(right), 1) * 40 + 40
    width = max(len(top), len(bottom), 1) * 40 + 80
    half_w, half_h = width // 2, height // 2
    lines += [f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}", f"L 4 {-half_w} {half_h} {half_w} {half_h} {{}}",
              f"L 4 {-half_w} {-half_h} {-half_w} {half_h} {{}}", f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}"]

    pins = {}

    def pin(name, x, y, x_end, y_end, direction):
        pins[name] = [f"L 4 {x} {y} {x_end} {y_end} {{}}",
                      f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}",
                      f"T {{{name}}} {x_end + (5 if x < x_end else -5 if x > x_end else 5)} {y_end - 12.5} "
                      "0 0 0.15 0.15 {layer=7}"]

    positions = {}
    for side, names in (("left", left), ("right", right), ("top", top), ("bottom", bottom)):
        for index, (name, direction) in enumerate(names):
            offset = (index - (len(names) - 1) / 2) * 40
            offset = int(offset)
            if side == "left":
                x, y, end = -half_w - 20, offset, (-half_w, offset)
            elif side == "right":
                x, y, end = half_w + 20, offset, (half_w, offset)
            elif side == "top":
                x, y, end = offset, -half_h - 20, (offset, -half_h)
            else:
                x, y, end = offset, half_h + 20, (offset, half_h)
            pin(name, x, y, end[0], end[1], direction)
            positions[name] = (x, y)
    if sorted(order) != sorted(pins):
        raise ValueError(f"symbol port order {order} does not name the pins {sorted(pins)}")
    for name in order:
        lines += pins[name]
    lines += [f"T {{@symname}} {-half_w} {-half_h - 40} 0 0 0.2 0.2 {{}}",
              f"T {{@name}} {half_w + 5} {-half_h - 25} 0 0 0.2 0.2 {{}}",
              f"T {{{words}}} {-half_w + 5} {-half_h + 5} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n", positions
