#!/usr/bin/env python3
"""Verilog view of one cell: its function and one specify path per timing arc."""

import argparse
import json
import re
import sys
from pathlib import Path

import liberty

# The kit's table point nearest a fanout of four of sg13g2_inv_1 (see comparison.py)
SLEW_NS = 0.0966
LOAD_PF = 0.0234
POINT_REFERENCE = "sg13g2_inv_1"

SUPPLY_USES = ("power", "ground")
SIGNAL_USES = ("input", "output", "inout")

# Liberty binds ^ tighter than & and | loosest, where Verilog binds & before ^. Every
# binary operation is printed in parentheses, so neither order matters.
BINDING = {"|": 1, "+": 1, "&": 2, "*": 2, "^": 3}
VERILOG_OPERATOR = {"|": "|", "+": "|", "&": "&", "*": "&", "^": "^"}
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()])|(\S))")


class ViewError(Exception):
    pass


def read_cell(path):
    path = Path(path)
    try:
        description = json.loads(path.read_text())
    except OSError as error:
        raise ViewError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ViewError(f"{path}:{error.lineno}: {error.msg}") from None
    for key in ("cell", "ports"):
        if key not in description:
            raise ViewError(f"{path}: no {key!r}")
    for port in description["ports"]:
        if port.get("use") not in (*SIGNAL_USES, *SUPPLY_USES):
            raise ViewError(f"{path}: port {port.get('name')} has use {port.get('use')!r}")
    return description


def function_tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        name, constant, operator, other = match.groups()
        if other is not None:
            raise ViewError(f"function {text!r}: cannot read {other!r}")
        found.append(name or constant or operator)
        position = match.end()
    return found


def verilog_function(text, inputs):
    """Liberty function to a Verilog expression over the given input pins."""
    items = function_tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        item = peek()
        if item is None:
            raise ViewError(f"function {text!r} ends early")
        take()
        if item == "!":
            return ("not", primary())
        if item == "(":
            inner = expression(0)
            if take_if(")") is None:
                raise ViewError(f"function {text!r}: unbalanced parenthesis")
            node = inner
        elif item in ("0", "1"):
            node = ("constant", item)
        elif item[0].isalpha() or item[0] == "_":
            if item not in inputs:
                raise ViewError(f"function {text!r}: {item} is not an input of the cell")
            node = ("name", item)
        else:
            raise ViewError(f"function {text!r}: unexpected {item!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def take_if(item):
        return take() if peek() == item else None

    def expression(least):
        left = primary()
        while peek() in BINDING and BINDING[peek()] > least:
            operator = take()
            right = expression(BINDING[operator])
            left = ("binary", VERILOG_OPERATOR[operator], left, right)
        if peek() is not None and peek() not in BINDING and peek() != ")":
            raise ViewError(f"function {text!r}: two operands without an operator")
        return left

    tree = expression(0)
    if position != len(items):
        raise ViewError(f"function {text!r}: unexpected {peek()!r}")
    return printed(tree, top=True)


def printed(node, top=False):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "constant":
        return f"1'b{node[1]}"
    if kind == "not":
        return f"~{printed(node[1])}"
    text = f"{printed(node[2])} {node[1]} {printed(node[3])}"
    return text if top else f"({text})"


def port_list(ports):
    """Port list lines in CDL order, the supplies under USE_POWER_PINS."""
    supply = [port["use"] in SUPPLY_USES for port in ports]
    names = [port["name"] for port in ports]
    lines = []

    def guarded(block):
        return ["`ifdef USE_POWER_PINS", *block, "`endif"]

    if all(supply):
        return guarded([f"    {name}," for name in names[:-1]] + [f"    {names[-1]}"])

    # Ports ahead of the first signal carry their comma behind, the rest in front
    first = supply.index(False)
    if first:
        lines += guarded([f"    {name}," for name in names[:first]])
    lines.append(f"    {names[first]}")
    block = []
    for name, is_supply in zip(names[first + 1 :], supply[first + 1 :]):
        if is_supply:
            block.append(f"    , {name}")
            continue
        if block:
            lines += guarded(block)
            block = []
        lines.append(f"    , {name}")
    if block:
        lines += guarded(block)
    return lines


def supply_condition(ports, output, function):
    """Verilog test that every supply the output needs is at its level.

    An output needs its own supply, the supplies of the inputs its function reads and every
    ground. A shifter's output thus needs both of its supplies. An isolation cell's inputs are on
    its own VDD, and its function alone clamps an A that floats (x or z) while ISO is asserted.
    """
    by_name = {port["name"]: port for port in ports}
    read = {item for item in function_tokens(function) if item[0].isalpha() or item[0] == "_"}
    needed = set()
    for name in sorted(read | {output}):
        supply = by_name[name].get("supply")
        if supply is None:
            raise ViewError(f"port {name} has no supply")
        if by_name.get(supply, {}).get("use") not in SUPPLY_USES:
            raise ViewError(f"port {name} has supply {supply!r}, which is not a supply port of the cell")
        needed.add(supply)
    grounds = [port["name"] for port in ports if port["use"] == "ground"]
    if not grounds:
        raise ViewError("no ground port")
    needed.update(grounds)

    # Case equality, so that a supply at x or z counts as down
    tests = []
    for port in ports:
        if port["name"] in needed:
            level = "1'b1" if port["use"] == "power" else "1'b0"
            tests.append(f"{port['name']} === {level}")
    return " && ".join(tests)


def specify_paths(library, cell_group, outputs):
    paths = []
    for output in outputs:
        for related, timing in liberty.arcs(liberty.pin(cell_group, output)):
            kind = timing.get("timing_type", "combinational")
            if kind != "combinational":
                timing.fail(f"timing_type {kind} has no Verilog path here")
            if "when" in timing.simple:
                timing.fail("state-dependent arcs have no Verilog path here")
            rise = liberty.table(library, timing, "cell_rise").text_at(slew=SLEW_NS, load=LOAD_PF)
            fall = liberty.table(library, timing, "cell_fall").text_at(slew=SLEW_NS, load=LOAD_PF)
            paths.append((related, output, rise, fall))

    seen = set()
    for related, output, _, _ in paths:
        if (related, output) in seen:
            cell_group.fail(f"two timing groups from {related} to {output}")
        seen.add((related, output))
    return paths


def verilog(description, library):
    name = description["cell"]
    cell_group = liberty.cell(library, name)
    ports = description["ports"]
    signals = [port for port in ports if port["use"] not in SUPPLY_USES]
    inputs = {port["name"] for port in signals if port["use"] in ("input", "inout")}
    outputs = [port["name"] for port in signals if port["use"] in ("output", "inout")]

    assigns = []
    powered = []
    for output in outputs:
        function = liberty.pin(cell_group, output).get("function")
        if function is None:
            liberty.pin(cell_group, output).fail("no function")
        expression = verilog_function(function, inputs)
        assigns.append(f"    assign {output} = {expression};")
        condition = supply_condition(ports, output, function)
        powered.append(f"    assign {output} = ({condition}) ? {expression} : 1'bx;")
    paths = specify_paths(library, cell_group, outputs)

    lines = [
        f"// Generated by scripts/verilog_view.py from Liberty library {library.name}; "
        "do not edit.",
        f"// Path delays are cell_rise and cell_fall at {SLEW_NS} ns input slew and "
        f"{LOAD_PF} pF load,",
        f"// the kit's table point nearest a fanout of four of {POINT_REFERENCE}.",
        "`timescale 1ns/1ps",
        "",
        "// A black box to Yosys, so that synthesis keeps each cell as an instance",
        "`celldefine",
        "(* blackbox *)",
        f"module {name} (",
        *port_list(ports),
        ");",
    ]
    for port in signals:
        lines.append(f"    {port['use']} {port['name']};")
    supplies = [port["name"] for port in ports if port["use"] in SUPPLY_USES]
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    inout {supply};" for supply in supplies]
        lines.append("`endif")

    if assigns:
        lines += [
            "",
            "    // x unless every supply the output needs is at its level",
            "`ifdef USE_POWER_PINS",
            *powered,
            "`else",
            *assigns,
            "`endif",
        ]
    if paths:
        lines += ["", "    specify"]
        for related, output, rise, fall in paths:
            lines.append(f"        ({related} => {output}) = ({rise}, {fall});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell_json", type=Path)
    parser.add_argument("typical_lib", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)

    try:
        text = verilog(read_cell(options.cell_json), liberty.read(options.typical_lib))
    except (ViewError, liberty.LibertyError) as error:
        print(f"verilog_view: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
