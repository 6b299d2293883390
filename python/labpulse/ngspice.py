"""What the benches share when they start ngspice themselves: the kit's OSDI models and the printed figures."""

import pathlib
import re

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# A measure with at= prints its position after the value.
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at=\s*\S+)?\s*$", re.M)


def kit_osdi(pdk_root):
    """Paths of the kit's OSDI models, which its .spiceinit loads."""
    folder = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return {name: folder / name for name in KIT_OSDI}


def printed_figures(text):
    """Every 'name = number' line of a log, by lower-case name; a later line wins."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}
