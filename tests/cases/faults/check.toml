[library]
cells = ["weft_inv_1"]

[[fault]]
name = "own_resistance"
patch = "tests/faults/good.patch"
fails = "spec:sense_long_sta_delay"

[[fault]]
name = "capacitance_from_resistance"
patch = "tests/faults/stale.patch"
