# SG13G2 GDS layers

# Kit layer names and purposes, as in the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "RES": (24, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "TEXT": (63, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}

# Metals in stacking order, and the cut below each of them
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}
