# One net to six pins on the top edge, crossed by three two-pin nets
title = "broadcast net crossed by others"
channel = {x = [0.0, 6.72], y = [0.0, 2.40]}
pins = [
    {net = "SAE", edge = "bottom", x = 0.48, layer = "Metal2"},
    {net = "SAE", edge = "top", x = 1.44, layer = "Metal2"},
    {net = "SAE", edge = "top", x = 2.40, layer = "Metal2"},
    {net = "SAE", edge = "top", x = 3.36, layer = "Metal2"},
    {net = "SAE", edge = "top", x = 4.32, layer = "Metal2"},
    {net = "SAE", edge = "top", x = 5.28, layer = "Metal2"},
    {net = "SAE", edge = "top", x = 6.24, layer = "Metal2"},
    {net = "Q0", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "Q0", edge = "bottom", x = 1.44, layer = "Metal2"},
    {net = "Q1", edge = "top", x = 2.88, layer = "Metal2"},
    {net = "Q1", edge = "bottom", x = 3.36, layer = "Metal2"},
    {net = "Q2", edge = "top", x = 4.80, layer = "Metal2"},
    {net = "Q2", edge = "bottom", x = 5.28, layer = "Metal2"},
]
