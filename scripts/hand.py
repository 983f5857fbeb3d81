# ------------------------------------------------------------------------------------------------
# hand.py: hand estimates of a net's capacitance
# ------------------------------------------------------------------------------------------------

import re

# kit device figures: Cox F/m2, gate overlap m (pre_layout=0), junction bottom F/m2, sidewall F/m
EPSILON_OX = 3.9 * 8.854e-12                 # F/m
KIT = {
    "sg13_lv_nmos": (EPSILON_OX / 2.2404e-9, 2.9423e-8 - 9e-9, 0.97636e-3, 2.5279e-11),
    "sg13_lv_pmos": (EPSILON_OX / 1.9704e-9, 2.5254e-8 - 8.85e-9, 0.86306e-3, 3.1915e-11),
}

# threshold magnitudes of a 10 x 0.13 um device, typical (SG13G2 Process Specification, 2.1 and 2.2)
THRESHOLD = {"sg13_lv_nmos": 0.50, "sg13_lv_pmos": 0.47}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise ValueError(f"not a SPICE number: '{text}'")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def elements(netlist):
    """(head, words) of each element line inside the subcircuit"""
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        inside = (inside or head == ".subckt") and head != ".ends"
        if inside:
            yield head, words


def node_capacitance(netlist, node, channel_on):
    """Wiring and device estimate of one net, in F. A gate of the model channel_on counts its
    whole channel, any other gate its two overlaps only."""
    wiring = devices = 0.0
    for head, words in elements(netlist):

        # wiring
        if head.startswith("c") and node in (words[1], words[2]):
            wiring += number(words[3])

        # devices
        if head.startswith("x") and words[5] in KIT:
            drain, gate, source = words[1:4]
            cox, lov, bottom, side = KIT[words[5]]
            size = dict(word.split("=") for word in words[6:])
            width, length = number(size["w"]), number(size["l"])
            for end, terminal in (("d", drain), ("s", source)):
                if terminal == node:
                    devices += bottom * number(size[f"a{end}"]) + side * number(size[f"p{end}"])
                    devices += cox * width * lov
            if gate == node:
                devices += cox * width * (length if words[5] == channel_on else 2 * lov)
    return wiring, devices


def switched_capacitance(netlist, node, vdd):
    """Capacitance that a full swing of the net charges from its driver's supply, in F: wiring,
    junctions and overlaps, and each gate's channel over the part of the swing above its
    threshold, since below it the channel holds no inversion charge."""
    wiring, devices = node_capacitance(netlist, node, channel_on="none")
    channels = 0.0
    for head, words in elements(netlist):
        if head.startswith("x") and words[5] in KIT and words[2] == node:
            size = dict(word.split("=") for word in words[6:])
            cox = KIT[words[5]][0]
            channels += cox * number(size["w"]) * number(size["l"]) * max(0.0, 1 - THRESHOLD[words[5]] / vdd)
    return wiring, devices + channels
