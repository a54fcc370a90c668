"""Read cell and technology LEF: macros, sites, layers and the manufacturing grid.

A macro that cannot be parsed is kept as an error of its own and the reader goes
on with the next MACRO, so one damaged cell does not hide the rest of a library.
"""

from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
import pathlib


class LefSyntaxError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path, self.line, self.message = path, line, message


@dataclass
class Number:
    """A LEF number, kept as written so that grid tests are exact."""
    text: str
    value: Decimal
    line: int

    def __float__(self):
        return float(self.value)


@dataclass
class Shape:
    layer: str
    kind: str                 # RECT or POLYGON
    points: list              # [(Number, Number)], two corners for a RECT
    line: int

    def box(self):
        xs = [float(x) for x, _ in self.points]
        ys = [float(y) for _, y in self.points]
        return min(xs), min(ys), max(xs), max(ys)


@dataclass
class Pin:
    name: str
    line: int
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    path: str
    line: int
    cls: str = ""
    site: str = ""
    symmetry: tuple = ()
    size: tuple = ()          # (Number, Number)
    origin: tuple = ()
    foreign: tuple = ()       # numbers after the FOREIGN name
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)

    def numbers(self):
        """Every coordinate of the macro with what it belongs to."""
        for label, values in (("SIZE", self.size), ("ORIGIN", self.origin), ("FOREIGN", self.foreign)):
            for number in values:
                yield label, None, number
        for pin in self.pins.values():
            for shape in pin.shapes:
                for point in shape.points:
                    for number in point:
                        yield f"PIN {pin.name}", shape, number
        for shape in self.obs:
            for point in shape.points:
                for number in point:
                    yield "OBS", shape, number


@dataclass
class Site:
    name: str
    width: float
    height: float


@dataclass
class Lef:
    path: str
    macros: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)   # macro name, or '' for the file, to its LefSyntaxError
    sites: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)   # name to TYPE
    grid: Decimal = None


# statements that the reader accepts and does not need
MACRO_SKIP = {"EEQ", "LEQ", "FIXEDMASK", "PROPERTY", "POWER", "SOURCE"}
PIN_SKIP = {
    "TAXIPIN", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "SHAPE", "MUSTJOIN", "PROPERTY",
    "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA",
    "ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNAMAXAREACAR",
    "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR", "ANTENNASIZE", "ANTENNAMETALAREA",
    "ANTENNAMETALLENGTH", "RISETHRESH", "FALLTHRESH", "RISESATCUR", "FALLSATCUR",
    "VLO", "VHI", "TIEOFFR", "OUTPUTNOISEMARGIN", "OUTPUTRESISTANCE", "INPUTNOISEMARGIN",
    "CAPACITANCE", "RISEVOLTAGETHRESHOLD", "FALLVOLTAGETHRESHOLD", "RISESLEWLIMIT", "FALLSLEWLIMIT",
}
TOP_SKIP = {
    "VERSION", "NAMESCASESENSITIVE", "BUSBITCHARS", "DIVIDERCHAR", "NOWIREEXTENSIONATPIN",
    "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK", "MAXVIASTACK",
}
TOP_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "VIA", "VIARULE", "NONDEFAULTRULE"}
NAMED_BLOCKS = {"VIA", "VIARULE", "NONDEFAULTRULE"}


def tokens(text):
    """Yield (token, line); '#' starts a comment outside quotes."""
    line = 1
    index, end = 0, len(text)
    while index < end:
        char = text[index]
        if char == "\n":
            line += 1
            index += 1
        elif char.isspace():
            index += 1
        elif char == "#":
            while index < end and text[index] != "\n":
                index += 1
        elif char == '"':
            close = text.find('"', index + 1)
            if close < 0:
                raise LefSyntaxError("", line, "unterminated string")
            word = text[index:close + 1]
            yield word, line
            line += word.count("\n")
            index = close + 1
        else:
            start = index
            while index < end and not text[index].isspace():
                index += 1
            yield text[start:index], line


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.items = list(tokens(text))
        self.index = 0

    def error(self, message, line=None):
        if line is None:
            line = self.items[min(self.index, len(self.items) - 1)][1] if self.items else 1
        return LefSyntaxError(self.path, line, message)

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def next(self):
        if self.index >= len(self.items):
            raise self.error("file ends inside a statement")
        item = self.items[self.index]
        self.index += 1
        return item

    def statement(self):
        """The words up to the next ';', without it."""
        words = []
        while True:
            word, line = self.next()
            if word == ";":
                return words
            words.append((word, line))

    def number(self, word, line):
        try:
            value = Decimal(word)
        except InvalidOperation:
            raise self.error(f"'{word}' is not a number", line) from None
        if not value.is_finite():
            raise self.error(f"'{word}' is not a number", line)
        return Number(word, value, line)

    def close(self, kind, name, line):
        closing, _ = self.next()
        if closing != name:
            raise self.error(f"{kind} {name} closed by END {closing}", line)

    def skip_block(self, name):
        """Skip to 'END name'."""
        while True:
            word, _ = self.next()
            if word == "END" and self.peek()[0] == name:
                self.next()
                return

    def resync(self):
        """After an error in a macro, go on at the next MACRO or the end of the library."""
        while self.index < len(self.items):
            word, _ = self.items[self.index]
            if word == "MACRO" or (word == "END" and self.index + 1 < len(self.items)
                                   and self.items[self.index + 1][0] == "LIBRARY"):
                return
            self.index += 1


def read(path):
    """Read a LEF file. An unreadable file raises LefSyntaxError; a bad macro is kept in errors."""
    path = str(path)
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise LefSyntaxError(path, 0, "no such file") from None
    except UnicodeDecodeError:
        raise LefSyntaxError(path, 0, "not a text file") from None
    except OSError as error:
        raise LefSyntaxError(path, 0, error.strerror or str(error)) from None

    lef = Lef(path)
    try:
        reader = Reader(path, text)
    except LefSyntaxError as error:
        raise LefSyntaxError(path, error.line, error.message) from None
    if not reader.items:
        raise LefSyntaxError(path, 1, "empty file")

    ended = False
    while reader.peek()[0] is not None:
        word, line = reader.peek()
        if word == "MACRO":
            reader.next()
            name, _ = reader.next()
            try:
                lef.macros[name] = read_macro(reader, name, line)
            except LefSyntaxError as error:
                lef.macros.pop(name, None)
                lef.errors[name] = error
                reader.resync()
            continue
        try:
            if word == "END":
                reader.next()
                what, _ = reader.next()
                if what != "LIBRARY":
                    raise reader.error(f"unexpected 'END {what}' outside a block", line)
                ended = True
                break
            if word == "SITE":
                reader.next()
                read_site(reader, lef)
            elif word == "LAYER":
                reader.next()
                read_layer(reader, lef)
            elif word == "MANUFACTURINGGRID":
                reader.next()
                words = reader.statement()
                if len(words) != 1:
                    raise reader.error("MANUFACTURINGGRID takes one number", line)
                lef.grid = reader.number(*words[0]).value
                if lef.grid <= 0:
                    raise reader.error("MANUFACTURINGGRID must be positive", line)
            elif word == "BEGINEXT":
                reader.next()
                while reader.next()[0] != "ENDEXT":
                    pass
            elif word in TOP_BLOCKS:
                reader.next()
                reader.skip_block(reader.next()[0] if word in NAMED_BLOCKS else word)
            elif word in TOP_SKIP:
                reader.statement()
            else:
                raise reader.error(f"unknown statement '{word}'", line)
        except LefSyntaxError as error:
            lef.errors[""] = error
            break
    if not ended and "" not in lef.errors:
        lef.errors[""] = LefSyntaxError(path, reader.items[-1][1], "no 'END LIBRARY'")
    return lef


def read_site(reader, lef):
    name, line = reader.next()
    width = height = None
    while True:
        word, where = reader.next()
        if word == "END":
            reader.close("SITE", name, where)
            break
        words = [word] + [w for w, _ in reader.statement()]
        if word == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise reader.error("SITE SIZE must read 'SIZE w BY h ;'", where)
            width = float(reader.number(words[1], where).value)
            height = float(reader.number(words[3], where).value)
    if width is None:
        raise reader.error(f"SITE {name} has no SIZE", line)
    lef.sites[name] = Site(name, width, height)


def read_layer(reader, lef):
    name, _ = reader.next()
    kind = ""
    while True:
        word, where = reader.next()
        if word == "END" and reader.peek()[0] == name:
            reader.next()
            break
        if word == "TYPE":
            kind = reader.next()[0]
    lef.layers[name] = kind


def read_shapes(reader, owner, shapes):
    """Read LAYER/RECT/POLYGON statements of a PORT or OBS until END."""
    layer = None
    while True:
        word, line = reader.next()
        if word == "END":
            return
        words = reader.statement()
        values = [w for w, _ in words]
        if word == "LAYER":
            if not values:
                raise reader.error(f"LAYER with no name in {owner}", line)
            layer = values[0]
        elif word in ("RECT", "POLYGON"):
            if layer is None:
                raise reader.error(f"{word} before any LAYER in {owner}", line)
            if values and values[0] == "MASK":
                values = values[2:]
            numbers = [reader.number(value, line) for value in values]
            if word == "RECT" and len(numbers) != 4:
                raise reader.error(f"RECT needs four numbers in {owner}", line)
            if word == "POLYGON" and (len(numbers) < 6 or len(numbers) % 2):
                raise reader.error(f"POLYGON needs three or more points in {owner}", line)
            points = list(zip(numbers[0::2], numbers[1::2]))
            shapes.append(Shape(layer, word, points, line))
        elif word in ("WIDTH", "CLASS", "DESIGNRULEWIDTH"):
            continue
        elif word in ("PATH", "VIA"):
            raise reader.error(f"{word} in {owner} is not read by this checker", line)
        else:
            raise reader.error(f"unknown statement '{word}' in {owner}", line)


def read_macro(reader, name, line):
    macro = Macro(name, reader.path, line)
    while True:
        word, where = reader.next()
        if word == "END":
            reader.close("MACRO", name, where)
            return macro
        if word == "PIN":
            pin_name, _ = reader.next()
            read_pin(reader, macro, pin_name, where)
            continue
        if word == "OBS":
            read_shapes(reader, f"OBS of {name}", macro.obs)
            continue
        values = [w for w, _ in reader.statement()]
        if word == "CLASS":
            macro.cls = " ".join(values)
        elif word == "SITE":
            macro.site = values[0] if values else ""
        elif word == "SYMMETRY":
            macro.symmetry = tuple(values)
        elif word in ("SIZE", "ORIGIN"):
            if word == "SIZE" and (len(values) != 3 or values[1] != "BY"):
                raise reader.error("SIZE must read 'SIZE w BY h ;'", where)
            if word == "ORIGIN" and len(values) != 2:
                raise reader.error("ORIGIN takes two numbers", where)
            numbers = tuple(reader.number(value, where) for value in values if value != "BY")
            setattr(macro, word.lower(), numbers)
        elif word == "FOREIGN":
            if not values:
                raise reader.error("FOREIGN with no name", where)
            macro.foreign = tuple(reader.number(value, where) for value in values[1:3])
        elif word not in MACRO_SKIP:
            raise reader.error(f"unknown statement '{word}' in MACRO {name}", where)


def read_pin(reader, macro, name, line):
    pin = Pin(name, line)
    if name in macro.pins:
        raise reader.error(f"PIN {name} appears twice in MACRO {macro.name}", line)
    while True:
        word, where = reader.next()
        if word == "END":
            reader.close("PIN", name, where)
            macro.pins[name] = pin
            return
        if word == "PORT":
            read_shapes(reader, f"PIN {name} of {macro.name}", pin.shapes)
            continue
        values = [w for w, _ in reader.statement()]
        if word == "DIRECTION":
            pin.direction = " ".join(values)
        elif word == "USE":
            pin.use = " ".join(values)
        elif word not in PIN_SKIP:
            raise reader.error(f"unknown statement '{word}' in PIN {name} of {macro.name}", where)
