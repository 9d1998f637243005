"""Command line: parquad size SPEC, parquad build SPEC."""

import argparse
import fnmatch
import json
import re
import sys
from pathlib import Path

from . import spec as specs


def row_key(kit, name):
    """The signoff/pending key of a sizing row: parquad:sizing:KIT:name in lower case, words joined by _."""
    return f"parquad:sizing:{kit}:" + "_".join(re.findall(r"[a-z0-9]+", name.lower()))


def pending_rows(path):
    """{key: reason} of a pending list; a line with a key and no reason is refused."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.strip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"{path}:{number}: a pending row needs a key and a reason")
        rows[parts[0]] = parts[1].strip()
    return rows


def excused(kit, misses, pending):
    """(listed, unlisted, stale): misses with and without a pending row, and the rows naming this kit that
    excuse no miss. A row of parquad:sizing:* covers both kits and is never stale here."""
    keys = {id(row): row_key(kit, row["name"]) for row in misses}
    mine = []
    for key in pending:
        parts = key.split(":", 3)
        if len(parts) >= 3 and parts[:2] == ["parquad", "sizing"] and fnmatch.fnmatchcase(kit, parts[2]):
            mine.append(key)
    listed = [row for row in misses if any(fnmatch.fnmatchcase(keys[id(row)], key) for key in mine)]
    unlisted = [row for row in misses if row not in listed]
    stale = [key for key in mine if key.split(":", 3)[2] == kit
             and not any(fnmatch.fnmatchcase(keys[id(row)], key) for row in misses)]
    return listed, unlisted, stale


def size(arguments):
    from .sizing import converter, loop
    spec = specs.read(arguments.spec)
    pending = pending_rows(arguments.pending) if arguments.pending else {}
    sizing, rows = loop.size(spec)
    converter.size(spec, sizing, rows)
    sizing["report"] = rows.as_list()
    folder = Path(arguments.out) / spec.kit
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(rows.lines())
    (folder / "sizing.json").write_text(json.dumps(sizing, indent=1, default=str) + "\n")
    (folder / "sizing.md").write_text(f"# Sizing of {spec.kit} from {spec.path}\n\nWritten by parquad size.\n\n{text}\n")
    print(text)
    listed, unlisted, stale = excused(spec.kit, rows.misses, pending)
    for row in rows.misses:
        where = f", listed as {row_key(spec.kit, row['name'])}" if row in listed else ""
        print(f"MISS {row['name']}: {row['result']} against {row['limit'][0]} {row['limit'][1]}{where}")
    for key in stale:
        print(f"STALE {key}: no sizing row of {spec.kit} misses under it")
    print(f"wrote {folder / 'sizing.json'} and {folder / 'sizing.md'}")
    return 1 if unlisted or stale else 0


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
    written = netlist.build(sizing, folder) + benches.build(sizing, folder, spec)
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
        else:
            command.add_argument("--pending", help="a pending list whose parquad:sizing rows excuse the misses they name")
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (specs.SpecError, ValueError, KeyError, FileNotFoundError, RuntimeError) as error:
        print(f"parquad: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
