# One net from the top edge to the bottom edge, three columns apart
title = "two-pin net"
channel = {x = [0.0, 3.84], y = [0.0, 1.44]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 2.40, layer = "Metal2"},
]
