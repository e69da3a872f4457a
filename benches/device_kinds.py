"""Device kinds of the analog blocks.

The requirements allow hand-written SPICE on sg13_lv devices, cap_cmim and rppd. Every
element line of each analog block's file, helper subcircuits included, must call one of
ALLOWED, a wire load of WIRE_LOADS (estimated, not a device), or a subcircuit defined in the
scanned files. Any other call, and any element that is not a subcircuit call (a bare R, C, M or
source line), is listed as a finding; a block file that is missing or lacks its subcircuit fails."""

import argparse
import os
import re
import sys

BLOCKS = ("ptat_bias", "input_rgc", "dark_sink", "trim_dac", "dac_caps", "ctia", "comparator", "reset_path")
ALLOWED = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
WIRE_LOADS = ("cparasitic",)


def element_lines(text):
    """(subcircuit, words) of each element line inside a subcircuit, continuations joined."""
    lines = re.sub(r"\n\s*\+", " ", text).splitlines()
    found, current = [], None
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise ValueError(f"garbled line {line!r}")
            current = words[1].lower()
        elif key == ".ends":
            current = None
        elif not key.startswith(".") and current is not None:
            found.append((current, words))
    return found


def callee(words):
    """The model or subcircuit that an instance line calls: its last word without '='."""
    called = [word for word in words[1:] if "=" not in word]
    return called[-1].lower() if called else None


def findings(files):
    """Lines of the files that call a device outside ALLOWED and WIRE_LOADS."""
    elements = []
    for path in files:
        with open(path) as stream:
            elements += [(path, subckt, words) for subckt, words in element_lines(stream.read())]
    defined = {subckt for _, subckt, _ in elements}
    bad = []
    for path, subckt, words in elements:
        called = callee(words)
        if words[0][0].lower() != "x":
            bad.append(f"{os.path.basename(path)}: {subckt}: {words[0]} is a bare element, not a kit device")
        elif called not in ALLOWED and called not in WIRE_LOADS and called not in defined:
            bad.append(f"{os.path.basename(path)}: {subckt}: {words[0]} calls {called}")
    return bad


def block_files(folder, blocks=BLOCKS):
    files = []
    for name in blocks:
        path = os.path.join(folder, f"{name}.sp")
        with open(path) as stream:
            if not any(subckt == name for subckt, _ in element_lines(stream.read())):
                raise ValueError(f"{path} defines no devices in subcircuit {name}")
        files.append(path)
    return files


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", default="circuits")
    args = parser.parse_args()
    bad = findings(block_files(args.circuits))
    for line in bad:
        print(line)
    print(f"{len(bad)} device(s) outside {', '.join(ALLOWED)} in {len(BLOCKS)} analog blocks")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
