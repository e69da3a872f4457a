"""Estimated area of each block from its devices, before layout.

A transistor takes (W/ng + 0.7 um) by ng (L + 0.6 um) for its diffusion and contacts, times
2 for wells, spacing and wiring; a thick-oxide one takes 0.54 um more each way for the oxide
layer's enclosure. A cmim takes its plate plus 1.2 um each way, times 1.1. An
rppd takes its whole length at a 1 um pitch plus 4 um2 of heads, times 1.2. The logic takes
its kit cells' area from synthesis, times 1.3 for routing."""

import argparse
import os
import re

FACTORS = {"mos": 2.0, "cap_cmim": 1.1, "rppd": 1.2, "logic": 1.3}
CORE = ("ctia", "comparator", "reset_path", "dac_caps")
CORE_BUDGET = 7000.0
PIXEL_BUDGET = 12100.0
BLOCKS = ("ptat_bias", "input_rgc", "dark_sink", "trim_dac", "dac_caps", "ctia", "comparator", "reset_path")
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
TRANSISTORS = {"sg13_lv_nmos": 0.0, "sg13_lv_pmos": 0.0, "sg13_hv_nmos": 0.54, "sg13_hv_pmos": 0.54}
NO_AREA = ("cparasitic",)


def microns(text):
    found = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a length")
    return float(found[1]) * UNITS[found[2]]


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def callee(words):
    """The model or subcircuit that an instance line calls: its last word without '='."""
    return next((word for word in reversed(words[1:]) if "=" not in word), None)


def device_area(words):
    """Footprint in um2 of one device line, 0 for a wire load; an unknown model fails."""
    model = (callee(words) or "").lower()
    if model in NO_AREA:
        return 0.0
    values = parameters(words)
    count = float(values.get("m", 1))
    if model in TRANSISTORS:
        width, length, fingers = microns(values["w"]), microns(values["l"]), int(values.get("ng", 1))
        margin = TRANSISTORS[model]
        return count * (width / fingers + 0.7 + margin) * fingers * (length + 0.6 + margin) * FACTORS["mos"]
    if model == "cap_cmim":
        return count * (microns(values["w"]) + 1.2) * (microns(values["l"]) + 1.2) * FACTORS["cap_cmim"]
    if model == "rppd":
        length = microns(values["l"]) * (int(values.get("b", 0)) + 1)
        return count * (length * (microns(values["w"]) + 0.5) + 4.0) * FACTORS["rppd"]
    raise ValueError(f"{words[0]}: no footprint for model {model!r}")


def subcircuits(text):
    """Device lines of each subcircuit, with continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found, current = {}, None
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            found[current].append(words)
    return found


def block_area(name, library):
    """Device area of a subcircuit, through the subcircuits it calls."""
    total = 0.0
    for words in library[name]:
        called = callee(words)
        total += block_area(called, library) if called in library and called != name else device_area(words)
    return total


def logic_area(stat):
    with open(stat) as stream:
        found = re.search(r"Chip area for module '\\?pixel_logic\w*': ([0-9.]+)", stream.read())
    if not found:
        raise ValueError(f"{stat} gives no chip area")
    return float(found[1])


def table(folder, stat):
    library = {}
    for name in BLOCKS:
        with open(os.path.join(folder, f"{name}.sp")) as stream:
            library.update(subcircuits(stream.read()))
    rows = {name: block_area(name, library) for name in BLOCKS}
    rows["pixel_logic"] = logic_area(stat) * FACTORS["logic"]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--stat", default="build/logic/pixel_logic_gates.stat")
    args = parser.parse_args()
    rows = table(args.circuits, args.stat)
    print("| Block | Estimated area (um2) |\n|---|---|")
    for name, area in rows.items():
        print(f"| {name} | {area:,.0f} |")
    core = sum(rows[name] for name in CORE)
    pixel = sum(rows.values())
    print(f"| core ({', '.join(CORE)}) | {core:,.0f} of {CORE_BUDGET:,.0f} |")
    print(f"| pixel | {pixel:,.0f} of {PIXEL_BUDGET:,.0f} |")


if __name__ == "__main__":
    main()
