# ==================================================================
# startup_post.py  Start-up bench figures from the run folder
# ==================================================================

import os
import sys

from bedcol import measure, startup


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = startup.startup_folder(folder)
    except measure.MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(line)
    for note in result.notes():
        print(f"startup_post: no figure, {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
