# ==================================================================
# psrr_post.py  PSRR bench figures from the run folder
# ==================================================================

import json
import os
import sys

from bedcol import psrr
from bedcol.measure import MeasureError

FORMS = {"step": psrr.step_folder, "ripple": psrr.ripple_folder}


def main(argv):
    if len(argv) != 2 or argv[1] not in FORMS:
        print(f"psrr_post: give the form, one of {', '.join(FORMS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("psrr_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # The run's conditions go beside its figures, for the crossing study.
    conditions = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
                  if key.startswith("SIGNOFF_") and key not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    with open(os.path.join(folder, "conditions.json"), "w") as handle:
        json.dump(conditions, handle, indent=1, sort_keys=True)

    try:
        result = FORMS[argv[1]](folder)
    except MeasureError as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(line)
    for note in result.notes():
        print(f"psrr_post: no figure, {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
