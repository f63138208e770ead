[corners]
cold_high = "largest gate swing"

[benches]
dcop = "Operating point."

[[finding]]
rows = ["gate_peak"]
corners = ["cold_high"]
block = "LO driver"
cause = "vgb rises with the slow threshold"

[[finding]]
title = "the restart bench started from its own solution"
block = "restart testbench"
cause = "The held state was dropped."
