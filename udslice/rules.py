# SG13G2 rule table

import dataclasses

from .errors import UdsliceError

SOURCE = "SG13G2 Layout Rules"


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    text: str
    kind: str = "min"  # min, max or exact
    wider: float = 0.0  # the line width above which a wide-line spacing applies

    def deck_key(self):
        """The rule's key in the kit's DRC deck settings (NW.c becomes NW_c, MIM.a becomes Mim_a)."""
        group, dot, item = self.name.partition(".")
        return f"{DECK_GROUPS.get(group, group)}_{item}" if dot else self.name


# Rule groups that the deck's settings spell otherwise than the document
DECK_GROUPS = {"MIM": "Mim"}


# Values in um (areas in um2), as given in the document's rule tables
_TABLE = [
    ("grid", 0.005, "3.1", "Drawing grid", "exact"),
    ("NW.a", 0.62, "5.1", "Min. NWell width"),
    ("NW.b", 0.62, "5.1", "Min. NWell space or notch (same net)"),
    ("NW.c", 0.31, "5.1", "Min. NWell enclosure of P+Activ not inside ThickGateOx"),
    ("NW.d", 0.31, "5.1", "Min. NWell space to external N+Activ not inside ThickGateOx"),
    ("NW.e", 0.24, "5.1", "Min. NWell enclosure of NWell tie in N+Activ not inside ThickGateOx"),
    ("NW.f", 0.24, "5.1", "Min. NWell space to substrate tie in P+Activ not inside ThickGateOx"),
    ("Act.a", 0.15, "5.5", "Min. Activ width"),
    ("Act.b", 0.21, "5.5", "Min. Activ space or notch"),
    ("Act.c", 0.23, "5.5", "Min. Activ drain/source extension"),
    ("Act.d", 0.122, "5.5", "Min. Activ area (um2)"),
    ("Gat.a1", 0.13, "5.8", "Min. GatPoly width for channel length of 1.2 V NFET"),
    ("Gat.a2", 0.13, "5.8", "Min. GatPoly width for channel length of 1.2 V PFET"),
    ("Gat.b", 0.18, "5.8", "Min. GatPoly space or notch"),
    ("Gat.c", 0.18, "5.8", "Min. GatPoly extension over Activ (end cap)"),
    ("Gat.d", 0.07, "5.8", "Min. GatPoly space to Activ"),
    ("Gat.e", 0.09, "5.8", "Min. GatPoly area (um2)"),
    ("pSD.a", 0.31, "5.10", "Min. pSD width"),
    ("pSD.b", 0.31, "5.10", "Min. pSD space or notch"),
    ("pSD.c", 0.18, "5.10", "Min. pSD enclosure of P+Activ in NWell"),
    ("pSD.c1", 0.03, "5.10", "Min. pSD enclosure of P+Activ in PWell"),
    ("pSD.d", 0.18, "5.10", "Min. pSD space to unrelated N+Activ in PWell"),
    ("pSD.d1", 0.03, "5.10", "Min. pSD space to N+Activ in NWell"),
    ("pSD.i", 0.30, "5.10", "Min. pSD enclosure of PFET gate not inside ThickGateOx"),
    ("pSD.j", 0.30, "5.10", "Min. pSD space to NFET gate not inside ThickGateOx"),
    ("pSD.k", 0.25, "5.10", "Min. pSD area (um2)"),
    ("Cnt.a", 0.16, "5.14", "Min. and max. Cont width", "exact"),
    ("Cnt.b", 0.18, "5.14", "Min. Cont space"),
    ("Cnt.b1", 0.20, "5.14", "Min. Cont space in an array of more than 4 rows and more than 4 columns"),
    ("Cnt.c", 0.07, "5.14", "Min. Activ enclosure of Cont"),
    ("Cnt.d", 0.07, "5.14", "Min. GatPoly enclosure of Cont"),
    ("Cnt.e", 0.14, "5.14", "Min. Cont on GatPoly space to Activ"),
    ("Cnt.f", 0.11, "5.14", "Min. Cont on Activ space to GatPoly"),
    ("Cnt.g1", 0.09, "5.14", "Min. pSD space to Cont on nSD-Activ"),
    ("Cnt.g2", 0.09, "5.14", "Min. pSD overlap of Cont on pSD-Activ"),
    ("M1.a", 0.16, "5.16", "Min. Metal1 width"),
    ("M1.b", 0.18, "5.16", "Min. Metal1 space or notch"),
    ("M1.c", 0.00, "5.16", "Min. Metal1 enclosure of Cont"),
    ("M1.c1", 0.05, "5.16", "Min. Metal1 endcap enclosure of Cont"),
    ("M1.d", 0.09, "5.16", "Min. Metal1 area (um2)"),
    ("M1.e", 0.22, "5.16", "Min. Metal1 space where one line is wider than 0.3 um over a run of 1.0 um", "min", 0.30),
    ("Mn.a", 0.20, "5.17", "Min. Metal(n) width"),
    ("Mn.b", 0.21, "5.17", "Min. Metal(n) space or notch"),
    ("Mn.c", 0.005, "5.17", "Min. Metal(n) enclosure of Via(n-1)"),
    ("Mn.c1", 0.05, "5.17", "Min. Metal(n) endcap enclosure of Via(n-1)"),
    ("Mn.d", 0.144, "5.17", "Min. Metal(n) area (um2)"),
    ("Mn.e", 0.24, "5.17", "Min. Metal(n) space where one line is wider than 0.39 um over a run of 1.0 um", "min", 0.39),
    ("V1.a", 0.19, "5.19", "Min. and max. Via1 width", "exact"),
    ("V1.b", 0.22, "5.19", "Min. Via1 space"),
    ("V1.b1", 0.29, "5.19", "Min. Via1 space in an array of more than 3 rows and more than 3 columns"),
    ("V1.c", 0.01, "5.19", "Min. Metal1 enclosure of Via1"),
    ("V1.c1", 0.05, "5.19", "Min. Metal1 endcap enclosure of Via1"),
    ("Vn.a", 0.19, "5.20", "Min. and max. Via(n) width", "exact"),
    ("Vn.b", 0.22, "5.20", "Min. Via(n) space"),
    ("Vn.b1", 0.29, "5.20", "Min. Via(n) space in an array of more than 3 rows and more than 3 columns"),
    ("Vn.c", 0.005, "5.20", "Min. Metal(n) enclosure of Via(n)"),
    ("Vn.c1", 0.05, "5.20", "Min. Metal(n) endcap enclosure of Via(n)"),
    ("TV1.a", 0.42, "5.21", "Min. and max. TopVia1 width", "exact"),
    ("TV1.b", 0.42, "5.21", "Min. TopVia1 space"),
    ("TV1.c", 0.10, "5.21", "Min. Metal5 enclosure of TopVia1"),
    ("TV1.d", 0.42, "5.21", "Min. TopMetal1 enclosure of TopVia1"),
    ("TM1.a", 1.64, "5.22", "Min. TopMetal1 width"),
    ("TM1.b", 1.64, "5.22", "Min. TopMetal1 space or notch"),
    ("TV2.a", 0.90, "5.24", "Min. and max. TopVia2 width", "exact"),
    ("TV2.b", 1.06, "5.24", "Min. TopVia2 space"),
    ("TV2.c", 0.50, "5.24", "Min. TopMetal1 enclosure of TopVia2"),
    ("TV2.d", 0.50, "5.24", "Min. TopMetal2 enclosure of TopVia2"),
    ("TM2.a", 2.00, "5.25", "Min. TopMetal2 width"),
    ("Rsil.a", 0.50, "6.2", "Min. GatPoly width"),
    ("Rsil.b", 0.12, "6.2", "Min. RES space to Cont"),
    ("Rsil.c", 0.00, "6.2", "Min. RES extension over GatPoly"),
    ("Rsil.d", 0.18, "6.2", "Min. pSD space to GatPoly"),
    ("Rsil.e", 0.18, "6.2", "Min. EXTBlock enclosure of GatPoly"),
    ("Rsil.f", 0.50, "6.2", "Min. RES length"),
    ("MIM.a", 1.14, "6.11", "Min. MIM width"),
    ("MIM.b", 0.60, "6.11", "Min. MIM space"),
    ("MIM.c", 0.60, "6.11", "Min. Metal5 enclosure of MIM"),
    ("MIM.d", 0.36, "6.11", "Min. MIM enclosure of TopVia1"),
    ("MIM.e", 0.60, "6.11", "Min. TopMetal1 space to MIM"),
    ("MIM.f", 1.30, "6.11", "Min. MIM area per MIM device (um2)"),
    ("MIM.g", 5625.0, "6.11", "Max. MIM area per MIM device (um2)", "max"),
    ("LU.a", 20.0, "7.2.2", "Max. space from P+Activ inside NWell to an nSD-NWell tie", "max"),
    ("LU.b", 20.0, "7.2.2", "Max. space from N+Activ inside PWell to a pSD-PWell tie", "max"),
]

RULES = {entry[0]: Rule(*entry) for entry in _TABLE}


def rule(name):
    """The value of one rule, in um."""
    try:
        return RULES[name].value
    except KeyError:
        raise UdsliceError(f"rule {name!r} is not in the rule table") from None


def cite(name):
    """The rule as a document reference, for messages."""
    rule(name)
    entry = RULES[name]
    return f"{entry.name} ({SOURCE}, section {entry.section}: {entry.text}, {entry.value:g})"
