# Datasheet table test configuration
[library]
cells = ["quad", "tia"]

[[cell]]
name = "quad"
layout = "build/gds/quad.gds"

[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[spec]]
name = "gain"
figure = "mixer.conv_gain_db"
min = 0
unit = "dB"
about = "conversion gain"

[[spec]]
name = "power"
figure = "mixer.supply_power_mw"
max = 300
unit = "mW"
corners = ["tt"]
about = "supply power"

[[spec]]
name = "oip3_mismatch"
figure = "twotone.oip3_dbm"
min = 20
unit = "dBm"
samples = 3
about = "OIP3 over mismatch"

[[spec]]
name = "edge_hot"
figure = "mixer.gate_edge_ps"
max = 140
unit = "ps"
corners = ["slow_cold"]
at = {temp = 90}
about = "gate edge at ss, 3.0 V, 90 C"

[[spec]]
name = "margin_supply"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
corners = ["slow_cold"]
at = {vdd = [3.05, 3.2]}
about = "phase margin at two supplies"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = 15
unit = "dBm"
about = "model IIP3"

[[spec]]
name = "s11"
figure = "mixer.s11_db"
max = -10
unit = "dB"
stretch = true
about = "input match"
