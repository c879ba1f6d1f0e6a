"""Netlist rules of the macro: kit devices, junction areas, node names, multipliers and the reason
for each device's size."""
import re
from pathlib import Path

DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
JUNCTION = ("as", "ad", "ps", "pd")


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def check_text(text, label, known=()):
    """Problems found in one netlist. known names subcircuits of other files."""
    problems = []
    subcircuit, names = None, {}
    defined = subcircuits(text) | {name.lower() for name in known}

    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit, names = words[1], {}
            for port in words[2:]:
                names.setdefault(port.lower(), set()).add(port)
            continue
        if keyword == ".ends":
            for spellings in names.values():
                if len(spellings) > 1:
                    problems.append(f"{label} {subcircuit}: nodes {sorted(spellings)} differ only in case")
            subcircuit = None
            continue
        if keyword.startswith("."):
            continue
        if subcircuit is None:
            problems.append(f"{label}: element outside a subcircuit: {words[0]}")
            continue
        if not keyword.startswith("x"):
            problems.append(f"{label} {subcircuit}: {words[0]} is not a kit transistor or a subcircuit")
            continue

        positional = [word for word in words[1:] if "=" not in word]
        settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        for node in positional[:-1]:
            names.setdefault(node.lower(), set()).add(node)

        if model.lower() in defined:
            if "m" in settings:
                problems.append(f"{label} {subcircuit}: {words[0]} puts m= on an own subcircuit")
            continue
        if model not in DEVICES:
            problems.append(f"{label} {subcircuit}: {words[0]} uses {model}, not nfet_01v8 or pfet_01v8")
            continue
        missing = [key for key in JUNCTION if key not in settings]
        if missing:
            problems.append(f"{label} {subcircuit}: {words[0]} lacks {' '.join(missing)}")
    return problems + unexplained_devices(text, label)


def unexplained_devices(text, label):
    """Kit transistors whose line carries no reason for its size after a '$'."""
    problems = []
    for raw in text.splitlines():
        words = raw.split()
        if not words or not words[0].lower().startswith("x") or not DEVICES & set(words):
            continue
        reason = raw.split("$", 1)[1].strip() if "$" in raw else ""
        if not reason:
            problems.append(f"{label}: {words[0]} gives no reason for its size")
    return problems


def check_file(path, known=()):
    path = Path(path)
    return check_text(path.read_text(), path.name, known)
