[[fault]]
name = "rc_exchanged"
patch = "tests/faults/rc_exchanged.patch"

[[fault]]
name = "stale_context"
patch = "tests/faults/stale.patch"
name = "stale"
