# ==================================================================
# offset_post.py  Offset bench figures from the run folder
# ==================================================================

import os
import sys

from bedcol import measure, offset


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = offset.offset_folder(folder)
    except measure.MeasureError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(line)

    # A step of more than 3 mV would stand in vos_mv as an offset as large as the
    # row's whole limit, so no vos_mv is printed and the row fails.
    for note in result.notes():
        print(f"offset_post: no figure, {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
