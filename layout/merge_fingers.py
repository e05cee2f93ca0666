import re
import sys
from collections import Counter
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SIZES = ("w", "ad", "as", "pd", "ps")
USAGE = "usage: python3 layout/merge_fingers.py EXTRACTED SCHEMATIC CELL OUT"


class NetlistError(ValueError):
    pass


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before the first line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, cell):
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"expected one .subckt {cell}, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start], lines[start + 1:end]
    raise NetlistError(f".subckt {cell} has no .ends")


def instances(schematic, cell):
    _, body = subckt_body(schematic, cell)
    return [line.split()[0] for line in body if line[0] in "xX"]


def dotted(net, names):
    for name in names:
        if net.lower().startswith(name.lower() + "_"):
            return net[:len(name)] + "." + net[len(name) + 1:]
    return net


# parsing

def split_device(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words[len(positional):]:
        if "=" not in word:
            raise NetlistError(f"parameter list broken in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return positional, params


def is_transistor(positional, params):
    return positional[0][0] in "xX" and len(positional) == 6 and "w" in params and "l" in params


# merging

def merge(body, names):
    groups = {}
    order = []
    others = []
    dummies = 0
    for line in body:
        positional, params = split_device(line)
        if positional[0][0] in "cCrR" and len(positional) == 4:
            number(positional[3])
            others.append([positional[0]] + [dotted(net, names) for net in positional[1:3]] + positional[3:]
                          + [f"{key}={value}" for key, value in params.items()])
            continue
        if not is_transistor(positional, params):
            raise NetlistError(f"unexpected element: {line}")

        drain, gate, source, bulk = (dotted(net, names) for net in positional[1:5])
        model = positional[5]
        if number(params.get("m", "1")) != 1:
            raise NetlistError(f"a finger with m: {line}")
        # every terminal on one net: a dummy that carries nothing
        if len({drain, gate, source, bulk}) == 1:
            dummies += 1
            continue

        rest = tuple(sorted((key, value) for key, value in params.items() if key not in SIZES + ("m",)))
        key = (model, gate, bulk, frozenset((drain, source)), number(params["w"]), rest)
        if key not in groups:
            groups[key] = {"fingers": [], "rest": rest, "model": model, "gate": gate, "bulk": bulk,
                           "w": params["w"]}
            order.append(key)
        groups[key]["fingers"].append((drain, source, params))

    devices = [combine(groups[key]) for key in order]
    return devices, others, dummies


def combine(group):
    orientations = Counter((drain, source) for drain, source, _ in group["fingers"])
    drain, source = orientations.most_common(1)[0][0]
    areas = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    for finger_drain, _, params in group["fingers"]:
        flipped = finger_drain != drain
        areas["ad"] += number(params.get("as" if flipped else "ad", "0"))
        areas["as"] += number(params.get("ad" if flipped else "as", "0"))
        areas["pd"] += number(params.get("ps" if flipped else "pd", "0"))
        areas["ps"] += number(params.get("pd" if flipped else "ps", "0"))
    count = len(group["fingers"])
    return {"nodes": (drain, group["gate"], source, group["bulk"]), "model": group["model"], "w": group["w"],
            "areas": {key: value / count for key, value in areas.items()}, "m": count, "rest": group["rest"]}


# writing

def write(header, devices, others):
    cell = header.split()[1]
    lines = [f"* {cell}, extracted by Magic, fingers merged", header]
    for index, device in enumerate(devices):
        areas = " ".join(f"{key}={value:.9g}" for key, value in device["areas"].items())
        rest = " ".join(f"{key}={value}" for key, value in device["rest"])
        lines.append(f"X{index} {' '.join(device['nodes'])} {device['model']} w={device['w']} {rest} {areas} "
                     f"m={device['m']}")
    lines += [" ".join(words) for words in others]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(extracted, schematic, cell, out):
    names = instances(Path(schematic).read_text(), cell)
    header, body = subckt_body(Path(extracted).read_text(), cell)
    devices, others, dummies = merge(body, names)
    if not devices:
        raise NetlistError(f"{extracted} holds no transistor")
    Path(out).write_text(write(header, devices, others))
    fingers = sum(device["m"] for device in devices)
    print(f"{cell}: {fingers} fingers merged into {len(devices)} devices, {dummies} shorted dummies dropped, "
          f"{len(others)} capacitors and resistors kept -> {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(USAGE)
    try:
        main(*sys.argv[1:])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
