import re
from fnmatch import fnmatchcase

import numpy as np

from .files import MeasurementError, about, check_finite, read_lines

TOTAL = "onoise_spectrum"
# ngspice prints ten digits, so sums of squares agree to far better than this
TOLERANCE = 1e-6
# ngspice 45 prints the noise of VBIC's substrate resistance (rs) but leaves it out of the device's total and
# of onoise_spectrum, so it is left out here as well
UNCOUNTED = {"q": {"rs"}}
# the most by which the blocks may miss the nf bench's own figure
NF_TOLERANCE_DB = 0.01


def read_contributions(path):
    """The frequency and every output noise density (V/sqrt(Hz)) of a 'print all' after a .noise run
    with a summary at each point, by vector name."""
    densities = {}
    with about(path):
        for number, line in enumerate(read_lines(path), 1):
            if not line.strip():
                continue
            # the kit's compact models name their sources with spaces ("nr1_body thermal noise")
            name, equals, value = line.rpartition(" = ")
            if not equals or not name.strip():
                raise MeasurementError(f"line {number}: '{line.strip()}' is not 'name = value'")
            try:
                density = float(value)
            except ValueError:
                raise MeasurementError(f"line {number}: non-numeric value in '{line.strip()}'") from None
            if not np.isfinite(density):
                raise MeasurementError(f"line {number}: value that is not finite in '{line.strip()}'")
            # PSP prints two sources of one name (flicker), so a repeated name adds in power
            name = name.strip().lower()
            densities[name] = float(np.hypot(densities.get(name, 0.0), density))
        if "frequency" not in densities:
            raise MeasurementError("no frequency")
        if TOTAL not in densities:
            raise MeasurementError(f"no {TOTAL}, so it is not the noise plot")
        if not any(name.startswith("onoise_") and name != TOTAL for name in densities):
            raise MeasurementError("no contribution of any device (run .noise with a points-per-summary argument)")
    return densities.pop("frequency"), densities


def close(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def primitives(densities):
    """Each noisy primitive's output noise power and the powers of its own sources, which ngspice
    prints as the primitive's name, an underscore and the source."""
    powers = {name[len("onoise_"):]: density ** 2 for name, density in densities.items()
              if name.startswith("onoise_") and name != TOTAL}
    totals = [name for name in powers if not any(name.startswith(other + "_") for other in powers)]
    found = {}
    for name in totals:
        uncounted = UNCOUNTED.get(name[0], set())
        parts = {part[len(name) + 1:]: power for part, power in powers.items()
                 if part.startswith(name + "_") and part[len(name) + 1:] not in uncounted}
        if parts and not close(sum(parts.values()), powers[name]):
            raise MeasurementError(f"the sources of {name} sum to {sum(parts.values()):.6g} V^2/Hz, not its"
                                   f" {powers[name]:.6g}")
        found[name] = (powers[name], parts)
    total = densities[TOTAL] ** 2
    listed = sum(power for power, _ in found.values())
    if not close(listed, total):
        raise MeasurementError(f"the {len(found)} primitives sum to {listed:.6g} V^2/Hz, not the"
                               f" {TOTAL} {total:.6g}")
    return found


def matches(rule, device):
    if "name" in rule and not fnmatchcase(device["path"], rule["name"]):
        return False
    if "kind" in rule and device["kind"] != rule["kind"]:
        return False
    return "nets" not in rule or set(rule["nets"].split()) <= set(device["nets"])


def described(device):
    if device["kind"] is None:
        return device["path"]
    return f"{device['path']} ({device['kind']} on {' '.join(device['nets'])})"


def rule_of(device, rules):
    found = [rule for rule in rules if matches(rule, device)]
    if not found:
        raise MeasurementError(f"{described(device)} matches no block")
    if len(found) > 1:
        blocks = ", ".join(rule.get("block") or "by source" for rule in found)
        raise MeasurementError(f"{described(device)} matches {len(found)} rules ({blocks})")
    return found[0]


def owner(path, devices):
    """The device that a primitive lies in (the longest device path ahead of it) and the rest of its
    name, or the primitive itself where no device holds it."""
    holders = [device for device in devices if path == device["path"] or path.startswith(device["path"] + ".")]
    if not holders:
        return {"path": path, "kind": None, "nets": ()}, ""
    device = max(holders, key=lambda device: len(device["path"]))
    return device, path[len(device["path"]) + 1:]


def source_block(key, sources, where):
    found = [block for pattern, block in sources.items() if fnmatchcase(key, pattern)]
    if len(found) != 1:
        raise MeasurementError(f"noise source {key} of {where} matches {len(found)} of its blocks, not one")
    return found[0]


def group_noise(found, devices, rules, blocks):
    """Output noise power of each block and the block of every source. A rule names one block, or with
    'sources' splits its device's noise by source name (primitive_source)."""
    powers = dict.fromkeys(blocks, 0.0)
    mapping = []
    for device in devices:
        rule_of(device, rules)
    for name, (power, parts) in found.items():
        # flattened primitives carry their element letter ahead of the instance path
        path = re.sub(r"^[a-z]\.", "", name)
        device, rest = owner(path, devices)
        rule = rule_of(device, rules)
        if "sources" in rule:
            pieces = {f"{rest}_{part}" if rest else part: value for part, value in parts.items()} or {rest: power}
            assigned = [(key, value, source_block(key, rule["sources"], device["path"]))
                        for key, value in pieces.items()]
        else:
            assigned = [("", power, rule["block"])]
        for key, value, block in assigned:
            if block not in powers:
                raise MeasurementError(f"{described(device)} is given block '{block}', which is not listed")
            powers[block] += value
            mapping.append((name, key, block))
    return powers, mapping


def noise_budget(powers, source):
    """Each block's part of F - 1, its share, and the noise figure that it alone adds to the source's
    own noise."""
    reference = powers.get(source, 0.0)
    if reference <= 0:
        raise MeasurementError(f"no output noise from the {source} block, so there is no noise factor")
    ratio = {block: power / reference for block, power in powers.items() if block != source}
    excess = sum(ratio.values())
    if excess <= 0:
        raise MeasurementError("no noise beyond the source's own, so there are no shares")
    figures = check_finite({"f_minus_1": excess, "nf_db": 10 * np.log10(1 + excess)})
    figures["ratio"] = ratio
    figures["share"] = {block: value / excess for block, value in ratio.items()}
    figures["nf_added_db"] = {block: float(10 * np.log10(1 + value)) for block, value in ratio.items()}
    return figures
