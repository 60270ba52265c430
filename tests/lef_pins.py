#!/usr/bin/env python3
"""tests/lef_pins.py  the macro's LEF pins against the ldo_top subcircuit.

    python3 tests/lef_pins.py LEF SPICE    judge one LEF
    python3 tests/lef_pins.py --cases DIR  the known cases in DIR

The pins of MACRO ldo_top in LEF must be the ports of the subcircuit ldo_top
in SPICE, in the same order, none missing, none extra, none twice, each with
shapes and with its direction and use: VIN an inout power pin, VSS an inout
ground pin, VOUT an output power pin, the rest signal or analog pins as the
table below says. Prints one line a pin and a verdict; exits non-zero on any
miss, and on a LEF or netlist that is missing or cannot be read.

--cases runs the known answers of the table CASES on the files in DIR; the
run fails if any case's verdict differs, or a failing case fails without
saying what it must.
"""

import re
import sys
from pathlib import Path

MACRO = "ldo_top"
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}

# direction and use of each pin
EXPECTED = {
    "VIN": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VOUT": ("OUTPUT", "POWER"),
    "VREF": ("INPUT", "ANALOG"),
    "IBIAS": ("INPUT", "ANALOG"),
    "EN_BIAS": ("INPUT", "SIGNAL"),
    "EN_AMP": ("INPUT", "SIGNAL"),
    "EN_PASS": ("INPUT", "SIGNAL"),
    "PG": ("OUTPUT", "SIGNAL"),
}
# the trim's static select lines, SVF0..7, SVC0..7, SUV0..7 and SOV0..7
SELECT_LINE = re.compile(r"^S(VF[0-7]|VC[0-7]|UV[0-7]|OV[0-7])$")

# Known answers, in tests/cases/lef: case, LEF, netlist, verdict, and for a
# failing case what its report must say, so that a case failing for another
# reason (a lost file) does not count. Every case is listed here, so that a
# lost file fails instead of being skipped.
CASES = [
    ("good", "good.lef", "ldo_top.spice", "pass", "PASS  41 pins"),
    ("missing_pin", "missing_pin.lef", "ldo_top.spice", "fail", "PG: a port of the subcircuit, no pin"),
    ("vss_use_swapped", "vss_use_swapped.lef", "ldo_top.spice", "fail", "VSS: INOUT POWER, wanted INOUT GROUND"),
    ("vss_as_signal", "vss_as_signal.lef", "ldo_top.spice", "fail", "VSS: INOUT SIGNAL, wanted"),
    ("vin_as_ground", "vin_as_ground.lef", "ldo_top.spice", "fail", "VIN: INOUT GROUND, wanted"),
    ("extra_pin", "extra_pin.lef", "ldo_top.spice", "fail", "FB: a pin of the LEF, no port"),
    ("duplicate_pin", "duplicate_pin.lef", "ldo_top.spice", "fail", "EN_AMP: 2 pins of that name"),
    ("out_of_order", "out_of_order.lef", "ldo_top.spice", "fail", "not in the subcircuit's order"),
    ("select_line_missing", "select_line_missing.lef", "ldo_top.spice", "fail", "SOV7: a port of the subcircuit, no pin"),
    ("fine_lines_four", "fine_lines_four.lef", "ldo_top.spice", "fail", "SVF4: a port of the subcircuit, no pin"),
    ("pg_as_input", "pg_as_input.lef", "ldo_top.spice", "fail", "PG: INPUT SIGNAL, wanted OUTPUT SIGNAL"),
    ("no_use", "no_use.lef", "ldo_top.spice", "fail", "EN_PASS: DIRECTION INPUT USE None"),
    ("no_shape", "no_shape.lef", "ldo_top.spice", "fail", "IBIAS: no shape"),
    ("misspelt_use", "misspelt_use.lef", "ldo_top.spice", "fail", "VOUT: DIRECTION OUTPUT USE POWR"),
    ("garbled", "garbled.lef", "ldo_top.spice", "fail", "ends inside a PORT"),
    ("other_macro", "other_macro.lef", "ldo_top.spice", "fail", "no MACRO ldo_top"),
    ("no_lef", "absent.lef", "ldo_top.spice", "fail", "absent.lef: No such file"),
    ("no_subcircuit", "good.lef", "no_subcircuit.spice", "fail", "no .subckt ldo_top"),
    ("no_netlist", "good.lef", "absent.spice", "fail", "absent.spice: No such file"),
]


class Unreadable(Exception):
    pass


def subcircuit_ports(path):
    """The ports of .subckt ldo_top, continuation lines joined."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == MACRO:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise Unreadable(f"{path}: .subckt {MACRO} has no ports")
            return ports
    raise Unreadable(f"{path}: no .subckt {MACRO}")


def lef_tokens(text):
    """LEF words, comments dropped, each ';' a word of its own."""
    text = re.sub(r"#[^\n]*", "", text)
    return re.sub(r";", " ; ", text).split()


def lef_pins(path):
    """[{name, direction, use, rects}] of MACRO ldo_top, in file order.

    Reads the LEF as its grammar runs: statements end with ';', and the
    blocks PIN, PORT and OBS close with END (PIN's with its name, PORT's and
    OBS's alone); anything else inside a PORT, or a block left open, makes
    the file unreadable."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Unreadable(f"{path}: not a text file")
    words = lef_tokens(text)
    at = 0

    def statement():
        # the words up to the next ';', which is consumed
        nonlocal at
        end = at
        while end < len(words) and words[end] != ";":
            end += 1
        if end == len(words):
            raise Unreadable(f"{path}: '{' '.join(words[at:at + 4])}' never ends with ';'")
        found = words[at:end]
        at = end + 1
        return found

    # up to MACRO ldo_top
    while at < len(words) - 1 and words[at:at + 2] != ["MACRO", MACRO]:
        at += 1
    if at >= len(words) - 1:
        raise Unreadable(f"{path}: no MACRO {MACRO}")
    at += 2
    pins = []
    while True:
        if at >= len(words):
            raise Unreadable(f"{path}: MACRO {MACRO} never ends")
        head = words[at]
        if head == "END":
            if words[at + 1:at + 2] != [MACRO]:
                raise Unreadable(f"{path}: MACRO {MACRO} closed by 'END {' '.join(words[at + 1:at + 2])}'")
            return pins
        if head == "OBS":
            at += 1
            while at < len(words) and words[at] != "END":
                statement()
            at += 1
            continue
        if head != "PIN":
            statement()
            continue
        if at + 1 >= len(words):
            raise Unreadable(f"{path}: a PIN without a name")
        pin = {"name": words[at + 1], "direction": None, "use": None, "rects": 0}
        at += 2
        while True:
            if at >= len(words):
                raise Unreadable(f"{path}: pin {pin['name']} never ends")
            head = words[at]
            if head == "END":
                if words[at + 1:at + 2] != [pin["name"]]:
                    raise Unreadable(f"{path}: pin {pin['name']} closed by 'END {' '.join(words[at + 1:at + 2])}'")
                at += 2
                pins.append(pin)
                break
            if head == "PORT":
                at += 1
                layer = None
                while True:
                    if at >= len(words):
                        raise Unreadable(f"{path}: pin {pin['name']} ends inside a PORT")
                    if words[at] == "END":
                        at += 1
                        break
                    found = statement()
                    if found[0] == "LAYER" and len(found) >= 2:
                        layer = found[1]
                    elif found[0] == "RECT":
                        numbers = found[1:]
                        if numbers[:1] == ["MASK"]:
                            numbers = numbers[2:]
                        if len(numbers) != 4 or not all(re.fullmatch(r"-?\d+(\.\d+)?", n) for n in numbers):
                            raise Unreadable(f"{path}: pin {pin['name']} has a RECT that is not four numbers")
                        if layer is None:
                            raise Unreadable(f"{path}: pin {pin['name']} has a RECT before any LAYER")
                        pin["rects"] += 1
                    elif found[0] not in ("CLASS", "POLYGON", "VIA"):
                        raise Unreadable(f"{path}: pin {pin['name']} has '{' '.join(found)}' in a PORT")
                continue
            found = statement()
            if found[0] == "DIRECTION":
                pin["direction"] = " ".join(found[1:])
            elif found[0] == "USE":
                pin["use"] = " ".join(found[1:])


def expected_of(name):
    if name in EXPECTED:
        return EXPECTED[name]
    if SELECT_LINE.match(name):
        return ("INPUT", "SIGNAL")
    return None


def judge(lef, spice, out=print):
    """True when the LEF's pins are the subcircuit's ports with their classes."""
    try:
        ports = subcircuit_ports(spice)
        pins = lef_pins(lef)
    except Unreadable as problem:
        out(f"FAIL  {problem}")
        return False
    good = True
    names = [pin["name"] for pin in pins]
    for name in sorted({name for name in names if names.count(name) > 1}):
        out(f"FAIL  {name}: {names.count(name)} pins of that name")
        good = False
    for name in ports:
        if name not in names:
            out(f"FAIL  {name}: a port of the subcircuit, no pin of the LEF")
            good = False
    for pin in pins:
        name, wanted = pin["name"], expected_of(pin["name"])
        if name not in ports:
            out(f"FAIL  {name}: a pin of the LEF, no port of the subcircuit")
            good = False
            continue
        if wanted is None:
            out(f"FAIL  {name}: no direction and use is known for this port")
            good = False
            continue
        found = (pin["direction"], pin["use"])
        if pin["direction"] not in DIRECTIONS or pin["use"] not in USES:
            out(f"FAIL  {name}: DIRECTION {pin['direction']} USE {pin['use']} is not a LEF class and use")
            good = False
        elif found != wanted:
            out(f"FAIL  {name}: {' '.join(map(str, found))}, wanted {' '.join(wanted)}")
            good = False
        elif pin["rects"] == 0:
            out(f"FAIL  {name}: no shape")
            good = False
        else:
            out(f"pass  {name}: {' '.join(found)}, {pin['rects']} shapes")
    common = [name for name in names if name in ports]
    if good and common != [name for name in ports if name in names]:
        out(f"FAIL  the pins are not in the subcircuit's order: {' '.join(common)}")
        good = False
    out(f"{'PASS' if good else 'FAIL'}  {len(pins)} pins of {lef} against {len(ports)} ports")
    return good


def run_cases(folder):
    folder, good = Path(folder), True
    for name, lef, spice, expected, says in CASES:
        lines = []
        verdict = "pass" if judge(folder / lef, folder / spice, lines.append) else "fail"
        said = any(says in line for line in lines)
        if verdict == expected and said:
            print(f"pass  case {name}: {verdict}ed as it must ({says})")
        else:
            print(f"FAIL  case {name}: {verdict}ed, must {expected} saying '{says}'")
            for line in lines:
                print(f"        {line}")
            good = False
    print(f"{'PASS' if good else 'FAIL'}  {len(CASES)} cases of the LEF pin check")
    return good


def main(argv):
    if len(argv) == 2 and argv[0] == "--cases":
        return 0 if run_cases(argv[1]) else 1
    if len(argv) == 2:
        return 0 if judge(argv[0], argv[1]) else 1
    print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
