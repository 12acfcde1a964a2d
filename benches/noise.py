# ============================================================================
# noise.py
# Five largest LP noise contributors of noise.sp
# ============================================================================

"""Post script of benches/noise.sp; Python standard library only.

Reads noise_contributions.raw from the run folder ($SIGNOFF_DIR, or the
first argument): the ASCII raw file of ngspice's noise2 plot, one point,
with onoise_total and each noise generator's integral,
onoise_total_DEVICE_GENERATOR, in A rms through the bench's 1 ohm HLP.

A device is a name that extends no other name by '_'; its generators are
the names that extend it. Each device's power is the sum of its
generators' squares. ngspice 45 also writes a device-level vector,
onoise_total_DEVICE, but for OSDI devices (PSP103, r3_cmc) it reads up to
2.4 times the root sum of the device's generators and of its own
density's integral, so it is used only for a device without generators.
The devices must add up to onoise_total within 0.1 %.

Figures, largest first, equal values in name order:
  contributor_1_a ...   device rms, A
  contributor_1_pct     its share of the output noise power, %
and for each a line without '=' that names the device, as ngspice does:
  contributor 1: n.xdut.xloop.xmnibp.nsg13_hv_nmos

A missing file, a garbled line, no onoise_total or devices that do not
add up to it exits 1 with a one-line reason on stderr.
"""

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402  (benches/post.py, beside this script)

# ============================================================================
# Constants
# ============================================================================

RAW        = "noise_contributions.raw"
TOTAL      = "onoise_total"
COUNT      = 5                  # contributors printed
CONSISTENT = 1e-3               # devices against onoise_total, relative
VARIABLE   = re.compile(r"^\t(\d+)\t(.+)\t(\S+)$")
OUTPUT     = re.compile(r"^v\((onoise_total.*)\)$")


class NoiseError(RuntimeError):
    """An input that cannot give the figures."""


# ============================================================================
# Raw file
# ============================================================================

def read_raw(path):
    """[(name, value)] of one ASCII raw file of one point, names as written."""
    lines = post.read_lines(path, NoiseError)
    if "Variables:" not in lines or "Values:" not in lines:
        raise NoiseError(f"{path}: no Variables or Values section")
    names_at = lines.index("Variables:") + 1
    values_at = lines.index("Values:") + 1
    header = {}
    for number, line in enumerate(lines[:names_at - 1], 1):
        key, colon, value = line.partition(":")
        if not colon:
            raise NoiseError(f"{path}:{number}: garbled header line '{line}'")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no readable variable or point count") from error
    if points != 1:
        raise NoiseError(f"{path}: {points} points, not the one of an integrated noise plot")

    # names: index, name, type, tab-separated; names may hold spaces
    names = []
    for number, line in enumerate(lines[names_at:values_at - 1], names_at + 1):
        match = VARIABLE.match(line)
        if not match or int(match.group(1)) != len(names):
            raise NoiseError(f"{path}:{number}: garbled variable line '{line.strip()}'")
        names.append(match.group(2))

    # values: the point's index before the first, then one a line
    values = []
    for number, line in enumerate(lines[values_at:], values_at + 1):
        if not line.strip():
            continue
        fields = line.split()
        if not values and len(fields) == 2 and fields[0] == "0":
            fields = fields[1:]
        if len(fields) != 1:
            raise NoiseError(f"{path}:{number}: garbled value line '{line.strip()}'")
        values.append(post.number(fields[0], f"{path}:{number}: garbled value line", NoiseError))
    if len(names) != count or len(values) != count:
        raise NoiseError(f"{path}: {len(names)} names and {len(values)} values "
                         f"for {count} variables")
    return list(zip(names, values))


# ============================================================================
# Devices
# ============================================================================

def device_of(name, known):
    """The shortest name in known that name extends by '_', or name itself."""
    for index, character in enumerate(name):
        if character == "_" and name[:index] in known:
            return name[:index]
    return name


def devices(entries):
    """{device: rms} and onoise_total from (name, value) entries of the raw file."""
    outputs = []
    for name, value in entries:
        match = OUTPUT.match(name)
        if match:
            outputs.append((match.group(1), value))
    totals = [value for name, value in outputs if name == TOTAL]
    if len(totals) != 1:
        raise NoiseError(f"{len(totals)} {TOTAL} vectors, not one")
    total = totals[0]
    if not total > 0:
        raise NoiseError(f"{TOTAL} = {total:g} is not above zero")
    prefix = TOTAL + "_"
    parts = [(name[len(prefix):], value) for name, value in outputs if name.startswith(prefix)]
    if not parts:
        raise NoiseError("no noise generator: .noise ran without a summary")
    known = {name for name, _ in parts}
    own, generators = {}, {}
    for name, value in parts:
        device = device_of(name, known)
        if device == name:
            own[name] = value
        else:
            generators.setdefault(device, []).append(value)
    found = {}
    for device, value in own.items():
        if device in generators:
            found[device] = math.sqrt(sum(part * part for part in generators[device]))
        else:
            found[device] = value
    summed = math.sqrt(sum(value * value for value in found.values()))
    if abs(summed - total) > CONSISTENT * total:
        raise NoiseError(f"devices add up to {summed:.6g} A, {TOTAL} is {total:.6g} A")
    return found, total


def largest(found, count=COUNT):
    """The count largest (device, rms), largest first, equal values in name order."""
    return sorted(found.items(), key=lambda item: (-item[1], item[0]))[:count]


# ============================================================================
# Run folder
# ============================================================================

def measure(folder):
    """Lines to print for one run folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise NoiseError(f"{folder}: no such folder")
    found, total = devices(read_raw(folder / RAW))
    lines = []
    for rank, (name, rms) in enumerate(largest(found), 1):
        lines.append(f"contributor {rank}: {name}")
        lines.append(f"contributor_{rank}_a = {rms:.6g}")
        lines.append(f"contributor_{rank}_pct = {100 * (rms / total) ** 2:.6g}")
    return lines


def main(arguments):
    return post.main("noise.py", measure, NoiseError, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
