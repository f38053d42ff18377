# ==============================================================================
# emc8cc_sides.py : ucEMC8_CC written states and sides against each write
# ==============================================================================

# operating points after a set and a reset at tt, 27 C, 1.2 V, printed by the
# contest's set_op and reset_op decks on the schematic; X rests a pMOS threshold
# above ground after the set
INPUTS = [f"i{index}" for index in range(1, 9)]
EMC_SET = {**dict.fromkeys(INPUTS, 1.2), "vdd": 1.2, "vss": 0.0,
           "x": 0.3133332, "y": 5.616238e-08, "z": 1.2, "zn": 6.645379e-08}
EMC_RESET = {**dict.fromkeys(INPUTS, 0.0), "vdd": 1.2, "vss": 0.0,
             "x": 1.2, "y": 1.064730, "z": 7.565238e-08, "zn": 1.2}

# Side of each device against the write, +1 weaker and -1 stronger. In a set
# the input pMOS hold X up until they turn off, the input nMOS and MRN take X
# down to Y, MWP raises Z against MNF (on while ZN is high) and MWN (off), and
# MNO pulls ZN down to turn MNF off and MPF on. A reset mirrors this, with MRP
# raising Y from X and MWN pulling Z down. Where effects compete, the side is
# the one that made the contest slower with that device alone flipped: the
# contest's decks at 5 sigma on the schematic of commit 6031a64, at tt 27 C,
# ss 125 C, ss -40 C and fs -40 C.
EMC_SET_SIDES = {
    "MPI": -1, "MNI": +1, "MRN": +1, "MRP": +1, "MWP": +1,
    "MWN": -1, "MPO": -1, "MNO": +1, "MPF": +1, "MNF": -1,
}
EMC_RESET_SIDES = {
    "MPI": +1, "MNI": -1, "MRN": -1, "MRP": +1, "MWP": -1,
    "MWN": +1, "MPO": +1, "MNO": +1, "MPF": -1, "MNF": +1,
}

# Where the polarity rule of mismatch.directions() gives the other side. MRP is
# off through a set and only leaks from X to Y, which helps X down: the set took
# 0.017 ps longer at tt 27 C and 0.029 ps at ss 125 C with MRP weaker. In a
# reset, MNO holding ZN low keeps MPF on but also keeps MRP on to raise Y: the
# reset took 0.2 ps (tt 27 C), 0.25 ps (ss 125 C), 3.6 ps (fs -40 C) and 14 ps
# (ss -40 C) longer with MNO weaker. MRN, off through a reset, did not mirror
# MRP (the reset was 0.001 to 0.038 ps shorter with MRN weaker), so it keeps
# the rule's side.
EMC_MISSES = {
    ("set", "MRP"): "polarity rule makes MRP stronger, though its leakage helps a set",
    ("reset", "MNO"): "polarity rule makes MNO stronger, though holding ZN low keeps MRP on in a reset",
}


def family(name):
    """MPI and MNI for any input device, else the device's own name."""
    name = name.upper().lstrip("X")
    return name[:3] if name[:3] in ("MPI", "MNI") else name
