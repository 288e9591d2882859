# ==================================================================
# cli.py  bedcol command line
# ==================================================================

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from bedcol import BedcolError, config as config_file, netlist, slice as slice_devices


def _stage(config, writers):
    """Write every file into a scratch folder, then move them into build/NAME together."""
    target = Path("build") / config.name
    target.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{config.name}-", dir=target.parent))
    try:
        names = []
        for writer in writers:
            names += writer(config, scratch)
        target.mkdir(exist_ok=True)
        for name in names:
            (scratch / name).replace(target / name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return [target / name for name in names]


def _write_netlist(config, folder):
    devices = slice_devices.devices(config)
    (folder / "col_slice.spice").write_text(netlist.slice_file(config, devices))
    return ["col_slice.spice"]


def _write_layout(config, folder):
    from bedcol.layout import slice_layout
    devices = slice_devices.devices(config)
    slice_layout.write(config, devices, folder / "col_slice.gds")
    return ["col_slice.gds"]


STAGES = {
    "netlist": [_write_netlist],
    "layout":  [_write_layout],
    "build":   [_write_netlist, _write_layout],
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bedcol")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in STAGES:
        command = commands.add_parser(name)
        command.add_argument("config")
    arguments = parser.parse_args(argv)

    try:
        config = config_file.load(arguments.config)
        written = _stage(config, STAGES[arguments.command])
    except BedcolError as error:
        print(f"bedcol: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
