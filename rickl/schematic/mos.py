"""Reference transistor schematics."""

from rickl.params import MOS_REFERENCES
from rickl.schematic.labels import MOS_SYMBOLS, Sheet, box_symbol, mos_attributes

GENERATOR = "python -m rickl.schematic"
SOURCE = "rickl/params.py (MOS_REFERENCES)"
PORTS = (("d", "iopin"), ("g", "ipin"), ("s", "iopin"), ("b", "iopin"))


def schematic(mos, source=SOURCE, generator=GENERATOR):
    sheet = Sheet(source, generator)
    sheet.place(f"sky130_fd_pr/{mos.model}.sym", mos_attributes("M1", mos), MOS_SYMBOLS[mos.kind],
                {port: port for port, _ in PORTS})
    sheet.ports(PORTS)
    return sheet.text_out()


def symbol(mos, source=SOURCE, generator=GENERATOR):
    text, _ = box_symbol(source, generator, [("g", "in")], [("d", "inout"), ("s", "inout")], [],
                         [("b", "inout")], f"{mos.model} W={mos.w:g} L={mos.l:g} x{mos.fingers}",
                         [port for port, _ in PORTS])
    return text


def views(source=SOURCE, generator=GENERATOR):
    """File name and text of every reference transistor's schematic and symbol."""
    files = {}
    for name, mos in MOS_REFERENCES.items():
        files[f"{name}.sch"] = schematic(mos, source, generator)
        files[f"{name}.sym"] = symbol(mos, source, generator)
    return files
