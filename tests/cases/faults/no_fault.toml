[library]
cells = ["weft_inv_1"]

[[bench]]
name = "sense_long"
command = "bin/weft bench sense_long"
