# ---------------------------------------------------------------------------
# reduce.py : merge parallel MOS fingers in an extraction
# ---------------------------------------------------------------------------
"""``python3 -m misbal.reduce MAGIC.spice OUT.spice``

Magic writes every finger of a drawn transistor as its own instance. The hold
cell's two MOS capacitors come to thousands of them, and the other cells to
hundreds, which every bench would then simulate. Fingers of one size on the
same four nets (drain and source in either order, with their junctions
swapped to match) are exactly parallel, so they are written as one instance
with m, and with mult, through which the kit scales each instance's mismatch
by 1/sqrt(mult). One merged instance of N fingers so draws the same spread of
its whole current as N separate fingers. Every other line is kept as it is,
the wiring capacitors too.
"""

import sys
from pathlib import Path

MODEL_PREFIX = "sky130_fd_pr__"
MOS_KINDS = ("fet",)


class ReduceError(Exception):
    """An extraction that can't be read."""


def logical_lines(text):
    """Lines with SPICE continuations ('+') joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_instance(line):
    """(name, nets, model, parameters) of an X line, the parameters as a tuple of 'key=value'."""
    tokens = line.split()
    models = [n for n, token in enumerate(tokens) if token.startswith(MODEL_PREFIX)]
    if not models or models[0] < 2:
        raise ReduceError(f"no kit model on the instance line: {line}")
    at = models[0]
    parameters = tokens[at + 1:]
    if any("=" not in token for token in parameters):
        raise ReduceError(f"a parameter without a value: {line}")
    return tokens[0], tokens[1:at], tokens[at], tuple(parameters)


SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def is_transistor(nets, model):
    return any(kind in model[len(MODEL_PREFIX):] for kind in MOS_KINDS) and len(nets) == 4


def oriented(nets, parameters):
    """Nets and parameters with drain and source in sorted order, the junctions swapped with them."""
    if nets[0] <= nets[2]:
        return nets, parameters
    swapped = []
    for token in parameters:
        key, value = token.split("=", 1)
        swapped.append(f"{SWAPPED.get(key.lower(), key)}={value}")
    return [nets[2], nets[1], nets[0], nets[3]], tuple(swapped)


def reduce(text):
    """The netlist with each set of parallel MOS fingers merged, and the count of instances removed."""
    lines = logical_lines(text)
    opened = [line for line in lines if line.lower().startswith(".subckt")]
    closed = [line for line in lines if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1:
        raise ReduceError(f"expected one .subckt and one .ends, found {len(opened)} and {len(closed)}")

    groups, first, merged = {}, {}, set()
    for index, line in enumerate(lines):
        if line[:1].lower() != "x":
            continue
        name, nets, model, parameters = split_instance(line)
        if not is_transistor(nets, model):
            continue
        if any(token.split("=")[0].lower() in ("m", "mult") for token in parameters):
            raise ReduceError(f"a transistor already has a multiplier: {line}")
        nets, parameters = oriented(nets, parameters)
        key = (model, tuple(nets), tuple(sorted(parameters)))
        if key in groups:
            merged.add(index)
        else:
            groups[key] = [name, nets, model, parameters, 0]
            first[index] = key
        groups[key][4] += 1

    out = []
    for index, line in enumerate(lines):
        if index in first:
            name, nets, model, parameters, count = groups[first[index]]
            out.append(" ".join([name, *nets, model, *parameters, f"m={count}", f"mult={count}"]))
        elif index not in merged:
            out.append(line)
    removed = len(merged)
    return "\n".join(out) + "\n", removed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m misbal.reduce MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, removed = reduce(source.read_text())
    except (OSError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel MOS fingers merged by misbal/reduce.py\n" + text)
    print(f"reduce: {source} -> {target}, {removed} parallel fingers merged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
