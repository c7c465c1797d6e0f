"""Output noise integrated from an ngspice .noise spectrum."""

import math

import numpy as np

BAND = (10.0, 100e3)


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and density columns of a wrdata file (frequency, V/sqrt(Hz))."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise NoiseError(f"{path}:{number}: not numbers: {line.strip()}") from None
            if len(values) < 2:
                raise NoiseError(f"{path}:{number}: needs frequency and density")
            rows.append(values[:2])
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def _segment(f1, f2, s1, s2):
    """Integral of a power law through (f1, s1) and (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def _at(freq, psd, f):
    """Power-law interpolation of the spectrum at f."""
    k = int(np.searchsorted(freq, f))
    if k < len(freq) and freq[k] == f:
        return psd[k]
    f1, f2, s1, s2 = freq[k - 1], freq[k], psd[k - 1], psd[k]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
    return s1 * (f / f1) ** (math.log(s2 / s1) / math.log(f2 / f1))


def integrated_rms(freq, density, band=BAND):
    """RMS noise over band from a density in V/sqrt(Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if freq.shape != density.shape or freq.ndim != 1:
        raise NoiseError("frequency and density differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds a value that is not finite")
    if np.any(density < 0):
        raise NoiseError("negative noise density")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if freq[0] > low or freq[-1] < high:
        raise NoiseError(f"spectrum {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    psd = density ** 2
    inside = (freq > low) & (freq < high)
    points_f = np.concatenate(([low], freq[inside], [high]))
    points_s = np.concatenate(([_at(freq, psd, low)], psd[inside], [_at(freq, psd, high)]))

    total = sum(_segment(points_f[k], points_f[k + 1], points_s[k], points_s[k + 1])
                for k in range(len(points_f) - 1))
    return math.sqrt(total)


# Per-device noise from the summary of `noise ... 1`

TOTAL = "onoise_total"

# fold sinks and top mirror, by gate net and channel nets of the flat core
FOLD_AND_MIRROR = {
    "xsink_m": ("xamp_nfold", ("xamp_fold_m", "vss")),
    "xsink_o": ("xamp_nfold", ("xamp_fold_o", "vss")),
    "xtop_m": ("xamp_mirror", ("vin", "xamp_mirror")),
    "xtop_o": ("xamp_mirror", ("vin", "gate")),
}


def read_summary(path, tolerance=0.01):
    """onoise_total in V rms and the output noise power of every named source in V^2.

    Reads `print all` of the integrated noise plot. Sources are keyed by the entry
    name after `onoise_total_`. Entries of one name add, aggregates are left out,
    and the named sources must give back onoise_total within tolerance.
    """
    total = None
    powers = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, word = line.rstrip("\n").rpartition(" = ")
            name = name.strip()
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not equals or not name or not math.isfinite(value) or value < 0:
                raise NoiseError(f"{path}:{number}: not a noise entry: {line.strip()}")
            if name == TOTAL:
                if total is not None:
                    raise NoiseError(f"{path}:{number}: {TOTAL} given twice")
                total = value
            elif name.startswith(TOTAL + "_"):
                key = name[len(TOTAL) + 1:]
                powers[key] = powers.get(key, 0.0) + value ** 2
    if total is None:
        raise NoiseError(f"{path}: no {TOTAL}")

    # An aggregate is an entry that other entries extend by _<source>. Source
    # names hold no dot, so only underscores after the last dot are tried.
    aggregates = set()
    for key in powers:
        for position in range(key.rfind(".") + 1, len(key)):
            if key[position] == "_":
                aggregates.add(key[:position])
    sources = {key: power for key, power in powers.items() if key not in aggregates}
    if not sources:
        raise NoiseError(f"{path}: no named noise sources")

    rss = math.sqrt(sum(sources.values()))
    if abs(rss - total) > tolerance * total:
        raise NoiseError(f"{path}: named sources give {rss:.4g} V rms, {TOTAL} is {total:.4g}")
    return total, sources


def _logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_netlist(path, cell):
    """Leaf instances of cell as (instance path, nets, model), lower case.

    The hierarchy is flattened the way extraction names it: instance paths join
    with dots (xamp.xsink_m) and inner nets with underscores (xamp_fold_m). Nets
    of cell's own ports keep their names.
    """
    cells = {}
    current = None
    for line in _logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise NoiseError(f"{path}: bad .subckt line: {line}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = cells[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = []
            for word in words[1:]:
                if "=" in word or word == "params:":
                    break
                positional.append(word)
            if not positional:
                raise NoiseError(f"{path}: instance without a model: {line}")
            current[1].append((words[0], positional[:-1], positional[-1]))

    if cell.lower() not in cells:
        raise NoiseError(f"{path}: no subcircuit {cell}")
    leaves = []

    def flatten(name, nets, prefix):
        for instance, pins, model in cells[name][1]:
            actual = [nets.get(pin, pin if pin == "0" else "_".join(prefix + [pin])) for pin in pins]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(actual):
                    raise NoiseError(f"{path}: {instance} gives {len(actual)} nets to {model} of {len(ports)} ports")
                flatten(model, dict(zip(ports, actual)), prefix + [instance])
            else:
                leaves.append((".".join(prefix + [instance]), actual, model))

    ports = cells[cell.lower()][0]
    flatten(cell.lower(), {port: port for port in ports}, [])
    return leaves


def role_devices(leaves, roles):
    """Instance paths of every leaf of each role, a role being (gate net, channel nets).

    The channel matches either way round, so swapped drain and source and the
    fingers of a split device are all found.
    """
    found = {role: [] for role in roles}
    for path, nets, _ in leaves:
        if len(nets) < 3:
            continue
        drain, gate, source = nets[:3]
        for role, (role_gate, channel) in roles.items():
            if gate == role_gate and sorted((drain, source)) == sorted(channel):
                found[role].append(path)
    missing = [role for role, paths in found.items() if not paths]
    if missing:
        raise NoiseError("no device found for " + ", ".join(missing))
    return found


def device_power(sources, path):
    """Output noise power in V^2 of the named sources of the device at instance path."""
    prefix = path.lower() + "."
    powers = [power for key, power in sources.items() if key.partition(".")[2].startswith(prefix)]
    if not powers:
        raise NoiseError(f"no noise entries for {path}")
    return sum(powers)


def share_pct(summary, netlist, cell, instance, roles=FOLD_AND_MIRROR):
    """Share in percent of the output noise power made by every device of roles.

    The devices are found in netlist's cell, which sits at instance (a dotted
    path) in the deck that wrote summary.
    """
    total, sources = read_summary(summary)
    devices = role_devices(read_netlist(netlist, cell), roles)
    power = sum(device_power(sources, f"{instance}.{path}") for paths in devices.values() for path in paths)
    return 100 * power / total ** 2
