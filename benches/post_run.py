"""Command line shared by the benches' post scripts: the run's folder comes from the argument or SIGNOFF_DIR."""
import argparse
import os
import sys


class RunError(ValueError):
    pass


def figure_lines(found):
    return "\n".join(f"{name} = {value:.10g}" for name, value in found.items())


def main(description, report, argv=None):
    """Prints report(folder) and returns 0, or prints the error and returns 2."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        text = report(args.folder)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0
