# =============================================================================
# gates.py     Gate netlist of the sequencer as a SPICE subcircuit
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# The only pins that a cell may leave unconnected: the flow omits an output
# that drives nothing (a tie cell's unused LO, a half adder's unused COUT).
OPEN_OUTPUTS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO"}


class GateError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_kit(text):
    """Ports and device count of each subcircuit in the kit's SPICE."""
    cells = {}
    lines = re.sub(r"\n\+", " ", text).split("\n")
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith("."):
            cells[name]["devices"] += 1
    if not cells:
        raise GateError("the kit's SPICE holds no subcircuit")
    return cells


def read_rtl_ports(text, module="sequencer"):
    """Port names of the RTL module, in the order of its header."""
    header = re.search(rf"\bmodule\s+{module}\b.*?\)\s*;", text, re.S)
    if not header:
        raise GateError(f"no module {module} in the RTL")
    body = re.sub(r"//[^\n]*", "", header[0])
    ports = []
    for direction, width, name in re.findall(r"\b(input|output)\s+(?:logic|wire)?\s*(\[[^\]]*\])?\s*(\w+)", body):
        if width:
            raise GateError(f"port {name} is a vector; the subcircuit takes scalar ports only")
        ports.append((name, direction))
    if not ports:
        raise GateError(f"module {module} has no ports")
    return ports


def _identifier(text):
    """A Verilog name with an escaped name's backslash and closing space taken off."""
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].strip()
    if not re.fullmatch(r"[A-Za-z_][\w$]*(\[\d+\])?", text):
        raise GateError(f"cannot read the net or name '{text}'")
    return text


def read_netlist(text, module="sequencer"):
    """Ports and cell instances of a flat gate-level Verilog module."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise GateError(f"no module {module} in the gate netlist")
    if re.search(r"\bmodule\b", text[found.end():]) or re.search(r"\bmodule\b", text[:found.start()]):
        raise GateError("the gate netlist holds more than one module; it must be flat")

    ports, instances = {}, []
    for statement in found[2].split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            if keyword == "inout" or "[" in statement.split(None, 1)[1].split()[0]:
                raise GateError(f"unsupported port declaration '{statement}'")
            for name in statement.split(None, 1)[1].split(","):
                ports[_identifier(name)] = keyword
            continue
        if keyword == "wire":
            continue
        if keyword == "assign":
            raise GateError(f"unsupported statement '{statement}'")
        instance = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not instance:
            raise GateError(f"cannot read the statement '{statement[:60]}'")
        cell, name, body = instance[1], _identifier(instance[2]), instance[3]
        pins = {}
        connections = re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)", body)
        if len(connections) != len(re.findall(r"\.\w+\s*\(", body)):
            raise GateError(f"cannot read the connections of {name}")
        for pin, net in connections:
            if pin in pins:
                raise GateError(f"{name} connects pin {pin} twice")
            if not net:
                continue
            if re.match(r"\d+'", net):
                raise GateError(f"{name}.{pin} is tied to the constant {net}; the netlist must use tie cells")
            pins[pin] = _identifier(net)
        instances.append((cell, name, pins))
    if not ports:
        raise GateError(f"module {module} declares no ports")
    return ports, instances


def read_def_components(text):
    """Instance name and master of each component in a DEF."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise GateError("the DEF has no COMPONENTS section")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section[1], re.M)


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

class Names:
    """SPICE node and instance names, kept unique after their characters are cleaned."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}
        self.given = {}

    def __call__(self, name, prefix=""):
        if name in self.given:
            return self.given[name]
        base = re.sub(r"\W", "_", name)
        base = prefix + (base if prefix or base[:1].isalpha() else "n" + base)
        candidate, count = base, 1
        while candidate.lower() in self.taken:
            candidate, count = f"{base}_{count}", count + 1
        self.taken.add(candidate.lower())
        self.given[name] = candidate
        return candidate


def write_subcircuit(netlist_text, rtl_text, kit_text, kit_path, def_text=None, module="sequencer"):
    kit = read_kit(kit_text)
    rtl_ports = read_rtl_ports(rtl_text, module)
    ports, instances = read_netlist(netlist_text, module)

    # Ports against the RTL
    expected = dict(rtl_ports)
    if ports != expected:
        missing = sorted(set(expected) - set(ports))
        extra = sorted(set(ports) - set(expected))
        turned = sorted(name for name in set(ports) & set(expected) if ports[name] != expected[name])
        raise GateError(f"the gate netlist's ports differ from the RTL: missing {missing}, extra {extra}, direction {turned}")

    port_names = [name for name, _ in rtl_ports]
    nodes = Names(port_names + ["VDD", "VSS"])
    for name in port_names:
        nodes.given[name] = name
    instance_names = Names([])

    lines = []
    for cell, name, pins in instances:
        if not cell.startswith(KIT_PREFIX) or cell not in kit:
            raise GateError(f"{name} is an unknown cell {cell}")
        kit_ports = kit[cell]["ports"]
        unknown = sorted(set(pins) - set(kit_ports))
        if unknown:
            raise GateError(f"{name} ({cell}) connects unknown pins {unknown}")
        connected = []
        for pin in kit_ports:
            if pin in POWER:
                if pin in pins:
                    raise GateError(f"{name} connects its power pin {pin} in the netlist")
                connected.append(POWER[pin])
            elif pin in pins:
                connected.append(nodes(pins[pin]))
            elif pin in OPEN_OUTPUTS:
                connected.append(nodes(f"open_{name}_{pin}"))
            else:
                raise GateError(f"{name} ({cell}) leaves its input {pin} unconnected")
        lines.append(f"{instance_names(name, 'X')} {' '.join(connected)} {cell}")

    # Physical-only cells
    # write_verilog leaves these out. Tap and fill cells hold no devices and
    # are counted only. A cell with devices on its supply pins alone (a decap)
    # is placed back, so its leakage is in the supply current.
    left_out = {}
    if def_text is not None:
        logic = {name for _, name, _ in instances}
        for name, master in read_def_components(def_text):
            if name in logic or _unescape_def(name) in logic:
                continue
            if master not in kit:
                raise GateError(f"the DEF places {name}, an unknown cell {master}")
            if kit[master]["devices"] == 0:
                left_out[master] = left_out.get(master, 0) + 1
                continue
            if not set(kit[master]["ports"]) <= set(POWER):
                raise GateError(f"the DEF places {name} ({master}), which has signal pins but is not in the gate netlist")
            supplies = " ".join(POWER[pin] for pin in kit[master]["ports"])
            lines.append(f"{instance_names(name, 'X')} {supplies} {master}")

    header = [
        f"* {module}.spice: written by muscat.gates from the flow's gate netlist, not by hand",
        f"* {len(lines)} cells on {KIT_PREFIX}*",
    ]
    for master, count in sorted(left_out.items()):
        header.append(f"* left out, no devices: {count} x {master}")
    return "\n".join([
        *header,
        "",
        f".include {kit_path}",
        "",
        f".subckt {module} {' '.join(port_names)} VDD VSS",
        *lines,
        f".ends {module}",
        "",
    ])


def _unescape_def(name):
    return name.replace("\\", "")


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muscat.gates")
    parser.add_argument("netlist", help="the flow's gate netlist (Verilog)")
    parser.add_argument("output", help="the SPICE file to write")
    parser.add_argument("--def", dest="def_file", help="the routed DEF, for the physical-only cells")
    parser.add_argument("--rtl", default="rtl/sequencer.sv")
    parser.add_argument("--kit-spice", help="default: the kit's sky130_fd_sc_hd SPICE under PDK_ROOT")
    args = parser.parse_args(argv)

    try:
        kit_path = Path(args.kit_spice) if args.kit_spice else kit_spice_path()
        for path in (Path(args.netlist), Path(args.rtl), kit_path, *([Path(args.def_file)] if args.def_file else [])):
            if not path.is_file():
                raise GateError(f"no file {path}")
        text = write_subcircuit(
            Path(args.netlist).read_text(), Path(args.rtl).read_text(), kit_path.read_text(), kit_path.resolve(),
            Path(args.def_file).read_text() if args.def_file else None)
    except GateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"gates: {args.output}: {text.count(chr(10) + 'X')} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
