[[fault]]
name = "own_resistance"
patch = "tests/faults/good.patch"

[[fault]]
name = "bench_rerun"
command = "bin/weft bench sense_long"
