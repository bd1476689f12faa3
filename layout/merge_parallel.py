import re
import sys
from collections import OrderedDict
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


def parameters(text):
    pairs = [item.split("=", 1) for item in text.split()]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError("unreadable parameters: %s" % text)
    return OrderedDict((key.lower(), value) for key, value in pairs)


def merge(lines):
    """Transistors that share all four nets, model, W and L become one instance with m = mult = N.

    Magic writes each finger of a drawn device as its own instance. One instance with m gives the
    same current and, through mult, the same mismatch as its fingers, and ngspice evaluates one
    model instead of N. The junction areas and perimeters are summed over the fingers and shared out
    evenly, so the total junction capacitance is kept.
    """
    groups = OrderedDict()
    out = []
    for line in lines:
        found = DEVICE.match(line.strip())
        if not found:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        values = parameters(rest)
        if "m" in values or "mult" in values:
            raise ValueError("%s already carries a multiplier" % name)
        if "w" not in values or "l" not in values:
            raise ValueError("%s has no w or l" % name)
        sides = tuple(sorted((drain, source)))
        key = (model.lower(), gate, body, sides,
               tuple((k, v) for k, v in values.items() if k not in JUNCTION))
        if key not in groups:
            groups[key] = {"line": len(out), "name": name, "nets": (drain, gate, source, body),
                           "model": model, "values": values, "count": 0,
                           "junction": dict.fromkeys(JUNCTION, 0.0)}
            out.append(None)
        group = groups[key]
        group["count"] += 1

        # A finger drawn the other way round brings its drain junction to the group's source
        flipped = drain != group["nets"][0]
        for part in JUNCTION:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[part] if flipped else part
            group["junction"][part] += float(values.get(own, 0))

    for group in groups.values():
        values = OrderedDict(group["values"])
        count = group["count"]
        for part in JUNCTION:
            values[part] = "%.6g" % (group["junction"][part] / count)
        values["m"] = values["mult"] = str(count)
        out[group["line"]] = "%s %s %s %s" % (group["name"], " ".join(group["nets"]), group["model"],
                                               " ".join("%s=%s" % item for item in values.items()))
    return out


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("%s does not begin with a title line" % source)
    if not any(DEVICE.match(line.strip()) for line in lines):
        raise ValueError("%s holds no transistor" % source)
    merged = merge(lines[1:])
    title = "%s, parallel fingers merged by layout/merge_parallel.py" % lines[0]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join([title] + merged) + "\n")
    print("%s: %d transistors from %d" % (target, sum(1 for line in merged if DEVICE.match(line.strip())),
                                          sum(1 for line in lines if DEVICE.match(line.strip()))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (ValueError, OSError, IndexError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
