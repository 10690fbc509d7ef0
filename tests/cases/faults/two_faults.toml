include = "signoff/weft.limits.toml"

[library]
cells = ["weft_inv_1",
    "weft_nand2_1"]
parasitics = "rc"

[[bench]]
name = "sense_long"
command = "bin/weft bench sense_long"

# Resistance and capacitance swapped in the detailed SPEF writer
[[fault]]
name = "rc_exchanged"
patch = "tests/faults/rc_exchanged.patch"
build = "bin/weft spef GtKhlTtVl -detailed && bin/weft spef GtKlhTtVl -detailed"
fails = "spec:sense_long_sta_delay"

[[spec]]
name = "sense_long_sta_delay"
max = 1.0

[[fault]]
name = "quoted"   # a note after the value
command = "bin/weft lib GtKttTtVt -cells \"weft_inv_1 weft_nand2_1\""
quick = false
