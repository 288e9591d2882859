# ==================================================================
# cli.py  bedcol command line
# ==================================================================

import argparse
import os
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


def _tables(arguments):
    from bedcol import charts, tables, tables_check
    if arguments.check:
        return tables_check.main(arguments.kit, arguments.jobs)
    if not arguments.charts_only:
        for path in tables.build(arguments.kit, arguments.jobs):
            print(f"wrote {path}")
    for path in charts.write(arguments.kit):
        print(f"wrote {path}")
    return 0


def _size(arguments):
    from bedcol import sizing
    config = config_file.load(arguments.config, need_design=False)
    if arguments.design:
        print(sizing.predicted_table(sizing.predict(config, arguments.design)))
        return 0
    if config.sizing != "sized":
        raise BedcolError(f"{config.path}: its sizes are fixed, so there is nothing to size")
    path, result = sizing.write(config, log=lambda line: print(line, file=sys.stderr))
    print(sizing.choices(result))
    print(f"wrote {path}")
    return 0


def _compare(arguments):
    from bedcol import compare
    config = config_file.load(arguments.config)
    design = Path("build") / config.name / "design.json"
    report = Path("build") / "signoff" / f"colamp_{config.kit_name}"
    return compare.main(design, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bedcol")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in STAGES:
        command = commands.add_parser(name)
        command.add_argument("config")
    command = commands.add_parser("tables", help="gm/ID tables of a kit's core devices")
    command.add_argument("kit")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--check", action="store_true", help="hold each table against fresh ngspice runs")
    command.add_argument("--charts-only", action="store_true", help="draw the charts from the committed tables")
    for name, text in (("size", "size the slice and write build/NAME/design.json"),
                       ("compare", "hold the design record against signoff's report")):
        command = commands.add_parser(name, help=text)
        command.add_argument("config")
    command = commands.choices["size"]
    command.add_argument("--design", metavar="RECORD",
                         help="print the predictions of a design record's slice at the locked corners, and write nothing")
    arguments = parser.parse_args(argv)

    handlers = {"tables": _tables, "size": _size, "compare": _compare}
    if arguments.command in handlers:
        try:
            return handlers[arguments.command](arguments)
        except BedcolError as error:
            print(f"bedcol: {error}", file=sys.stderr)
            return 2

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
