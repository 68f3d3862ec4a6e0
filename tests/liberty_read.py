"""A small Liberty reader for the tests (not the writer's code): groups, simple and complex
attributes, in file order."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.!+\-*&|^\[\]]+|[{}():;,]')


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)          # simple: name : value ;
    complex: dict[str, list[list[str]]] = field(default_factory=dict)  # name (a, b) ;
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args[:1] == [name]))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            raise KeyError(f"{len(found)} {kind}({name}) groups in {self.kind}({self.args})")
        return found[0]

    def walk(self):
        yield self
        for g in self.groups:
            yield from g.walk()


def _tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    return _TOKEN.findall(text)


def _unq(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    toks = _tokens(text)
    pos = 0

    def group(kind: str, args: list[str]) -> Group:
        nonlocal pos
        g = Group(kind, args)
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                g.attrs[name] = _unq(toks[pos + 1])
                pos += 2
                if toks[pos] == ";":
                    pos += 1
            elif toks[pos] == "(":
                pos += 1
                vals = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        vals.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    g.groups.append(group(name, vals))
                    pos += 1
                else:
                    g.complex.setdefault(name, []).append(vals)
                    if toks[pos] == ";":
                        pos += 1
            else:
                raise ValueError(f"unexpected token {toks[pos]!r} after {name!r}")
        return g

    name = toks[0]
    assert toks[1] == "("
    pos = 2
    args = []
    while toks[pos] != ")":
        if toks[pos] != ",":
            args.append(_unq(toks[pos]))
        pos += 1
    pos += 2  # ') {'
    return group(name, args)


def table(g: Group) -> list[list[float]]:
    rows = g.complex["values"][0]
    return [[float(v) for v in r.split(",")] for r in rows]


def pg_pins_expected(man) -> list[str]:
    """The pg_pins a cell's Liberty must have, in order: its manifest's supplies, then the ring's
    rails that only pass over it (every ring cell's LEF has them all)."""
    from ambiedgeio.template.ring import SUPPLIES
    return [*man.supplies, *(r for r in SUPPLIES if r not in man.supplies)]
