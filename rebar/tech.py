# ----------------------------------------------------------------------
# rebar/tech.py  IHP SG13G2 rule values and layer names
# ----------------------------------------------------------------------

from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from types import MappingProxyType

GRID_NM = 5


# ----------------------------------------------------------------------
# Layout rules
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    value: float
    section: str
    description: str
    unit: str = "um"


# Rule names, values and sections follow "IHP SG13G2 Open Source Layout
# Rules", Rev. 0.4, sections 5.1 to 5.20, 6.2, 6.3 and 7.2.2. That document
# writes the Metal2 to Metal5 rules as Mn.x (5.17) and the Via2 to Via4
# rules as Vn.x (5.20). They are listed here once per layer under the
# names the kit's DRC deck reports (M2.b, V3.a and so on).
# Density rules are left out because they hold for a whole chip, never
# for a cell. Areas carry the unit um2 and have no nm() value.
_UM2 = "um2"

_TABLE = (
    # NWell
    ("NW.a",    0.62,  "um", "5.1",  "Min. NWell width"),
    ("NW.b",    0.62,  "um", "5.1",  "Min. NWell space or notch (same net)"),
    ("NW.b1",   1.80,  "um", "5.1",  "Min. PWell width between NWell regions (different net)"),
    ("NW.c",    0.31,  "um", "5.1",  "Min. NWell enclosure of P+Activ not inside ThickGateOx"),
    ("NW.c1",   0.62,  "um", "5.1",  "Min. NWell enclosure of P+Activ inside ThickGateOx"),
    ("NW.d",    0.31,  "um", "5.1",  "Min. NWell space to external N+Activ not inside ThickGateOx"),
    ("NW.d1",   0.62,  "um", "5.1",  "Min. NWell space to external N+Activ inside ThickGateOx"),
    ("NW.e",    0.24,  "um", "5.1",  "Min. NWell enclosure of NWell tie in N+Activ not inside ThickGateOx"),
    ("NW.e1",   0.62,  "um", "5.1",  "Min. NWell enclosure of NWell tie in N+Activ inside ThickGateOx"),
    ("NW.f",    0.24,  "um", "5.1",  "Min. NWell space to substrate tie in P+Activ not inside ThickGateOx"),
    ("NW.f1",   0.62,  "um", "5.1",  "Min. NWell space to substrate tie in P+Activ inside ThickGateOx"),

    # Activ
    ("Act.a",   0.15,  "um", "5.5",  "Min. Activ width"),
    ("Act.b",   0.21,  "um", "5.5",  "Min. Activ space or notch"),
    ("Act.c",   0.23,  "um", "5.5",  "Min. Activ drain/source extension"),
    ("Act.d",   0.122, _UM2, "5.5",  "Min. Activ area"),
    ("Act.e",   0.15,  _UM2, "5.5",  "Min. Activ enclosed area"),

    # ThickGateOx
    ("TGO.a",   0.27,  "um", "5.7",  "Min. ThickGateOx extension over Activ"),
    ("TGO.b",   0.27,  "um", "5.7",  "Min. space between ThickGateOx and Activ outside thick gate oxide"),
    ("TGO.c",   0.34,  "um", "5.7",  "Min. ThickGateOx extension over GatPoly over Activ"),
    ("TGO.d",   0.34,  "um", "5.7",  "Min. space between ThickGateOx and GatPoly over Activ outside it"),
    ("TGO.e",   0.86,  "um", "5.7",  "Min. ThickGateOx space (merged if less)"),
    ("TGO.f",   0.86,  "um", "5.7",  "Min. ThickGateOx width"),

    # GatPoly
    ("Gat.a",   0.13,  "um", "5.8",  "Min. GatPoly width"),
    ("Gat.a1",  0.13,  "um", "5.8",  "Min. GatPoly width for channel length of 1.2 V NFET"),
    ("Gat.a2",  0.13,  "um", "5.8",  "Min. GatPoly width for channel length of 1.2 V PFET"),
    ("Gat.a3",  0.45,  "um", "5.8",  "Min. GatPoly width for channel length of 3.3 V NFET"),
    ("Gat.a4",  0.40,  "um", "5.8",  "Min. GatPoly width for channel length of 3.3 V PFET"),
    ("Gat.b",   0.18,  "um", "5.8",  "Min. GatPoly space or notch"),
    ("Gat.b1",  0.25,  "um", "5.8",  "Min. space between unrelated 3.3 V GatPoly over Activ"),
    ("Gat.c",   0.18,  "um", "5.8",  "Min. GatPoly extension over Activ (end cap)"),
    ("Gat.d",   0.07,  "um", "5.8",  "Min. GatPoly space to Activ"),
    ("Gat.e",   0.09,  _UM2, "5.8",  "Min. GatPoly area"),
    ("Gat.g",   0.16,  "um", "5.8",  "Min. GatPoly width of 45-degree bends longer than 0.39 um"),

    # pSD
    ("pSD.a",   0.31,  "um", "5.10", "Min. pSD width"),
    ("pSD.b",   0.31,  "um", "5.10", "Min. pSD space or notch"),
    ("pSD.c",   0.18,  "um", "5.10", "Min. pSD enclosure of P+Activ in NWell"),
    ("pSD.c1",  0.03,  "um", "5.10", "Min. pSD enclosure of P+Activ in PWell"),
    ("pSD.d",   0.18,  "um", "5.10", "Min. pSD space to unrelated N+Activ in PWell"),
    ("pSD.d1",  0.03,  "um", "5.10", "Min. pSD space to N+Activ in NWell"),
    ("pSD.e",   0.30,  "um", "5.10", "Min. pSD overlap of Activ in an abutted substrate tie"),
    ("pSD.f",   0.30,  "um", "5.10", "Min. Activ extension over pSD in an abutted NWell tie"),
    ("pSD.g",   0.09,  _UM2, "5.10", "Min. N+Activ or P+Activ area of an abutted tie"),
    ("pSD.i",   0.30,  "um", "5.10", "Min. pSD enclosure of PFET gate not inside ThickGateOx"),
    ("pSD.i1",  0.40,  "um", "5.10", "Min. pSD enclosure of PFET gate inside ThickGateOx"),
    ("pSD.j",   0.30,  "um", "5.10", "Min. pSD space to NFET gate not inside ThickGateOx"),
    ("pSD.j1",  0.40,  "um", "5.10", "Min. pSD space to NFET gate inside ThickGateOx"),
    ("pSD.k",   0.25,  _UM2, "5.10", "Min. pSD area"),
    ("pSD.l",   0.25,  _UM2, "5.10", "Min. pSD enclosed area"),
    ("pSD.m",   0.18,  "um", "5.10", "Min. pSD space to n-type poly resistors"),
    ("pSD.n",   0.18,  "um", "5.10", "Min. pSD enclosure of p-type poly resistors"),

    # nSD:block
    ("nSDB.a",  0.31,  "um", "5.11", "Min. nSD:block width"),
    ("nSDB.b",  0.31,  "um", "5.11", "Min. nSD:block space or notch"),
    ("nSDB.c",  0.31,  "um", "5.11", "Min. nSD:block space to pSD"),
    ("nSDB.e",  0.0,   "um", "5.11", "Min. nSD:block space to Cont"),

    # EXTBlock
    ("EXTB.a",  0.31,  "um", "5.12", "Min. EXTBlock width"),
    ("EXTB.b",  0.31,  "um", "5.12", "Min. EXTBlock space or notch"),
    ("EXTB.c",  0.31,  "um", "5.12", "Min. EXTBlock space to pSD"),

    # SalBlock
    ("Sal.a",   0.42,  "um", "5.13", "Min. SalBlock width"),
    ("Sal.b",   0.42,  "um", "5.13", "Min. SalBlock space or notch"),
    ("Sal.c",   0.20,  "um", "5.13", "Min. SalBlock extension over Activ or GatPoly"),
    ("Sal.d",   0.20,  "um", "5.13", "Min. SalBlock space to unrelated Activ or GatPoly"),
    ("Sal.e",   0.20,  "um", "5.13", "Min. SalBlock space to Cont"),

    # Cont
    ("Cnt.a",   0.16,  "um", "5.14", "Min. and max. Cont width"),
    ("Cnt.b",   0.18,  "um", "5.14", "Min. Cont space"),
    ("Cnt.b1",  0.20,  "um", "5.14", "Min. Cont space in arrays above 4 rows and 4 columns"),
    ("Cnt.c",   0.07,  "um", "5.14", "Min. Activ enclosure of Cont"),
    ("Cnt.d",   0.07,  "um", "5.14", "Min. GatPoly enclosure of Cont"),
    ("Cnt.e",   0.14,  "um", "5.14", "Min. Cont on GatPoly space to Activ"),
    ("Cnt.f",   0.11,  "um", "5.14", "Min. Cont on Activ space to GatPoly"),
    ("Cnt.g1",  0.09,  "um", "5.14", "Min. pSD space to Cont on nSD-Activ"),
    ("Cnt.g2",  0.09,  "um", "5.14", "Min. pSD overlap of Cont on pSD-Activ"),

    # ContBar
    ("CntB.a",  0.16,  "um", "5.15", "Min. and max. ContBar width"),
    ("CntB.a1", 0.34,  "um", "5.15", "Min. ContBar length"),
    ("CntB.b",  0.28,  "um", "5.15", "Min. ContBar space"),
    ("CntB.b1", 0.36,  "um", "5.15", "Min. ContBar space with common run above 5 um"),
    ("CntB.b2", 0.22,  "um", "5.15", "Min. ContBar space to Cont"),
    ("CntB.c",  0.07,  "um", "5.15", "Min. Activ enclosure of ContBar"),
    ("CntB.d",  0.07,  "um", "5.15", "Min. GatPoly enclosure of ContBar"),
    ("CntB.e",  0.14,  "um", "5.15", "Min. ContBar on GatPoly space to Activ"),
    ("CntB.f",  0.11,  "um", "5.15", "Min. ContBar on Activ space to GatPoly"),
    ("CntB.g1", 0.09,  "um", "5.15", "Min. pSD space to ContBar on nSD-Activ"),
    ("CntB.g2", 0.09,  "um", "5.15", "Min. pSD overlap of ContBar on pSD-Activ"),
    ("CntB.h1", 0.05,  "um", "5.15", "Min. Metal1 enclosure of ContBar"),

    # Metal1
    ("M1.a",    0.16,  "um", "5.16", "Min. Metal1 width"),
    ("M1.b",    0.18,  "um", "5.16", "Min. Metal1 space or notch"),
    ("M1.c",    0.0,   "um", "5.16", "Min. Metal1 enclosure of Cont"),
    ("M1.c1",   0.05,  "um", "5.16", "Min. Metal1 endcap enclosure of Cont"),
    ("M1.d",    0.09,  _UM2, "5.16", "Min. Metal1 area"),
    ("M1.e",    0.22,  "um", "5.16", "Min. Metal1 space beside lines wider than 0.3 um over a run above 1 um"),
    ("M1.f",    0.60,  "um", "5.16", "Min. Metal1 space beside lines wider than 10 um over a run above 10 um"),
    ("M1.g",    0.20,  "um", "5.16", "Min. Metal1 width of 45-degree bends longer than 0.5 um"),
    ("M1.i",    0.22,  "um", "5.16", "Min. Metal1 space where one line is bent by 45 degrees"),
)

# Metal2 to Metal5 share one table, and so do Via2 to Via4.
_METAL_N = (
    ("a",  0.20,  "um", "Min. Metal{n} width"),
    ("b",  0.21,  "um", "Min. Metal{n} space or notch"),
    ("c",  0.005, "um", "Min. Metal{n} enclosure of Via{below}"),
    ("c1", 0.05,  "um", "Min. Metal{n} endcap enclosure of Via{below}"),
    ("d",  0.144, _UM2, "Min. Metal{n} area"),
    ("e",  0.24,  "um", "Min. Metal{n} space beside lines wider than 0.39 um over a run above 1 um"),
    ("f",  0.60,  "um", "Min. Metal{n} space beside lines wider than 10 um over a run above 10 um"),
    ("g",  0.24,  "um", "Min. Metal{n} width of 45-degree bends longer than 0.5 um"),
    ("i",  0.24,  "um", "Min. Metal{n} space where one line is bent by 45 degrees"),
)

_VIA_N = (
    ("a",  0.19,  "Min. and max. Via{n} width"),
    ("b",  0.22,  "Min. Via{n} space"),
    ("b1", 0.29,  "Min. Via{n} space in arrays above 3 rows and 3 columns"),
    ("c",  0.005, "Min. Metal{n} enclosure of Via{n}"),
    ("c1", 0.05,  "Min. Metal{n} endcap enclosure of Via{n}"),
)

_TABLE_TAIL = (
    # Via1
    ("V1.a",    0.19,  "um", "5.19", "Min. and max. Via1 width"),
    ("V1.b",    0.22,  "um", "5.19", "Min. Via1 space"),
    ("V1.b1",   0.29,  "um", "5.19", "Min. Via1 space in arrays above 3 rows and 3 columns"),
    ("V1.c",    0.01,  "um", "5.19", "Min. Metal1 enclosure of Via1"),
    ("V1.c1",   0.05,  "um", "5.19", "Min. Metal1 endcap enclosure of Via1"),

    # rsil resistor
    ("Rsil.a",  0.50,  "um", "6.2",  "Min. GatPoly width"),
    ("Rsil.b",  0.12,  "um", "6.2",  "Min. RES space to Cont"),
    ("Rsil.c",  0.0,   "um", "6.2",  "Min. RES extension over GatPoly"),
    ("Rsil.d",  0.18,  "um", "6.2",  "Min. pSD space to GatPoly"),
    ("Rsil.e",  0.18,  "um", "6.2",  "Min. EXTBlock enclosure of GatPoly"),
    ("Rsil.f",  0.50,  "um", "6.2",  "Min. RES length"),

    # rppd resistor
    ("Rppd.a",  0.50,  "um", "6.3",  "Min. GatPoly width"),
    ("Rppd.b",  0.18,  "um", "6.3",  "Min. pSD enclosure of GatPoly"),
    ("Rppd.c",  0.20,  "um", "6.3",  "Min. and max. SalBlock space to Cont"),
    ("Rppd.d",  0.18,  "um", "6.3",  "Min. EXTBlock enclosure of GatPoly"),
    ("Rppd.e",  0.50,  "um", "6.3",  "Min. SalBlock length"),

    # latch-up ties
    ("LU.a",    20.0,  "um", "7.2.2", "Max. space from P+Activ in NWell to an nSD-NWell tie"),
    ("LU.b",    20.0,  "um", "7.2.2", "Max. space from N+Activ in PWell to a pSD-PWell tie"),
    ("LU.c",    6.0,   "um", "7.2.2", "Max. extension of an abutted NWell tie beyond Cont"),
    ("LU.c1",   6.0,   "um", "7.2.2", "Max. extension of an abutted substrate tie beyond Cont"),
    ("LU.d",    6.0,   "um", "7.2.2", "Max. extension of NWell tie Activ beyond Cont"),
    ("LU.d1",   6.0,   "um", "7.2.2", "Max. extension of substrate tie Activ beyond Cont"),
)


def _build_rules():
    rows = list(_TABLE)

    for n in range(2, 6):
        for suffix, value, unit, text in _METAL_N:
            rows.append((f"M{n}.{suffix}", value, unit, "5.17", text.format(n=n, below=n - 1)))

    for n in range(2, 5):
        for suffix, value, text in _VIA_N:
            rows.append((f"V{n}.{suffix}", value, "um", "5.20", text.format(n=n)))

    rows.extend(_TABLE_TAIL)

    rules = {}
    for name, value, unit, section, description in rows:
        if name in rules:
            raise ValueError(f"rule {name} is listed twice")
        rules[name] = Rule(float(value), section, description, unit)
    return MappingProxyType(rules)


RULES = _build_rules()


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no layout rule named {name!r}") from None


def um_to_nm(value_um):
    # Go through the decimal text of the float so that 1.005 um gives
    # 1005 nm, where int(1.005 * 1000) would give 1004.
    scaled = Decimal(repr(float(value_um))) * 1000
    return int(scaled.quantize(Decimal(1), rounding=ROUND_HALF_UP))


def nm(name):
    entry = rule(name)
    if entry.unit != "um":
        raise ValueError(f"rule {name} is an area in {entry.unit}, not a length")
    return um_to_nm(entry.value)


# narrowest Activ that holds one Cont with its enclosure on both sides
CONTACTED_ACTIV_NM = 2 * nm("Cnt.c") + nm("Cnt.a")


# ----------------------------------------------------------------------
# Magic layer names
# ----------------------------------------------------------------------

# Layers of each device as the row generators paint them. Wiring layers
# (poly, polycont, metal1 to metal5, via1 to via4) keep their own names.
MAGIC = MappingProxyType({
    "sg13_hv_nmos": MappingProxyType({
        "gate":         "hvnfet",
        "diff":         "hvndiff",
        "diff_contact": "hvndiffc",
        "tap":          "hvpsubdiff",
        "tap_contact":  "hvpsubdiffcont",
        "well":         "pwell",
    }),
    "sg13_hv_pmos": MappingProxyType({
        "gate":         "hvpfet",
        "diff":         "hvpdiff",
        "diff_contact": "hvpdiffc",
        "tap":          "hvnsubdiff",
        "tap_contact":  "hvnsubdiffcont",
        "well":         "nwell",
    }),
    "rppd": MappingProxyType({
        "tap":          "psubdiff",
        "tap_contact":  "psubdiffcont",
        "well":         "pwell",
    }),
    "rsil": MappingProxyType({
        "tap":          "psubdiff",
        "tap_contact":  "psubdiffcont",
        "well":         "pwell",
    }),
})


# ----------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------

GDS = MappingProxyType({
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "nSD":          (7, 0),
    "Metal1":       (8, 0),
    "Metal2":       (10, 0),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "RES":          (24, 0),
    "SalBlock":     (28, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "NWell":        (31, 0),
    "ThickGateOx":  (44, 0),
    "HeatRes":      (52, 0),
    "PWell:block":  (46, 21),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Via4":         (66, 0),
    "Metal5":       (67, 0),
    "EXTBlock":     (111, 0),
    "PolyRes":      (128, 0),
    "TopMetal1":    (126, 0),
    "TopMetal2":    (134, 0),
})
