import argparse
import os
import re
import sys
from pathlib import Path

OUTPUTS = ["fast", "partial"]
PORTS = ["clk", "pd"] + OUTPUTS
SUPPLIES = ["vdd", "vss"]
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PHYSICAL_ONLY = re.compile(r"__(fill|tap|decap)", re.IGNORECASE)
RESERVED_NODES = {"vdd", "vss", "0", "gnd"}
SETTLE_PASSES = 200
CYCLE_LIMIT = 4096


class NetlistError(Exception):
    pass


def kit_paths():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    pdk = os.environ.get("PDK", "sky130A")
    library = pdk_root / pdk / "libs.ref" / "sky130_fd_sc_hd"
    spice = library / "spice" / "sky130_fd_sc_hd.spice"
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    for path in (spice, liberty):
        if not path.is_file():
            raise NetlistError(f"kit file not found: {path}")
    return spice, liberty


# kit subcircuits

def read_kit(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    transistors = {}
    cell = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            cell = fields[1]
            pins[cell] = [f for f in fields[2:] if "=" not in f]
            transistors[cell] = []
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x") and len(fields) >= 6:
            model = fields[5].lower()
            kind = "p" if "pfet" in model else "n" if "nfet" in model else None
            if kind:
                drain, gate, source = fields[1:4]
                transistors[cell].append((kind, drain, gate, source))
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins, transistors


def inverter_chain(cell, transistors, pin):
    # trace Q back through plain inverters to the cell's storage node, because
    # an .ic on Q alone leaves the storage loop free to settle either way
    chain = []
    node = pin
    inverted = 0
    for _ in range(8):
        channel = [t for t in transistors if node in (t[1], t[3])]
        gates = {t[2] for t in channel}
        kinds = {t[0] for t in channel}
        rails = all(
            {t[1], t[3]} - {node} == ({"VPWR"} if t[0] == "p" else {"VGND"}) for t in channel
        )
        if len(gates) != 1 or kinds != {"p", "n"} or not rails:
            break
        node = gates.pop()
        inverted ^= 1
        chain.append((node, inverted))
    if not chain:
        raise NetlistError(f"{cell}: no inverter drives {pin}; cannot find its storage node")
    return chain


# liberty groups and functions

def matching_brace(text, start):
    depth = 0
    quoted = False
    for i in range(start, len(text)):
        c = text[i]
        if c == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i
    raise NetlistError("unbalanced braces in the liberty file")


GROUP_HEAD = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")
SIMPLE_ATTRIBUTE = re.compile(r'(\w+)\s*:\s*("[^"]*"|[^;{}]*?)\s*;')


def split_group(body):
    groups = []
    attributes = {}
    position = 0
    while True:
        head = GROUP_HEAD.search(body, position)
        end_of_flat = head.start() if head else len(body)
        for match in SIMPLE_ATTRIBUTE.finditer(body, position, end_of_flat):
            attributes[match.group(1)] = match.group(2).strip('"')
        if not head:
            break
        close = matching_brace(body, head.end() - 1)
        args = [a.strip().strip('"') for a in head.group(2).split(",")]
        groups.append((head.group(1), args, body[head.end():close]))
        position = close + 1
    return groups, attributes


class Expression:
    TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])")

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        stripped = text.rstrip()
        while position < len(stripped):
            match = self.TOKEN.match(stripped, position)
            if not match:
                raise NetlistError(f"cannot parse liberty function {text!r}")
            self.tokens.append(match.group(1))
            position = match.end()
        self.index = 0
        self.tree = self.parse_or()
        if self.index != len(self.tokens):
            raise NetlistError(f"cannot parse liberty function {text!r}")
        del self.tokens

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse_or(self):
        node = self.parse_and()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return node
            node = ("and", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.parse_unary())
        return node

    def parse_unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_unary())
        node = self.parse_primary()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def parse_primary(self):
        token = self.take()
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise NetlistError(f"unbalanced parentheses in {self.text!r}")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise NetlistError(f"cannot parse liberty function {self.text!r}")
        return ("var", token)

    def names(self, node=None):
        node = node or self.tree
        if node[0] == "var":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def evaluate(self, values, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "var":
            return values[node[1]]
        if kind == "not":
            value = self.evaluate(values, node[1])
            return None if value is None else 1 - value
        left = self.evaluate(values, node[1])
        right = self.evaluate(values, node[2])
        if kind == "and":
            if left == 0 or right == 0:
                return 0
            return None if left is None or right is None else 1
        if kind == "or":
            if left == 1 or right == 1:
                return 1
            return None if left is None or right is None else 0
        return None if left is None or right is None else left ^ right


class CellModel:
    def __init__(self, name, text):
        self.name = name
        self.inputs = []
        self.outputs = {}
        self.storage = None
        groups, _ = split_group(text)
        for kind, args, body in groups:
            _, attributes = split_group(body)
            if kind == "pin":
                direction = attributes.get("direction")
                if direction == "input":
                    self.inputs.append(args[0])
                elif direction == "output":
                    function = attributes.get("function")
                    self.outputs[args[0]] = Expression(function) if function else None
                else:
                    raise NetlistError(f"{name}: pin {args[0]} has direction {direction}")
            elif kind in ("ff", "latch"):
                self.storage = {"kind": kind, "state": args[0], "state_n": args[1]}
                for key, value in attributes.items():
                    if key.startswith("clear_preset_var"):
                        self.storage[key] = value
                    else:
                        self.storage[key] = Expression(value)
            elif kind in ("statetable", "ff_bank", "latch_bank"):
                raise NetlistError(f"{name} has a {kind}, which this writer cannot evaluate")
        if not self.outputs:
            raise NetlistError(f"{name} has no output pin in the liberty file")

    def is_tie(self):
        return not self.inputs and self.storage is None and all(
            function is not None and not function.names() for function in self.outputs.values()
        )


def read_cell_models(path, names):
    text = path.read_text()
    models = {}
    for name in sorted(names):
        head = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not head:
            raise NetlistError(f"cell {name} is not in {path}")
        close = matching_brace(text, head.end() - 1)
        models[name] = CellModel(name, text[head.end():close])
    return models


# gate netlist

VERILOG_TOKEN = re.compile(
    r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)|(.))",
    re.DOTALL,
)


def strip_verilog_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


class Verilog:
    def __init__(self, path):
        self.path = path
        text = strip_verilog_comments(path.read_text()).rstrip()
        self.tokens = []
        position = 0
        while position < len(text):
            match = VERILOG_TOKEN.match(text, position)
            escaped, word, number, other = match.groups()
            if escaped:
                self.tokens.append(("id", escaped[1:]))
            elif word:
                self.tokens.append(("id", word))
            elif number:
                self.tokens.append(("number", number))
            else:
                self.tokens.append(("punct", other))
            position = match.end()
        self.index = 0
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []
        self.parse()

    def fail(self, message):
        raise NetlistError(f"{self.path}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            self.fail("unexpected end of file")
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind != "id":
            self.fail(f"expected a name, found {value!r}")
        return value

    def parse(self):
        modules = 0
        while self.peek()[0] is not None:
            self.take("module")
            modules += 1
            if modules > 1:
                self.fail("more than one module; flatten the netlist first")
            self.module_name = self.identifier()
            if self.peek()[1] == "(":
                self.take("(")
                while self.peek()[1] != ")":
                    self.ports.append(self.identifier())
                    if self.peek()[1] == ",":
                        self.take(",")
                self.take(")")
            self.take(";")
            while self.peek()[1] != "endmodule":
                self.statement()
            self.take("endmodule")
        if modules == 0:
            self.fail("no module found")

    def parse_range(self):
        self.take("[")
        msb = int(self.take()[1])
        self.take(":")
        lsb = int(self.take()[1])
        self.take("]")
        return msb, lsb

    def statement(self):
        keyword = self.peek()[1]
        if keyword in ("input", "output", "inout", "wire", "reg", "tri"):
            self.take()
            if keyword != "wire" and self.peek()[1] in ("wire", "reg"):
                self.take()
            bits = self.parse_range() if self.peek()[1] == "[" else None
            while True:
                name = self.identifier()
                if bits is not None:
                    self.ranges[name] = bits
                if keyword in ("input", "output", "inout"):
                    self.directions[name] = keyword
                if self.peek()[1] != ",":
                    break
                self.take(",")
            self.take(";")
        elif keyword == "assign":
            self.take()
            left = self.expression()
            self.take("=")
            right = self.expression()
            self.take(";")
            if any(bit[0] == "const" for bit in left + right):
                self.fail("constant in an assign; tie it with conb cells")
            if len(left) != len(right):
                self.fail("assign with unequal widths")
            self.assigns.extend(zip(left, right))
        else:
            cell = self.identifier()
            if self.peek()[1] == "#":
                self.fail(f"parameters on instance of {cell} are not supported")
            name = self.identifier()
            connections = {}
            self.take("(")
            while self.peek()[1] != ")":
                self.take(".")
                pin = self.identifier()
                self.take("(")
                bits = [] if self.peek()[1] == ")" else self.expression()
                self.take(")")
                if pin in connections:
                    self.fail(f"{name}: pin {pin} connected twice")
                connections[pin] = bits
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
            self.take(";")
            self.instances.append((name, cell, connections))

    def expression(self):
        kind, value = self.peek()
        if value == "{":
            self.take()
            bits = []
            while True:
                bits.extend(self.expression())
                if self.peek()[1] != ",":
                    break
                self.take(",")
            self.take("}")
            return bits
        if kind == "number":
            self.take()
            return [("const", value)]
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            high = int(self.take()[1])
            low = high
            if self.peek()[1] == ":":
                self.take(":")
                low = int(self.take()[1])
            self.take("]")
            step = -1 if high >= low else 1
            return [(name, i) for i in range(high, low + step, step)]
        if name in self.ranges:
            msb, lsb = self.ranges[name]
            step = -1 if msb >= lsb else 1
            return [(name, i) for i in range(msb, lsb + step, step)]
        return [(name, None)]


# net naming

def bit_text(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def plain_node(text):
    node = re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_").lower()
    if not node or not node[0].isalpha():
        node = "n" + node
    return node


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, a, b):
        root_a, root_b = self.find(a), self.find(b)
        if root_a != root_b:
            self.parent[max(root_a, root_b, key=repr)] = min(root_a, root_b, key=repr)


def internal_name(name):
    return name.startswith("$") or re.fullmatch(r"_\d+_", name) is not None


def name_nets(nets, port_bits, pin_bits):
    members = {}
    for bit in nets.parent:
        members.setdefault(nets.find(bit), []).append(bit)

    def rank(bit):
        return (bit not in port_bits, internal_name(bit[0]), bit not in pin_bits, bit_text(bit))

    chosen = {}
    for root, bits in members.items():
        ports = [b for b in bits if b in port_bits]
        if len(ports) > 1:
            raise NetlistError("ports " + ", ".join(bit_text(b) for b in ports) + " are shorted")
        chosen[root] = min(bits, key=rank)

    used = set(RESERVED_NODES)
    names = {}
    for root in sorted(chosen, key=lambda r: rank(chosen[r])):
        bit = chosen[root]
        node = bit[0] if bit in port_bits else plain_node(bit_text(bit))
        if node in used:
            if bit in port_bits:
                raise NetlistError(f"port {node} collides with a supply or another net")
            suffix = 2
            while f"{node}_{suffix}" in used:
                suffix += 1
            node = f"{node}_{suffix}"
        used.add(node)
        names[root] = node
    return {bit: names[nets.find(bit)] for bit in nets.parent}, used


# circuit

class Circuit:
    def __init__(self, verilog, kit_pins, liberty):
        if verilog.module_name != "seq":
            raise NetlistError(f"top module is {verilog.module_name}, expected seq")
        if sorted(verilog.ports) != sorted(PORTS):
            raise NetlistError(f"ports are {verilog.ports}, expected {PORTS}")
        for port in PORTS:
            if port in verilog.ranges:
                raise NetlistError(f"port {port} is a bus")
        expected = {"clk": "input", "pd": "input", **{port: "output" for port in OUTPUTS}}
        for port, direction in expected.items():
            if verilog.directions.get(port) != direction:
                raise NetlistError(f"port {port} is not an {direction}")

        cells = sorted({cell for _, cell, _ in verilog.instances})
        for cell in cells:
            if cell not in kit_pins:
                raise NetlistError(f"cell {cell} is not in the kit's sky130_fd_sc_hd.spice")
            signal_pins = [p for p in kit_pins[cell] if p not in POWER_PINS]
            if PHYSICAL_ONLY.search(cell) or not signal_pins:
                raise NetlistError(f"cell {cell} is a fill, tap or decap cell and is not wanted")
        self.models = read_cell_models(liberty, cells)

        nets = Nets()
        port_bits = {(p, None) for p in PORTS}
        for bit in port_bits:
            nets.find(bit)
        for left, right in verilog.assigns:
            nets.join(left, right)

        pin_bits = set()
        self.instances = []
        for name, cell, connections in verilog.instances:
            model = self.models[cell]
            liberty_pins = set(model.inputs) | set(model.outputs)
            pins = {}
            for pin in kit_pins[cell]:
                if pin in POWER_PINS:
                    if pin in connections:
                        raise NetlistError(f"{name} ({cell}): power pin {pin} is connected in the netlist")
                    continue
                if pin not in liberty_pins:
                    raise NetlistError(f"{name} ({cell}): pin {pin} is not in the liberty file")
                bits = connections.get(pin, [])
                if not bits:
                    if model.is_tie() and pin in model.outputs:
                        pins[pin] = None
                        continue
                    raise NetlistError(f"{name} ({cell}): pin {pin} is unconnected")
                if len(bits) != 1:
                    raise NetlistError(f"{name} ({cell}): pin {pin} has {len(bits)} bits")
                if bits[0][0] == "const":
                    raise NetlistError(f"{name} ({cell}): pin {pin} is tied to constant {bits[0][1]}")
                nets.find(bits[0])
                pin_bits.add(bits[0])
                pins[pin] = bits[0]
            for pin in connections:
                if pin not in kit_pins[cell]:
                    raise NetlistError(f"{name} ({cell}): pin {pin} is not a pin of the kit cell")
            self.instances.append((name, cell, pins))

        self.node_of, used = name_nets(nets, port_bits, pin_bits)
        self.spice_names = {}
        taken = set()
        for name, _, _ in sorted(self.instances, key=lambda i: natural_key(i[0])):
            instance = "x" + plain_node(name)
            while instance in taken:
                instance += "_"
            taken.add(instance)
            self.spice_names[name] = instance
        for name, cell, pins in self.instances:
            for pin, bit in pins.items():
                if bit is None:
                    node = plain_node(name) + "_" + pin.lower()
                    while node in used:
                        node += "_"
                    used.add(node)
                    pins[pin] = node
                else:
                    pins[pin] = self.node_of[bit]
        self.check_drivers()

    def check_drivers(self):
        drivers = {node: ["port"] for node in ("clk", "pd")}
        loads = {}
        for name, cell, pins in self.instances:
            model = self.models[cell]
            for pin, node in pins.items():
                if pin in model.outputs:
                    drivers.setdefault(node, []).append(name)
                else:
                    loads.setdefault(node, []).append(name)
        for port in OUTPUTS:
            loads.setdefault(port, []).append("port")
        for port in ("clk", "pd"):
            if port not in loads:
                raise NetlistError(f"input {port} drives no cell")
        for node in sorted(set(drivers) | set(loads)):
            count = len(drivers.get(node, []))
            if count == 0:
                raise NetlistError(f"net {node} has no driver")
            if count > 1:
                raise NetlistError(f"net {node} has {count} drivers: {', '.join(drivers[node])}")

    def spice(self, kit_pins, source):
        lines = [f"* seq gate netlist from {source}", ".subckt seq " + " ".join(PORTS + SUPPLIES)]
        for name, cell, pins in sorted(self.instances, key=lambda i: natural_key(i[0])):
            nodes = [POWER_PINS.get(pin) or pins[pin] for pin in kit_pins[cell]]
            lines.append(" ".join([self.spice_names[name]] + nodes + [cell]))
        lines.append(".ends seq")
        return "\n".join(lines) + "\n"


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


# idle state by zero-delay logic simulation

class Simulation:
    def __init__(self, circuit):
        self.circuit = circuit
        self.values = {}
        self.storage = {}
        self.last_clock = {}
        for name, cell, pins in circuit.instances:
            for node in pins.values():
                self.values[node] = None
            if circuit.models[cell].storage:
                self.storage[name] = (None, None)
                self.last_clock[name] = None

    def pin_values(self, name, cell, pins):
        model = self.circuit.models[cell]
        values = {pin: self.values[pins[pin]] for pin in model.inputs}
        if model.storage:
            state, state_n = self.storage[name]
            values[model.storage["state"]] = state
            values[model.storage["state_n"]] = state_n
        return values

    @staticmethod
    def merge(options):
        first = options[0]
        return tuple(v if all(o[i] == v for o in options) else None for i, v in enumerate(first))

    @staticmethod
    def forced(storage, key, values):
        expression = storage.get(key)
        return 0 if expression is None else expression.evaluate(values)

    def asynchronous(self, name, model, values):
        storage = model.storage
        current = self.storage[name]
        options = [current]
        if storage["kind"] == "latch":
            enable = storage["enable"].evaluate(values)
            data = storage["data_in"].evaluate(values)
            transparent = (data, None if data is None else 1 - data)
            options = [transparent] if enable == 1 else options + [transparent] if enable is None else options
        clear = self.forced(storage, "clear", values)
        preset = self.forced(storage, "preset", values)
        both = tuple({"L": 0, "H": 1}.get(storage.get(f"clear_preset_var{i}")) for i in (1, 2))
        outcomes = []
        for c in ([clear] if clear is not None else [0, 1]):
            for p in ([preset] if preset is not None else [0, 1]):
                for option in options:
                    if c and p:
                        outcomes.append(both)
                    elif c:
                        outcomes.append((0, 1))
                    elif p:
                        outcomes.append((1, 0))
                    else:
                        outcomes.append(option)
        return self.merge(outcomes)

    def settle(self):
        for _ in range(SETTLE_PASSES):
            changed = False
            for name, cell, pins in self.circuit.instances:
                model = self.circuit.models[cell]
                values = self.pin_values(name, cell, pins)
                if model.storage:
                    state = self.asynchronous(name, model, values)
                    if state != self.storage[name]:
                        self.storage[name] = state
                        changed = True
                        values = self.pin_values(name, cell, pins)
                for pin, function in model.outputs.items():
                    value = function.evaluate(values)
                    if self.values[pins[pin]] != value:
                        self.values[pins[pin]] = value
                        changed = True
            if not changed:
                return
        raise NetlistError("the netlist does not settle; look for a combinational loop")

    def clock_edges(self):
        captured = {}
        for name, cell, pins in self.circuit.instances:
            model = self.circuit.models[cell]
            if not model.storage or model.storage["kind"] != "ff":
                continue
            values = self.pin_values(name, cell, pins)
            clock = model.storage["clocked_on"].evaluate(values)
            before = self.last_clock[name]
            self.last_clock[name] = clock
            if before == clock and clock is not None:
                continue
            if before == 1 or clock == 0:
                continue
            data = model.storage["next_state"].evaluate(values)
            state = (data, None if data is None else 1 - data)
            sure = before == 0 and clock == 1
            captured[name] = state if sure else self.merge([state, self.storage[name]])
        self.storage.update(captured)
        return captured

    def clock_activity(self):
        active = []
        for name, cell, pins in self.circuit.instances:
            model = self.circuit.models[cell]
            if model.storage and model.storage["kind"] == "ff":
                values = self.pin_values(name, cell, pins)
                active.append(model.storage["clocked_on"].evaluate(values))
        return active

    def drive(self, **inputs):
        self.values.update(inputs)
        for _ in range(SETTLE_PASSES):
            self.settle()
            if not self.clock_edges():
                return
        raise NetlistError("flops keep clocking each other; the netlist does not settle")

    def cycle(self):
        self.drive(clk=1)
        high = self.clock_activity()
        outputs = {port: self.values[port] for port in OUTPUTS}
        self.drive(clk=0)
        low = self.clock_activity()
        return outputs, high != low

    def idle_state(self):
        self.drive(clk=0, pd=1)
        for _ in range(2):
            _, toggled = self.cycle()
        if toggled:
            raise NetlistError("flop clocks toggle while pd is high; the clock is not gated")
        for port in OUTPUTS:
            if self.values[port] != 1:
                raise NetlistError(f"{port} is not high while pd is high")

        self.drive(pd=0)
        fall_edges = {}
        for edge in range(1, CYCLE_LIMIT + 1):
            before = dict(self.storage)
            outputs, toggled = self.cycle()
            for port, value in outputs.items():
                if value == 0 and port not in fall_edges:
                    fall_edges[port] = edge
                if value is None or (port in fall_edges and value != 0):
                    raise NetlistError(f"{port} is {value} after clk edge {edge}")
            if self.storage == before:
                break
        else:
            raise NetlistError(f"no idle state within {CYCLE_LIMIT} clk cycles")
        if toggled:
            raise NetlistError("flop clocks toggle in the idle state; the clock is not gated")
        for port in OUTPUTS:
            if port not in fall_edges:
                raise NetlistError(f"{port} never falls after pd falls")
        if any(v is None for state in self.storage.values() for v in state):
            raise NetlistError("the idle state has unknown flop values")
        return fall_edges

    def state_nodes(self, transistors):
        outputs = {}
        internal = {}
        for name, cell, pins in self.circuit.instances:
            model = self.circuit.models[cell]
            if not model.storage:
                continue
            for pin, function in model.outputs.items():
                value = function.evaluate(self.pin_values(name, cell, pins))
                outputs[pins[pin]] = value
                for node, inverted in inverter_chain(cell, transistors[cell], pin):
                    path = f"{self.circuit.spice_names[name]}.{node.lower()}"
                    if internal.setdefault(path, value ^ inverted) != value ^ inverted:
                        raise NetlistError(f"{name} ({cell}): outputs disagree on node {node}")
        return outputs, internal


def main():
    parser = argparse.ArgumentParser(description="Write the seq gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--state", type=Path, help="idle state file (default: <spice stem>_state.txt)")
    args = parser.parse_args()
    state_path = args.state or args.spice.with_name(args.spice.stem + "_state.txt")

    try:
        if not args.verilog.is_file():
            raise NetlistError(f"netlist not found: {args.verilog}")
        kit_spice, liberty = kit_paths()
        kit_pins, transistors = read_kit(kit_spice)
        circuit = Circuit(Verilog(args.verilog), kit_pins, liberty)
        simulation = Simulation(circuit)
        fall_edges = simulation.idle_state()
        text = circuit.spice(kit_pins, args.verilog.name)
        outputs, internal = simulation.state_nodes(transistors)
    except NetlistError as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1

    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(text)
    falls = ", ".join(f"{port} on {edge}" for port, edge in fall_edges.items())
    lines = [f"# idle logic values of seq nodes; after pd falls the outputs fall on clk rising edges: {falls}"]
    lines += [f"{node} {outputs[node]}" for node in sorted(outputs, key=natural_key)]
    lines += [f"{node} {internal[node]}" for node in sorted(internal, key=natural_key)]
    state_path.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
