# ----------------------------------------------------------------------
# rebar/spec.py  primitive spec and its validation
# ----------------------------------------------------------------------

from __future__ import annotations

import math
import numbers
import re
from collections.abc import Mapping, Sequence
from dataclasses import MISSING, dataclass, fields

from rebar.tech import CONTACTED_ACTIV_NM, GRID_NM, nm

# -- kinds and devices -------------------------------------------------

KIT = "ihp-sg13g2"

KINDS         = ("simple_mirror", "cascode_mirror", "diff_pair", "unit_array", "guard_ring")
DEVICES       = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil")
MOS_DEVICES   = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS     = ("rppd", "rsil")
MATCHED_KINDS = ("simple_mirror", "cascode_mirror", "diff_pair")
PATTERNS      = ("common_centroid", "interdigitated")

# A guard ring of sg13_hv_nmos is a p+ tap ring, one of sg13_hv_pmos an
# n+ tap ring in NWell.
KIND_DEVICES = {
    "simple_mirror":  MOS_DEVICES,
    "cascode_mirror": MOS_DEVICES,
    "diff_pair":      MOS_DEVICES,
    "unit_array":     DEVICES,
    "guard_ring":     MOS_DEVICES,
}

# D marks a dummy, so it is left out of the device letters.
DUMMY   = "D"
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"

# -- kit limits in nm --------------------------------------------------

MIN_LENGTH_NM = {
    "sg13_hv_nmos": nm("Gat.a3"),
    "sg13_hv_pmos": nm("Gat.a4"),
    "rppd":         nm("Rppd.e"),
    "rsil":         nm("Rsil.f"),
}

MIN_WIDTH_NM = {
    "sg13_hv_nmos": nm("Act.a"),
    "sg13_hv_pmos": nm("Act.a"),
    "rppd":         nm("Rppd.a"),
    "rsil":         nm("Rsil.a"),
}

# Fingers narrower than the contacted Activ must sit on a 10 nm step,
# because the kit's devices lose their contacts otherwise. The row
# generator draws no dog-bone contact yet, so it refuses them all.
NARROW_FINGER_NM      = CONTACTED_ACTIV_NM
NARROW_FINGER_STEP_NM = 10

# A guard_ring's w and l are its opening. The smallest thing it can wrap is
# one finger of the narrowest drawn width at the kit's minimum length, with
# its contacts and Act.b to the ring on every side.
_ACT_SPACE = nm("Act.b")
_STRIP = nm("Cnt.c") + nm("Cnt.a") + nm("Cnt.f")
MIN_RING_OPENING_NM = {
    device: (2 * _STRIP + MIN_LENGTH_NM[device] + 2 * _ACT_SPACE,
             NARROW_FINGER_NM + 2 * _ACT_SPACE)
    for device in ("sg13_hv_nmos", "sg13_hv_pmos")
}

NAME_RULE      = re.compile(r"[a-z][a-z0-9_]*")
NAME_MAX_CHARS = 60

# A refused value is cut short in the message, because a pasted row can
# run to thousands of characters.
SHOWN_MAX_CHARS = 80

# -- upper bounds ------------------------------------------------------

# No block this library serves spans more than 1 mm. The largest cell
# today, bias_pmos_mirror, is 620 um long.
MAX_EXTENT_NM = 1_000_000

# A device line of the SPICE view is under 100 bytes, so 400 devices and
# the header keep the view under the view limit.
VIEW_LIMIT_BYTES = 50 * 1024
MAX_VIEW_DEVICES = 400

# A row is measured from kit minima alone. That length is a lower bound of
# the drawn row, so no refused spec could have been drawn within the bound.
_END_ACTIV   = nm("Cnt.c")
_STRIP_WIDTH = nm("Cnt.a")
_STRIP_GATE  = nm("Cnt.f")
_UNIT_SPACE  = nm("Act.b")
_BODY_SPACE  = nm("Gat.b")


class SpecError(ValueError):
    """A spec field that breaks a rule."""

    def __init__(self, field, value, rule):
        shown = repr(value)
        if len(shown) > SHOWN_MAX_CHARS:
            shown = f"{shown[:SHOWN_MAX_CHARS]}... ({len(shown)} characters)"
        super().__init__(f"{field} = {shown}: {rule}")
        self.field = field
        self.value = value
        self.rule = rule


# -- value helpers -----------------------------------------------------

def _is_int(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _is_number(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def _um(nm):
    return f"{nm / 1000:g} um"


def nanometres(value):
    """Length in um as whole nm, or None when it is off the 1 nm grid."""
    scaled = value * 1000
    whole = round(scaled)
    if abs(scaled - whole) < 1e-6:
        return int(whole)
    return None


def dimension_nm(field, value):
    """Positive length in um on the 5 nm grid, returned in nm."""
    if not _is_number(value):
        raise SpecError(field, value, "must be a finite number in um")
    if value <= 0:
        raise SpecError(field, value, "must be positive")
    if value > MAX_EXTENT_NM / 1000:
        raise SpecError(field, value, f"past the {_um(MAX_EXTENT_NM)} a cell may span")

    whole = nanometres(value)
    if whole is None or whole % GRID_NM:
        raise SpecError(field, value, f"off the {GRID_NM} nm grid")
    return whole


def check_count(field, value, minimum):
    """Plain int of at least minimum (bool refused)."""
    if not _is_int(value):
        raise SpecError(field, value, "must be an int")
    if value < minimum:
        raise SpecError(field, value, f"must be at least {minimum}")
    return int(value)


def as_ratio(value):
    """Ratio as a tuple of positive ints, one entry per device."""
    if isinstance(value, list):
        value = tuple(value)
    if not isinstance(value, tuple):
        raise SpecError("ratio", value, "must be a tuple of positive ints")
    if not value:
        raise SpecError("ratio", value, "must hold at least one device")
    if len(value) > len(LETTERS):
        raise SpecError("ratio", value, f"more than {len(LETTERS)} devices have no letters")
    for count in value:
        if not _is_int(count):
            raise SpecError("ratio", value, f"entry {count!r} is no int")
        if count < 1:
            raise SpecError("ratio", value, f"entry {count} is not positive")
    return tuple(int(count) for count in value)


# -- placement rows ----------------------------------------------------

def parse_row(row):
    """Row as a tuple of unit letters, from text such as 'D A B B A D'."""
    if isinstance(row, str):
        tokens = tuple(row.split())
    elif isinstance(row, Sequence):
        tokens = tuple(row)
    else:
        raise SpecError("pattern", row, "a row is text or a sequence of unit letters")

    if not tokens:
        raise SpecError("pattern", row, "the row is empty")
    for token in tokens:
        if not (isinstance(token, str) and len(token) == 1
                and (token == DUMMY or token in LETTERS)):
            raise SpecError("pattern", row, f"{token!r} is neither D nor a unit letter")
    return tokens


def _tally(tokens):
    counts = {}
    sums = {}
    for position, token in enumerate(tokens):
        if token == DUMMY:
            continue
        counts[token] = counts.get(token, 0) + 1
        sums[token] = sums.get(token, 0) + position
    return counts, sums


def unit_counts(row):
    """Units of each device letter in a row, dummies left out."""
    counts, _ = _tally(parse_row(row))
    return {letter: counts[letter] for letter in LETTERS if letter in counts}


def centroids_coincide(row):
    """True when every device of the row has the same centroid.

    Position sums are cross-multiplied in integers, so no rounding enters.
    A row without device units has no centroid and gives False.
    """
    counts, sums = _tally(parse_row(row))
    if not counts:
        return False

    first = next(iter(counts))
    return all(sums[letter] * counts[first] == sums[first] * counts[letter]
               for letter in counts)


def end_dummies(row):
    """Dummies at the left and the right end of a row."""
    tokens = parse_row(row)
    left = 0
    while left < len(tokens) and tokens[left] == DUMMY:
        left += 1
    right = 0
    while right < len(tokens) and tokens[-1 - right] == DUMMY:
        right += 1
    return left, right


def check_row(row, dummies):
    """Refuse a row without end dummies or with centroids apart."""
    check_count("dummies", dummies, 0)
    tokens = parse_row(row)

    if not unit_counts(tokens):
        raise SpecError("pattern", row, "the row holds no device units")

    left, right = end_dummies(tokens)
    if min(left, right) < dummies:
        raise SpecError("pattern", row,
                        f"the row must begin and end with at least {dummies} dummies")

    if not centroids_coincide(tokens):
        raise SpecError("pattern", row, "the centroids of the devices differ")


def check_explicit_row(text, ratio, dummies):
    """Refuse an explicit row that does not place this ratio; return its multiple."""
    tokens = parse_row(text)
    letters = LETTERS[:len(ratio)]

    for token in tokens:
        if token != DUMMY and token not in letters:
            raise SpecError("pattern", text, f"{token} is no device of ratio {ratio}")

    counts = unit_counts(tokens)
    first = counts.get(letters[0], 0)
    if first == 0 or first % ratio[0]:
        raise SpecError("pattern", text, f"unit counts {counts} do not follow ratio {ratio}")

    multiple = first // ratio[0]
    for letter, share in zip(letters, ratio):
        if counts.get(letter, 0) != multiple * share:
            raise SpecError("pattern", text,
                            f"unit counts {counts} do not follow ratio {ratio}")

    check_row(text, dummies)
    return multiple


def centroid_split(ratio):
    """Drawn units for each unit of the ratio in a common-centroid row.

    A mirror-symmetric row has one centre slot, so it holds at most one
    device with an odd count. Where two or more counts are odd, every unit
    is split in two.
    """
    return 2 if len(ratio) > 1 and sum(count % 2 for count in ratio) >= 2 else 1


# -- spec --------------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    """One layout primitive, checked in full when it is made."""

    name:    str
    kind:    str
    device:  str
    w:       float
    l:       float
    fingers: int             = 1
    ratio:   tuple[int, ...] = (1, 1)
    pattern: str             = "common_centroid"
    dummies: int             = 1
    ring:    bool            = False
    kit:     str             = KIT

    def __post_init__(self):

        # kit, name, kind and device
        if self.kit != KIT:
            raise SpecError("kit", self.kit, f"the only supported kit is {KIT}")

        if not isinstance(self.name, str) or not NAME_RULE.fullmatch(self.name):
            raise SpecError("name", self.name,
                            "a cell name is a lower-case letter followed by "
                            "lower-case letters, digits or underscores")
        if len(self.name) > NAME_MAX_CHARS:
            raise SpecError("name", self.name, f"longer than {NAME_MAX_CHARS} characters")

        if self.kind not in KINDS:
            raise SpecError("kind", self.kind, f"unknown kind, one of {', '.join(KINDS)}")
        if self.device not in DEVICES:
            raise SpecError("device", self.device,
                            f"unknown device, one of {', '.join(DEVICES)}")
        if self.device not in KIND_DEVICES[self.kind]:
            raise SpecError("device", self.device,
                            f"a {self.kind} takes only {', '.join(KIND_DEVICES[self.kind])}")

        # sizes
        w_nm = dimension_nm("w", self.w)
        l_nm = dimension_nm("l", self.l)

        if self.kind == "guard_ring":
            self._check_ring_opening(w_nm, l_nm)
        elif l_nm < MIN_LENGTH_NM[self.device]:
            raise SpecError("l", self.l, f"under the kit's minimum length "
                            f"{_um(MIN_LENGTH_NM[self.device])} for {self.device}")
        elif w_nm < MIN_WIDTH_NM[self.device]:
            raise SpecError("w", self.w, f"under the kit's minimum width "
                            f"{_um(MIN_WIDTH_NM[self.device])} for {self.device}")
        elif (self.device in MOS_DEVICES and w_nm < NARROW_FINGER_NM
                and w_nm % NARROW_FINGER_STEP_NM):
            raise SpecError("w", self.w,
                            f"a finger narrower than {_um(NARROW_FINGER_NM)} must be a "
                            f"multiple of {NARROW_FINGER_STEP_NM} nm to keep its contacts")
        elif self.device in MOS_DEVICES and w_nm < NARROW_FINGER_NM:
            raise SpecError("w", self.w,
                            f"the row generator draws fingers of {_um(NARROW_FINGER_NM)} "
                            "and wider only, because it has no dog-bone contact yet; "
                            f"use w of at least {_um(NARROW_FINGER_NM)} with fewer fingers")

        object.__setattr__(self, "w", w_nm / 1000)
        object.__setattr__(self, "l", l_nm / 1000)

        # units and their placement
        check_count("fingers", self.fingers, 1)
        if self.device in RESISTORS and self.fingers != 1:
            raise SpecError("fingers", self.fingers, f"an {self.device} unit is one straight body")

        ratio = as_ratio(self.ratio)
        object.__setattr__(self, "ratio", ratio)
        if self.kind in MATCHED_KINDS and len(ratio) < 2:
            raise SpecError("ratio", ratio, f"a {self.kind} matches at least two devices")
        if self.kind == "diff_pair" and (len(ratio) != 2 or ratio[0] != ratio[1]):
            raise SpecError("ratio", ratio, "a diff_pair takes exactly two equal entries")

        check_count("dummies", self.dummies, 0)
        if self.matched and self.dummies < 1:
            raise SpecError("dummies", self.dummies, "dummies under 1 for a matched kind")

        if not isinstance(self.pattern, str):
            raise SpecError("pattern", self.pattern,
                            f"a pattern name ({', '.join(PATTERNS)}) or an explicit row")
        if self.pattern not in PATTERNS:
            try:
                parse_row(self.pattern)
            except SpecError:
                raise SpecError("pattern", self.pattern,
                                f"neither a pattern name ({', '.join(PATTERNS)}) nor a row "
                                "of D and unit letters such as 'D A B B A D'") from None
            check_explicit_row(self.pattern, ratio, self.dummies)
        self.drawn_unit()

        if not isinstance(self.ring, bool):
            raise SpecError("ring", self.ring, "must be a bool")

        if self.kind != "guard_ring":
            self._check_row_length()
            self._check_view_devices()

    def _check_ring_opening(self, w_nm, l_nm):
        if self.ring:
            raise SpecError("ring", self.ring, "a guard_ring is itself the ring")
        least_w, least_l = MIN_RING_OPENING_NM[self.device]
        if w_nm < least_w:
            raise SpecError("w", self.w, f"a ring opening under {_um(least_w)} wide "
                            f"wraps no {self.device} unit")
        if l_nm < least_l:
            raise SpecError("l", self.l, f"a ring opening under {_um(least_l)} high "
                            f"wraps no {self.device} unit")

    def _check_row_length(self):
        w_nm, _, fingers = self.drawn_unit()
        units, dummies = self.row_units()
        bound = f"past the {_um(MAX_EXTENT_NM)} a cell may span"

        if self.device in MOS_DEVICES:
            if self.rows * w_nm > MAX_EXTENT_NM:
                raise SpecError("w", self.w, f"{self.rows} stacked rows of {_um(w_nm)} "
                                f"fingers span {_um(self.rows * w_nm)}, {bound}")
            if self.unit_length_nm(1) > MAX_EXTENT_NM:
                raise SpecError("l", self.l, f"one finger spans at least "
                                f"{_um(self.unit_length_nm(1))} along the row, {bound}")
            if self.unit_length_nm() > MAX_EXTENT_NM:
                raise SpecError("fingers", self.fingers, f"one unit of {fingers} fingers "
                                f"spans at least {_um(self.unit_length_nm())} along the "
                                f"row, {bound}")

        if self.row_length_nm(dummies) > MAX_EXTENT_NM:
            raise SpecError("dummies", self.dummies, f"{dummies} dummies span at least "
                            f"{_um(self.row_length_nm(dummies))} along the row, {bound}")

        length = self.row_length_nm()
        if length > MAX_EXTENT_NM:
            field = self._placement_field
            raise SpecError(field, getattr(self, field),
                            f"a row of {units + dummies} units, dummies included, spans at "
                            f"least {_um(length)} ({_um(self.unit_length_nm())} a unit), "
                            f"{bound}")

    @property
    def _placement_field(self):
        """The field that sets the row: the ratio of a named pattern, else the row itself."""
        return "ratio" if self.pattern in PATTERNS else "pattern"

    def _check_view_devices(self):
        devices = self.view_devices()
        if devices > MAX_VIEW_DEVICES:
            field = self._placement_field
            raise SpecError(field, getattr(self, field),
                            f"{devices} devices in the SPICE view, past the "
                            f"{MAX_VIEW_DEVICES} that keep a view under "
                            f"{VIEW_LIMIT_BYTES // 1024} KB")

    def row_units(self):
        """(device units, dummies) drawn in one row."""
        if self.pattern not in PATTERNS:
            tokens = parse_row(self.pattern)
            dummies = tokens.count(DUMMY)
            return len(tokens) - dummies, dummies
        return sum(self.ratio) * self.split, 2 * self.dummies

    def unit_length_nm(self, fingers=None):
        """Least length of one drawn unit along the row, from kit minima."""
        w_nm, l_nm, drawn_fingers = self.drawn_unit()
        if self.device in RESISTORS:
            return w_nm
        if fingers is None:
            fingers = drawn_fingers
        return (fingers * (l_nm + 2 * _STRIP_GATE) + (fingers + 1) * _STRIP_WIDTH
                + 2 * _END_ACTIV)

    def row_length_nm(self, count=None):
        """Least length of the row, or of count units of it, from kit minima."""
        if count is None:
            count = sum(self.row_units())
        space = _BODY_SPACE if self.device in RESISTORS else _UNIT_SPACE
        return count * self.unit_length_nm() + max(count - 1, 0) * space

    @property
    def rows(self):
        """Rows of units the kind stacks."""
        if self.kind == "guard_ring":
            return 0
        return 2 if self.kind == "cascode_mirror" else 1

    def view_devices(self):
        """Device lines of the SPICE view, dummies left out."""
        return self.rows * self.row_units()[0]

    @property
    def matched(self):
        """Whether the devices of this spec are placed as a matched set."""
        if self.kind in MATCHED_KINDS:
            return True
        return self.kind == "unit_array" and len(self.ratio) > 1

    @property
    def split(self):
        """Drawn units that make up one unit of the ratio."""
        if self.pattern not in PATTERNS:
            return check_explicit_row(self.pattern, self.ratio, self.dummies)
        if self.pattern == "common_centroid" and self.matched:
            return centroid_split(self.ratio)
        return 1

    def drawn_unit(self):
        """(w nm, l nm, fingers) of one drawn unit.

        A split unit keeps the device's total: a MOS unit takes a share of
        the fingers where they divide evenly, else a share of the finger
        width, and a resistor unit a share of the length in series.
        """
        split = self.split
        w_nm, l_nm = self.w_nm, self.l_nm
        if split == 1:
            return w_nm, l_nm, self.fingers
        ways_out = ("a ratio with at most one odd count, or the interdigitated pattern")

        if self.device in RESISTORS:
            part = l_nm // split
            least = MIN_LENGTH_NM[self.device]
            if l_nm % split == 0 and part % GRID_NM == 0 and part >= least:
                return w_nm, part, 1
            raise SpecError("l", self.l,
                            f"this row splits each unit into {split} in series, and l/{split} "
                            f"must be at least {_um(least)} on the {GRID_NM} nm grid; use l "
                            f"of at least {_um(split * least)} in steps of "
                            f"{split * GRID_NM} nm, {ways_out}")

        if self.fingers % split == 0:
            return w_nm, l_nm, self.fingers // split
        part = w_nm // split
        if w_nm % split == 0 and part % GRID_NM == 0 and part >= NARROW_FINGER_NM:
            return part, l_nm, self.fingers
        raise SpecError("w", self.w,
                        f"this row splits each unit into {split}, and {self.fingers} fingers "
                        f"do not divide, so w/{split} must be at least {_um(NARROW_FINGER_NM)} "
                        f"on the {GRID_NM} nm grid; use fingers in multiples of {split}, w of "
                        f"at least {_um(split * NARROW_FINGER_NM)} in steps of "
                        f"{split * GRID_NM} nm, {ways_out}")

    @property
    def w_nm(self):
        return round(self.w * 1000)

    @property
    def l_nm(self):
        return round(self.l * 1000)

    @classmethod
    def from_dict(cls, mapping):
        """Spec from one TOML table."""
        if not isinstance(mapping, Mapping):
            raise SpecError("spec", mapping, "a spec is a table of fields")

        known = [field.name for field in fields(cls)]
        for key in mapping:
            if key not in known:
                raise SpecError(key, mapping[key],
                                f"unknown key, a spec holds only {', '.join(known)}")

        for field in fields(cls):
            if field.default is MISSING and field.name not in mapping:
                raise SpecError(field.name, None, "missing from the table")

        return cls(**mapping)
