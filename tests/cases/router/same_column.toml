# Nets with pins on both edges at one column, one of them with a third pin
title = "pins on both edges at the same column"
channel = {x = [0.0, 5.28], y = [0.0, 1.92]}
pins = [
    {net = "A", edge = "top", x = 1.44, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 1.44, layer = "Metal2"},
    {net = "B", edge = "top", x = 0.48, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 2.40, layer = "Metal2"},
    {net = "C", edge = "top", x = 2.88, layer = "Metal2"},
    {net = "C", edge = "bottom", x = 2.88, layer = "Metal2"},
    {net = "C", edge = "bottom", x = 4.32, layer = "Metal2"},
]
