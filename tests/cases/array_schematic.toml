# The array block bench on the array's schematic with its wire estimates, which the chain's configuration
# replaces by the extracted netlist. Run by hand: signoff sim tests/cases/array_schematic.toml array --corner tt
include = "signoff/tomquad.limits.toml"
name = "tomquad_array_schematic"

[spice]
options = "method=gear reltol=1e-3 rshunt=1e12"

[[cell]]
name = "tomquad_bias"
schematic = "cells/tomquad_bias.sp"

[[cell]]
name = "tomquad_gm"
schematic = "cells/tomquad_gm.sp"

[[cell]]
name = "tomquad_array"
schematic = "cells/tomquad_array.sp"

[[bench]]
name = "array"
deck = "benches/array.sp"
