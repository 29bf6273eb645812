# ==== cell_netlist.py: routed gate netlist to a SPICE subcircuit ====

import os
import re
import sys
from pathlib import Path

from bittap import MeasureError

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
MOS = re.compile(r"(?i)^sky130_fd_pr__(special_)?[np]fet_\w+$")
DIODE = re.compile(r"(?i)^sky130_fd_pr__diode_\w+$")
RESISTOR = re.compile(r"(?i)^sky130_fd_pr__res_\w+$")
CLASSES = ("clock", "flop", "logic")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
CAP_UNIT = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "F": 1.0}


def spice_number(text):
    """A SPICE number with its scale suffix (640000u = 0.64)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def node_name(net):
    """A SPICE node for a Verilog or SPEF net name: escapes dropped, bus bits as name_i."""
    name = net.strip().lstrip("\\").replace("\\", "")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    if not re.fullmatch(r"[A-Za-z0-9_$.]+", name):
        raise MeasureError(f"net {net!r} has no plain SPICE name")
    return name


# ---- the kit's cells ------------------------------------------------------------------

def read_cells(text):
    """{cell: (ports, device lines)} of a SPICE library."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif words[0].lower() == ".ends" and name:
            cells[name] = (ports, body)
            name = None
        elif name and words[0].startswith("+"):
            if body:
                body[-1] += " " + line.strip()[1:].strip()
            else:
                ports += line.strip()[1:].split()
        elif name:
            body.append(line.strip())
    return cells


def with_junctions(line):
    """A cell's device line as simulated: MOS devices get ad, as, pd and ps by the single-finger rule (0.29 um of
    diffusion each side), diodes their area and perimeter in um2 and um, and resistors stay as they are.

    The kit's cell netlists give no junctions (ngspice then takes zero) and write a diode's area and perimeter
    without their unit (4.347e+11 for 0.4347 um2), which the kit's scale of 1u would turn into square metres.
    """
    words = line.split()
    params = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    model = next((word for word in reversed(words) if "=" not in word), "")
    if MOS.match(model):
        if "w" not in params:
            raise MeasureError(f"MOS device without w: {line}")
        if {"ad", "as", "pd", "ps"} & set(params):
            return line
        w = spice_number(params["w"])
        return f"{line} ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"
    if DIODE.match(model):
        if not {"area", "perim"} <= set(params):
            raise MeasureError(f"diode without area and perim: {line}")
        area = spice_number(params["area"]) * 1e-12
        perim = spice_number(params["perim"]) * 1e-6
        kept = [word for word in words if word.split("=", 1)[0].lower() not in ("area", "perim")]
        return " ".join(kept) + f" area={area:.4g} perim={perim:.4g}"
    if RESISTOR.match(model):
        return line
    raise MeasureError(f"a cell device of unknown kind: {line}")


# ---- the gate netlist -----------------------------------------------------------------

def read_gates(text):
    """(module name, ports {name: (direction, bits)}, instances [(cell, name, {pin: net})], assigns [(left, right)])
    of a flat structural Verilog module as the flow writes it."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    body = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise MeasureError("no module in the gate netlist")
    ports, instances, assigns = {}, [], []
    for statement in body[3].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = re.fullmatch(r"(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(\S+)", statement)
        if declared:
            direction, high, low, name = declared.groups()
            bits = [None] if high is None else list(range(int(high), int(low) - (1 if int(high) >= int(low) else -1),
                                                          -1 if int(high) >= int(low) else 1))
            ports[name] = (direction, bits)
            continue
        if statement.startswith("wire "):
            continue
        assigned = re.fullmatch(r"assign\s+(\S+(?: \])?)\s*=\s*(\S+(?: \])?)", statement)
        if assigned:
            assigns.append((assigned[1].replace(" ", ""), assigned[2].replace(" ", "")))
            continue
        instance = re.fullmatch(r"(\w+)\s+(\\\S+ |[A-Za-z_][\w$]*)\s*\((.*)\)", statement)
        if not instance:
            raise MeasureError(f"a statement of the gate netlist that is not read: {statement[:80]!r}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+ ?)|[^()\s]*)\s*\)", instance[3]):
            pins[pin] = net.strip() or None
        instances.append((instance[1], instance[2].strip(), pins))
    return body[1], ports, instances, assigns


def read_caps(text):
    """{net: total capacitance in farads} of a SPEF file's D_NET lines."""
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(\w+)", text)
    if not unit or unit[2].upper() not in CAP_UNIT:
        raise MeasureError("the SPEF has no *C_UNIT that is read")
    scale = float(unit[1]) * CAP_UNIT[unit[2].upper()]
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1])) \
        if "*NAME_MAP" in text else {}
    caps = {}
    for key, value in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)", text):
        caps[names.get(key, key)] = float(value) * scale
    if not caps:
        raise MeasureError("the SPEF has no *D_NET")
    return caps


def port_bits(spec):
    """Ports as written on the command line, such as 'clk load_code[5:0]', as net names in that order."""
    out = []
    for word in spec.split():
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", word)
        if bus:
            high, low = int(bus[2]), int(bus[3])
            step = -1 if high >= low else 1
            out += [f"{bus[1]}[{i}]" for i in range(high, low + step, step)]
        else:
            out.append(word)
    return out


# ---- cell classes ----------------------------------------------------------------------

def cell_classes(instances, cells, clock, node):
    """{instance: class}: clock for the buffers, inverters and clock gates that carry the clock port's net to the
    flops, flop for the cells with a clock pin (CLK, CLK_N, or GATE without GCLK), logic for the rest."""
    clock_nets, classes, grown = {node(clock)}, {}, True
    for cell, instance, _ in instances:
        cell_pins = set(cells[cell][0])
        if "GCLK" not in cell_pins and cell_pins & {"CLK", "CLK_N", "GATE", "GATE_N"}:
            classes[instance] = "flop"
    while grown:
        grown = False
        for cell, instance, pins in instances:
            if instance in classes:
                continue
            cell_pins = set(cells[cell][0]) - set(SUPPLY)
            if "GCLK" in cell_pins:
                source, sink = "CLK", "GCLK"
            elif len(cell_pins) == 2 and "A" in cell_pins:
                source, sink = "A", next(iter(cell_pins - {"A"}))
            else:
                continue
            if pins.get(source) and node(pins[source]) in clock_nets:
                classes[instance] = "clock"
                if pins.get(sink):
                    clock_nets.add(node(pins[sink]))
                grown = True
    return {instance: classes.get(instance, "logic") for _, instance, _ in instances}


# ---- the subcircuit ------------------------------------------------------------------------

def subcircuit(gates, library, ports, caps=None, clock=None):
    """The lines of one SPICE file: the kit's cells that the netlist uses, then the module as a subckt on ports, VDD
    and VSS.
    Cells without devices (fill, tap) are left out; caps adds each net's routed capacitance to VSS. With clock (a
    port), each cell class of cell_classes takes its supply from VDD through its own 0 V source (vclock, vflop,
    vlogic), whose current is the class's."""
    name, declared, instances, assigns = read_gates(gates)
    bits = {f"{port}[{bit}]" if bit is not None else port for port, (_, indices) in declared.items()
            for bit in indices}
    if set(ports) != bits or len(ports) != len(bits):
        raise MeasureError(f"ports differ from the netlist's: missing {sorted(bits - set(ports))}, "
                           f"unknown {sorted(set(ports) - bits)}")
    cells = read_cells(library)
    port_nodes = [node_name(port) for port in ports]
    alias = {}
    for left, right in assigns:
        left, right = node_name(left), node_name(right)
        if left in port_nodes and right in port_nodes:
            raise MeasureError(f"ports {left} and {right} are joined by an assign: not handled")
        if left in port_nodes:
            alias[right] = left
        else:
            alias[left] = right

    def node(net):
        name = node_name(net)
        seen = set()
        while name in alias and name not in seen:
            seen.add(name)
            name = alias[name]
        return name

    for cell, instance, _ in instances:
        if cell not in cells:
            raise MeasureError(f"cell {cell} of {instance} is not in the kit's SPICE")
    if clock is not None and clock not in ports:
        raise MeasureError(f"the clock {clock} is not a port")
    classes = cell_classes(instances, cells, clock, node) if clock is not None else {}

    used, lines, dropped, loose, labels, counts = {}, [], {}, [], {}, dict.fromkeys(CLASSES, 0)
    for cell, instance, pins in instances:
        cell_ports, body = cells[cell]
        if not body:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        unknown = set(pins) - set(cell_ports)
        if unknown:
            raise MeasureError(f"{instance}: pins {sorted(unknown)} are not on {cell}")
        nodes = []
        for pin in cell_ports:
            if pin in SUPPLY and SUPPLY[pin] == "VDD" and classes:
                nodes.append(f"VDD_{classes[instance]}")
            elif pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin):
                nodes.append(node(pins[pin]))
            else:
                loose.append(f"{instance.strip(chr(92))}/{pin}")
                nodes.append(f"loose_{len(loose)}")
        label = "x" + node_name(instance.replace("$", "_"))
        if label in labels:
            raise MeasureError(f"instances {labels[label]} and {instance} get one SPICE name")
        labels[label] = instance
        if classes:
            counts[classes[instance]] += 1
        used[cell] = cells[cell]
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    out = [f"* {name}: {len(lines)} cells of sky130_fd_sc_hd from the routed netlist"
           + (f"; left out, having no devices: {', '.join(f'{n} {c}' for c, n in sorted(dropped.items()))}"
              if dropped else "")]
    out.append("* Junctions: ad = as = 0.29 W, pd = ps = 2 W + 0.58 on every MOS device of the kit's cells")
    if loose:
        out.append(f"* Pins left open in the netlist: {' '.join(loose)}")
    if classes:
        out.append(f"* Supplies by class, the clock traced from {node(clock)}: "
                   + ", ".join(f"{counts[kind]} {kind} cells on VDD_{kind}" for kind in CLASSES))
    for cell, (cell_ports, body) in sorted(used.items()):
        out += ["", f".subckt {cell} {' '.join(cell_ports)}", *[with_junctions(line) for line in body], ".ends"]
    out += ["", f".subckt {name} {' '.join(port_nodes)} VDD VSS"]
    if classes:
        out += [f"v{kind} VDD VDD_{kind} 0" for kind in CLASSES]
    out += lines
    if caps is not None:
        nodes = {node(net) for net in caps}
        total = 0.0
        for net, value in sorted(caps.items()):
            if value > 0:
                total += value
                out.append(f"cw_{node(net)} {node(net)} VSS {value:.4g}")
        out.insert(1, f"* Routed wiring: {len(nodes)} nets, {total * 1e15:.1f} fF in all, each net's total to VSS")
    out.append(f".ends {name}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    clock = None
    if len(argv) == 6 and argv[0] == "--split":
        clock, argv = argv[1], argv[2:]
    if len(argv) != 4:
        print("usage: python3 -m bittap.cell_netlist [--split CLOCK] GATES.v ROUTED.spef 'PORTS' OUT.sp",
              file=sys.stderr)
        return 2
    gates, spef, ports, out = argv
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = kit / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        lines = subcircuit(Path(gates).read_text(), library.read_text(), port_bits(ports),
                           read_caps(Path(spef).read_text()), clock)
    except (MeasureError, OSError) as error:
        print(f"bittap.cell_netlist: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print(lines[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
