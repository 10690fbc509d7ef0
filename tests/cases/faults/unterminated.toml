[[fault]]
name = "rc_exchanged
patch = "tests/faults/rc_exchanged.patch"
