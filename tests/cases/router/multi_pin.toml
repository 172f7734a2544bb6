# Two nets of three and four pins on both edges
title = "multi-pin nets"
channel = {x = [0.0, 7.68], y = [0.0, 2.88]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 2.88, layer = "Metal2"},
    {net = "A", edge = "top", x = 4.80, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 6.72, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 0.48, layer = "Metal2"},
    {net = "B", edge = "top", x = 3.84, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 5.76, layer = "Metal2"},
]
