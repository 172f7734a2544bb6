# X finds no track among P, Q and R, and Y waits for X; once X is given up, Y fits beside R
title = "blocked net with a net that waits for it"
expect_misses = true
channel = {x = [0.0, 15.36], y = [0.0, 1.92]}
pins = [
    {net = "P", edge = "top", x = 0.48, layer = "Metal2"},
    {net = "P", edge = "bottom", x = 14.40, layer = "Metal2"},
    {net = "Q", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "Q", edge = "bottom", x = 14.88, layer = "Metal2"},
    {net = "R", edge = "top", x = 1.44, layer = "Metal2"},
    {net = "R", edge = "bottom", x = 5.76, layer = "Metal2"},
    {net = "X", edge = "top", x = 4.80, layer = "Metal2"},
    {net = "X", edge = "top", x = 6.72, layer = "Metal2"},
    {net = "Y", edge = "bottom", x = 6.72, layer = "Metal2"},
    {net = "Y", edge = "bottom", x = 9.60, layer = "Metal2"},
]
