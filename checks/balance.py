#!/usr/bin/env python3
"""Capacitance balance of two nets in a flat extracted netlist.

The wiring capacitance of each net is summed over its capacitors, leaving out
those between the two nets, which load both alike and are printed on their
own. The check fails when the two sums differ by more than the limit, in
percent of their mean, and on any input that it cannot read in full. The
diffusion area and perimeter on each net are summed from the device lines and
reported alongside.
"""

import argparse
import math
import re
import sys

SCALES = {
    "": 1.0,
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[a-z]*)", re.IGNORECASE)
DIFFUSION = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"FAIL balance: {message}")
        sys.exit(1)


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    suffix = match.group(2).lower()
    if suffix not in SCALES:
        raise NetlistError(f"{where}: unknown suffix '{match.group(2)}' in '{text}'")
    value = float(match.group(1)) * SCALES[suffix]
    if not math.isfinite(value):
        raise NetlistError(f"{where}: value '{text}' is out of range")
    return value


def statements(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist ({error.strerror or error})")
    except UnicodeDecodeError:
        raise NetlistError("the netlist is not UTF-8 text")
    if not text.strip():
        raise NetlistError("the netlist is empty")

    # Continuation lines join the statement above, which keeps its line number
    result = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise NetlistError(f"line {index}: continuation with no statement above it")
            result[-1][1].extend(line[1:].split())
            continue
        result.append((index, line.split()))
    return result


def capacitor(index, words):
    if len(words) != 4:
        raise NetlistError(f"line {index}: capacitor {words[0]} must have two nets and a value only")
    farads = number(words[3], f"line {index}")
    if farads < 0:
        raise NetlistError(f"line {index}: capacitor {words[0]} is negative ({words[3]})")
    return words[1].lower(), words[2].lower(), farads


def device(index, words):
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or key in parameters:
                raise NetlistError(f"line {index}: device {words[0]} has a bad or repeated parameter '{word}'")
            parameters[key] = number(value, f"line {index}")
        elif parameters:
            raise NetlistError(f"line {index}: device {words[0]} has '{word}' after its parameters")
        else:
            positional.append(word.lower())

    if len(positional) != 5:
        raise NetlistError(f"line {index}: device {words[0]} must have four terminals and a model")
    missing = [key for key in DIFFUSION if key not in parameters]
    if missing:
        raise NetlistError(f"line {index}: device {words[0]} has no {', '.join(missing)}")

    # A multiplier would scale the diffusion sums, and Magic writes none
    for key in ("m", "mult"):
        if key in parameters:
            raise NetlistError(f"line {index}: device {words[0]} has a multiplier {key}, which the check does not take")
    return positional[:4], parameters


def read_netlist(path):
    cell = None
    closed = False
    nets = set()
    capacitors = []
    devices = []

    for index, words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"line {index}: a second .subckt, but the check needs one flat cell")
            if len(words) < 2:
                raise NetlistError(f"line {index}: .subckt without a name")
            cell = words[1].lower()
            nets.update(word.lower() for word in words[2:])
        elif cell is None or closed:
            raise NetlistError(f"line {index}: '{words[0]}' outside the .subckt")
        elif keyword == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != cell):
                raise NetlistError(f"line {index}: '{' '.join(words)}' does not close .subckt {cell}")
            closed = True
        elif keyword.startswith("c"):
            first, second, farads = capacitor(index, words)
            capacitors.append((index, words[0], first, second, farads))
            nets.update((first, second))
        elif keyword.startswith("x"):
            terminals, parameters = device(index, words)
            devices.append((terminals, parameters))
            nets.update(terminals)
        else:
            raise NetlistError(f"line {index}: cannot read '{' '.join(words)}'")

    if cell is None:
        raise NetlistError("no .subckt in the netlist")
    if not closed:
        raise NetlistError(f".subckt {cell} has no .ends")
    return nets, capacitors, devices


def balance(path, pair):
    nets, capacitors, devices = read_netlist(path)
    for net in pair:
        if net not in nets:
            raise NetlistError(f"net {net} is not in the netlist")

    # Wiring capacitance
    wiring = {net: 0.0 for net in pair}
    counts = {net: 0 for net in pair}
    coupling = 0.0
    for index, name, first, second, farads in capacitors:
        ends = {first, second}
        if first == second and first in pair:
            raise NetlistError(f"line {index}: capacitor {name} has both ends on {first}")
        if ends == set(pair):
            coupling += farads
            continue
        for net in pair:
            if net in ends:
                wiring[net] += farads
                counts[net] += 1
    for net in pair:
        if counts[net] == 0:
            raise NetlistError(f"net {net} has no capacitor other than to {pair[1] if net == pair[0] else pair[0]}")

    # Diffusion area and perimeter
    area = {net: 0.0 for net in pair}
    perimeter = {net: 0.0 for net in pair}
    for terminals, parameters in devices:
        for terminal, area_key, perimeter_key in ((terminals[0], "ad", "pd"), (terminals[2], "as", "ps")):
            if terminal in area:
                area[terminal] += parameters[area_key]
                perimeter[terminal] += parameters[perimeter_key]

    return wiring, coupling, area, perimeter


def main():
    parser = Arguments(description="Compare the wiring capacitance of two nets in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--nets", nargs=2, default=["d1", "d2"], metavar="NET")
    parser.add_argument("--limit-pct", default="2", metavar="PERCENT")
    arguments = parser.parse_args()

    if not re.fullmatch(r"\d+\.?\d*|\.\d+", arguments.limit_pct):
        parser.error(f"--limit-pct must be a number of 0 or more, not '{arguments.limit_pct}'")
    limit = float(arguments.limit_pct)
    pair = [net.lower() for net in arguments.nets]
    if pair[0] == pair[1]:
        parser.error(f"--nets names {arguments.nets[0]} twice")

    path = arguments.netlist
    try:
        wiring, coupling, area, perimeter = balance(path, pair)
    except NetlistError as error:
        print(f"FAIL {path}: {error}")
        return 1

    # Figures in fF, um2 and um
    print(f"netlist {path}")
    for net in pair:
        print(f"{net} {wiring[net] * 1e15:.3f} fF, diffusion area {area[net] * 1e12:.3f} um2, perimeter {perimeter[net] * 1e6:.3f} um")
    print(f"coupling {pair[0]} {pair[1]} {coupling * 1e15:.3f} fF")

    first, second = (wiring[net] for net in pair)
    mean = (first + second) / 2
    if mean <= 0:
        print(f"FAIL {path}: {pair[0]} and {pair[1]} have no wiring capacitance to compare")
        return 1
    difference = abs(first - second) / mean * 100
    print(f"difference {difference:.3f} % of the mean, limit {limit:g} %")

    figures = f"{pair[0]} {first * 1e15:.3f} fF, {pair[1]} {second * 1e15:.3f} fF"
    if difference > limit:
        print(f"FAIL {path}: {figures}, difference {difference:.3f} % over the limit of {limit:g} %")
        return 1
    print(f"PASS {path}: {figures}, difference {difference:.3f} % within {limit:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
