import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from gotbias import kit, sizes
from gotbias.sizes import SizesError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "xschem"
SIZES = ROOT / "design" / "fbdac.sizes.toml"
UNIT_SCHEMATIC = LIBRARY / "fbdac_unit.sch"

SYMBOLS = {kind: f"sg13g2_pr/{model}.sym" for kind, model in kit.DEVICES.items()}

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} \S+ \S+ \S+ \S+ \{", re.MULTILINE)
LOG_PROBLEM = re.compile(r"error|not found|unable to|cannot|can't", re.IGNORECASE)

TRIM_BITS = 7

# reference instances and their [reference.NAME] sections
REFERENCE_MOS = {
    "P1": ("p1", "pmos"), "P1C": ("p1c", "pmos"), "P2": ("p2", "pmos"), "P2C": ("p2c", "pmos"),
    "N1": ("n1", "nmos"), "N1C": ("n1c", "nmos"), "N2": ("n2", "nmos"), "N2C": ("n2c", "nmos"),
    "PCB": ("pcb", "pmos"), "NCB": ("ncb", "nmos"), "NCP": ("ncp", "nmos"), "PCP": ("pcp", "pmos"),
    "PW1": ("pullup", "pmos"), "NS1": ("sense", "nmos"), "NST1": ("start", "nmos"),
    "Q": ("q", "pmos"), "MF": ("mf", "pmos"), "ND": ("nd", "nmos"), "NMC": ("nmc", "nmos"), "NM": ("nm", "nmos"),
    "PW2": ("pullup", "pmos"), "NS2": ("sense", "nmos"), "NST2": ("start", "nmos"),
    "NOP": ("nop", "nmos"), "NOC": ("noc", "nmos"), "NCAS": ("ncas", "nmos"), "NR": ("nr", "nmos"),
    "PR": ("pr", "pmos"),
}
REFERENCE_RPPD = {"R1F": "r1", "R2F": "r2", "RCB": "rcb", "RCP": "rcp"}
for bit in range(TRIM_BITS):
    REFERENCE_MOS |= {f"SW1_{bit}": ("switch1", "nmos"), f"SW2_{bit}": ("switch2", "pmos"),
                      f"INVP{bit}": ("inverter_p", "pmos"), f"INVN{bit}": ("inverter_n", "nmos")}
    REFERENCE_RPPD |= {f"R1S{bit}": f"r1_{bit}", f"R2S{bit}": f"r2_{bit}"}

# distribution instances and their sections, besides the mirror outputs and the master source
DISTRIBUTION_MOS = {
    "PBIAS": ("mirror.bias", "pmos"), "SINK": ("mirror.sink", "nmos"), "MCM": ("master.mc", "nmos"),
    "VBCD": ("vbc.diode", "nmos"), "VBCS": ("vbc.source", "nmos"),
    "TD": ("loop.tail_diode", "nmos"), "TAIL": ("loop.tail", "nmos"),
    "A1": ("loop.pair", "nmos"), "A2": ("loop.pair", "nmos"),
    "L1": ("loop.load", "pmos"), "L2": ("loop.load", "pmos"), "O1": ("loop.load", "pmos"), "O2": ("loop.load", "pmos"),
    "N1": ("loop.mirror", "nmos"), "N2": ("loop.mirror", "nmos"),
    "PW3": ("reference.pullup", "pmos"), "NST3": ("reference.start", "nmos"),
    "CM1": ("loop.miller", "pmos"), "CM2": ("loop.miller", "pmos"),
}
DISTRIBUTION_RPPD = {"RD1": "loop.degeneration", "RD2": "loop.degeneration", "RMID": "vmid",
                     "RM": "loop.miller_bias"}

# pmos mirror outputs, each a source P<branch> under a cascode PC<branch>, and the [mirror] key of their
# finger count. The vmid branch has one finger
MIRROR_OUTPUTS = {"REF": "reference_fingers", "MASTER": "master_fingers", "VBC": "vbc_fingers",
                  "TAIL": "loop_fingers", "VMID": None}


class SchematicError(RuntimeError):
    pass


# sizes

def _decimal(nanometres):
    return f"{nanometres // 1000}.{nanometres % 1000:03d}".rstrip("0").rstrip(".")


def _micron(nanometres):
    return _decimal(nanometres) + "u"


def _attributes(width, length, fingers):
    return {"w": _micron(sizes.grid_steps(width) * kit.GRID_NM),
            "l": _micron(sizes.grid_steps(length) * kit.GRID_NM), "ng": str(fingers)}


def _mos(table, path, dotted, kind, fingers=None):
    entry = sizes.section(table, path, dotted)
    own = sizes.whole(entry, path, dotted, "fingers")
    width, length = sizes.device(entry, path, dotted, own)
    if fingers is None:
        return SYMBOLS[kind], _attributes(width, length, own)
    return SYMBOLS[kind], _attributes(width / own * fingers, length, fingers)


def _rppd(table, path, dotted):
    entry = sizes.section(table, path, dotted)
    width = sizes.number(entry, path, dotted, "w")
    length = sizes.number(entry, path, dotted, "l")
    width_steps = sizes.grid_steps(width)
    if width_steps is None:
        raise SizesError(f"{path}: [{dotted}] w = {width} um is off the {kit.GRID_NM} nm grid")

    length_steps = sizes.grid_steps(length)
    if length_steps is None:
        raise SizesError(f"{path}: [{dotted}] l = {length} um is off the {kit.GRID_NM} nm grid")
    return SYMBOLS["rppd"], {"w": _decimal(width_steps * kit.GRID_NM) + "e-6", "l": _decimal(length_steps * kit.GRID_NM) + "e-6"}


def _unit(table, path):
    read = sizes.unit(table, path)
    swapper = _attributes(read.sw_w, read.sw_l, read.sw_fingers)
    nmos = SYMBOLS["nmos"]
    return {
        "MS": (nmos, _attributes(read.ms_w, read.ms_l, read.segments * read.ms_fingers)),
        "MC": (nmos, _attributes(read.mc_w, read.mc_l, read.mc_fingers)),
        "MP": (nmos, swapper),
        "MN": (nmos, dict(swapper)),
        "MQP": (nmos, dict(swapper)),
        "MQN": (nmos, dict(swapper)),
    }


def _reference(table, path):
    found = {name: _mos(table, path, f"reference.{part}", kind) for name, (part, kind) in REFERENCE_MOS.items()}
    found |= {name: _rppd(table, path, f"reference.{part}") for name, part in REFERENCE_RPPD.items()}
    return found


def _distribution(table, path):
    found = {name: _mos(table, path, dotted, kind) for name, (dotted, kind) in DISTRIBUTION_MOS.items()}

    mirror = sizes.section(table, path, "mirror")
    for branch, key in MIRROR_OUTPUTS.items():
        fingers = 1 if key is None else sizes.whole(mirror, path, "mirror", key)
        found[f"P{branch}"] = _mos(table, path, "mirror.source", "pmos", fingers)
        found[f"PC{branch}"] = _mos(table, path, "mirror.cascode", "pmos", fingers)

    # the master source is drawn as one instance a segment of the unit source
    segments = sizes.whole(sizes.section(table, path, "unit.ms"), path, "unit.ms", "segments")
    master = sizes.section(table, path, "master.ms")
    fingers = sizes.whole(master, path, "master.ms", "fingers")
    if fingers % segments:
        raise SizesError(f"{path}: [master.ms] fingers = {fingers} does not split into {segments} segments")
    width, length = sizes.device(master, path, "master.ms", fingers)
    for segment in range(segments):
        found[f"MSM{segment}"] = (SYMBOLS["nmos"], _attributes(width / segments, length, fingers // segments))

    # the start-up senses VBN with one finger of the master source
    found["NS3"] = _mos(table, path, "master.ms", "nmos", 1)

    found |= {name: _rppd(table, path, dotted) for name, dotted in DISTRIBUTION_RPPD.items()}
    return found


CELLS = {"fbdac_unit": _unit, "fbdac_ref": _reference, "fbdac_dist": _distribution}


def cell_sizes(cell, path=SIZES):
    """Symbol and size attributes of every device instance of the cell, by instance name."""
    if cell not in CELLS:
        raise SchematicError(f"no sizes map for cell {cell} (sized cells: {', '.join(CELLS)})")
    try:
        table = sizes.load(path)
        return CELLS[cell](table, Path(path))
    except SizesError as error:
        raise SchematicError(str(error)) from None


# schematic attributes

def _closing_brace(text, start, path):
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "}":
            return index
        index += 1
    raise SchematicError(f"{path}: unterminated attribute block at offset {start}")


def _attribute(block, key):
    return re.compile(r"(?:(?<=\s)|^)" + re.escape(key) + r"=(\S*)").findall(block)


def annotated_text(text, sizes, path=UNIT_SCHEMATIC):
    blocks = {}
    for match in INSTANCE.finditer(text):
        symbol = match.group("symbol")
        if symbol not in SYMBOLS.values():
            continue
        start = match.end()
        end = _closing_brace(text, start, path)
        names = _attribute(text[start:end], "name")
        if len(names) != 1:
            raise SchematicError(f"{path}: {symbol} instance at offset {start} has {len(names)} name attributes")
        if names[0] in blocks:
            raise SchematicError(f"{path}: instance {names[0]} appears twice")
        blocks[names[0]] = (symbol, start, end)

    missing = [name for name in sizes if name not in blocks]
    if missing:
        raise SchematicError(f"{path}: " + "; ".join(f"no {sizes[name][0]} instance named {name}"
                                                    for name in missing))
    unsized = [name for name in blocks if name not in sizes]
    if unsized:
        raise SchematicError(f"{path}: the sizes give nothing for device instance {', '.join(unsized)}")
    for name, (symbol, _) in sizes.items():
        if blocks[name][0] != symbol:
            raise SchematicError(f"{path}: instance {name} is a {blocks[name][0]}, sized as a {symbol}")

    # edit from the end so earlier offsets stay valid
    for name in sorted(sizes, key=lambda name: blocks[name][1], reverse=True):
        _, start, end = blocks[name]
        block = text[start:end]
        for key, value in sizes[name][1].items():
            pattern = re.compile(r"(?:(?<=\s)|^)" + re.escape(key) + r"=\S*")
            block, count = pattern.subn(f"{key}={value}", block)
            if count != 1:
                raise SchematicError(f"{path}: instance {name} has {count} {key} attributes")
        text = text[:start] + block + text[end:]
    return text


def _read_schematic(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"schematic {path} does not exist") from None


def annotate(sizes_path=SIZES, schematic_path=UNIT_SCHEMATIC, cell=None):
    """Writes the sizes of the cell that the file name gives, unless cell is given. True when the file changed."""
    schematic_path = Path(schematic_path)
    sizes = cell_sizes(cell or schematic_path.stem, sizes_path)
    text = _read_schematic(schematic_path)
    new = annotated_text(text, sizes, schematic_path)

    # leave the file untouched when nothing moved, so make sees no new netlist input
    if new == text:
        return False
    schematic_path.write_text(new)
    return True


def annotate_library(sizes_path=SIZES, library=LIBRARY):
    """Writes the sizes into every sized cell of the library and returns the schematics that changed."""
    # every cell is checked before any is written, so a bad section leaves the library as it was
    edits = {}
    for cell in CELLS:
        path = Path(library) / f"{cell}.sch"
        text = _read_schematic(path)
        new = annotated_text(text, cell_sizes(cell, sizes_path), path)
        if new != text:
            edits[path] = new
    for path, new in edits.items():
        path.write_text(new)
    return list(edits)


# netlist

def check_netlist(text, cell):
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise SchematicError(f"netlist of {cell} lacks cells: {'; '.join(missing)}")
    if not re.search(r"^\.subckt\s+" + re.escape(cell) + r"(\s|$)", text, re.MULTILINE):
        raise SchematicError(f"netlist of {cell} has no '.subckt {cell}' line")


def netlist(cell, output, library=LIBRARY):
    output = Path(output)
    library = Path(library).resolve()

    # a failed run must never leave the previous netlist looking current
    output.unlink(missing_ok=True)

    schematic = library / f"{cell}.sch"
    if not schematic.is_file():
        raise SchematicError(f"no schematic {schematic}")
    program = os.environ.get("XSCHEM", "xschem")
    executable = shutil.which(program)
    if executable is None:
        raise SchematicError(f"xschem ({program}) is not on PATH")
    environment = kit.load().environment()

    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{cell}.", dir=output.parent) as work:
        work = Path(work)

        # xschem exits 1 without a netlist when HOME has no .xschem, and a user library
        # there could shadow project cells, so it runs with a HOME of its own
        home = work / "home"
        (home / ".xschem").mkdir(parents=True)
        environment["HOME"] = str(home)

        log = work / "xschem.log"
        produced = work / f"{cell}.spice"
        command = [
            executable, "-n", "-s", "-q", "-x",
            "-l", str(log),
            "--rcfile", str(library / "xschemrc"),
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "-o", str(work), "-N", produced.name,
            str(schematic),
        ]
        result = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)

        messages = log.read_text(errors="replace").splitlines() if log.is_file() else []
        problems = [line for line in messages if LOG_PROBLEM.search(line)]
        if result.returncode != 0:
            detail = problems or (result.stderr.strip().splitlines()[-5:])
            raise SchematicError(f"xschem exited with {result.returncode} on {cell}: "
                                 + "; ".join(detail))
        if problems:
            raise SchematicError(f"xschem reported problems on {cell}: " + "; ".join(problems))
        if not produced.is_file():
            raise SchematicError(f"xschem wrote no netlist for {cell}")

        check_netlist(produced.read_text(), cell)
        os.replace(produced, output)
    return output


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotbias.schematic")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("netlist", help="netlist one cell with xschem")
    build.add_argument("cell")
    build.add_argument("output")
    build.add_argument("--library", default=LIBRARY, help="folder with the cells and xschemrc")

    sizes = commands.add_parser("annotate", help="write the sizes file into the sized schematics")
    sizes.add_argument("--sizes", default=SIZES)
    sizes.add_argument("--library", default=LIBRARY, help="folder with the sized cells")
    sizes.add_argument("--schematic", help="annotate only this schematic, sized as the cell its name gives")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            netlist(arguments.cell, arguments.output, arguments.library)
        elif arguments.schematic:
            changed = annotate(arguments.sizes, arguments.schematic)
            print(f"{arguments.schematic}: {'annotated' if changed else 'already current'}")
        else:
            changed = annotate_library(arguments.sizes, arguments.library)
            for cell in CELLS:
                path = Path(arguments.library) / f"{cell}.sch"
                print(f"{path}: {'annotated' if path in changed else 'already current'}")
    except (SchematicError, kit.KitError) as error:
        print(f"gotbias.schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
