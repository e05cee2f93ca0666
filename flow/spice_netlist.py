"""The routed burst_controller as a SPICE subcircuit of the kit's standard cells at transistor level.

    python3 flow/spice_netlist.py ROUTED.v ROUTED.def PORTS.spice KIT.spice KIT.lef OUT.spice

ROUTED.v and ROUTED.def are the flow's final netlist and layout, PORTS.spice the cosimulated controller, whose
subcircuit line gives the port order, KIT.spice the kit's transistor netlist of sg13g2_stdcell and KIT.lef its
abstract, for the pin directions. Bus bits become ports by name and index (code[5] is code5); VDD and VSS of
every cell go to the ports vdd and vss. An output left open (the clock tree's dummy loads) gets a node of its
own. The flow writes the netlist without its physical-only cells, so the layout's cells that the netlist lacks
are counted, and each of them must be a cell without devices.
"""

import re
import sys
from pathlib import Path

NAME = "burst_controller"
RAILS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def subcircuits(text):
    """Each subcircuit of a SPICE file: name to (ports, body lines), continuation lines joined."""
    lines = re.sub(r"\n\+\s*", " ", text).split("\n")
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def outputs(lef):
    """The output pins of each macro of a LEF file."""
    found = {}
    for macro, body in re.findall(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", lef, flags=re.S | re.M):
        found[macro] = set(re.findall(r"^\s*PIN\s+(\S+)\s*\n\s*DIRECTION\s+OUTPUT\b", body, flags=re.M))
    return found


def devices(body):
    return [line for line in body if line.strip() and not line.lstrip().startswith(("*", "."))]


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [" ".join(part.split()) for part in text.split(";") if part.strip()]


def identifier(word):
    """A Verilog net name without the escape; an escaped name ends at white space, so bus bits stay in it."""
    return word[1:].strip() if word.startswith("\\") else word.strip()


def read_verilog(text):
    """Port bits in declaration order, and instances as (master, name, {pin: net})."""
    module = re.search(rf"\bmodule\s+{NAME}\b(.*?)\bendmodule\b", text, flags=re.S)
    if not module:
        raise NetlistError(f"no module {NAME}")
    ports, instances = [], []
    for statement in statements(module[1])[1:]:
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            declared = re.fullmatch(r"(?:input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement)
            high, low, names = declared.groups()
            for name in names.split(","):
                name = identifier(name)
                if high is None:
                    ports.append(name)
                else:
                    step = 1 if int(low) > int(high) else -1
                    ports += [f"{name}[{bit}]" for bit in range(int(high), int(low) + step, step)]
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            raise NetlistError(f"assignment in the routed netlist: {statement}")
        else:
            found = re.fullmatch(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)", statement)
            if not found:
                raise NetlistError(f"unread statement: {statement}")
            master, name, body = found[1], identifier(found[2]), found[3]
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
                if not net:
                    continue
                if re.search(r"'[bhd]|[{}]", net):
                    raise NetlistError(f"constant or concatenation on {name}.{pin}: {net}")
                pins[pin] = identifier(net + " ")
            instances.append((master, name, pins))
    return ports, instances


def node(net, ports):
    if net in ports:
        return ports[net]
    return "n_" + re.sub(r"\W", "_", net)


def placed(def_text):
    """How many cells of each master the layout holds."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", def_text, flags=re.S | re.M)
    if not section:
        raise NetlistError("no COMPONENTS section in the layout")
    counts = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", section[1], flags=re.M):
        counts[master] = counts.get(master, 0) + 1
    return counts


def convert(verilog, port_line, kit, kit_outputs, layout_counts):
    bits, instances = read_verilog(verilog)
    ports = {bit: re.sub(r"\[(\d+)\]$", r"\1", bit) for bit in bits}
    wanted = [port for port in port_line if port not in RAILS.values()]
    if sorted(ports.values()) != sorted(wanted):
        raise NetlistError(f"ports {sorted(ports.values())} differ from the cosimulated {sorted(wanted)}")

    lines, used, empty, names = [], {}, 0, {}
    for master, name, pins in instances:
        if master not in kit:
            raise NetlistError(f"{name}: cell {master} is not in the kit's netlist")
        cell_ports, body = kit[master]
        if not devices(body):
            empty += 1
            continue
        instance = "x" + re.sub(r"\W", "_", name)
        missing = [pin for pin in cell_ports if pin not in RAILS and pin not in pins]
        if set(missing) - kit_outputs.get(master, set()):
            raise NetlistError(f"{name} ({master}): inputs {missing} are not connected")
        open_pins = {pin: f"{instance}_{pin.lower()}_open" for pin in missing}
        for net in pins.values():
            spice = node(net, ports)
            if names.setdefault(spice, net) != net:
                raise NetlistError(f"nets {names[spice]} and {net} both become {spice}")
        nodes = [RAILS.get(pin) or open_pins.get(pin) or node(pins[pin], ports) for pin in cell_ports]
        lines.append(f"{instance} {' '.join(nodes)} {master}")
        used[master] = used.get(master, 0) + 1

    listed = {}
    for master, _, _ in instances:
        listed[master] = listed.get(master, 0) + 1
    for master, count in layout_counts.items():
        extra = count - listed.get(master, 0)
        if extra < 0:
            raise NetlistError(f"the netlist holds {-extra} more {master} than the layout")
        if extra and (master not in kit or devices(kit[master][1])):
            raise NetlistError(f"{extra} cells {master} of the layout are missing from the netlist")
        empty += extra

    header = [
        f"* {NAME}: the routed netlist on the kit's cells, written by flow/spice_netlist.py; do not edit",
        f"* {sum(used.values())} cells of {len(used)} kinds; {empty} cells without devices left out",
        "",
        f".subckt {NAME} {' '.join(port_line)}",
    ]
    cells = []
    for master in sorted(used):
        cell_ports, body = kit[master]
        cells += ["", f".subckt {master} {' '.join(cell_ports)}", *body, f".ends {master}"]
    return "\n".join(header + lines + [f".ends {NAME}"] + cells) + "\n", sum(used.values()), empty


def main(argv):
    if len(argv) != 7:
        raise SystemExit("usage: python3 flow/spice_netlist.py ROUTED.v ROUTED.def PORTS.spice KIT.spice KIT.lef OUT.spice")
    verilog, layout, cosim, kit, lef, out = (Path(arg) for arg in argv[1:])
    port_line = subcircuits(cosim.read_text()).get(NAME)
    if port_line is None:
        raise SystemExit(f"spice_netlist: no subcircuit {NAME} in {cosim}")
    try:
        text, count, empty = convert(verilog.read_text(), port_line[0], subcircuits(kit.read_text()),
                                     outputs(lef.read_text()), placed(layout.read_text()))
    except NetlistError as error:
        raise SystemExit(f"spice_netlist: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{out}: {count} cells, {empty} without devices left out")


if __name__ == "__main__":
    main(sys.argv)
