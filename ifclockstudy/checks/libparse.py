import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


def tokens(text):
    """Words and punctuation, each with the line it starts on."""
    position = 0
    line = 1
    out = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"line {line}: cannot read {text[position:position + 40]!r}")
        start = line + text.count("\n", position, match.start(match.lastindex or 0))
        line += text.count("\n", position, match.end())
        position = match.end()
        comment, string, punct, _, word = match.groups()
        if comment:
            continue
        if string is not None:
            out.append(("word", string[1:-1], start))
        elif punct:
            out.append(("punct", punct, start))
        elif word:
            out.append(("word", word, start))
    return out


def parse(text):
    items = tokens(text)
    position = 0

    def where():
        return f"line {items[min(position, len(items) - 1)][2]}" if items else "line 1"

    def expect(value):
        nonlocal position
        if position >= len(items) or items[position][:2] != ("punct", value):
            found = items[position][1] if position < len(items) else "end of file"
            raise LibertyError(f"{where()}: expected {value!r}, found {found!r}")
        position += 1

    def statement(parent):
        nonlocal position
        kind, name, _ = items[position]
        if kind != "word":
            raise LibertyError(f"{where()}: expected a name, found {name!r}")
        position += 1
        if position < len(items) and items[position][:2] == ("punct", ":"):
            position += 1
            value = []
            while position < len(items) and items[position][:2] != ("punct", ";"):
                if items[position][0] != "word":
                    raise LibertyError(f"{where()}: bad value for {name}")
                value.append(items[position][1])
                position += 1
            expect(";")
            parent.attributes[name] = " ".join(value)
            return
        expect("(")
        args = []
        while items[position][:2] != ("punct", ")"):
            if items[position][:2] != ("punct", ","):
                args.append(items[position][1])
            position += 1
        expect(")")
        if position < len(items) and items[position][:2] == ("punct", "{"):
            position += 1
            group = Group(name, args)
            while items[position][:2] != ("punct", "}"):
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if position < len(items) and items[position][:2] == ("punct", ";"):
                position += 1
            parent.complex.setdefault(name, []).append(args)

    root = Group("root", [])
    try:
        while position < len(items):
            statement(root)
    except IndexError:
        raise LibertyError("Liberty ends inside a group") from None
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError("expected one library group")
    return libraries[0]


def numbers(text):
    try:
        return [float(v) for v in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


def templates(library):
    """The index of every table template of the library, by name."""
    found = {}
    for group in library.groups:
        if group.kind.endswith("_template") and group.args:
            found[group.args[0]] = {key: numbers(group.complex[key][0][0])
                                    for key in ("index_1", "index_2") if key in group.complex}
    return found


def table(group, shapes=None):
    """Index and values of a table group, as lists. A table without an index of its own takes the index of
    the template it names, and the scalar template holds one value."""
    shape = (shapes or {}).get(group.args[0], {}) if group.args else {}
    index_1 = numbers(group.complex["index_1"][0][0]) if "index_1" in group.complex else shape.get("index_1")
    index_2 = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else shape.get("index_2")
    if "values" not in group.complex:
        raise LibertyError(f"table {group.kind} has no values")
    rows = [numbers(row) for row in group.complex["values"][0]]
    if index_1 is None and group.args and group.args[0] == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"scalar table {group.kind} holds more than one value")
        return dict(values=rows[0])
    if index_1 is None:
        known = f" or in template {group.args[0]!r}" if group.args else ""
        raise LibertyError(f"table {group.kind} has no index_1 of its own{known}")
    if index_2 is None:
        values = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        if len(values) != len(index_1):
            raise LibertyError(f"table {group.kind} does not match its index")
        return dict(index_1=index_1, values=values)
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise LibertyError(f"table {group.kind} does not match its index")
    return dict(index_1=index_1, index_2=index_2, values=rows)


def timing_tables(library):
    """Every timing table of every cell, keyed by (cell, pin, related_pin, timing_type, table), with the
    group's when condition as a sixth element where it has one. Arcs that differ only in their sense, as a
    full adder's SUM from A does, take the timing_sense there instead."""
    shapes = templates(library)
    arcs = []
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                related = timing.attributes.get("related_pin", "")
                kind = timing.attributes.get("timing_type", "combinational")
                for group in timing.groups:
                    arcs.append(((cell.args[0], pin.args[0], related, kind, group.kind), timing, group))
    plain = {}
    for key, timing, _ in arcs:
        if "when" not in timing.attributes:
            plain[key] = plain.get(key, 0) + 1
    found = {}
    for key, timing, group in arcs:
        if "when" in timing.attributes:
            key += (timing.attributes["when"],)
        elif plain[key] > 1 and "timing_sense" in timing.attributes:
            key += (timing.attributes["timing_sense"],)
        if key in found:
            raise LibertyError(f"table {key} written twice")
        found[key] = table(group, shapes)
    return found
