# ==================================================================
# startup_post.py  Start-up bench figures from the run folder
# ==================================================================

import sys

from bedcol import measure, startup

if __name__ == "__main__":
    sys.exit(measure.post("startup_post", startup.startup_folder))
