"""Schematic devices against a flat extracted netlist: same model, nets in order
(a transistor's drain and source, and a resistor's two ends, either way round), w and l."""

import collections
import re
import sys

SIZE_TOLERANCE_UM = 0.0005
CONTROL_CARDS = (".subckt", ".ends", ".end", ".option", ".include", ".lib", ".param")
# a resistor of one of the kit's fixed widths carries its width in its name
FIXED_WIDTH = re.compile(r"__res_\w+_(\d+)p(\d+)$")


class Unreadable(Exception):
    pass


def cards(path):
    """Lines of a SPICE file with continuations joined, each with its line number."""
    try:
        with open(path, encoding="ascii") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise Unreadable(f"{path}: {e}") from e
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise Unreadable(f"{path}:{number}: a continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))
    return joined


def devices(path):
    """(model, nets, w, l) of every X device; R and C parasitics are passed over."""
    found = []
    for number, text in cards(path):
        words = text.split()
        head = words[0].lower()
        if head.startswith(CONTROL_CARDS):
            continue
        if head[0] in "rc" and len(words) >= 4:
            continue
        if head[0] != "x":
            raise Unreadable(f"{path}:{number}: cannot read '{text}'")
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = value
            else:
                positional.append(word)
        if len(positional) < 3:
            raise Unreadable(f"{path}:{number}: a device with fewer than two terminals")
        model = positional[-1]
        fixed = FIXED_WIDTH.search(model)
        if fixed and "w" not in params:
            params["w"] = f"{fixed.group(1)}.{fixed.group(2)}"
        try:
            size = tuple(float(params[k]) for k in ("w", "l"))
        except (KeyError, ValueError) as e:
            raise Unreadable(f"{path}:{number}: no readable w and l ({e})") from e
        found.append((model, tuple(positional[:-1]), size))
    if not found:
        raise Unreadable(f"{path}: no devices")
    return found


def ports(path):
    """Ports of the first .subckt card, or None where the file has none."""
    for _, text in cards(path):
        words = text.split()
        if words[0].lower() == ".subckt":
            return set(words[2:])
    return None


def merge_series(found, outside):
    """Resistors of one model and width in series through a net that is no
    port and that nothing else reaches become one, their lengths added, as
    LVS merges them. Inner nets have names of their own on either side."""
    found = list(found)
    while outside is not None:
        reach = collections.Counter(net for _, nets, _ in found for net in set(nets))
        pair = None
        for i, (model, nets, size) in enumerate(found):
            if "__res_" not in model or len(nets) < 2:
                continue
            for end in (0, 1):
                net = nets[end]
                if net in outside or reach[net] != 2:
                    continue
                j = next((j for j, d in enumerate(found) if j != i and net in d[1][:2]), None)
                if j is None:
                    continue
                other = found[j]
                if other[0] == model and other[1][2:] == nets[2:] and other[2][0] == size[0] and net not in other[1][2:]:
                    pair = (i, end, j)
                    break
            if pair:
                break
        if pair is None:
            break
        i, end, j = pair
        (model, nets, size), (_, other_nets, other_size) = found[i], found[j]
        joint = nets[end]
        far = nets[1 - end]
        other_far = other_nets[1] if other_nets[0] == joint else other_nets[0]
        merged = (model, (far, other_far) + tuple(nets[2:]), (size[0], round(size[1] + other_size[1], 6)))
        found = [d for k, d in enumerate(found) if k not in (i, j)] + [merged]
    return found


def terminals(model, nets):
    """Nets as a key: a transistor's drain and source are one kind of
    terminal, and so are a resistor's two ends."""
    if "fet" in model and len(nets) == 4:
        drain, gate, source, bulk = nets
        return (min(drain, source), gate, max(drain, source), bulk)
    if "__res_" in model and len(nets) >= 2:
        return (min(nets[:2]), max(nets[:2])) + tuple(nets[2:])
    return nets


def same_size(a, b):
    return all(abs(x - y) <= SIZE_TOLERANCE_UM for x, y in zip(a, b))


def match(schematic, extracted):
    """Returns (matched, shorted, faults). An extra device is allowed only
    with every terminal on one net, as a dummy has."""
    left = collections.defaultdict(list)
    for model, nets, size in extracted:
        left[(model, terminals(model, nets))].append(size)
    faults = []
    matched = 0
    for model, nets, size in schematic:
        sizes = left.get((model, terminals(model, nets)), [])
        hit = next((i for i, s in enumerate(sizes) if same_size(s, size)), None)
        if hit is None:
            faults.append(f"{model} on {' '.join(nets)} with w={size[0]} l={size[1]} is missing")
        else:
            sizes.pop(hit)
            matched += 1
    shorted = 0
    for (model, nets), sizes in left.items():
        for size in sizes:
            if len(set(nets)) == 1:
                shorted += 1
            else:
                faults.append(f"{model} on {' '.join(nets)} with w={size[0]} l={size[1]} is not in the schematic")
    return matched, shorted, faults


# exit 1 for a device missing or extra, 2 for an input that cannot be read
def main(argv):
    if len(argv) != 3:
        print("usage: match_devices.py SCHEMATIC EXTRACTED", file=sys.stderr)
        return 2
    try:
        outside = ports(argv[1])
        schematic = merge_series(devices(argv[1]), outside)
        extracted = merge_series(devices(argv[2]), outside)
    except Unreadable as e:
        print(f"match_devices: {e}", file=sys.stderr)
        return 2
    matched, shorted, faults = match(schematic, extracted)
    print(f"{matched} of {len(schematic)} schematic devices found on their own nets, "
          f"{shorted} shorted dummies beside them")
    for fault in faults:
        print(f"FAIL: {fault}")
    print("FAIL" if faults else "PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
