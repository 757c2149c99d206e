import argparse
import re
import sys
from pathlib import Path

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.{}=#]")
BIT = re.compile(r"(.+)\[(\d+)\]")
WELL_PINS = {"VPWR", "VGND", "VPB", "VNB"}
SCALES = {"": 1.0, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}


class NetlistError(Exception):
    pass


# LIBRARY

def read_library(text):
    """Each subcircuit's pins in order, and whether it holds any device."""
    cells, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise NetlistError(f"the library opens a subcircuit inside another or without a name: {line}")
            name = words[1]
            cells[name] = {"pins": [word for word in words[2:] if "=" not in word], "devices": 0}
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"the library closes a subcircuit that it never opened: {line}")
            name = None
        elif name is not None and keyword[0] in "xmrcdq":
            cells[name]["devices"] += 1
    if name is not None:
        raise NetlistError(f"the library ends inside the subcircuit {name}")
    if not cells:
        raise NetlistError("the library holds no subcircuit")
    return cells


# VERILOG

def identifier(token):
    return token[1:] if token.startswith("\\") else token


def statements(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    tokens, position = [], 0
    for match in re.finditer(r"\S+", text):
        word, start = match.group(), match.start()
        while word:
            found = TOKEN.match(word)
            if not found:
                raise NetlistError(f"the netlist has an unreadable token near '{text[start:start + 40].strip()}'")
            tokens.append(found.group())
            word = word[found.end():]
    statement = []
    for token in tokens:
        if token == "endmodule":
            if statement:
                raise NetlistError(f"the netlist has an unfinished statement: {' '.join(statement)}")
            yield [token]
        elif token == ";":
            yield statement
            statement = []
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"the netlist ends inside a statement: {' '.join(statement)}")


def bits(words, what):
    """Names declared by one statement, with a bus given as (name, index) for each bit."""
    if words[:1] == ["["]:
        if len(words) < 6 or words[2] != ":" or words[4] != "]" or not (words[1] + words[3]).isdigit():
            raise NetlistError(f"unreadable range in a {what} declaration: {' '.join(words)}")
        high, low = int(words[1]), int(words[3])
        indices, words = list(range(min(high, low), max(high, low) + 1)), words[5:]
    else:
        indices = None
    names = words[0::2]
    if not names or any(separator != "," for separator in words[1::2]) or len(words) % 2 == 0:
        raise NetlistError(f"unreadable {what} declaration: {' '.join(words)}")
    return [(identifier(name), index) for name in names for index in (indices or [None])]


def connection(words, instance):
    """The net of one pin: a name, a bus bit, or nothing."""
    if not words:
        return None
    if len(words) == 1 and TOKEN.fullmatch(words[0]) and not words[0][0].isdigit():
        return identifier(words[0])
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{identifier(words[0])}[{words[2]}]"
    raise NetlistError(f"instance {instance} has a connection that is neither a net nor a bus bit: {' '.join(words)}")


def read_verilog(text):
    """One flat module: its name, its ports as (name, direction, index), its instances as (cell, name, pins), and
    its assigns as (net, net)."""
    name, order, declared, instances, assigns, ended = None, [], {}, [], [], False
    scalars, buses = set(), set()
    for words in statements(text):
        if not words:
            raise NetlistError("the netlist has an empty statement")
        keyword = words[0]
        if ended:
            raise NetlistError(f"the netlist holds more than one module or text after endmodule: {' '.join(words)}")
        if keyword == "module":
            if name is not None or len(words) < 4 or words[2] != "(" or words[-1] != ")":
                raise NetlistError(f"unreadable module header: {' '.join(words)}")
            name = identifier(words[1])
            order = [identifier(word) for word in words[3:-1] if word != ","]
        elif name is None:
            raise NetlistError(f"the netlist has a statement before its module: {' '.join(words)}")
        elif keyword in ("input", "output", "inout", "wire"):
            for net, index in bits(words[1:], keyword):
                if index is None and (bit := BIT.fullmatch(net)) and bit[1] in buses or index is not None and \
                        any((bit := BIT.fullmatch(other)) and bit[1] == net for other in scalars):
                    raise NetlistError(f"the escaped name {net} reads as a bit of a bus of the same name")
                (scalars if index is None else buses).add(net)
                if keyword != "wire":
                    declared.setdefault(net, []).append((keyword, index))
        elif keyword == "endmodule":
            ended = True
        elif keyword == "assign":
            if words.count("=") != 1:
                raise NetlistError(f"unreadable assign: {' '.join(words)}")
            equal = words.index("=")
            left, right = (connection(part, "assign") for part in (words[1:equal], words[equal + 1:]))
            if left is None or right is None:
                raise NetlistError(f"an assign without a net on each side: {' '.join(words)}")
            assigns.append((left, right))
        elif len(words) >= 4 and words[2] == "(" and words[-1] == ")" and TOKEN.fullmatch(words[0]):
            cell, instance, pins, body = identifier(words[0]), identifier(words[1]), {}, words[3:-1]
            for part in " ".join(body).split(" , ") if body else []:
                match = re.fullmatch(r"\. (\S+) \((.*)\)", part.strip())
                if not match:
                    raise NetlistError(f"instance {instance} has an unreadable pin list: {part}")
                pin = identifier(match[1])
                if pin in pins:
                    raise NetlistError(f"instance {instance} connects {pin} twice")
                pins[pin] = connection(match[2].split(), instance)
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"the netlist has a statement that a routed gate netlist should not hold: {' '.join(words)}")
    if name is None or not ended:
        raise NetlistError("the netlist holds no complete module")
    if missing := [port for port in order if port not in declared]:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    ports = [(port, direction, index) for port in order for direction, index in declared[port]]
    return name, ports, instances, assigns


# SPEF

def read_spef_caps(text):
    """Total capacitance of each net in farads, names as the Verilog netlist writes them."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w?)F\s*$", text, re.M)
    if not unit or unit[2].upper() not in SCALES:
        raise NetlistError("the SPEF has no readable *C_UNIT")
    scale = float(unit[1]) * SCALES[unit[2].upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[1].split("*PORTS")[0], re.M)) \
        if "*NAME_MAP" in text else {}
    caps = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        words = line.split()
        try:
            total = float(words[2]) * scale
        except (IndexError, ValueError):
            raise NetlistError(f"unreadable SPEF net: {line}") from None
        net = names.get(words[1], words[1]).replace("\\", "")
        if words[1].startswith("*") and words[1] not in names:
            raise NetlistError(f"the SPEF net {words[1]} is not in its name map")
        caps[net] = total
    if not caps:
        raise NetlistError("the SPEF holds no net")
    return caps


# SUBCIRCUIT

def node_name(net):
    return re.sub(r"\W", "_", net)


def subcircuit(module, library, supplies, caps=None, source="the routed netlist"):
    """SPICE text of the module: supplies first in the given order, then the other ports, buses from bit 0."""
    name, ports, instances, assigns = module
    nodes, taken, names, alias = {}, {"0", "gnd"}, set(), {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    def unique(wanted, used):
        while wanted.lower() in used:
            wanted += "_"
        used.add(wanted.lower())
        return wanted

    def claim(net, wanted):
        nodes[net] = unique(wanted, taken)
        return nodes[net]

    supply_ports = [port for port in supplies if port in {port for port, _, _ in ports}]
    if missing := [port for port in supplies if port not in supply_ports]:
        raise NetlistError(f"the module has no supply port {', '.join(missing)}: write it with its power pins")
    for port in supply_ports:
        claim(port, supplies[port])
    signals = sorted((entry for entry in ports if entry[0] not in supplies),
                     key=lambda entry: ([port for port, _, _ in ports].index(entry[0]), entry[2] or 0))
    for port, _, index in signals:
        claim(port if index is None else f"{port}[{index}]", port.upper() + ("" if index is None else str(index)))

    # ASSIGNS
    # The two nets of an assign are one node, named after the port where there is one.
    for left, right in assigns:
        left, right = root(left), root(right)
        if left in nodes and right in nodes and left != right:
            raise NetlistError(f"an assign joins {left} and {right}, which are both ports")
        if right in nodes:
            left, right = right, left
        if left != right:
            alias[right] = left

    lines, skipped = [], 0
    for cell, instance, pins in instances:
        if cell not in library:
            raise NetlistError(f"instance {instance} uses {cell}, which the cell library does not hold")
        order = library[cell]["pins"]
        if unknown := [pin for pin in pins if pin not in order]:
            raise NetlistError(f"instance {instance} connects {', '.join(unknown)}, which {cell} does not have")
        if not library[cell]["devices"]:
            skipped += 1
            continue
        if bare := [pin for pin in order if pin in WELL_PINS and pins.get(pin) is None]:
            raise NetlistError(f"instance {instance} leaves its supply pins {', '.join(bare)} open")
        connected = []
        for pin in order:
            net = root(pins.get(pin))
            if net is None:
                connected.append(claim(f"{instance}/{pin}", node_name(f"open_{instance}_{pin}")))
            else:
                connected.append(nodes.get(net) or claim(net, node_name(net)))
        lines.append(" ".join([unique("X" + node_name(instance), names), *connected, cell]))

    header = [f"* Generated by flow/spice_netlist.py from {source}; do not edit.",
              f"* {len(lines)} cells with devices; {skipped} without (fill and tap cells) are left out."]
    loads = []
    if caps is not None:
        if absent := sorted(net for net in caps if root(net) not in nodes):
            raise NetlistError(f"the SPEF has nets that the netlist does not: {', '.join(absent[:5])}")
        node_caps = {}
        for net, value in caps.items():
            node_caps[root(net)] = node_caps.get(root(net), 0.0) + value
        wired = {root(net) for _, _, pins in instances for net in pins.values() if net is not None}
        if unloaded := sorted(net for net in wired if net not in node_caps and net not in supplies):
            raise NetlistError(f"the SPEF has no capacitance for {', '.join(unloaded[:5])}")
        ground = supplies[supply_ports[-1]]
        loads = ["* ROUTED WIRE LOADS, EACH NET'S TOTAL CAPACITANCE TO " + ground.upper()]
        loads += [f"C{node_name(nodes[net])} {nodes[net]} {ground} {node_caps[net]:.6g}"
                  for net in sorted(node_caps) if net not in supplies and node_caps[net] > 0]
    ports_line = [nodes[port] for port in supply_ports] + \
                 [nodes[port if index is None else f"{port}[{index}]"] for port, _, index in signals]
    return "\n".join(header + [f".subckt {name} " + " ".join(ports_line), *lines, *loads, f".ends {name}", ""])


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m flow.spice_netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("library", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--spef", type=Path)
    parser.add_argument("--supply", action="append", default=[], metavar="NET=PORT",
                        help="a supply net of the netlist and its port name, power first and ground last")
    options = parser.parse_args(arguments)
    try:
        supplies = dict(entry.split("=", 1) for entry in options.supply)
        if len(supplies) < 2 or len(supplies) != len(options.supply):
            raise NetlistError("give a power and a ground net, each once, as --supply NET=PORT")
        module = read_verilog(options.netlist.read_text())
        library = read_library(options.library.read_text())
        caps = read_spef_caps(options.spef.read_text()) if options.spef else None
        text = subcircuit(module, library, supplies, caps, options.netlist.name)
    except (NetlistError, OSError, ValueError) as error:
        print(f"Error: spice_netlist: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    options.output.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
