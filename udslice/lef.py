# LEF writer

from .errors import UdsliceError
from .layers import METALS
from .pitch import PITCH, rail, strap

SITE = "udslice_site"

# Supplies with the layer and use that the pitch fixes; signals enter on Metal2, or on Metal3 along a row track
SUPPLIES = {"VDD": ("Metal1", "POWER"), "VSS": ("Metal1", "GROUND"), "VDDQ": ("Metal3", "POWER")}
SIGNAL_LAYERS = ("Metal2", "Metal3")
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT")


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect(shape):
    return f"RECT {number(shape.x0)} {number(shape.y0)} {number(shape.x1)} {number(shape.y1)} ;"


def site_lef(pitch=PITCH):
    return (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {number(pitch.grid)} BY {number(pitch.height)} ;\nEND {SITE}\n\n"
            f"END LIBRARY\n")


def check_pins(piece):
    """Raise UdsliceError where the declared pins disagree with the netlist or with the pitch."""
    ports = piece.netlist().ports
    pins = piece.pins()
    names = [pin.name for pin in pins]
    missing = [port for port in ports if port not in names]
    if missing:
        raise UdsliceError(f"{piece.name}: port {', '.join(missing)} of the netlist has no LEF pin")
    extra = [name for name in names if name not in ports]
    if extra:
        raise UdsliceError(f"{piece.name}: LEF pin {', '.join(extra)} is no port of the netlist")
    if len(set(names)) != len(names):
        raise UdsliceError(f"{piece.name}: a pin is declared twice")
    box = piece.outline()
    for pin in pins:
        fixed, use = SUPPLIES.get(pin.name, (None, "SIGNAL"))
        if pin.direction not in DIRECTIONS:
            raise UdsliceError(f"{piece.name}: pin {pin.name} has direction {pin.direction!r}; use one of {', '.join(DIRECTIONS)}")
        if pin.use != use:
            raise UdsliceError(f"{piece.name}: pin {pin.name} has USE {pin.use}, and it must be {use}")
        if fixed:
            track = strap(piece.width, piece.pitch) if pin.name == "VDDQ" else rail(pin.name, piece.width, piece.pitch)
            if not pin.shapes or pin.shapes[0] != track:
                raise UdsliceError(f"{piece.name}: pin {pin.name} must start with the pitch's {'strap' if pin.name == 'VDDQ' else 'rail'} {track}")
        if pin.layer not in METALS:
            raise UdsliceError(f"{piece.name}: pin {pin.name} is on {pin.layer}, which is no routing metal")
        if fixed and pin.layer != fixed:
            raise UdsliceError(f"{piece.name}: pin {pin.name} is on {pin.layer}, and the pitch puts it on {fixed}")
        if not fixed and pin.layer not in SIGNAL_LAYERS:
            raise UdsliceError(f"{piece.name}: pin {pin.name} is on {pin.layer}, which slices leave to the mesh and straps")
        if not pin.shapes:
            raise UdsliceError(f"{piece.name}: pin {pin.name} has no shape")
        if not fixed and pin.layer == "Metal3":
            tracks = [y for _, y in piece.pitch.row_tracks]
            for shape in pin.shapes:
                if not any(abs(shape.cy - y) < 1e-6 and abs(shape.height - piece.pitch.row_width) < 1e-6 for y in tracks):
                    raise UdsliceError(f"{piece.name}: Metal3 pin {pin.name} at y = {shape.cy:g} lies on no row track")
        margin = piece.pitch.rail_width / 2 if pin.name in ("VDD", "VSS") else 0
        for shape in pin.shapes:
            if shape.x0 < box.x0 - 1e-9 or shape.x1 > box.x1 + 1e-9 or shape.y0 < box.y0 - margin - 1e-9 or shape.y1 > box.y1 + margin + 1e-9:
                raise UdsliceError(f"{piece.name}: pin {pin.name} has a shape outside the cell, {shape}")


def macro_lef(piece):
    """The abstract of one slice, from its outline, declared pins and wiring plan."""
    check_pins(piece)
    lines = [f"MACRO {piece.name}", f"  CLASS {piece.lef_class} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {piece.name} 0 0 ;",
             f"  SIZE {number(piece.width)} BY {number(piece.pitch.height)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for pin in piece.pins():
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.name in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {pin.layer} ;"]
        lines += [f"        {rect(shape)}" for shape in pin.shapes]
        lines += ["    END", f"  END {pin.name}"]
    blocked = piece.obstructions()
    if blocked:
        lines.append("  OBS")
        for layer in METALS:
            shapes = [shape for name, shape in blocked if name == layer]
            if shapes:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {rect(shape)}" for shape in shapes]
        lines.append("  END")
    lines.append(f"END {piece.name}")
    return "\n".join(lines) + "\n"


def write_lef(piece, path, generator):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = macro_lef(piece)
    path.write_text(f"# {piece.name}: generated by {generator} from the pitch table and declared pins\n"
                    f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n{text}\nEND LIBRARY\n")
    return path


def write_site(path, generator, pitch=PITCH):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# {SITE}: generated by {generator} from the pitch table\n" + site_lef(pitch))
    return path
