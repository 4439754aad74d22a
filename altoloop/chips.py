# ----------------------------------------------------------------------------
# chips.py: virtual chips and the mismatch law
# ----------------------------------------------------------------------------

import math


class ChipError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Mismatch law
# ----------------------------------------------------------------------------

PELGROM_N        = 3.356e-3   # sw_mm_vth0 of nfet_01v8 (V um)
PELGROM_P        = 5.5e-3     # sw_mm_vth0 of pfet_01v8_hvt (V um)
PASS_GATE_FACTOR = 1.5        # pass-gate spread over the pull-down's


def local_sigma(device):
    """1-sigma local threshold spread of a loop device by Pelgrom's law (V)."""
    transistor = device.transistor
    if not (transistor.w > 0 and transistor.l > 0):
        raise ChipError(f"{device.path}: W {transistor.w:g} um by L {transistor.l:g} um has no area")
    coefficient = PELGROM_N if transistor.polarity == "n" else PELGROM_P
    if device.role.startswith("pass-gate"):
        coefficient *= PASS_GATE_FACTOR
    return coefficient / math.sqrt(transistor.w * transistor.l)
