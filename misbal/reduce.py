# ---------------------------------------------------------------------------
# reduce.py : merge the fingers of MOS capacitors in an extraction
# ---------------------------------------------------------------------------
"""``python3 -m misbal.reduce MAGIC.spice OUT.spice``

Magic writes every finger of a drawn MOS capacitor as its own instance, and
the hold cell's two capacitors come to thousands of them, which every bench
would then simulate. A MOS capacitor here is a transistor whose drain, source
and body share one net. Its fingers of one size on the same two nets are
exactly parallel, so they are written as one instance with m (and mult, which
scales the kit's mismatch as m does). Every other line is kept as it is, the
wiring capacitors too.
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


def is_capacitor(nets, model):
    """A MOS device with drain, source and body on one net."""
    return (any(kind in model[len(MODEL_PREFIX):] for kind in MOS_KINDS) and len(nets) == 4
            and nets[0] == nets[2] == nets[3])


def reduce(text):
    """The netlist with each MOS capacitor's parallel fingers merged, and the count of instances removed."""
    lines = logical_lines(text)
    opened = [line for line in lines if line.lower().startswith(".subckt")]
    closed = [line for line in lines if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1:
        raise ReduceError(f"expected one .subckt and one .ends, found {len(opened)} and {len(closed)}")

    groups, order = {}, []
    for index, line in enumerate(lines):
        if not line[:1].lower() == "x":
            continue
        name, nets, model, parameters = split_instance(line)
        if not is_capacitor(nets, model):
            continue
        if any(token.split("=")[0].lower() in ("m", "mult") for token in parameters):
            raise ReduceError(f"a MOS capacitor already has a multiplier: {line}")
        key = (model, nets[1], nets[0], tuple(sorted(parameters)))
        if key not in groups:
            groups[key] = [index, name, nets, model, parameters, 0]
            order.append(key)
        groups[key][5] += 1

    merged = {}
    for key in order:
        index, name, nets, model, parameters, count = groups[key]
        merged[index] = " ".join([name, *nets, model, *parameters, f"m={count}", f"mult={count}"])

    out, removed = [], 0
    for index, line in enumerate(lines):
        if index in merged:
            out.append(merged[index])
        elif line[:1].lower() == "x" and is_capacitor(*split_instance(line)[1:3]):
            removed += 1
        else:
            out.append(line)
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
    target.write_text(f"* {source.name} with MOS capacitor fingers merged by misbal/reduce.py\n" + text)
    print(f"reduce: {source} -> {target}, {removed} parallel fingers merged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
