"""Liberty reader"""

import dataclasses
import gzip
import re
from functools import lru_cache
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    name: str
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def need(self, key, where):
        if key not in self.attributes:
            raise LibertyError(f"{where}: attribute {key} is missing")
        return self.attributes[key]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    at, size = 0, len(text)
    while at < size:
        match = TOKEN.match(text, at)
        if not match:
            if text[at:].strip() == "":
                return
            raise LibertyError(f"unreadable text at character {at}: {text[at:at + 40]!r}")
        at = match.end()
        if match.group(1) or match.group(3):
            continue
        if match.group(2):
            yield ("string", match.group(2)[1:-1])
        elif match.group(4):
            yield ("mark", match.group(4))
        elif match.group(5):
            yield ("word", match.group(5))


def parse(text, where="Liberty"):
    """The top group of a Liberty text."""
    tokens = list(_tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{where}: text ends inside a group")
        token = tokens[position]
        position += 1
        return token

    def peek():
        return tokens[position] if position < len(tokens) else ("end", "")

    def group_body(group):
        while True:
            kind, value = take()
            if (kind, value) == ("mark", "}"):
                return group
            if kind != "word":
                raise LibertyError(f"{where}: unexpected {value!r} in group {group.kind} ({group.name})")
            key = value
            mark = take()
            if mark == ("mark", ":"):
                kind, value = take()
                if kind == "mark":
                    raise LibertyError(f"{where}: attribute {key} has no value")
                if peek() == ("mark", ";"):
                    take()
                group.attributes[key] = value
            elif mark == ("mark", "("):
                arguments = []
                while peek() != ("mark", ")"):
                    kind, value = take()
                    if (kind, value) != ("mark", ","):
                        arguments.append(value)
                take()
                if peek() == ("mark", "{"):
                    take()
                    child = Group(key, ", ".join(arguments))
                    group_body(child)
                    group.groups.append(child)
                else:
                    if peek() == ("mark", ";"):
                        take()
                    group.complex.setdefault(key, []).append(arguments)
            else:
                raise LibertyError(f"{where}: attribute {key} is followed by {mark[1]!r}")

    kind, value = take()
    if kind != "word":
        raise LibertyError(f"{where}: the text does not start with a group")
    if take() != ("mark", "("):
        raise LibertyError(f"{where}: group {value} has no name")
    name = []
    while peek() != ("mark", ")"):
        name.append(take()[1])
    take()
    if take() != ("mark", "{"):
        raise LibertyError(f"{where}: group {value} has no body")
    return group_body(Group(value, " ".join(name)))


@lru_cache(maxsize=8)
def read_text(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"Liberty file {path} is missing")
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as stream:
            return stream.read()
    return path.read_text()


@lru_cache(maxsize=None)
def read(path):
    return parse(read_text(path), str(path))


def numbers(text):
    """The floats of an index or values string."""
    try:
        return [float(word) for word in re.split(r"[\s,]+", text.replace("\\", " ").strip()) if word]
    except ValueError as error:
        raise LibertyError(f"not a list of numbers: {text[:60]!r}") from error
