# ==================================================================
# charts.py  gm/ID charts from the committed tables
# ==================================================================

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from bedcol import BedcolError, tables

VDS = 0.6
VSB = 0.0


def _nearest(axis, value):
    return int(np.argmin(np.abs(axis - value)))


def curves(table, vds=VDS, vsb=VSB):
    """Per length, the current density, gm/ID and gm/gds at the grid's VDS and VSB
    nearest those asked, on the table's own points with a positive current."""
    b, c = _nearest(table.vsb, vsb), _nearest(table.vds, vds)
    result = []
    for a, length in enumerate(table.lengths):
        current = table.data["id_a"][a, b, c]
        gm = table.data["gm_s"][a, b, c]
        gds = table.data["gds_s"][a, b, c]
        usable = (current > 0) & (gds > 0)
        if usable.any():
            result.append((length, current[usable], gm[usable] / current[usable], gm[usable] / gds[usable]))
    return table.vds[c], table.vsb[b], result


def draw(table, path):
    vds, vsb, lines = curves(table)
    figure = Figure(figsize=(11, 4.5), layout="constrained")
    FigureCanvasAgg(figure)
    density, gain = figure.subplots(1, 2)
    for length, current, gm_id, gm_gds in lines:
        density.semilogx(current, gm_id, label=f"L {length:g} um")
        gain.plot(gm_id, gm_gds, label=f"L {length:g} um")

    density.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
    gain.set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    for axes in (density, gain):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize="small", loc="lower right")
    figure.suptitle(f"{table.spice}, {table.process}, {table.temp:g} C, VDS {vds:g} V, VSB {vsb:g} V")

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    return path


def write(kit, root="."):
    tables.settings(kit)
    # The mismatch and off-state tables have no gm/ID curves.
    sources = sorted(path for path in (Path(root) / "tables" / kit).glob("*.tsv")
                     if not path.name.startswith("mismatch_") and not path.name.endswith("_off.tsv"))
    if not sources:
        raise BedcolError(f"kit '{kit}' has no gm/ID tables under {Path(root) / 'tables' / kit}; "
                          f"run 'bedcol tables {kit}'")
    folder = Path(root) / "build" / "charts" / kit
    return [draw(tables.read_table(source), folder / f"{source.stem}.png") for source in sources]
