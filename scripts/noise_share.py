"""Each instance's share of the OTA's integrated output noise, from the noise2
plot that ota_noise writes as an ASCII raw file."""

import math
import os
import sys

PREFIX = "onoise_total."


def read_raw(path):
    """Names and values of a one-point real ASCII raw file."""
    with open(path) as raw:
        lines = raw.read().splitlines()
    count = None
    names = []
    values = []
    section = None
    for line in lines:
        if line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            if int(line.split(":", 1)[1]) != 1:
                raise ValueError(f"{path}: a noise summary holds one point")
        elif line.startswith("Variables:"):
            section = "names"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "names" and line.strip():
            fields = line.split()
            if len(fields) < 2:
                raise ValueError(f"{path}: unreadable variable line '{line}'")
            name = fields[1]
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
        elif section == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if count is None or len(names) != count or len(values) != count:
        raise ValueError(f"{path}: {count} variables announced, {len(names)} named, {len(values)} valued")
    return dict(zip(names, values))


def device_of(name):
    """The device path of a whole-device entry, or None for a total or one of its sources."""
    if not name.startswith(PREFIX):
        return None
    path = name[len(PREFIX):]
    if "sky130_fd_pr__" not in path.rsplit(".", 1)[-1]:
        return None
    return path


def group_of(device):
    """The DUT instance that holds a device: m.xdut.xinput.xm1_0.m... gives input."""
    parts = device.split(".")
    if len(parts) > 3 and parts[1] == "xdut":
        return parts[2][1:] if parts[2].startswith("x") else parts[2]
    return "other"


def shares(entries):
    total = entries.get("onoise_total")
    if total is None or not total > 0:
        raise ValueError("onoise_total is missing or not positive")
    power = {}
    for name, value in entries.items():
        device = device_of(name)
        if device is not None:
            group = group_of(device)
            power[group] = power.get(group, 0.0) + value * value
    summed = sum(power.values())
    if not math.isclose(summed, total * total, rel_tol=0.01):
        raise ValueError(f"the devices add up to {math.sqrt(summed):.4g} V rms against onoise_total {total:.4g}")
    return {group: 100 * p / (total * total) for group, p in power.items()}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ota_noise.raw")
    try:
        result = shares(read_raw(path))
    except (OSError, ValueError) as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    # instances under 0.1 % are summed into one figure
    rest = 0.0
    for group, share in sorted(result.items(), key=lambda item: -item[1]):
        if group != "other" and share >= 0.1:
            print(f"noise_share_{group}_pct = {share:.3f}")
        else:
            rest += share
    print(f"noise_share_rest_pct = {rest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
