#!/usr/bin/env python3
# ==============================================================================
# netlist.py  reading the core's hand-written netlist
# ==============================================================================

import re


def logical_lines(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name="tidal_core"):
    """Ports and body lines of the one .subckt NAME in text."""
    lines = logical_lines(text)
    heads = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
    if len(heads) != 1:
        raise ValueError(f"no single .subckt {name} in the core netlist")
    head = heads[0]
    ends = [k for k in range(head, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])]
    if not ends:
        raise ValueError(f"{name} has no .ends")
    return lines[head].split()[2:], lines[head + 1:ends[0]]


def instance(line):
    """Lower-case instance name of a body line, or None for comments and blanks."""
    fields = line.split()
    if not fields or fields[0].startswith("*"):
        return None
    return fields[0].lower()


def bench_deck(path, header, cells, root):
    """A plain bench deck with the run's models and cells ahead of its body."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise ValueError(f"{path.name} has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    return f"{lines[0]}\n.include {header}\n.include {cells}\n{body}\n"
