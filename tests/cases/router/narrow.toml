# Three overlapping nets in two tracks, one track too few
title = "channel one track too narrow"
expect_misses = true
channel = {x = [0.0, 4.80], y = [0.0, 1.44]}
pins = [
    {net = "A", edge = "top", x = 0.48, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 3.36, layer = "Metal2"},
    {net = "B", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 3.84, layer = "Metal2"},
    {net = "C", edge = "top", x = 1.44, layer = "Metal2"},
    {net = "C", edge = "bottom", x = 4.32, layer = "Metal2"},
]
