# =============================================================================
# taclight/checks/netlist.py
# SPICE netlist text for the own checks
# =============================================================================

from pathlib import Path


class NetlistError(Exception):
    pass


def read(path):
    """Text of a netlist or model file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None


def logical_lines(text):
    """Non-comment lines with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_lines(path, cell):
    """Lines of .subckt cell in a netlist file."""
    body, inside = [], False
    for line in logical_lines(read(path)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower().startswith(".ends") and inside:
            return body
        elif inside:
            body.append(line)
    raise NetlistError(f"{path}: no complete .subckt {cell}")
