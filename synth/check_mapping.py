#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

PAD_CELL = "sky130_fd_io__top_gpiov2"
# Tie outputs and the level each holds
TIES = {
    ("sky130_fd_sc_hd__conb_1", "HI"): "1",
    ("sky130_fd_sc_hd__conb_1", "LO"): "0",
    (PAD_CELL, "TIE_HI_ESD"): "1",
    (PAD_CELL, "TIE_LO_ESD"): "0",
}
# The push-pull fast mode, input enabled, hold released
MODE = {
    "DM[2]": "1", "DM[1]": "1", "DM[0]": "0", "SLOW": "0", "INP_DIS": "0",
    "ENABLE_H": "1", "HLD_H_N": "1", "ENABLE_VDDIO": "1", "ENABLE_VDDA_H": "1",
    "ENABLE_INP_H": "0", "ENABLE_VSWITCH_H": "0", "HLD_OVR": "0", "IB_MODE_SEL": "0",
    "VTRIP_SEL": "0", "ANALOG_EN": "0", "ANALOG_POL": "0", "ANALOG_SEL": "0",
}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<sized>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=\#])
""", re.X)


class NetlistError(Exception):
    pass


# READING

def tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*.*?\*\)", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    found, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise NetlistError(f"line {line}: unparsed text '{text[at:at + 30].splitlines()[0]}'")
        kind, value = match.lastgroup, match.group(0)
        if kind != "space":
            found.append((kind, value.strip(), line))
        line += value.count("\n")
        at = match.end()
    return found


def constant_bits(text):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    base, digits = match.group(2).lower(), match.group(3).replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(f"constant {text}: unknown decimal digits")
        bits = bin(int(digits))[2:]
    else:
        size = {"b": 1, "o": 3, "h": 4}[base]
        bits = ""
        for digit in digits:
            bits += digit * size if digit in "xz?" else bin(int(digit, 16 if base == "h" else 8 if base == "o" else 2))[2:].zfill(size)
    bits = bits.replace("?", "z")
    bits = bits[-width:].rjust(width, bits[0] if bits[0] in "xz" else "0")
    return [("", bit) for bit in bits]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.cells = []   # (type, name, {pin bit: net bit}, line)


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end" or (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = f"'{value}'" if value is not None else kind or "more text"
            raise NetlistError(f"line {token[2]}: expected {wanted}, found '{token[1] or 'end of file'}'")
        self.at += 1
        return token

    def identifier(self):
        token = self.peek()
        if token[0] not in ("name", "escaped"):
            raise NetlistError(f"line {token[2]}: expected a name, found '{token[1] or 'end of file'}'")
        self.at += 1
        return token[1]

    def number(self):
        return int(self.take(kind="number")[1])

    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            module = self.module()
            if module.name in found:
                raise NetlistError(f"module {module.name} is defined twice")
            found[module.name] = module
        if not found:
            raise NetlistError("no module")
        return found

    def module(self):
        self.take("module")
        module = Module(self.identifier())
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                module.ports.append(self.identifier())
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            keyword = self.peek()
            if keyword[1] == "endmodule":
                self.take()
                break
            if keyword[1] in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif keyword[1] == "assign":
                self.take()
                left = self.expression(module)
                self.take("=")
                right = self.expression(module)
                self.take(";")
                module.assigns.append((left, right, keyword[2]))
            elif keyword[0] in ("name", "escaped"):
                self.instance(module)
            else:
                raise NetlistError(f"line {keyword[2]}: unparsed statement at '{keyword[1] or 'end of file'}'")
        undeclared = [port for port in module.ports if port not in module.directions]
        if undeclared:
            raise NetlistError(f"module {module.name}: no direction for port {', '.join(undeclared)}")
        return module

    def declaration(self, module):
        kind = self.take()[1]
        if kind != "wire" and self.peek()[1] == "wire":
            self.take()
        width = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = self.number()
            self.take(":")
            lsb = self.number()
            self.take("]")
            width = (msb, lsb)
        while True:
            name = self.identifier()
            if kind != "wire":
                module.directions[name] = kind
            if name in module.widths and module.widths[name] != width:
                raise NetlistError(f"{name} is declared with two widths")
            module.widths[name] = width
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def instance(self, module):
        cell_type, line = self.peek()[1], self.peek()[2]
        self.identifier()
        if self.peek()[1] == "#":
            raise NetlistError(f"line {line}: parameters on {cell_type} are not read")
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            bits = self.expression(module) if self.peek()[1] != ")" else []
            self.take(")")
            if pin in pins:
                raise NetlistError(f"line {line}: pin {pin} of {name} is connected twice")
            pins[pin] = bits
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        connections = {}
        for pin, bits in pins.items():
            if len(bits) == 1:
                connections[pin] = bits[0]
            for index, bit in enumerate(bits if len(bits) > 1 else []):
                connections[f"{pin}[{len(bits) - 1 - index}]"] = bit
        module.cells.append((cell_type, name, connections, line))

    def expression(self, module):
        token = self.peek()
        if token[1] == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression(module)
                if self.peek()[1] != ",":
                    break
                self.take(",")
            self.take("}")
            return bits
        if token[0] == "sized":
            self.take()
            return constant_bits(token[1])
        name = self.identifier()
        if name not in module.widths:
            raise NetlistError(f"line {token[2]}: {name} is not declared")
        width = module.widths[name]
        if self.peek()[1] != "[":
            if width is None:
                return [(name, None)]
            step = -1 if width[0] >= width[1] else 1
            return [(name, index) for index in range(width[0], width[1] + step, step)]
        self.take("[")
        first = self.number()
        last = first
        if self.peek()[1] == ":":
            self.take(":")
            last = self.number()
        self.take("]")
        if width is None:
            raise NetlistError(f"line {token[2]}: {name} has no range to select from")
        low, high = sorted(width)
        if not (low <= first <= high and low <= last <= high):
            raise NetlistError(f"line {token[2]}: {name}[{first}:{last}] lies outside [{width[0]}:{width[1]}]")
        step = -1 if first >= last else 1
        return [(name, index) for index in range(first, last + step, step)]


# CONNECTIVITY

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bit_name(bit):
    name, index = bit
    if name == "":
        return f"constant {index}"
    return name if index is None else f"{name}[{index}]"


def top_module(modules, wanted):
    if wanted:
        if wanted not in modules:
            raise NetlistError(f"no module {wanted}")
        return modules[wanted]
    used = {cell_type for module in modules.values() for cell_type, _, _, _ in module.cells}
    tops = [module for name, module in modules.items() if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"{len(tops)} top modules: name one with --top")
    return tops[0]


def check(module):
    """Every failure, as text; an empty list passes."""
    nets = Nets()
    for left, right, line in module.assigns:
        if len(left) != len(right):
            raise NetlistError(f"line {line}: assign of {len(right)} bits to {len(left)}")
        for first, second in zip(left, right):
            nets.join(first, second)
    pins_on = {}
    for cell_type, name, connections, _ in module.cells:
        for pin, bit in connections.items():
            pins_on.setdefault(nets.find(bit), []).append((cell_type, name, pin))

    def level(bit):
        net = nets.find(bit)
        drivers = [TIES[(cell_type, pin)] for cell_type, _, pin in pins_on.get(net, []) if (cell_type, pin) in TIES]
        constants = [member for member in nets.parent if nets.find(member) == net and member[0] == ""]
        if bit[0] == "" or constants:
            return "a bare constant"
        if len(set(drivers)) == 1:
            return drivers[0]
        return "no tie" if not drivers else "two ties"

    def core_pins(bit):
        return [entry for entry in pins_on.get(nets.find(bit), []) if entry[0] != PAD_CELL]

    failures = []
    if not module.ports:
        failures.append(f"module {module.name} has no port")
    pads = {name: connections for cell_type, name, connections, _ in module.cells if cell_type == PAD_CELL}
    pads_on_ports = {}
    for port in module.ports:
        width = module.widths[port]
        bits = [(port, None)] if width is None else [
            (port, index) for index in range(min(width), max(width) + 1)]
        direction = module.directions[port]
        for bit in bits:
            on_net = pins_on.get(nets.find(bit), [])
            others = [member for member in nets.parent
                      if nets.find(member) == nets.find(bit) and member[0] in module.directions and member != bit]
            pad_pins = [name for cell_type, name, pin in on_net if cell_type == PAD_CELL and pin == "PAD"]
            stray = [f"{name}/{pin} ({cell_type})" for cell_type, name, pin in on_net
                     if not (cell_type == PAD_CELL and pin == "PAD")]
            label = f"{direction} {bit_name(bit)}"
            if not pad_pins:
                failures.append(f"{label}: left unmapped, no {PAD_CELL} PAD pin on it")
                continue
            if len(pad_pins) > 1:
                failures.append(f"{label}: reaches {len(pad_pins)} {PAD_CELL} PAD pins ({', '.join(pad_pins)})")
            if stray:
                failures.append(f"{label}: also reaches {', '.join(stray)}")
            if others:
                failures.append(f"{label}: shorted to {', '.join(bit_name(other) for other in others)}")
            if len(pad_pins) != 1:
                continue
            pad = pad_pins[0]
            pads_on_ports.setdefault(pad, []).append(label)
            connections = pads[pad]
            for pin, wanted in MODE.items():
                found = level(connections[pin]) if pin in connections else "left open"
                if found != wanted:
                    failures.append(f"{label}: {pad}/{pin} is {found}, not {wanted}")
            # The driver is off for an input, on for an output, and switched by the core for an inout
            wanted_enable = {"input": "1", "output": "0"}.get(direction)
            enable = connections.get("OE_N")
            if enable is None:
                failures.append(f"{label}: {pad}/OE_N left open")
            elif wanted_enable is not None and level(enable) != wanted_enable:
                failures.append(f"{label}: {pad}/OE_N is {level(enable)}, not {wanted_enable}")
            elif wanted_enable is None and not core_pins(enable):
                failures.append(f"{label}: {pad}/OE_N reaches no core cell")
            for pin, used in (("IN", direction != "output"), ("OUT", direction != "input")):
                if used and (pin not in connections or not core_pins(connections[pin])):
                    failures.append(f"{label}: {pad}/{pin} reaches no core cell")
    for pad in pads:
        if pad not in pads_on_ports:
            failures.append(f"{pad}: its PAD pin lies on no port")
    return failures, pads_on_ports


def main():
    parser = argparse.ArgumentParser(description="Hold a mapped netlist's ports against the pads that carry them.")
    parser.add_argument("netlist")
    parser.add_argument("--top", help="the top module (default: the one module that no other instantiates)")
    arguments = parser.parse_args()
    path = pathlib.Path(arguments.netlist)
    if not path.is_file():
        print(f"FAIL {path}: no mapped netlist", file=sys.stderr)
        return 1
    try:
        module = top_module(Parser(path.read_text()).modules(), arguments.top)
        failures, pads_on_ports = check(module)
    except NetlistError as error:
        print(f"FAIL {path}: {error}", file=sys.stderr)
        return 1
    for pad, labels in sorted(pads_on_ports.items()):
        print(f"{', '.join(labels)} on {pad}")
    for failure in failures:
        print(f"FAIL {failure}")
    ports = sum(len(labels) for labels in pads_on_ports.values())
    print(f"mapping of {module.name}: {len(pads_on_ports)} pads on {ports} port bits, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
