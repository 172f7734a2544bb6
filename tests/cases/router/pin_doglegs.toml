# A three-pin net that changes track at its middle pin, below C on the right and above B on the left
title = "dogleg at a pin column"
channel = {x = [0.0, 6.24], y = [0.0, 2.88]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 2.88, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 4.80, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 0.96, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 1.92, layer = "Metal2"},
    {net = "C", edge = "top", x = 4.80, layer = "Metal2"},
    {net = "C", edge = "top", x = 5.76, layer = "Metal2"},
]
