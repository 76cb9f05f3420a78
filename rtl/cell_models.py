"""Copy the kit's standard-cell Verilog models without their specify blocks.

Icarus rejects the kit's ifnone edge paths. The flops take their data, clock
and reset through the delayed_* nets of their timing checks, so each such net
is tied to its pin once the specify block is gone.
"""
import re
import sys


def strip(text):
    out = []
    in_specify = False
    for line in text.splitlines():
        word = line.strip()
        if word.startswith("specify"):
            in_specify = True
            continue
        if in_specify:
            if word.startswith("endspecify"):
                in_specify = False
            continue
        out.append(line)
        declared = re.match(r"\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", line)
        if declared:
            for net in re.split(r"\s*,\s*", declared[1]):
                out.append(f"\tassign {net} = {net[len('delayed_'):]};")
    if in_specify:
        raise ValueError("specify block without endspecify")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as file:
        text = strip(file.read())
    with open(target, "w") as file:
        file.write(text)
