"""Command line: parquad size SPEC, parquad build SPEC."""

import argparse
import json
import sys
from pathlib import Path

from . import spec as specs


def size(arguments):
    from .sizing import loop
    spec = specs.read(arguments.spec)
    sizing, rows = loop.size(spec)
    folder = Path(arguments.out) / spec.kit
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(rows.lines())
    (folder / "sizing.json").write_text(json.dumps(sizing, indent=1, default=str) + "\n")
    (folder / "sizing.md").write_text(f"# Sizing of {spec.kit} from {spec.path}\n\nWritten by parquad size.\n\n{text}\n")
    print(text)
    for row in rows.misses:
        print(f"MISS {row['name']}: {row['result']} against {row['limit'][0]} {row['limit'][1]}")
    print(f"wrote {folder / 'sizing.json'} and {folder / 'sizing.md'}")
    return 1 if rows.misses else 0


def build(arguments):
    from . import benches, layout, netlist
    spec = specs.read(arguments.spec)
    folder = Path(arguments.out) / spec.kit
    path = folder / "sizing.json"
    if not path.is_file():
        raise SystemExit(f"parquad: {path} is missing; run parquad size {arguments.spec} first")
    sizing = json.loads(path.read_text())
    if sizing.get("kit") != spec.kit:
        raise SystemExit(f"parquad: {path} was sized for {sizing.get('kit')!r}, not {spec.kit!r}")
    written = netlist.build(sizing, folder) + benches.build(sizing, folder)
    if not arguments.no_layout and spec.kit in layout.KITS:
        written += layout.build(spec.kit, sizing, folder)
    elif not arguments.no_layout:
        print(f"no layout is drawn for {spec.kit} yet; only the netlists and benches are written")
    for item in written:
        print(f"wrote {item}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="parquad")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action in (("size", size), ("build", build)):
        command = commands.add_parser(name)
        command.add_argument("spec")
        command.add_argument("--out", default="build")
        if name == "build":
            command.add_argument("--no-layout", action="store_true")
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (specs.SpecError, ValueError, KeyError, FileNotFoundError, RuntimeError) as error:
        print(f"parquad: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
