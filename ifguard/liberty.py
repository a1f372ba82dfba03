"""Liberty reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)   # simple attributes, name -> text
    complex: dict = field(default_factory=dict)      # complex attributes, name -> list of argument lists
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def cell(self, name):
        return self.child("cell", name)

    def first_table(self, kind):
        """Return the first table of this kind anywhere below, as a Table."""
        for group in self.walk():
            if group.kind == kind:
                return Table.of(group)
        return None

    def walk(self):
        yield self
        for group in self.groups:
            yield from group.walk()


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list        # rows by index_1, columns by index_2

    @classmethod
    def of(cls, group):
        try:
            index_1 = numbers(group.complex["index_1"][0][0])
            index_2 = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else []
            rows = [numbers(row) for row in group.complex["values"][0]]
        except KeyError as error:
            raise LibertyError(f"table {group.kind} has no {error.args[0]}")
        width = len(index_2) or len(index_1)
        if len(rows) != (len(index_1) if index_2 else 1) or any(len(row) != width for row in rows):
            raise LibertyError(f"table {group.kind}: {len(rows)} rows do not fit its index")
        return cls(index_1, index_2, rows)

    def at(self, slew, load):
        """Return the value at a grid point of the table."""
        try:
            return self.values[self.index_1.index(slew)][self.index_2.index(load)]
        except ValueError:
            raise LibertyError(f"slew {slew} and load {load} is no grid point of the table")


def numbers(text):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"unreadable numbers: {text!r}")


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: unreadable text {text[position:position + 30]!r}")
        position = match.end()
        comment, string, punctuation, _, word = match.groups()
        if comment or (string is None and punctuation is None and word is None):
            continue
        if string is not None:
            yield ("string", string[1:-1].replace("\\\n", ""))
        elif punctuation is not None:
            yield ("punct", punctuation)
        else:
            yield ("word", word)


def parse(text):
    """Parse Liberty text into its library group."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("unexpected end of file")
        token = stream[position]
        if expected is not None and token[1] != expected:
            raise LibertyError(f"expected {expected!r}, found {token[1]!r} at token {position}")
        position += 1
        return token

    def body(group):
        while True:
            kind, text = take()
            if (kind, text) == ("punct", "}"):
                return group
            if kind != "word":
                raise LibertyError(f"expected a name, found {text!r} in {group.kind} {group.name}")
            next_kind, next_text = take()
            if next_text == ":" and next_kind == "punct":
                value = []
                while stream[position][1] != ";":
                    token = take()
                    if token[0] == "punct" and token[1] in ":{}":
                        raise LibertyError(f"attribute {text} of {group.kind} {group.name} runs into {token[1]!r}; "
                                           "a ';' is missing")
                    value.append(token[1])
                take(";")
                group.attributes[text] = " ".join(value)
            elif next_text == "(" and next_kind == "punct":
                args = []
                while stream[position][1] != ")":
                    token = take()
                    if token[1] != ",":
                        args.append(token[1])
                take(")")
                if stream[position][1] == "{":
                    take("{")
                    group.groups.append(body(Group(text, args)))
                else:
                    take(";")
                    group.complex.setdefault(text, []).append(args)
            else:
                raise LibertyError(f"unexpected {next_text!r} after {text!r} in {group.kind} {group.name}")

    kind, text = take()
    if text != "library":
        raise LibertyError("the file does not begin with a library group")
    take("(")
    name = take()[1]
    take(")")
    take("{")
    library = body(Group("library", [name]))
    if position != len(stream):
        raise LibertyError("text after the end of the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}")


_cache = {}


def read_cached(path):
    """Return the parsed Liberty, read again once the file has been rewritten."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError:
        return read(path)
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if key not in _cache:
        _cache[key] = read(path)
    return _cache[key]
