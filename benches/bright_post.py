# ==================================================================
# bright_post.py  Bright-pixel bench figures from the run folder
# ==================================================================

import sys

from bedcol import bright, measure

if __name__ == "__main__":
    sys.exit(measure.post("bright_post", bright.bright_folder))
