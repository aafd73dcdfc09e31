#!/usr/bin/env python3
"""Finger merge of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.I)
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """Terminals, model and parameters of one MOS line, or None for any other line."""
    match = DEVICE.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = {}
    for word in rest.split():
        if "=" not in word:
            raise NetlistError(f"{name}: '{word}' is no parameter")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    missing = [key for key in GEOMETRY if key not in parameters]
    if missing:
        raise NetlistError(f"{name}: no {', '.join(missing)}")
    numbers = {key: value(parameters[key]) for key in GEOMETRY}
    extra = {key: text for key, text in parameters.items() if key not in GEOMETRY and key != "ng"}
    fingers = int(parameters.get("ng", "1"))
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "numbers": numbers, "extra": extra, "fingers": fingers}


def tied_off(device, rails):
    return {device["drain"], device["gate"], device["source"]} <= rails and device["bulk"] in rails \
        and len({device["drain"], device["gate"], device["source"]}) == 1


def merge(devices):
    """Parallel fingers with the same gate, bulk, model, L and diffusion nets as one device each."""
    groups = {}
    for device in devices:
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["gate"], device["bulk"], device["model"], f"{device['numbers']['l']:.4e}", ends,
               tuple(sorted(device["extra"].items())))
        groups.setdefault(key, []).append(device)
    merged = []
    for (gate, bulk, model, _, ends, extra), members in groups.items():
        drain, source = members[0]["drain"], members[0]["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for member in members:
            area[member["drain"]] += member["numbers"]["ad"]
            area[member["source"]] += member["numbers"]["as"]
            perimeter[member["drain"]] += member["numbers"]["pd"]
            perimeter[member["source"]] += member["numbers"]["ps"]
        if drain == source:
            area = {drain: area[drain] / 2}
            perimeter = {drain: perimeter[drain] / 2}
        merged.append({"name": members[0]["name"], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                       "model": model, "w": sum(member["numbers"]["w"] for member in members),
                       "l": members[0]["numbers"]["l"], "fingers": sum(member["fingers"] for member in members),
                       "ad": area[drain], "as": area[source], "pd": perimeter[drain], "ps": perimeter[source],
                       "extra": dict(extra)})
    return merged


def device_line(device):
    extra = "".join(f" {key}={text}" for key, text in device["extra"].items())
    return (f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} {device['model']}"
            f" w={device['w'] * 1e6:.6g}u l={device['l'] * 1e6:.6g}u ng={device['fingers']}"
            f" ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p"
            f" pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u{extra}")


def convert(text, rails):
    """The netlist with each subcircuit's fingers merged and its tied-off dummies dropped."""
    output, devices, inside, counts = [], [], None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside {inside}")
            inside, devices = words[1], []
            output.append(line)
            continue
        if words and words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            kept = [device for device in devices if not tied_off(device, rails)]
            merged = merge(kept)
            counts[inside] = (len(devices), len(devices) - len(kept), len(merged))
            output += [device_line(device) for device in merged]
            output.append(line)
            inside = None
            continue
        device = parse_device(line) if inside else None
        if device:
            devices.append(device)
        elif inside and words and words[0][0] in "Xx" and "sg13_" in line:
            raise NetlistError(f"line {number}: a device line that does not parse: {line.strip()[:80]}")
        else:
            output.append(line)
    if inside:
        raise NetlistError(f"{inside} has no .ends")
    if not counts:
        raise NetlistError("no subcircuit found")
    return "\n".join(output) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--rails", default="vdd,vss")
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        sys.exit(f"error: no netlist {arguments.netlist}")
    try:
        text, counts = convert(arguments.netlist.read_text(), set(arguments.rails.split(",")))
    except NetlistError as error:
        sys.exit(f"error: {arguments.netlist}: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(f"* Generated by scripts/merge_fingers.py from {arguments.netlist.name}\n" + text)
    for name, (found, dummies, kept) in counts.items():
        print(f"{name}: {found} fingers, {dummies} tied-off dummies dropped, {kept} devices written")


if __name__ == "__main__":
    main()
