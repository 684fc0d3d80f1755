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
    position = 0
    out = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"cannot read Liberty at offset {position}: {text[position:position + 40]!r}")
        position = match.end()
        comment, string, punct, _, word = match.groups()
        if comment:
            continue
        if string is not None:
            out.append(("word", string[1:-1]))
        elif punct:
            out.append(("punct", punct))
        elif word:
            out.append(("word", word))
    return out


def parse(text):
    items = tokens(text)
    position = 0

    def expect(value):
        nonlocal position
        if position >= len(items) or items[position] != ("punct", value):
            found = items[position][1] if position < len(items) else "end of file"
            raise LibertyError(f"expected {value!r}, found {found!r}")
        position += 1

    def statement(parent):
        nonlocal position
        kind, name = items[position]
        if kind != "word":
            raise LibertyError(f"expected a name, found {name!r}")
        position += 1
        if position < len(items) and items[position] == ("punct", ":"):
            position += 1
            value = []
            while position < len(items) and items[position] != ("punct", ";"):
                if items[position][0] != "word":
                    raise LibertyError(f"bad value for {name}")
                value.append(items[position][1])
                position += 1
            expect(";")
            parent.attributes[name] = " ".join(value)
            return
        expect("(")
        args = []
        while items[position] != ("punct", ")"):
            if items[position] != ("punct", ","):
                args.append(items[position][1])
            position += 1
        expect(")")
        if position < len(items) and items[position] == ("punct", "{"):
            position += 1
            group = Group(name, args)
            while items[position] != ("punct", "}"):
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if position < len(items) and items[position] == ("punct", ";"):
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


def table(group):
    """Index and values of a table group, as lists."""
    index_1 = numbers(group.complex["index_1"][0][0]) if "index_1" in group.complex else None
    index_2 = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else None
    if "values" not in group.complex:
        raise LibertyError(f"table {group.kind} has no values")
    rows = [numbers(row) for row in group.complex["values"][0]]
    if index_1 is None:
        raise LibertyError(f"table {group.kind} has no index_1 of its own")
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
    group's when condition as a sixth element where it has one."""
    found = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                related = timing.attributes.get("related_pin", "")
                kind = timing.attributes.get("timing_type", "combinational")
                condition = timing.attributes.get("when")
                for group in timing.groups:
                    key = (cell.args[0], pin.args[0], related, kind, group.kind) + ((condition,) if condition else ())
                    if key in found:
                        raise LibertyError(f"table {key} written twice")
                    found[key] = table(group)
    return found
