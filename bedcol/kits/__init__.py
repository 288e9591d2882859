# ==================================================================
# __init__.py  Kit names and rule tables
# ==================================================================

import tomllib
from importlib import resources

from bedcol import BedcolError

# tool name          signoff name
SIGNOFF_KIT = {
    "sky130": "sky130",
    "sg13g2": "ihp-sg13g2",
}


def signoff_name(kit):
    if kit not in SIGNOFF_KIT:
        raise BedcolError(f"unknown kit '{kit}' (known: {', '.join(sorted(SIGNOFF_KIT))})")
    return SIGNOFF_KIT[kit]


def load(kit):
    signoff_name(kit)
    try:
        text = resources.files(__name__).joinpath(f"{kit}.toml").read_text()
    except FileNotFoundError:
        raise BedcolError(f"kit '{kit}' has no rule table yet") from None
    table = tomllib.loads(text)
    table["name"] = kit
    return table
