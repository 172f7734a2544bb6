# Two nets one free column apart, too close to share a track
title = "nets too close to share a track"
channel = {x = [0.0, 3.84], y = [0.0, 1.44]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 1.92, layer = "Metal2"},
    {net = "B", edge = "top", x = 2.40, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 3.36, layer = "Metal2"},
]
