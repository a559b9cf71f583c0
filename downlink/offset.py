"""Input-referred residual offset of the settled loops, from the offset bench's log."""

import argparse
import os
import re
import sys

NODES = ("sense1", "gout1", "sense2", "gout2")
FIGURE = re.compile(r"^(error|transimpedance)_(\w+?)_(mv|mohm)\s*=\s*(\S+)\s*$")


class OffsetError(Exception):
    pass


def read_log(text):
    """Errors (mV) and transimpedances (Mohm) of every node, by node name."""
    errors, transimpedances = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        kind, node, _, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise OffsetError(f"unreadable value in {line.strip()!r}") from None
        (errors if kind == "error" else transimpedances)[node] = number
    for node in NODES:
        if node not in errors or node not in transimpedances:
            raise OffsetError(f"no error or transimpedance for {node} in the log")
        if not transimpedances[node] > 0:
            raise OffsetError(f"transimpedance to {node} is {transimpedances[node]}")
    return errors, transimpedances


def worst_offset(errors, transimpedances):
    """The input-referred offset (nA) of largest magnitude, with its sign."""
    referred = {node: errors[node] / transimpedances[node] for node in NODES}
    node = max(referred, key=lambda name: abs(referred[name]))
    return node, referred[node]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder, holding run.log")
    args = parser.parse_args(argv)
    path = os.path.join(args.folder, "run.log")
    try:
        with open(path) as log:
            errors, transimpedances = read_log(log.read())
    except (OSError, OffsetError) as error:
        print(f"offset: {path}: {error}", file=sys.stderr)
        return 1
    node, value = worst_offset(errors, transimpedances)
    print(f"offset_node = {NODES.index(node) + 1}")
    print(f"offset_na = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
