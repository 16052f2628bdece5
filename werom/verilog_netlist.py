"""Reader of flat gate-level Verilog as Yosys and OpenROAD write it."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from werom.errors import LineError, WeromError

DIRECTIONS = ("input", "output", "inout")

TOKEN = re.compile(
    r"(?P<space>[ \t\r\f\v]+)"
    r"|(?P<newline>\n)"
    r"|(?P<comment>//[^\n]*|/\*.*?\*/)"
    r"|(?P<attribute>\(\*.*?\*\))"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]{},;.:=])",
    re.S,
)


class NetlistError(LineError):
    """A netlist that cannot be read, with file name and line number."""


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str | None]
    line: int


@dataclass
class Module:
    name: str
    line: int
    ports: dict[str, str] = field(default_factory=dict)
    wires: set[str] = field(default_factory=set)
    instances: dict[str, Instance] = field(default_factory=dict)
    assigns: list[tuple[str, str]] = field(default_factory=list)


def tokens(text, path):
    line = 1
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise NetlistError(path, line, "comment is never closed")
            if text.startswith("(*", position):
                raise NetlistError(path, line, "attribute is never closed")
            raise NetlistError(path, line, f"unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            found.append(Token(kind, value[1:], line))
        elif kind in ("constant", "number", "name", "symbol"):
            found.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    found.append(Token("end", "", line))
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    # token access

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.peek()
        if token.kind != "end":
            self.position += 1
        return token

    def error(self, message, token=None):
        token = token or self.peek()
        return NetlistError(self.path, token.line, message)

    def describe(self, token):
        return "the end of the file" if token.kind == "end" else repr(token.text)

    def expect(self, text, what=None):
        before = self.tokens[self.position - 1] if self.position else self.peek()
        token = self.take()
        if token.text != text or token.kind not in ("symbol", "name"):
            # a missing ';' belongs to the line before the next statement
            raise self.error(f"expected {what or repr(text)}, found {self.describe(token)}", before if text == ";" else token)
        return token

    def name(self, what):
        token = self.take()
        if token.kind not in ("name", "escaped"):
            raise self.error(f"expected {what}, found {self.describe(token)}", token)
        return token.text

    def number(self):
        token = self.take()
        if token.kind != "number":
            raise self.error(f"expected a number, found {self.describe(token)}", token)
        return int(token.text)

    # declarations

    def bits(self, base, span):
        if span is None:
            return [base]
        msb, lsb = span
        step = 1 if lsb >= msb else -1
        return [f"{base}[{index}]" for index in range(msb, lsb + step, step)]

    def declaration(self, module, vectors, directions):
        keyword = self.take()
        if keyword.text in DIRECTIONS and self.peek().kind == "name" and self.peek().text == "wire":
            self.take()
        span = None
        if self.peek().text == "[":
            self.take()
            msb = self.number()
            self.expect(":")
            span = (msb, self.number())
            self.expect("]")
        while True:
            base = self.name("a net name")
            bits = self.bits(base, span)
            if span is not None:
                vectors[base] = bits
            if keyword.text in DIRECTIONS:
                if base in directions:
                    raise self.error(f"port {base} has its direction declared twice", keyword)
                directions[base] = (keyword.text, bits)
            else:
                module.wires.update(bits)
            separator = self.take()
            if separator.text == ";":
                return
            if separator.text != ",":
                raise self.error(f"expected ',' or ';' after {base}, found {self.describe(separator)}", separator)

    # nets

    def net(self, vectors):
        token = self.take()
        if token.kind == "constant":
            return token.text
        if token.text == "{":
            raise self.error("concatenations are not read; pins of a flat netlist are scalar", token)
        if token.kind not in ("name", "escaped"):
            raise self.error(f"expected a net, found {self.describe(token)}", token)
        if self.peek().text != "[":
            bits = vectors.get(token.text)
            if bits is not None and len(bits) != 1:
                raise self.error(f"vector {token.text} is connected whole; pins of a flat netlist are scalar", token)
            return bits[0] if bits else token.text
        self.take()
        index = self.number()
        if self.peek().text == ":":
            raise self.error(f"part select of {token.text}; pins of a flat netlist are scalar", token)
        self.expect("]")
        bit = f"{token.text}[{index}]"
        if token.text not in vectors:
            raise self.error(f"bit select {bit} of a net that is not a declared vector", token)
        if bit not in vectors[token.text]:
            raise self.error(f"bit select {bit} is outside the declared range", token)
        return bit

    # statements

    def assign(self, module, vectors):
        self.take()
        while True:
            left = self.net(vectors)
            self.expect("=")
            module.assigns.append((left, self.net(vectors)))
            separator = self.take()
            if separator.text == ";":
                return
            if separator.text != ",":
                raise self.error(f"expected ',' or ';' in assign, found {self.describe(separator)}", separator)

    def instance(self, module, vectors):
        cell = self.take()
        name = self.take()
        opening = self.take()
        if "end" in (name.kind, opening.kind):
            raise self.error(f"the file ends inside the statement starting with {cell.text!r}", cell)
        if name.kind not in ("name", "escaped") or opening.text != "(":
            raise self.error(f"unknown statement starting with {cell.text!r}", cell)
        if name.text in module.instances:
            raise self.error(f"instance {name.text} appears twice", name)
        pins = {}
        if self.peek().text == ")":
            self.take()
        else:
            while True:
                if self.peek().text != ".":
                    raise self.error(f"positional connection on {name.text}; only .PIN(net) is read")
                self.take()
                pin = self.name("a pin name")
                if pin in pins:
                    raise self.error(f"pin {pin} of {name.text} is connected twice")
                self.expect("(", f"'(' after .{pin}")
                pins[pin] = None if self.peek().text == ")" else self.net(vectors)
                self.expect(")", f"')' after the net of .{pin}")
                separator = self.take()
                if separator.text == ")":
                    break
                if separator.text != ",":
                    raise self.error(f"expected ',' or ')' in {name.text}, found {self.describe(separator)}", separator)
        self.expect(";", f"';' after instance {name.text}")
        module.instances[name.text] = Instance(name.text, cell.text, pins, cell.line)

    def module(self):
        start = self.expect("module")
        module = Module(self.name("a module name"), start.line)
        header = []
        if self.peek().text == "(":
            self.take()
            if self.peek().text != ")":
                while True:
                    header.append(self.name("a port name"))
                    separator = self.take()
                    if separator.text == ")":
                        break
                    if separator.text != ",":
                        raise self.error(f"expected ',' or ')' in the port list, found {self.describe(separator)}", separator)
            else:
                self.take()
        self.expect(";", f"';' after the header of {module.name}")

        vectors = {}
        directions = {}
        while True:
            token = self.peek()
            if token.kind == "end":
                raise self.error(f"module {module.name} has no endmodule", token)
            if token.text == "endmodule" and token.kind == "name":
                self.take()
                break
            if token.kind == "name" and token.text in (*DIRECTIONS, "wire"):
                self.declaration(module, vectors, directions)
            elif token.kind == "name" and token.text == "assign":
                self.assign(module, vectors)
            elif token.kind == "escaped" or (token.kind == "name" and token.text != "module"):
                self.instance(module, vectors)
            else:
                raise self.error(f"unknown statement starting with {self.describe(token)}", token)

        # ports in header order
        for base in header:
            if base not in directions:
                raise self.error(f"port {base} of {module.name} has no direction", start)
            direction, bits = directions.pop(base)
            for bit in bits:
                module.ports[bit] = direction
        if directions:
            raise self.error(f"{', '.join(directions)} declared as port but not in the header of {module.name}", start)
        return module

    def netlist(self):
        modules = {}
        while self.peek().kind != "end":
            token = self.peek()
            module = self.module()
            if module.name in modules:
                raise self.error(f"module {module.name} appears twice", token)
            modules[module.name] = module
        if not modules:
            raise self.error("no module in the file")
        return modules


def parse(text, path="<text>"):
    """Module name -> Module of a netlist text."""
    return Parser(text, path).netlist()


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WeromError(f"{path}: cannot read: {error}") from None
    return parse(text, str(path))
