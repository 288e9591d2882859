# ==================================================================
# __init__.py  bedcol column amplifier compiler
# ==================================================================


class BedcolError(Exception):
    """A refusal that the command line reports on one line."""
