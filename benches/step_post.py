# ==================================================================
# step_post.py  Step bench figures from the run folder
# ==================================================================

import sys

from bedcol import measure

if __name__ == "__main__":
    sys.exit(measure.post("step_post", measure.step_folder, conditions=True))
