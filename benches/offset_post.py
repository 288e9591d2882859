# ==================================================================
# offset_post.py  Offset bench figures from the run folder
# ==================================================================

import sys

from bedcol import measure, offset

# A column step of more than 3 mV would stand in vos_mv as an offset as large as
# the row's whole limit, so the bench then prints no vos_mv and the row fails.
if __name__ == "__main__":
    sys.exit(measure.post("offset_post", offset.offset_folder))
