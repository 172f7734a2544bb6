# A chain of vertical constraints: A above B above C above D
title = "chain of vertical constraints"
channel = {x = [0.0, 5.76], y = [0.0, 3.84]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 4.32, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 0.96, layer = "Metal2"},
    {net = "B", edge = "top", x = 1.92, layer = "Metal2"},
    {net = "C", edge = "bottom", x = 1.92, layer = "Metal2"},
    {net = "C", edge = "top", x = 2.88, layer = "Metal2"},
    {net = "D", edge = "bottom", x = 2.88, layer = "Metal2"},
    {net = "D", edge = "bottom", x = 5.28, layer = "Metal2"},
]
