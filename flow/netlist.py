# ------------------------------------------------------------------------------
# netlist.py   routed gate netlist to a SPICE subcircuit
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<name>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[().,;])
  | (?P<other>\S)
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def spice_ports(spice_path):
    """Port order of every .subckt in a SPICE library."""
    ports = {}
    current = None
    for line in Path(spice_path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif words[0].startswith("+") and current is not None:
            ports[current] += [word for word in line.strip()[1:].split() if "=" not in word]
        else:
            current = None
    if not ports:
        raise NetlistError(f"{spice_path}: no .subckt found")
    return ports


def lef_directions(lef_path):
    """Direction of every pin of every macro in a LEF library."""
    directions = {}
    macro = pin = None
    for line in Path(lef_path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if len(words) < 2:
            continue
        if words[0] == "MACRO":
            macro, pin = words[1], None
            directions[macro] = {}
        elif words[0] == "PIN" and macro is not None:
            pin = words[1]
        elif words[0] == "DIRECTION" and pin is not None:
            directions[macro][pin] = words[1].lower()
        elif words[0] == "END" and words[1] == pin:
            pin = None
        elif words[0] == "END" and words[1] == macro:
            macro = None
    if not directions:
        raise NetlistError(f"{lef_path}: no MACRO found")
    return directions


def kit_cells(spice_path, lef_path):
    """Pins of each cell in SPICE order, each with its LEF direction."""
    ports = spice_ports(spice_path)
    directions = lef_directions(lef_path)
    cells = {}
    for cell, pins in ports.items():
        if cell in directions:
            cells[cell] = [(pin, "supply" if pin in SUPPLIES else directions[cell].get(pin))
                           for pin in pins]
    return cells


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------
def _tokens(text):
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if value.startswith("\\"):
            value = value[1:]
        yield kind, value


class _Reader:
    def __init__(self, text):
        self.tokens = list(_tokens(text))
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise NetlistError("netlist ends inside a module")
        return self.tokens[self.position][1]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        self.position += 1
        return token

    def name(self):
        kind = self.tokens[self.position][0] if self.position < len(self.tokens) else None
        token = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found '{token}'")
        return token

    def done(self):
        return self.position >= len(self.tokens)


def parse_verilog(text):
    """One flat module of cell instances, as OpenROAD's write_verilog gives it."""
    reader = _Reader(text)
    reader.take("module")
    module = Module(reader.name())

    reader.take("(")
    if reader.peek() != ")":
        module.ports.append(reader.name())
        while reader.peek() == ",":
            reader.take(",")
            module.ports.append(reader.name())
    reader.take(")")
    reader.take(";")

    while True:
        word = reader.name()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            names = [reader.name()]
            while reader.peek() == ",":
                reader.take(",")
                names.append(reader.name())
            reader.take(";")
            if word != "wire":
                for name in names:
                    if name not in module.ports:
                        raise NetlistError(f"{word} {name} is not a port of {module.name}")
                    module.directions[name] = word
            continue
        if word in ("assign", "reg", "supply0", "supply1", "tri", "parameter", "module"):
            raise NetlistError(f"'{word}' has no place in a routed cell netlist")

        instance = Instance(word, reader.name())
        reader.take("(")
        while reader.peek() != ")":
            reader.take(".")
            pin = reader.name()
            reader.take("(")
            net = None if reader.peek() == ")" else reader.name()
            reader.take(")")
            if pin in instance.pins:
                raise NetlistError(f"{instance.name}: pin {pin} given twice")
            instance.pins[pin] = net
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        module.instances.append(instance)

    if not reader.done():
        raise NetlistError(f"text after endmodule: '{reader.peek()}'")
    undeclared = [port for port in module.ports if port not in module.directions]
    if undeclared:
        raise NetlistError(f"ports without a direction: {' '.join(undeclared)}")
    return module


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------
def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def to_spice(module, cells, subckt, port_order, header=()):
    """The module as one .subckt of kit cells, in the given port order."""
    if sorted(port_order) != sorted(["vdd", "vss"] + module.ports):
        raise NetlistError(f"port order {' '.join(port_order)} does not match "
                           f"vdd vss {' '.join(module.ports)}")
    for port in module.ports:
        if spice_name(port) != port:
            raise NetlistError(f"port {port} is not a plain SPICE name")

    nets = {port: port for port in module.ports}
    taken = {"vdd", "vss"} | set(module.ports)

    def node(net):
        if net not in nets:
            name = spice_name(net)
            if name in taken:
                raise NetlistError(f"net {net} collides with another net as {name}")
            nets[net] = name
            taken.add(name)
        return nets[net]

    lines = []
    instance_names = set()
    for instance in module.instances:
        if instance.cell not in cells:
            raise NetlistError(f"{instance.name}: cell {instance.cell} is not in the kit")
        name = "x" + spice_name(instance.name)
        if name in instance_names:
            raise NetlistError(f"instance {instance.name} collides with another as {name}")
        instance_names.add(name)

        pins = dict(cells[instance.cell])
        unknown = sorted(set(instance.pins) - set(pins))
        if unknown:
            raise NetlistError(f"{instance.name}: {instance.cell} has no pin {' '.join(unknown)}")
        nodes = []
        for pin, direction in cells[instance.cell]:
            net = instance.pins.get(pin)
            if direction == "supply":
                if net is not None:
                    raise NetlistError(f"{instance.name}: supply pin {pin} is wired as a signal")
                nodes.append(SUPPLIES[pin])
            elif net is not None:
                nodes.append(node(net))
            elif direction == "output":
                # An output that drives nothing gets a node of its own.
                nodes.append(node(f"open_{instance.name}_{pin}"))
            else:
                raise NetlistError(f"{instance.name}: input {pin} of {instance.cell} is not connected")
        lines.append((name, nodes, instance.cell))

    width = max((len(name) for name, _, _ in lines), default=0)
    text = list(header)
    text.append("")
    text.append(f".subckt {subckt} {' '.join(port_order)}")
    text += [f"{name:<{width}} {' '.join(nodes)} {cell}" for name, nodes, cell in lines]
    text.append(f".ends {subckt}")
    return "\n".join(text) + "\n"
