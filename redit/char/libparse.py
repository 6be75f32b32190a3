"""A small Liberty reader: groups, simple attributes (a : b;) and complex ones (a (b, c);).

Enough for the kit's files and ours; it keeps text as written and leaves meaning to callers.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'''
    (?P<skip>\s+|\\\n|/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.S | re.X)


@dataclass
class Group:
    kind: str
    args: list
    simple: dict = field(default_factory=dict)       # name -> text
    complex: list = field(default_factory=list)      # (name, [args])
    groups: list = field(default_factory=list)

    def sub(self, kind: str, name: str = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(found)} {kind}({name or ''}) groups")
        return found[0]

    def attribute(self, name: str, default=None):
        for key, args in self.complex:
            if key == name:
                return args
        return self.simple.get(name, default)

    def numbers(self, name: str) -> list:
        """A complex attribute of quoted number lists (index_1, values) as floats."""
        return [[float(x) for x in part.split(",") if x.strip()] for part in self.attribute(name)]


def _unquote(text: str) -> str:
    return text[1:-1] if text.startswith('"') and text.endswith('"') else text


def tokens(text: str):
    for match in _TOKEN.finditer(text):
        if match.lastgroup != "skip":
            yield match.group(match.lastgroup)


def parse_text(text: str) -> Group:
    stream = list(tokens(text))
    position = 0

    def statement(parent: Group):
        nonlocal position
        name = stream[position]
        position += 1
        if stream[position] == ":":
            end = stream.index(";", position)
            parent.simple[name] = _unquote(" ".join(stream[position + 1:end]))
            position = end + 1
            return
        if stream[position] != "(":
            raise ValueError(f"Liberty: expected : or ( after {name!r}, got {stream[position]!r}")
        close = stream.index(")", position)
        args = [_unquote(t) for t in stream[position + 1:close] if t != ","]
        position = close + 1
        if position < len(stream) and stream[position] == "{":
            group = Group(name, args)
            position += 1
            while stream[position] != "}":
                statement(group)
            position += 1
            parent.groups.append(group)
        else:
            parent.complex.append((name, args))
        if position < len(stream) and stream[position] == ";":
            position += 1

    root = Group("file", [])
    while position < len(stream):
        statement(root)
    return root


def parse(path) -> Group:
    """The top library group of a Liberty file."""
    return parse_text(Path(path).read_text()).one("library")
