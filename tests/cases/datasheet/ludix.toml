include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "crossing_below"
figure = "crossing.below_mhz"
at = {side = -1}
max = 0.5
unit = "MHz"
about = "departure below the crossing"

[[spec]]
name = "crossing_above"
figure = "crossing.above_mhz"
at = {side = 1}
max = 0.5
unit = "MHz"
about = "departure above the crossing"

[[spec]]
name = "powerdown_corners"
figure = "powerdown.current_ua"
max = 1
unit = "uA"
about = "power-down current at every corner"
