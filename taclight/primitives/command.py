# =============================================================================
# taclight/primitives/command.py
# Command line shared by the test cell generators
# =============================================================================

import argparse
import sys
import tomllib
from pathlib import Path


class SizeError(ValueError):
    pass


def read_sizes(path, required):
    """Parameters from a TOML file; required maps each table to its keys."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: size file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML ({error})") from None
    for table, keys in required.items():
        entry = data.get(table)
        if not isinstance(entry, dict):
            raise SizeError(f"{path}: no [{table}] table")
        missing = [key for key in keys if key not in entry]
        if missing:
            raise SizeError(f"{path}: [{table}] has no {', '.join(missing)}")
    extra = sorted(set(data) - set(required))
    if extra:
        raise SizeError(f"{path}: unknown table(s) {', '.join(extra)}")
    return data


def main(name, generate, required, here, argv=None):
    """Write the GDS of cell name from its sizes.toml; generate(sizes) returns a Cell."""
    parser = argparse.ArgumentParser(description=f"Write the {name} GDS.")
    parser.add_argument("--sizes", default=Path(here) / "sizes.toml", help="parameter file (TOML, nm)")
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args(argv)
    # a size that a template or primitive refuses raises ValueError
    try:
        cell = generate(read_sizes(args.sizes, required))
    except ValueError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 2
    cell.write(args.out)
    x0, y0, x1, y1 = cell.bbox()
    print(f"{name}: {(x1 - x0) / 1000:.2f} um x {(y1 - y0) / 1000:.2f} um, written to {args.out}")
    return 0
