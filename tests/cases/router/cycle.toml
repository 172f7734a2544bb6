# A above B at x = 0.96 and B above A at x = 2.88, a cycle that a dogleg at a free column breaks
title = "cyclic vertical constraint"
channel = {x = [0.0, 3.84], y = [0.0, 2.88]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 2.88, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 0.96, layer = "Metal2"},
    {net = "B", edge = "top", x = 2.88, layer = "Metal2"},
]
