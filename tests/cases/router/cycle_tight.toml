# The same cycle on neighbouring columns, where no free column is left for a dogleg
title = "cyclic vertical constraint with no free column"
expect_misses = true
channel = {x = [0.0, 2.40], y = [0.0, 2.88]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 1.44, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 0.96, layer = "Metal2"},
    {net = "B", edge = "top", x = 1.44, layer = "Metal2"},
]
