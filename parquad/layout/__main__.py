import argparse
import sys

from . import SizingError, build

parser = argparse.ArgumentParser(prog="python -m parquad.layout", description="Draw the tl_loop layout.")
parser.add_argument("--kit", default="sky130")
parser.add_argument("--sizing", default="build/sky130/sizing.json")
parser.add_argument("--out", default="build/sky130")
arguments = parser.parse_args()
try:
    for path in build(arguments.kit, arguments.sizing, arguments.out):
        print(path)
except (SizingError, ValueError) as error:
    sys.exit(f"layout: {error}")
