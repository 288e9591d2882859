# ==================================================================
# psrr_post.py  PSRR bench figures from the run folder
# ==================================================================

import sys

from bedcol import measure, psrr

FORMS = {"step": psrr.step_folder, "ripple": psrr.ripple_folder}


def main(argv):
    if len(argv) != 2 or argv[1] not in FORMS:
        print(f"psrr_post: give the form, one of {', '.join(FORMS)}", file=sys.stderr)
        return 2
    return measure.post("psrr_post", FORMS[argv[1]], conditions=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
