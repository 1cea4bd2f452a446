[[spec]]
name = "swing"
figure = "driver.swing_mvppd"
min = 300
unit = "mV"

[[spec]]
name = "ripple"
figure = "lane.ripple_mvpp"
max = 35
unit = "mV"

[[spec]]
name = "common_mode"
figure = "driver.vcm_mv"
min = 325
max = 375
unit = "mV"
at = { vdd = [0.665, 0.735] }

[[spec]]
name = "energy_stretch"
figure = "lane.energy_pj"
max = 0.5
unit = "pJ/bit"
corners = ["tt"]
stretch = true

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
