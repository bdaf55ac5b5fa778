#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# draw.py    xschem leaf schematics from the SPICE cells
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["bias", "preamp", "trimdac", "stage2", "buffer", "testswitch"]
VERSION = "xschem version=3.4.7 file_version=1.2"
SUPPLIES = {"VDD", "VSS"}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Each model maps to its symbol, the parameters every instance must give,
# those it may give, and the attribute that takes a node with no pin of its
# own (the rppd body).

DEVICES = {
    "sg13_lv_nmos": {"symbol": "sg13g2_pr/sg13_lv_nmos.sym", "params": ["w", "l", "ng"], "optional": ["m"], "body": None},
    "sg13_lv_pmos": {"symbol": "sg13g2_pr/sg13_lv_pmos.sym", "params": ["w", "l", "ng"], "optional": ["m"], "body": None},
    "rppd":         {"symbol": "sg13g2_pr/rppd.sym",         "params": ["w", "l", "b"],  "optional": ["m"], "body": "body"},
    "cap_cmim":     {"symbol": "sg13g2_pr/cap_cmim.sym",     "params": ["w", "l"],       "optional": ["m"], "body": None},
}

# Port directions that the connections alone do not tell. Every other port
# is an input when it reaches gates only, and an output otherwise.
DIRECTIONS = {
    "bias":       {"IBIAS": "in"},
    "preamp":     {"INP": "in", "INN": "in", "vg": "in", "g1": "inout", "g2": "inout"},
    "testswitch": {"INP": "inout", "INN": "inout", "REF": "inout"},
}
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

# ---------------------------------------------------------------------------
# Layout grid
# ---------------------------------------------------------------------------

COLUMN_PITCH = 360
ROW_PITCH    = 300
TITLE_HEIGHT = 120
COLUMNS      = 6
PORT_PITCH   = 40
PORT_X       = -300
REASON_X     = -60
REASON_Y     = 100
REASON_WIDTH = 36

# The right-hand wire clears the parameter texts of the kit symbols.
STUB_LEFT    = 20
STUB_RIGHT   = 110
STUB_UP      = 30
STUB_DOWN    = 50


class CellError(Exception):
    pass


# ---------------------------------------------------------------------------
# SPICE reader
# ---------------------------------------------------------------------------

def read_cell(path):
    """Return the subcircuit name, its ports and its devices in groups."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        code, _, reason = raw.partition(";")
        code = code.strip()
        reason = reason.strip()
        if code.startswith("+"):
            if not lines or lines[-1][1].startswith(("*", ".")):
                raise CellError(f"{path}:{number}: continuation without a device")
            previous = lines[-1]
            joined = " ".join(part for part in (previous[2], reason) if part)
            lines[-1] = (previous[0], previous[1] + " " + code[1:].strip(), joined)
        else:
            lines.append((number, code, reason))

    name = None
    ports = []
    groups = [("", [])]
    ended = False
    for number, code, reason in lines:
        where = f"{path}:{number}"
        if not code:
            continue
        words = code.split()
        keyword = words[0].lower()
        if code.startswith("*"):
            if name is not None and not ended:
                groups.append((code.lstrip("*").strip(), []))
            continue
        if keyword == ".subckt":
            if name is not None:
                raise CellError(f"{where}: a second .subckt")
            if len(words) < 2:
                raise CellError(f"{where}: .subckt without a name")
            name, ports = words[1], words[2:]
            continue
        if keyword == ".ends":
            if name is None or ended:
                raise CellError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if name is None or ended:
            raise CellError(f"{where}: line outside the subcircuit")
        if not keyword.startswith("x"):
            raise CellError(f"{where}: only X devices of the kit are drawn")
        groups[-1][1].append(read_device(words, reason, where))

    if name is None or not ended:
        raise CellError(f"{path}: no complete .subckt")
    groups = [group for group in groups if group[1]]
    return name, ports, groups


def read_device(words, reason, where):
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    head, tail = words[:split], words[split:]
    if len(head) < 3:
        raise CellError(f"{where}: device without nodes or model")
    model = head[-1]
    if model not in DEVICES:
        raise CellError(f"{where}: no symbol for model {model}")
    params = {}
    for word in tail:
        key, _, value = word.partition("=")
        if not key or not value:
            raise CellError(f"{where}: unreadable parameter {word}")
        params[key.lower()] = value
    return {
        "name": head[0],
        "nodes": head[1:-1],
        "model": model,
        "params": params,
        "reason": reason,
        "where": where,
    }


# ---------------------------------------------------------------------------
# Symbol pins
# ---------------------------------------------------------------------------

def symbol_pins(symbol, library):
    """Pin names and centres of a kit symbol, in netlist order."""
    path = library / symbol
    if not path.is_file():
        raise CellError(f"kit symbol {path} not found")
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)", line)
        if not match:
            continue
        found = re.search(r"\bname=(\S+)", match.group(5))
        if not found:
            continue
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        pins.append((found.group(1).rstrip("}"), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise CellError(f"kit symbol {path} has no pins")
    return pins


def load_pins(library):
    pins = {}
    for model, device in DEVICES.items():
        pins[model] = symbol_pins(device["symbol"], library)
    return pins


# ---------------------------------------------------------------------------
# xschem text helpers
# ---------------------------------------------------------------------------

def number(value):
    return f"{value:g}"


def escape_text(text):
    return re.sub(r"([\\{}])", r"\\\1", text)


def attribute(key, value):
    if re.search(r'[\s"\\{}]', value):
        value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return f"{key}={value}"


def header(origin):
    return [
        "v {" + VERSION,
        f"* Generated by xschem/draw.py {origin}. Do not edit by hand.",
        "}",
        "G {}",
    ]


def text(body, x, y, size, layer=None, flip=0):
    props = f"layer={layer}" if layer is not None else ""
    return (f"T {{{escape_text(body)}}} {number(x)} {number(y)} 0 {flip} "
            f"{size} {size} {{{props}}}")


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def port_directions(cell, ports, groups, pins):
    gate_only = {port: True for port in ports}
    for _, devices in groups:
        for device in devices:
            names = [pin[0] for pin in pins[device["model"]]]
            for pin, node in zip(names + ["body"], device["nodes"]):
                if node in gate_only and pin != "G":
                    gate_only[node] = False
    overrides = DIRECTIONS.get(cell, {})
    unknown = set(overrides) - set(ports)
    if unknown:
        raise CellError(f"{cell}: direction given for unknown port {', '.join(sorted(unknown))}")
    directions = {}
    for port in ports:
        if port in overrides:
            directions[port] = overrides[port]
        elif port in SUPPLIES:
            directions[port] = "inout"
        else:
            directions[port] = "in" if gate_only[port] else "out"
    return directions


def stub(x, y):
    """End of the wire leaving a pin, and the label orientation there."""
    if abs(y) >= 30:
        return x, y - STUB_UP if y < 0 else y + STUB_DOWN, (0, 1)
    if x < 0:
        return x - STUB_LEFT, y, (0, 0)
    return x + STUB_RIGHT, y, (0, 1)


def device_items(device, x, y, pins):
    spec = DEVICES[device["model"]]
    device_pins = pins[device["model"]]
    nodes = list(device["nodes"])
    body = None
    if spec["body"]:
        if len(nodes) != len(device_pins) + 1:
            raise CellError(f"{device['where']}: {device['model']} takes "
                            f"{len(device_pins) + 1} nodes")
        body = nodes.pop()
    elif len(nodes) != len(device_pins):
        raise CellError(f"{device['where']}: {device['model']} takes {len(device_pins)} nodes")

    name = device["name"]
    if not name.upper().startswith("X") or len(name) < 2:
        raise CellError(f"{device['where']}: name {name} must start with X")
    props = [attribute("name", name[1:])]
    for key in spec["params"]:
        if key not in device["params"]:
            raise CellError(f"{device['where']}: {name} lacks {key}")
        props.append(attribute(key, device["params"][key]))
    for key in device["params"]:
        if key in spec["params"]:
            continue
        if key not in spec["optional"]:
            raise CellError(f"{device['where']}: {name} parameter {key} has no place on the symbol")
        props.append(attribute(key, device["params"][key]))
    props.append(attribute("model", device["model"]))
    if body is not None:
        props.append(attribute(spec["body"], body))
    props.append(attribute("spiceprefix", "X"))

    items = ["C {" + spec["symbol"] + "} " + f"{number(x)} {number(y)} 0 0 {{{' '.join(props)}}}"]
    labels = []
    for (pin, px, py), node in zip(device_pins, nodes):
        ex, ey, (rotation, flip) = stub(px, py)
        items.append(f"N {number(x + px)} {number(y + py)} {number(x + ex)} {number(y + ey)} "
                     f"{{lab={node}}}")
        labels.append((x + ex, y + ey, rotation, flip, node))
    if device["reason"]:
        wrapped = "\n".join(textwrap.wrap(device["reason"], REASON_WIDTH))
        items.append(text(wrapped, x + REASON_X, y + REASON_Y, 0.25, layer=8))
    return items, labels


def draw_schematic(cell, source, library, pins):
    name, ports, groups = read_cell(source)
    if name != cell:
        raise CellError(f"{source}: subcircuit {name}, expected {cell}")
    directions = port_directions(cell, ports, groups, pins)

    lines = header(f"from cells/{cell}.spice")
    lines += ["K {}", "V {}", "S {}", "E {}"]
    lines.append(text(f"{cell}: generated by xschem/draw.py from cells/{cell}.spice, "
                      "do not edit by hand", PORT_X - 60, -60, 0.4))

    # devices, one row or more per group
    labels = []
    top = 0
    for title, devices in groups:
        if title:
            lines.append(text(title, 0, top, 0.4, layer=4))
        for index, device in enumerate(devices):
            x = (index % COLUMNS) * COLUMN_PITCH
            y = top + TITLE_HEIGHT + (index // COLUMNS) * ROW_PITCH
            items, found = device_items(device, x, y, pins)
            lines += items
            labels += found
        top += TITLE_HEIGHT + ((len(devices) - 1) // COLUMNS + 1) * ROW_PITCH

    # ports in .subckt order
    for index, port in enumerate(ports):
        symbol = PIN_SYMBOLS[directions[port]]
        lines.append("C {" + symbol + "} " + f"{PORT_X} {index * PORT_PITCH} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")

    # net labels
    for index, (x, y, rotation, flip, node) in enumerate(labels, 1):
        lines.append("C {devices/lab_pin.sym} " + f"{number(x)} {number(y)} {rotation} {flip} "
                     f"{{name=l{index} sig_type=std_logic lab={node}}}")

    return "\n".join(lines) + "\n", ports, directions


# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

def draw_cell_symbol(cell, ports, directions):
    left = [port for port in ports if directions[port] != "out"]
    right = [port for port in ports if directions[port] == "out"]
    height = max(len(left), len(right)) * 20 + 20
    half = 80
    lines = header(f"from cells/{cell}.spice")
    lines += [
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{half} 0 {half} 0 {{}}",
        f"L 4 -{half} {height} {half} {height} {{}}",
        f"L 4 -{half} 0 -{half} {height} {{}}",
        f"L 4 {half} 0 {half} {height} {{}}",
    ]

    # pins in .subckt order, outputs on the right
    for port in ports:
        side = right if directions[port] == "out" else left
        y = 20 + 20 * side.index(port)
        if side is left:
            end, label = -half - 20, text(port, -half + 5, y - 6, 0.2)
        else:
            end, label = half + 20, text(port, half - 5, y - 6, 0.2, flip=1)
        lines.append(f"L 4 {end} {y} {-half if side is left else half} {y} {{}}")
        lines.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} "
                     f"{{name={port} dir={directions[port]}}}")
        lines.append(label)

    lines.append(text("@symname", -half, -25, 0.3))
    lines.append(text("@name", -half, height + 5, 0.2))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the leaf cells as xschem schematics.")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("draw.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    library = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem"

    try:
        pins = load_pins(library)
        outputs = {}
        for cell in args.cells:
            schematic, ports, directions = draw_schematic(cell, ROOT / "cells" / f"{cell}.spice",
                                                          library, pins)
            outputs[ROOT / "xschem" / f"{cell}.sch"] = schematic
            outputs[ROOT / "xschem" / f"{cell}.sym"] = draw_cell_symbol(cell, ports, directions)
    except (CellError, OSError) as error:
        print(f"draw.py: {error}", file=sys.stderr)
        return 1

    # write only once every cell has been read
    for path, content in outputs.items():
        path.write_text(content)
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
