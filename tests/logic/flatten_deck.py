#!/usr/bin/env python3
"""Writes a deck with the project's .include files read in and $ROOT replaced, for plain ngspice runs.

Includes are found beside the including file first, then from the project root, as the signoff run finds
them. Lines that load the kit's models are left as they are.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.IGNORECASE)


def expand(path, seen):
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and "/libs.tech/" not in match[1]:
            name = pathlib.Path(match[1])
            target = path.parent / name if (path.parent / name).exists() else ROOT / name
            if not target.exists():
                sys.exit(f"{path}: include {name} not found")
            if target.resolve() not in seen:
                seen.add(target.resolve())
                lines.append(f"* from {target.relative_to(ROOT)}")
                lines += expand(target, seen)
            continue
        lines.append(line)
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flatten_deck.py DECK OUTPUT")
    deck = pathlib.Path(sys.argv[1]).resolve()
    pathlib.Path(sys.argv[2]).write_text("\n".join(expand(deck, {deck})) + "\n")


if __name__ == "__main__":
    main()
