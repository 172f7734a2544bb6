# Cases of the primitive comparison with the ihp-gdsfactory peer
#
# Each case gives the parameters of both cells. Every case has rows unequal to cols and width unequal to length,
# so that a swap in either cell cannot pass. A case with expect = "differ" draws the own cell with the parameters
# of its own table instead, and must be caught by the comparison that catch names.

# nmos
[[case]]
name = "nmos_nf2"
primitive = "nmos"
parameters = {width = 2.0, length = 0.13, nf = 2, m = 1}

[[case]]
name = "nmos_long"
primitive = "nmos"
parameters = {width = 0.6, length = 0.5, nf = 1, m = 1}

[[case]]
name = "nmos_m2"
primitive = "nmos"
parameters = {width = 0.8, length = 0.13, nf = 1, m = 2}

[[case]]
name = "nmos_nf3_m2"
primitive = "nmos"
parameters = {width = 1.5, length = 0.2, nf = 3, m = 2}

# pmos
[[case]]
name = "pmos_nf2"
primitive = "pmos"
parameters = {width = 1.2, length = 0.15, nf = 2, m = 1}

[[case]]
name = "pmos_nf4"
primitive = "pmos"
parameters = {width = 2.0, length = 0.13, nf = 4, m = 1}

[[case]]
name = "pmos_m3"
primitive = "pmos"
parameters = {width = 0.9, length = 0.13, nf = 1, m = 3}

# ptap1
[[case]]
name = "ptap1_r3c2"
primitive = "ptap1"
parameters = {width = 1.2, length = 0.9, rows = 3, cols = 2}

[[case]]
name = "ptap1_r2c4"
primitive = "ptap1"
parameters = {width = 0.8, length = 1.6, rows = 2, cols = 4}

[[case]]
name = "ptap1_r5c6"
primitive = "ptap1"
parameters = {width = 2.0, length = 2.4, rows = 5, cols = 6}

[[case]]
name = "ptap1_swapped"
primitive = "ptap1"
parameters = {width = 1.2, length = 1.1, rows = 3, cols = 2}
own = {rows = 2, cols = 3}
expect = "differ"
catch = "contact grid"
why = "rows and cols swapped in the own cell"

# ntap1
[[case]]
name = "ntap1_r3c2"
primitive = "ntap1"
parameters = {width = 1.2, length = 1.0, rows = 3, cols = 2}

[[case]]
name = "ntap1_r2c4"
primitive = "ntap1"
parameters = {width = 1.0, length = 1.6, rows = 2, cols = 4}

# rsil
[[case]]
name = "rsil_long"
primitive = "rsil"
parameters = {width = 0.8, length = 2.0}

[[case]]
name = "rsil_least"
primitive = "rsil"
parameters = {width = 0.5, length = 0.6}

[[case]]
name = "rsil_wide"
primitive = "rsil"
parameters = {width = 2.0, length = 1.2}

# cmim
[[case]]
name = "cmim_6x8"
primitive = "cmim"
parameters = {width = 6.0, length = 8.0}

[[case]]
name = "cmim_small"
primitive = "cmim"
parameters = {width = 2.0, length = 3.5}

[[case]]
name = "cmim_wide"
primitive = "cmim"
parameters = {width = 12.0, length = 4.0}

# via_array
[[case]]
name = "via1_c3r2"
primitive = "via_array"
parameters = {via_type = "Via1", columns = 3, rows = 2}

[[case]]
name = "via3_c1r4"
primitive = "via_array"
parameters = {via_type = "Via3", columns = 1, rows = 4}

[[case]]
name = "topvia1_c2r3"
primitive = "via_array"
parameters = {via_type = "TopVia1", columns = 2, rows = 3}

[[case]]
name = "topvia2_c2r1"
primitive = "via_array"
parameters = {via_type = "TopVia2", columns = 2, rows = 1}

[[case]]
name = "via_wrong_layer"
primitive = "via_array"
parameters = {via_type = "Via1", columns = 3, rows = 2}
own = {via_type = "Via2"}
expect = "differ"
catch = "cut layer"
why = "a via_array drawn on the wrong cut layer in the own cell"
