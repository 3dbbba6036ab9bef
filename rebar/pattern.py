# ----------------------------------------------------------------------
# rebar/pattern.py  placement rows with end dummies
# ----------------------------------------------------------------------

from __future__ import annotations

from rebar.spec import (
    DUMMY,
    LETTERS,
    Spec,
    SpecError,
    as_ratio,
    centroid_split,
    centroids_coincide,
    check_count,
    check_row,
    parse_row,
    unit_counts,
)

__all__ = [
    "centroids_coincide",
    "check_row",
    "common_centroid",
    "interdigitated",
    "placement",
    "unit_counts",
]


def _spread(counts):
    """One row holding counts[k] units of device k, spread evenly.

    Devices with the fewest units claim their slots first, so a single
    unit lands in the middle. Each unit takes the free slot nearest its
    ideal position ((2 i + 1) size / (2 count) - 1/2), the lower slot on
    a tie. Distances are scaled by 2 count to stay in integers.
    """
    size = sum(counts)
    slots = [None] * size
    order = sorted(range(len(counts)), key=lambda device: (counts[device], device))

    for device in order:
        count = counts[device]
        for unit in range(count):
            target = (2 * unit + 1) * size - count
            free = [slot for slot in range(size) if slots[slot] is None]
            best = min(free, key=lambda slot: (abs(2 * count * slot - target), slot))
            slots[best] = LETTERS[device]

    return tuple(slots)


def common_centroid(ratio, dummies):
    """Mirror-symmetric row for a ratio, dummies at both ends.

    The one device with an odd count takes the centre slot. Where two or
    more counts are odd, the row places two split units for each unit.
    """
    ratio = as_ratio(ratio)
    ends = (DUMMY,) * check_count("dummies", dummies, 0)

    if len(ratio) == 1:
        return ends + (LETTERS[0],) * ratio[0] + ends

    counts = tuple(count * centroid_split(ratio) for count in ratio)
    centre = tuple(LETTERS[device] for device, count in enumerate(counts) if count % 2)
    left = _spread(tuple(count // 2 for count in counts))
    return ends + left + centre + left[::-1] + ends


def interdigitated(ratio, dummies):
    """Weighted round-robin row, dummies at both ends."""
    ratio = as_ratio(ratio)
    ends = (DUMMY,) * check_count("dummies", dummies, 0)

    total = sum(ratio)
    credit = [0] * len(ratio)
    units = []
    for _ in range(total):
        for device, count in enumerate(ratio):
            credit[device] += count
        pick = max(range(len(ratio)), key=lambda device: (credit[device], -device))
        credit[pick] -= total
        units.append(LETTERS[pick])

    return ends + tuple(units) + ends


def placement(spec):
    """Row of unit letters for a spec."""
    if not isinstance(spec, Spec):
        raise SpecError("spec", spec, "placement needs a Spec")

    if spec.pattern == "common_centroid":
        return common_centroid(spec.ratio, spec.dummies)
    if spec.pattern == "interdigitated":
        return interdigitated(spec.ratio, spec.dummies)
    return parse_row(spec.pattern)
