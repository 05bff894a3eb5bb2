#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_extracted.py    merges the fingers of an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
MOS_MODEL = re.compile(r"(nmos|pmos|nfet|pfet)$")

# parameters summed over the fingers, and their output units
SUMMED = {"w": ("u", 1e-6), "ad": ("p", 1e-12), "as": ("p", 1e-12),
          "pd": ("u", 1e-6), "ps": ("u", 1e-6)}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

W_TOLERANCE = 0.01


class NetlistError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(path, cell):
    """Header line and body lines of the named subcircuit."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    header, body = None, []
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if header is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                header = line
        elif keyword == ".ends":
            return header, body
        elif keyword == ".subckt":
            raise NetlistError(f"{path}: nested .subckt inside {cell}")
        else:
            body.append(line)

    if header is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    raise NetlistError(f"{path}: .subckt {cell} has no .ends")


def split_instance(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise NetlistError(f"garbled parameter {word!r} in: {line}")
            parameters[key.lower()] = value
    if len(positional) < 2:
        raise NetlistError(f"garbled instance: {line}")
    return words[0], positional[:-1], positional[-1], parameters


def is_transistor(line):
    if not line[:1].lower() == "x":
        return False
    _, nets, model, _ = split_instance(line)
    return len(nets) == 4 and bool(MOS_MODEL.search(model.lower()))


class Transistor:
    def __init__(self, line):
        self.name, nets, self.model, self.parameters = split_instance(line)
        self.drain, self.gate, self.source, self.bulk = nets
        for key in ("w", "l"):
            if key not in self.parameters:
                raise NetlistError(f"transistor without {key}: {line}")
        self.multiplier = int(round(number(self.parameters.get("m", "1"))))
        self.fingers = int(round(number(self.parameters.get("ng", "1"))))
        self.width = number(self.parameters["w"]) * self.multiplier
        self.length = number(self.parameters["l"])

    def group_key(self, form):
        others = tuple(sorted((key, value) for key, value in self.parameters.items()
                              if key not in SUMMED and key not in ("l", "ng", "m")))
        key = (self.model, round(self.length * 1e12), self.gate, self.bulk,
               frozenset((self.drain, self.source)), others)
        if form == "m":
            key += (round(self.width / self.multiplier * 1e12), self.fingers)
        return key

    # Only a dummy with all four terminals on one net is dropped. It carries
    # no current or charge, and signoff's LVS drops it as well. One with its
    # own bulk keeps its junctions on the net.
    def is_shorted_dummy(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1


# ============================================================================
# Merging
# ============================================================================

class Merged:
    def __init__(self, first, form):
        self.members = [first]
        self.form = form
        self.model = first.model
        self.drain, self.gate, self.source, self.bulk = (
            first.drain, first.gate, first.source, first.bulk)
        self.name = first.name

    def add(self, transistor):
        self.members.append(transistor)

    def total(self, key):
        """Sum of a parameter, with area and perimeter of a turned finger swapped."""
        value = 0.0
        for member in self.members:
            name = key
            if member.drain != self.drain and key in SWAPPED:
                name = SWAPPED[key]
            value += number(member.parameters.get(name, "0")) * member.multiplier
        return value

    @property
    def width(self):
        return sum(member.width for member in self.members)

    @property
    def length(self):
        return self.members[0].length

    def line(self):
        first = self.members[0]
        present = {key for member in self.members for key in member.parameters}
        instances = sum(member.multiplier for member in self.members)
        share = 1 if self.form == "ng" else instances

        parameters = dict(first.parameters)
        for key, (unit, scale) in SUMMED.items():
            if key in present or SWAPPED.get(key) in present:
                parameters[key] = f"{self.total(key) / share / scale:.8g}{unit}"
        if self.form == "ng":
            parameters["ng"] = str(sum(member.fingers * member.multiplier
                                       for member in self.members))
            parameters.pop("m", None)
        else:
            parameters["ng"] = str(first.fingers)
            parameters["m"] = str(instances)

        order = [key for key in first.parameters if key in parameters]
        order += [key for key in SUMMED if key in parameters and key not in order]
        for key in ("m", "ng"):
            if key in parameters and key not in order:
                order.insert(order.index("l") + 1, key)
        text = " ".join(f"{key}={parameters[key]}" for key in order)
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {text}"


def merge_transistors(transistors, form):
    groups = {}
    for transistor in transistors:
        if transistor.is_shorted_dummy():
            continue
        key = transistor.group_key(form)
        if key in groups:
            groups[key].add(transistor)
        else:
            groups[key] = Merged(transistor, form)
    return list(groups.values())


def merge_capacitors(lines):
    """Sums C elements between the same two nets, the first name kept."""
    merged, order = {}, []
    for line in lines:
        words = line.split()
        if len(words) != 4 or "=" in line:
            raise NetlistError(f"garbled capacitor: {line}")
        name, first, second, value = words
        key = frozenset((first, second))
        if key in merged:
            merged[key][1] += number(value)
        else:
            merged[key] = [name, number(value), first, second]
            order.append(key)
    return [f"{merged[key][0]} {merged[key][2]} {merged[key][3]} {merged[key][1]:.6g}"
            for key in order]


# ============================================================================
# Schematic names
# ============================================================================

def schematic_transistors(path, cell):
    _, body = subcircuit(path, cell)
    found = []
    for line in body:
        if line.startswith("*") or not line.strip():
            continue
        try:
            if is_transistor(line):
                found.append(Transistor(line))
        except NetlistError:
            # a width given as an expression cannot be matched, so it keeps its
            # extracted name
            continue
    return found


def matches(device, reference):
    return (device.model == reference.model
            and round(device.length * 1e12) == round(reference.length * 1e12)
            and device.gate == reference.gate and device.bulk == reference.bulk
            and {device.drain, device.source} == {reference.drain, reference.source}
            and abs(device.width - reference.width) <= W_TOLERANCE * reference.width)


def take_names(merged, references, reserved):
    """Gives each merged device the name of the one schematic device it fits
    and that no other merged device fits. Returns the devices so named."""
    fits = {id(device): [reference.name for reference in references
                         if matches(device, reference)] for device in merged}
    claims = Counter(name for names in fits.values() for name in names)

    named = []
    for device in merged:
        names = fits[id(device)]
        if len(names) == 1 and claims[names[0]] == 1 and names[0].lower() not in reserved:
            device.name = names[0]
            named.append(device)

    taken = set(reserved) | {device.name.lower() for device in named}
    for device in merged:
        if device in named:
            continue
        while device.name.lower() in taken:
            device.name += "_x"
        taken.add(device.name.lower())
    return named


# ============================================================================
# Netlist
# ============================================================================

def merge(extracted, schematic, cell, form="m"):
    header, body = subcircuit(extracted, cell)
    transistors, capacitors, others = [], [], []
    for line in body:
        if not line.strip() or line.startswith("*"):
            continue
        if line[:1].lower() == "c":
            capacitors.append(line)
        elif is_transistor(line):
            transistors.append(Transistor(line))
        else:
            others.append(line)
    if not transistors and not capacitors and not others:
        raise NetlistError(f"{extracted}: .subckt {cell} is empty")

    merged = merge_transistors(transistors, form)
    references = schematic_transistors(schematic, cell)
    reserved = {line.split()[0].lower() for line in others + capacitors}
    named = take_names(merged, references, reserved)

    # schematic order first, so the file reads like the schematic
    rank = {reference.name: index for index, reference in enumerate(references)}
    merged.sort(key=lambda device: rank.get(device.name, len(rank)))

    lines = [f"* {cell}, extracted by Magic, parallel fingers merged", header]
    lines += [device.line() for device in merged]
    lines += others
    lines += merge_capacitors(capacitors)
    lines.append(f".ends {cell}")
    summary = (len(transistors), len(merged), len(named))
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of a Magic extraction")
    parser.add_argument("cell")
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("schematic", help="schematic netlist of the cell")
    parser.add_argument("output")
    # The kit divides the outer fringe capacitance (cfrw) of a device by ng, so
    # the summed width with ng gave OTA1 about 1 degree more phase margin than
    # Magic's one device a finger. With m the merged netlist simulates as
    # Magic's.
    parser.add_argument("--form", choices=("m", "ng"), default="m",
                        help="m: the finger width with m set to the finger count (the default); "
                             "ng: the summed width with ng fingers")
    args = parser.parse_args()

    try:
        text, (fingers, devices, named) = merge(args.extracted, args.schematic, args.cell,
                                                args.form)
    except NetlistError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.cell}: {fingers} transistors merged into {devices}, "
          f"{named} with schematic names, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
