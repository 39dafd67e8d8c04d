"""Merges the fingers and resistor segments of an extracted netlist.

python3 -m ustab.reduce INPUT OUTPUT
"""

import argparse
import sys
from collections import defaultdict

from ustab.coupling import spice_number

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rsil", "rppd", "rhigh"}
CAPACITORS = {"cap_cmim"}
NODES = {**{model: 4 for model in MOS}, **{model: 3 for model in RESISTORS}, **{model: 2 for model in CAPACITORS}}
CHAIN_MODELS = {"rsil", "rhigh"}
SUMMED = ("w", "as", "ad", "ps", "pd")


class ReduceError(Exception):
    pass


class Element:
    def __init__(self, name, nodes, model=None, params=None, value=None):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params or {}
        self.value = value

    def line(self):
        if self.model is None:
            return " ".join([self.name, *self.nodes, self.value])
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nodes, self.model, params]).rstrip()


def number(value):
    return format(value, ".9g")


def logical_lines(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise ReduceError(f"line {index}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((index, stripped))
    return lines


def parse_element(index, line):
    tokens = line.split()
    head = tokens[0].lower()
    if head[0] in "cr":
        if len(tokens) != 4 or "=" in line:
            raise ReduceError(f"line {index}: expected NAME NODE NODE VALUE: {line}")
        try:
            spice_number(tokens[3])
        except ValueError:
            raise ReduceError(f"line {index}: not a value: {tokens[3]}") from None
        return Element(tokens[0], tokens[1:3], value=tokens[3])
    if head[0] != "x":
        raise ReduceError(f"line {index}: unknown element: {line}")

    positional = [token for token in tokens[1:] if "=" not in token]
    named = [token for token in tokens[1:] if "=" in token]
    if not positional or tokens[len(positional)] != positional[-1]:
        raise ReduceError(f"line {index}: parameters before the model: {line}")
    model = positional[-1].lower()
    if model not in NODES:
        raise ReduceError(f"line {index}: unknown device {positional[-1]}")
    if len(positional) - 1 != NODES[model]:
        raise ReduceError(f"line {index}: {model} needs {NODES[model]} nodes: {line}")

    params = {}
    for token in named:
        key, _, value = token.partition("=")
        if not key or not value:
            raise ReduceError(f"line {index}: garbled parameter {token!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ReduceError(f"line {index}: {model} without {key}: {line}")
    for key, value in params.items():
        if key in SUMMED or key in ("l", "ng", "b", "m"):
            try:
                spice_number(value)
            except ValueError:
                raise ReduceError(f"line {index}: {key} is not a value: {value}") from None
    return Element(tokens[0], positional[:-1], model, params)


def merge_fingers(elements):
    groups = defaultdict(list)
    for element in elements:
        if element.model in MOS:
            drain, gate, source, bulk = element.nodes
            rest = tuple(sorted((k, v) for k, v in element.params.items() if k not in SUMMED + ("ng",)))
            groups[(element.model, gate, bulk, frozenset((drain, source)), rest)].append(element)

    merged = {}
    for members in groups.values():
        first = members[0]
        totals = {key: 0.0 for key in SUMMED}
        fingers = 0
        for member in members:
            swapped = member.nodes[0] != first.nodes[0]
            for key in SUMMED:
                source_key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
                totals[key] += spice_number(member.params.get(source_key, "0"))
            fingers += round(spice_number(member.params.get("ng", "1")))
        params = dict(first.params)
        params["w"] = number(totals["w"])
        params["ng"] = str(fingers)
        for key in ("as", "ad", "ps", "pd"):
            if key in first.params:
                params[key] = number(totals[key])
        device = Element(first.name, list(first.nodes), first.model, params)
        merged[id(first)] = device
        for member in members[1:]:
            merged[id(member)] = None
    return [merged.get(id(element), element) for element in elements if merged.get(id(element), element) is not None]


def segment_key(element):
    rest = tuple(sorted((k, v) for k, v in element.params.items() if k not in ("l", "b")))
    return element.model, element.nodes[2], rest


def merge_chains(elements, ports):
    connections = defaultdict(list)
    for element in elements:
        for position, node in enumerate(element.nodes):
            connections[node].append((element, position))

    def inner(net):
        if net in ports:
            return False
        ends = [(e, p) for e, p in connections[net] if not (e.model is None and e.name[0].lower() == "c")]
        if len(ends) != 2 or any(e.model not in CHAIN_MODELS or p == 2 for e, p in ends):
            return False
        first, second = ends[0][0], ends[1][0]
        if first is second or segment_key(first) != segment_key(second):
            return False
        return all(spice_number(e.params.get("b", "0")) == 0 for e in (first, second))

    inner_nets = {net for net in connections if inner(net)}
    replaced, moved, done = {}, {}, set()
    for element in elements:
        if element.model not in CHAIN_MODELS or id(element) in done:
            continue
        if not any(node in inner_nets for node in element.nodes[:2]):
            continue

        # walk to one end, then along the chain to the other
        start, segment = element.nodes[0], element
        seen = {id(segment)}
        while start in inner_nets:
            segment = next(e for e, p in connections[start] if e is not segment and p < 2)
            if id(segment) in seen:
                break
            seen.add(id(segment))
            start = segment.nodes[1] if segment.nodes[0] == start else segment.nodes[0]
        if start in inner_nets:
            continue

        chain, nets, net = [], [], start
        while True:
            chain.append(segment)
            net = segment.nodes[1] if segment.nodes[0] == net else segment.nodes[0]
            if net not in inner_nets:
                break
            nets.append((net, sum(spice_number(e.params["l"]) for e in chain)))
            segment = next(e for e, p in connections[net] if e is not segment and p < 2)
        end = net

        total = sum(spice_number(e.params["l"]) for e in chain)
        for inner_net, position in nets:
            moved[inner_net] = end if 2 * position > total else start
        first = min(chain, key=elements.index)
        params = dict(first.params)
        params["l"] = number(total)
        params["b"] = "0"
        replaced[id(first)] = Element(first.name, [start, end, first.nodes[2]], first.model, params)
        for member in chain:
            done.add(id(member))
            if member is not first:
                replaced[id(member)] = None

    result = []
    for element in elements:
        element = replaced.get(id(element), element)
        if element is None:
            continue
        if element.model is None and element.name[0].lower() == "c":
            element = Element(element.name, [moved.get(node, node) for node in element.nodes], value=element.value)
        result.append(element)
    return result


def reduce_text(text, source="input"):
    output = [f"* generated by ustab.reduce from {source}: fingers and resistor segments merged"]
    body, ports, opened = [], set(), False

    def flush():
        elements = merge_chains(merge_fingers(body), ports)
        output.extend(element.line() for element in elements)
        body.clear()

    for index, line in logical_lines(text):
        lowered = line.lower()
        if not line:
            continue
        if line.startswith("*"):
            output.append(line)
        elif lowered.startswith(".subckt"):
            if opened:
                raise ReduceError(f"line {index}: a .subckt inside a .subckt")
            flush()
            tokens = line.split()
            if len(tokens) < 2:
                raise ReduceError(f"line {index}: .subckt without a name")
            ports = {token for token in tokens[2:] if "=" not in token}
            opened = True
            output.append(line)
        elif lowered.startswith(".ends"):
            if not opened:
                raise ReduceError(f"line {index}: .ends without .subckt")
            flush()
            ports, opened = set(), False
            output.append(line)
        elif lowered.startswith("."):
            raise ReduceError(f"line {index}: unexpected control line: {line}")
        else:
            body.append(parse_element(index, line))
    if opened:
        raise ReduceError("the netlist ends inside a .subckt")
    flush()
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.reduce")
    parser.add_argument("input")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.input) as handle:
            text = handle.read()
        reduced = reduce_text(text, arguments.input)
    except (OSError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(reduced)
    return 0


if __name__ == "__main__":
    sys.exit(main())
