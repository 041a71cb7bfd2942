"""Verilog views with specify delays from one Liberty file."""

import argparse
import re
import sys
from pathlib import Path

from .. import ROOT

TYPICAL = "tt_1p20V_27C"
SPECIFY_POINT = (2, 2)        # middle slew, middle load


class VerilogError(Exception):
    pass


def blocks(text, keyword):
    """Yield (argument, body) of each 'keyword (argument) { body }' group at the top level of text."""
    pattern = re.compile(rf"\b{keyword}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{")
    position = 0
    while True:
        match = pattern.search(text, position)
        if not match:
            return
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise VerilogError(f"unbalanced braces after {keyword} ({match.group(1)})")
        yield match.group(1), text[match.end():index - 1]
        position = index


def attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return match.group(1).strip() if match else None


def table_value(body, kind, point):
    for _, inner in blocks(body, kind):
        match = re.search(r"values\s*\((.*?)\)\s*;", inner, re.DOTALL)
        if not match:
            raise VerilogError(f"{kind} has no values")
        rows = re.findall(r'"([^"]*)"', match.group(1))
        try:
            return float(rows[point[0]].split(",")[point[1]])
        except (IndexError, ValueError):
            raise VerilogError(f"{kind} has no value at {point}") from None
    raise VerilogError(f"no {kind} table")


CONSTRAINT_POINT = (1, 1)     # middle of the 3 x 3 setup and hold tables


def cell_body(liberty_text, cell):
    bodies = [body for name, body in blocks(liberty_text, "cell") if name == cell]
    if not bodies:
        raise VerilogError(f"no cell {cell} in the Liberty file")
    return bodies[0]


def stored_data(liberty_text, cell):
    """The pin that a latch or flip-flop stores: data_in of its latch group, next_state of its ff group."""
    body = cell_body(liberty_text, cell)
    for group, key in (("latch", "data_in"), ("ff", "next_state")):
        for _, inner in blocks(body, group):
            value = attribute(inner, key)
            if not value or not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", value):
                raise VerilogError(f"{cell}: the {group} group's {key} must name one pin, not {value!r}")
            return value
    return None


def delays(liberty_text, cell):
    """(related pin, pin, timing type, sense, rise, fall) of every timing group of a cell, in ns.

    Delay arcs give cell_rise and cell_fall, and setup and hold give rise_constraint and fall_constraint."""
    found = []
    for pin, pin_body in blocks(cell_body(liberty_text, cell), "pin"):
        for _, timing in blocks(pin_body, "timing"):
            related = attribute(timing, "related_pin")
            kind = attribute(timing, "timing_type") or "combinational"
            if kind.startswith(("setup", "hold")):
                if not related:
                    raise VerilogError(f"{cell}/{pin}: a {kind} group lacks related_pin")
                rise = table_value(timing, "rise_constraint", CONSTRAINT_POINT)
                fall = table_value(timing, "fall_constraint", CONSTRAINT_POINT)
                found.append((related, pin, kind, None, rise, fall))
                continue
            sense = attribute(timing, "timing_sense")
            if not related or not sense:
                raise VerilogError(f"{cell}/{pin}: a timing group lacks related_pin or timing_sense")
            rise = table_value(timing, "cell_rise", SPECIFY_POINT)
            fall = table_value(timing, "cell_fall", SPECIFY_POINT)
            found.append((related, pin, kind, sense, rise, fall))
    return found


def specify(arcs, data=None):
    """A clocked path names data, the pin that the cell stores, as its source."""
    # delay paths
    lines = ["  specify"]
    checks = {}
    for related, pin, kind, sense, rise, fall in arcs:
        if kind == "combinational":
            polarity = {"positive_unate": "+", "negative_unate": "-"}.get(sense, "")
            lines.append(f"    ({related} {polarity}=> {pin}) = ({rise:.3f}, {fall:.3f});")
        elif kind in ("rising_edge", "falling_edge"):
            edge = "posedge" if kind == "rising_edge" else "negedge"
            source = f" +: {data}" if data else ""
            lines.append(f"    ({edge} {related} => ({pin}{source})) = ({rise:.3f}, {fall:.3f});")
        else:
            check, edge = kind.split("_")
            checks.setdefault((related, pin, edge), {})[check] = (rise, fall)

    # timing checks in pairs
    for (related, pin, edge), limits in sorted(checks.items()):
        if set(limits) != {"setup", "hold"}:
            raise VerilogError(f"{pin} against {related}: setup and hold come in pairs")
        clock = f"{'posedge' if edge == 'rising' else 'negedge'} {related}"
        for index, data_edge in enumerate(("posedge", "negedge")):
            setup, hold = limits["setup"][index], limits["hold"][index]
            event = f"{data_edge} {pin}"
            # $setup and $hold take no negative limit.
            if min(setup, hold) < 0:
                lines.append(f"    $setuphold({clock}, {event}, {setup:.3f}, {hold:.3f});")
            else:
                lines += [f"    $setup({event}, {clock}, {setup:.3f});", f"    $hold({clock}, {event}, {hold:.3f});"]
    lines.append("  endspecify")
    return lines


def view(model_text, arcs, cell, liberty_name, data=None):
    lines = model_text.rstrip("\n").split("\n")
    body = [line for line in lines if not line.startswith("// ")]
    if "`timescale 1ns/1ps" not in body:
        raise VerilogError(f"{cell}: the functional model must set `timescale 1ns/1ps")
    try:
        end = max(index for index, line in enumerate(body) if line.strip() == "endmodule")
    except ValueError:
        raise VerilogError(f"{cell}: no endmodule in the functional model") from None
    if arcs:
        body = body[:end] + [""] + specify(arcs, data) + body[end:]
    first = (f"// Generated by brickslice.views.verilog from cells/{cell}/{cell}.v "
             f"and the delays of {liberty_name}.")
    return "\n".join([first] + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.views verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "lib" / f"brickslice_{TYPICAL}.lib")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "verilog")
    arguments = parser.parse_args(argv)
    try:
        try:
            liberty_text = arguments.lib.read_text()
        except FileNotFoundError:
            raise VerilogError(f"{arguments.lib}: no Liberty file (run make lib)") from None
        arguments.out.mkdir(parents=True, exist_ok=True)
        for cell in arguments.cells:
            model = ROOT / "cells" / cell / f"{cell}.v"
            try:
                model_text = model.read_text()
            except FileNotFoundError:
                raise VerilogError(f"{model}: no functional model") from None
            text = view(model_text, delays(liberty_text, cell), cell, arguments.lib.name,
                        stored_data(liberty_text, cell))
            (arguments.out / f"{cell}.v").write_text(text)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0

