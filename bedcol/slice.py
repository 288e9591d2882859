# ==================================================================
# slice.py  Device list of the column slice
# ==================================================================

from dataclasses import dataclass

PORTS_PLAIN = [
    "col", "out", "vref", "vbp", "vbn",
    "phi1", "phi1_b", "phi1e", "phi1e_b", "phi2", "phi2_b", "rst", "rst_b",
    "vdd", "vss",
]
PORTS_CASCODE = PORTS_PLAIN[:5] + ["vcp", "vcn"] + PORTS_PLAIN[5:]


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    kind: str
    model: str
    pins: tuple
    w: float
    l: float


def ports(config):
    return PORTS_CASCODE if config.topology == "cascode" else PORTS_PLAIN


def _connections(topology):
    # role        drain  gate      source  body
    mos = {
        "sw_x":    ("x",   "phi1_b",  "vref", "vdd"),
        "sw_az_n": ("gn",  "phi1e",   "out",  "vss"),
        "sw_az_p": ("gn",  "phi1e_b", "out",  "vdd"),
        "sw_bp_n": ("gp",  "phi1",    "vbp",  "vss"),
        "sw_bp_p": ("gp",  "phi1_b",  "vbp",  "vdd"),
        "sw_rst":  ("fo",  "rst_b",   "vref", "vdd"),
        "sw_f2_n": ("fo",  "phi2",    "out",  "vss"),
        "sw_f2_p": ("fo",  "phi2_b",  "out",  "vdd"),
        "src_col": ("col", "vbn",     "vss",  "vss"),
    }
    if topology == "cascode":
        mos.update({
            "inv_p": ("pc",  "gp",  "vdd", "vdd"),
            "cas_p": ("out", "vcp", "pc",  "vdd"),
            "cas_n": ("out", "vcn", "nc",  "vss"),
            "inv_n": ("nc",  "gn",  "vss", "vss"),
        })
    else:
        mos.update({
            "inv_p": ("out", "gp", "vdd", "vdd"),
            "inv_n": ("out", "gn", "vss", "vss"),
        })
    # capacitor    top  bottom
    caps = {
        "cs":  ("x", "col"),
        "cf":  ("x", "fo"),
        "ccn": ("x", "gn"),
        "ccp": ("x", "gp"),
    }
    return mos, caps


def devices(config):
    """Every device of one slice, one entry per finger or capacitor unit."""
    mos, caps = _connections(config.topology)
    kit = config.kit
    result = []
    for role, pins in mos.items():
        size = config.sizes[role]
        model = kit["devices"][size["model"]]
        for finger in range(size["fingers"]):
            result.append(Device(f"{role}_{finger}", role, model["kind"], size["model"],
                                 pins, size["w"], size["l"]))
    unit = kit["devices"]["mim"]
    for role, pins in caps.items():
        for index in range(config.units[role]):
            result.append(Device(f"{role}_{index}", role, "mim", "mim",
                                 pins, unit["unit_w"], unit["unit_l"]))
    return result
