[library]
cells = ["weft_inv_1"]

[[fault]]
name = "rc_exchanged"
patch = tests/faults/rc_exchanged.patch
