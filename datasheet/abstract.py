from dataclasses import dataclass, field
from pathlib import Path

TOUCH = 0.001   # um, under Magic's 0.005 um grid

# blocks of a technology LEF, skipped whole when they share the file
NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "SITE", "NONDEFAULTRULE"}
PLAIN_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}


class AbstractError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)   # (layer, (x0, y0, x1, y1)), outline from (0, 0)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict


def words(text):
    for line in text.splitlines():
        yield from line.split("#")[0].replace(";", " ; ").split()


def numbers(path, statement):
    try:
        return [float(word) for word in statement]
    except ValueError:
        raise AbstractError(f"{path}: '{' '.join(statement)}' holds a word that is not a number") from None


def read_macro(path, name):
    """SIZE, ORIGIN and each pin's DIRECTION, USE and PORT geometry of one MACRO of a LEF file."""
    try:
        tokens = list(words(Path(path).read_text()))
    except OSError as error:
        raise AbstractError(f"{path}: cannot read ({error.strerror})") from None

    macros, open_blocks = {}, []
    macro = pin = layer = None
    position = 0
    while position < len(tokens):
        keyword = tokens[position].upper()

        # BLOCKS
        if keyword == "END":
            if not open_blocks:
                break   # END LIBRARY
            block = open_blocks.pop()
            position += 1 if block in ("PORT", "OBS") else 2
            if block == "PIN":
                pin = None
            elif block == "MACRO":
                macro = None
            continue
        if keyword in ("MACRO", "PIN"):
            wanted = ["MACRO"] if keyword == "PIN" else []
            if open_blocks != wanted or position + 1 >= len(tokens):
                raise AbstractError(f"{path}: {keyword} out of place")
            title = tokens[position + 1]
            if keyword == "MACRO":
                macro = macros[title] = {"size": None, "origin": (0.0, 0.0), "pins": {}}
            else:
                pin = macro["pins"][title] = Pin(title)
            open_blocks.append(keyword)
            position += 2
            continue
        if keyword in ("PORT", "OBS"):
            open_blocks.append(keyword)
            layer = None
            position += 1
            continue
        if not open_blocks and keyword in NAMED_BLOCKS | PLAIN_BLOCKS:
            closing = tokens[position + 1] if keyword in NAMED_BLOCKS else keyword
            ends = [index for index in range(position, len(tokens) - 1)
                    if tokens[index].upper() == "END" and tokens[index + 1] == closing]
            if not ends:
                raise AbstractError(f"{path}: {keyword} {closing} has no END")
            position = ends[0] + 2
            continue

        # STATEMENTS
        try:
            end = tokens.index(";", position)
        except ValueError:
            raise AbstractError(f"{path}: '{' '.join(tokens[position:position + 4])}' has no closing ;") from None
        statement = tokens[position + 1:end]
        position = end + 1
        where = open_blocks[-1] if open_blocks else None
        if where == "MACRO" and keyword == "SIZE":
            if len(statement) != 3 or statement[1].upper() != "BY":
                raise AbstractError(f"{path}: SIZE must read 'SIZE width BY height ;'")
            macro["size"] = tuple(numbers(path, statement[::2]))
        elif where == "MACRO" and keyword == "ORIGIN":
            macro["origin"] = tuple(numbers(path, statement[:2]))
        elif where == "PIN" and keyword in ("DIRECTION", "USE"):
            setattr(pin, keyword.lower(), statement[0].upper())
        elif where == "PORT" and keyword == "LAYER":
            layer = statement[0]
        elif where == "PORT" and keyword in ("RECT", "POLYGON"):
            # MASK n comes ahead of the points; a polygon is kept as its bounding box
            if statement and statement[0].upper() == "MASK":
                statement = statement[2:]
            points = numbers(path, statement)
            if layer is None or len(points) < 4 or len(points) % 2:
                raise AbstractError(f"{path}: pin {pin.name} has a {keyword} without a layer or with odd points")
            xs, ys = points[0::2], points[1::2]
            x, y = macro["origin"]
            pin.shapes.append((layer, (min(xs) + x, min(ys) + y, max(xs) + x, max(ys) + y)))

    if name not in macros:
        raise AbstractError(f"{path}: no MACRO {name}")
    found = macros[name]
    if found["size"] is None:
        raise AbstractError(f"{path}: MACRO {name} has no SIZE")
    for pin in found["pins"].values():
        if not pin.shapes:
            raise AbstractError(f"{path}: pin {pin.name} has no PORT geometry")
    return Macro(name, *found["size"], found["pins"])


def figure(value):
    return f"{round(value, 3):g}"


def placement(macro, pin):
    """Layers of the shapes that meet the outline, and where each meets it."""
    layers, places = [], []
    for layer, (x0, y0, x1, y1) in pin.shapes:
        across, along = figure((y0 + y1) / 2), figure((x0 + x1) / 2)
        for edge, touches in (("left", x0 <= TOUCH), ("right", x1 >= macro.width - TOUCH),
                              ("bottom", y0 <= TOUCH), ("top", y1 >= macro.height - TOUCH)):
            if touches:
                text = f"{edge} edge, " + (f"y = {across} um" if edge in ("left", "right") else f"x = {along} um")
                places += [text] if text not in places else []
                layers += [layer] if layer not in layers else []
    if places:
        return ", ".join(layers), "; ".join(places)

    # a pin inside the outline is given by the middle of its largest shape
    def area(shape):
        x0, y0, x1, y1 = shape[1]
        return (x1 - x0) * (y1 - y0)

    layer, (x0, y0, x1, y1) = max(pin.shapes, key=area)
    return layer, f"inside, x = {figure((x0 + x1) / 2)} um, y = {figure((y0 + y1) / 2)} um"
