"""Check that a hand-sizing deck printed every figure that it lists.

A deck lists its figures in comment lines such as

    * figures: ms_vgs ms_gmid {tt_27,ss_m40}_{vbn,vbc}

A brace group is expanded as in the shell, so {a,b}_{c,d} stands for a_c a_d
b_c b_d. A brace group can run on over the next figure line.
"""

import re
import sys
from pathlib import Path

from gotbias import spice

FIGURE_LINE = re.compile(r"^\*\s*figures:(.*)$")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NGSPICE_ERROR = re.compile(r"Error|ERROR|failed|aborted")


class Garbled(Exception):
    pass


def words(text):
    """Words of the joined figure lines, with the blanks inside a brace group removed."""
    return re.sub(r"\{[^{}]*\}", lambda group: "".join(group.group().split()), text).split()


def expand(word):
    names = [""]
    rest = word
    while rest:
        if rest[0] == "}":
            raise Garbled(f"closing brace without an opening one in {word}")
        if rest[0] == "{":
            end = rest.find("}")
            if end < 0:
                raise Garbled(f"unclosed brace in {word}")
            group = rest[1:end]
            if "{" in group:
                raise Garbled(f"nested brace in {word}")
            choices = [choice.strip() for choice in group.split(",")]
            if "" in choices:
                raise Garbled(f"empty name in {word}")
            names = [name + choice for name in names for choice in choices]
            rest = rest[end + 1:]
        else:
            literal = re.match(r"[^{}]*", rest).group()
            names = [name + literal for name in names]
            rest = rest[len(literal):]
    for name in names:
        if not NAME.fullmatch(name):
            raise Garbled(f"bad figure name {name!r}")
    return names


def listed_figures(text):
    """Expanded figure names of a deck, and a message for each garbled line."""
    lines = []
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        if not match.group(1).strip():
            problems.append(f"line {number}: figure line names nothing")
        lines.append(match.group(1))

    names = []
    for word in words(" ".join(lines)):
        try:
            for name in expand(word):
                if name in names:
                    problems.append(f"{name} listed twice")
                else:
                    names.append(name)
        except Garbled as error:
            problems.append(str(error))
    return names, problems


def printed_figures(text):
    printed = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line.strip())
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    return printed


def check(deck, output):
    try:
        deck_text = deck.read_text(errors="replace")
    except OSError as error:
        return [f"cannot read {deck}: {error.strerror}"]
    names, problems = listed_figures(deck_text)
    if not names and not problems:
        problems.append(f"{deck} lists no figures")

    try:
        output_text = output.read_text(errors="replace")
    except OSError as error:
        return problems + [f"cannot read {output}: {error.strerror}"]

    for number, line in enumerate(output_text.splitlines(), 1):
        if NGSPICE_ERROR.search(line):
            problems.append(f"ngspice error in {output} line {number}: {line.strip()}")

    # a repeated figure fails because two cases printed under one name
    printed = printed_figures(output_text)
    for name in names:
        values = printed.get(name, [])
        if not values:
            problems.append(f"{name} missing")
        elif len(values) > 1:
            problems.append(f"{name} printed {len(values)} times")
        elif not NUMBER.fullmatch(values[0]):
            problems.append(f"{name} missing, {values[0]!r} is not a number")
    return problems


def main(arguments):
    if len(arguments) != 2:
        print("usage: check_figures.py DECK.sp DECK.out", file=sys.stderr)
        return 2
    deck, output = map(Path, arguments)
    problems = check(deck, output)
    for problem in problems:
        print(f"handsize: {deck.stem}: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
