import re
from pathlib import Path


class NetlistError(RuntimeError):
    pass


def subcircuits(text, source="netlist"):
    """Ports and instance lines of every subcircuit of an xschem netlist, by name. A comment is skipped; any
    other line outside a subcircuit, or inside one that is not an instance X..., fails."""
    blocks, cell = {}, None
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and cell is None and len(fields) >= 2:
            cell = fields[1]
            blocks[cell] = {"ports": fields[2:], "lines": []}
        elif word == ".ends" and cell is not None:
            cell = None
        elif word.startswith("x") and cell is not None:
            blocks[cell]["lines"].append(fields)
        else:
            raise NetlistError(f"{source}:{number}: not a device of a subcircuit: {line.strip()!r}")
    if cell is not None:
        raise NetlistError(f"{source}: subcircuit {cell} has no .ends")
    if not blocks:
        raise NetlistError(f"{source} holds no subcircuit")
    return blocks


def models(path):
    """Model of every device instance in a netlist file, by cell and instance; calls of its own cells are left
    out."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    blocks = subcircuits(path.read_text(), path)
    found = {}
    for cell, block in blocks.items():
        found[cell] = {}
        for fields in block["lines"]:
            names = [field for field in fields[1:] if "=" not in field]
            if len(names) < 2:
                raise NetlistError(f"{path}: no nets and model in {cell}.{fields[0]}")
            if names[-1] not in blocks:
                found[cell][fields[0]] = names[-1]
    return found
