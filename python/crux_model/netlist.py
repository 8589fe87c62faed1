# ------------------------------------------------------------------------------
# netlist.py - coils and RF loads read from the SPICE levels
# ------------------------------------------------------------------------------

import ast
import math
import operator
import re

from crux_model import ModelError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
RF_NETS = ("rfin", "src", "drain", "rfout")
SUPPLIES = ("vdd", "vss")


def spice_number(text):
    """Value of a SPICE number with its scale suffix (4.4n, 30f, 1meg)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ModelError("a netlist starts with a continuation line")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subckt(text, name):
    """Header words and body lines of one subcircuit."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return words, lines[start + 1:end]
            raise ModelError(f"subcircuit {name} has no .ends")
    raise ModelError(f"no subcircuit {name}")


def instance(line):
    """Name, nodes, subcircuit and parameters of an X line."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise ModelError(f"'{line}' is not a subcircuit instance")
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(plain) < 2:
        raise ModelError(f"'{line}' has no nodes and subcircuit")
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), {key.lower(): value for key, value in parameters.items()}


# ------------------------------------------------------------------------------
# Coils
# ------------------------------------------------------------------------------

def coil_model(text):
    """Series inductance and resistance of the coil subcircuit as functions of l and q.

    The subcircuit must be one inductor in series with one resistor, and the
    resistor's expression may use l, q, numbers and + - * / only.
    """
    header, body = subckt(text, "coil")
    defaults = {key.lower(): spice_number(value) for key, value in
                (word.split("=", 1) for word in header[2:] if "=" in word)}
    inductors = [line.split() for line in body if line.lower().startswith("l")]
    resistors = [line.split() for line in body if line.lower().startswith("r")]
    if len(inductors) != 1 or len(resistors) != 1 or len(body) != 2:
        raise ModelError("the coil subcircuit is not one inductor in series with one resistor")
    inductor, resistor = inductors[0], resistors[0]
    shared = set(inductor[1:3]) & set(resistor[1:3])
    if len(shared) != 1 or shared & set(header[2:4]):
        raise ModelError("the coil's inductor and resistor are not in series between its ports")

    def evaluate(expression, values):
        return _expression(expression.strip("{}'\""), values)

    def series(l=None, q=None):
        values = dict(defaults)
        values.update({key: value for key, value in (("l", l), ("q", q)) if value is not None})
        return evaluate(inductor[3], values), evaluate(resistor[3], values)

    return series


def coil_instances(text, subcircuit):
    """Nodes, inductance and quality factor of each coil instance in a subcircuit."""
    _, body = subckt(text, subcircuit)
    found = {}
    for line in body:
        if not line.lower().startswith("x"):
            continue
        name, nodes, model, parameters = instance(line)
        if model != "coil":
            continue
        if "l" not in parameters or "q" not in parameters or len(nodes) != 2:
            raise ModelError(f"coil {name} needs two nodes, l and q")
        found[name] = {"nodes": nodes, "l": spice_number(parameters["l"]), "q": spice_number(parameters["q"])}
    if not found:
        raise ModelError(f"no coil in subcircuit {subcircuit}")
    return found


def rf_loads(text, top="crux_tune", core="rf_core"):
    """Lines of the top level whose nodes are all RF nets or supplies, other than the core and the coils."""
    _, body = subckt(text, top)
    loads = []
    for line in body:
        words = line.split()
        if words[0].lower().startswith("x"):
            _, nodes, model, _ = instance(line)
        else:
            nodes, model = [word.lower() for word in words[1:3]], words[0][0].lower()
        if model in (core, "coil") or not set(nodes) <= set(RF_NETS + SUPPLIES):
            continue
        if not set(nodes) & set(RF_NETS):
            continue
        loads.append(line)
    if not loads:
        raise ModelError(f"no load on the RF nets of {top}")
    return loads


def instance_of(text, model, top="crux_tune"):
    """The one line of the top level that places the given subcircuit."""
    _, body = subckt(text, top)
    found = [line for line in body if line.lower().startswith("x") and instance(line)[2] == model]
    if len(found) != 1:
        raise ModelError(f"{top} places {model} {len(found)} times, not once")
    return found[0]


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _expression(text, values):
    # A bare value may carry a SPICE suffix, which Python cannot read
    try:
        return spice_number(text)
    except ModelError:
        pass
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise ModelError(f"'{text}' is not an expression of numbers, l and q") from None

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in values:
            return values[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise ModelError(f"'{text}' is not an expression of numbers, l and q")

    return walk(tree)


# ------------------------------------------------------------------------------
# Comparator input load
# ------------------------------------------------------------------------------

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR_MODELS = ("cap_cmim", "cparasitic")


def input_load(text, model, inputs):
    """Elements of a subcircuit that touch its input ports, and the inner nets they reach.

    Each must be a MOS with its gate alone on an input, or a capacitor from
    an input to a port that is not an input. Anything else (a switch or a
    capacitor to an inner node, as offset storage would add) is refused,
    since pinning its far side would not load the input as the cell does.
    """
    header, body = subckt(text, model)
    ports = [word.lower() for word in header[2:] if "=" not in word]
    inputs = [name.lower() for name in inputs]
    if not set(inputs) <= set(ports):
        raise ModelError(f"{model} has no ports {', '.join(sorted(set(inputs) - set(ports)))}")
    found, inner = [], []
    for line in body:
        if not line.lower().startswith("x"):
            if set(word.lower() for word in line.split()[1:3]) & set(inputs):
                raise ModelError(f"{model}: '{line}' on an input is neither a MOS nor a capacitor of the kit")
            continue
        name, nodes, device, _ = instance(line)
        if not set(nodes) & set(inputs):
            continue
        if device in MOS_MODELS and len(nodes) == 4 and nodes[1] in inputs and not {nodes[0], nodes[2], nodes[3]} & set(inputs):
            reached = [nodes[0], nodes[2], nodes[3]]
        elif device in CAPACITOR_MODELS and len(nodes) == 2 and len(set(nodes) & set(inputs)) == 1 \
                and (set(nodes) - set(inputs)) <= set(ports):
            reached = []
        else:
            raise ModelError(f"{model}: '{line}' on an input is not a plain gate or capacitor load")
        found.append(line)
        inner += [node for node in reached if node not in ports and node not in inner]
    if not found:
        raise ModelError(f"nothing in {model} touches its inputs {', '.join(inputs)}")
    return found, inner


def placed_load(text, model, inputs, placement, idle):
    """Lines that load the nets of a placed cell's inputs as its input elements do, inner nets pinned.

    placement is the top-level line that places the cell, and idle maps each
    inner net that the input elements reach to its voltage with the cell idle.
    """
    header, _ = subckt(text, model)
    ports = [word.lower() for word in header[2:] if "=" not in word]
    label, nodes, placed, _ = instance(placement)
    if placed != model.lower() or len(nodes) != len(ports):
        raise ModelError(f"'{placement}' does not place {model} on its {len(ports)} ports")
    nets = dict(zip(ports, nodes))
    elements, inner = input_load(text, model, inputs)
    missing = [net for net in inner if net not in idle]
    if missing:
        raise ModelError(f"no idle voltage for the inner nets {', '.join(missing)} of {model}")
    for net in inner:
        nets[net] = f"{label}_idle_{net}"
    lines = [f"v{label}_idle_{net} {nets[net]} 0 {idle[net]:.6g}" for net in inner]
    for line in elements:
        words = line.split()
        name, element_nodes, device, _ = instance(line)
        mapped = [nets[node] for node in element_nodes]
        rest = words[1 + len(element_nodes):]
        lines.append(" ".join([f"{label}_{name}", *mapped, *rest]))
    return lines


# ------------------------------------------------------------------------------
# Cell with its bias nets pinned
# ------------------------------------------------------------------------------

def split_cell(text, model, live, pinned):
    """Ports, and the elements of a subcircuit that its live ports reach and those they don't.

    An element is reached when a net it touches is reached from a live port
    through elements, where supplies, the pinned inner nets and the ports
    that are not live stop the walk. The elements left (a bias generator, an
    enable inverter) only build the voltages of the pinned nets.
    """
    header, body = subckt(text, model)
    ports = [word.lower() for word in header[2:] if "=" not in word]
    live = [port.lower() for port in live]
    pinned = [net.lower() for net in pinned]
    if not live or not set(live) <= set(ports) or set(live) & set(SUPPLIES):
        raise ModelError(f"the live ports {', '.join(live)} are not signal ports of {model}")
    if set(pinned) & set(ports):
        raise ModelError(f"{model}: only inner nets can be pinned, not {', '.join(sorted(set(pinned) & set(ports)))}")
    elements = []
    for line in body:
        if not line.lower().startswith("x"):
            raise ModelError(f"{model}: '{line}' is not an instance of a kit device")
        elements.append((line, set(instance(line)[1])))
    nets = set().union(*(nodes for _, nodes in elements)) if elements else set()
    if not set(pinned) <= nets:
        raise ModelError(f"{model} has no nets {', '.join(sorted(set(pinned) - nets))}")
    stops = set(SUPPLIES) | set(pinned) | (set(ports) - set(live))
    reached, frontier = set(live), list(live)
    while frontier:
        net = frontier.pop()
        for _, nodes in elements:
            if net in nodes:
                for other in nodes - reached - stops:
                    reached.add(other)
                    frontier.append(other)
    kept = [line for line, nodes in elements if nodes & reached]
    left = [line for line, nodes in elements if not nodes & reached]
    return ports, kept, left


def reached_first(text, model, live, pinned, name):
    """Copy of a subcircuit with the elements that its live ports reach ahead of the others.

    The kit draws mismatch for each device in netlist order, so this copy and
    pinned_cell give the reached elements the same draws when both are placed
    at the same point of their decks.
    """
    ports, kept, left = split_cell(text, model, live, pinned)
    return [f".subckt {name} {' '.join(ports)}", *kept, *left, f".ends {name}"]


def pinned_cell(text, model, live, pinned, name):
    """Copy of a subcircuit with inner nets pinned, keeping only what its live ports reach.

    pinned maps inner nets to their voltages. The elements that only build
    those voltages are left out (see split_cell), and a voltage source holds
    each pinned net. The sources come last, so that the elements draw their
    mismatch as in reached_first.
    """
    ports, kept, _ = split_cell(text, model, live, pinned)
    sources = [f"vpin_{net.lower()} {net.lower()} 0 {value:.6g}" for net, value in pinned.items()]
    return [f".subckt {name} {' '.join(ports)}", *kept, *sources, f".ends {name}"]
