[[spec]]
name = "gate_peak"
figure = "dcop.peak_gate_v"
max = 1.6
unit = "V"
about = "peak voltage of any switch gate | with the LO running"

[[spec]]
name = "headroom"
figure = "dcop.tail_vsd_min_v"
min = 0.1
unit = "V"

[[spec]]
name = "final"
figure = "startup.final_error_pct"
min = -2
max = 2
unit = "%"
about = "reference current at the end of the power-up transient"

[[spec]]
name = "gain_tt"
figure = "gain.gain_db"
min = 25
unit = "dB"
corners = ["tt"]
about = "conversion gain at the typical corner"

[[spec]]
name = "model_gain"
figure = "gain.model_error_db"
max = 1
unit = "dB"
about = "model gain less transistor gain"
