kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[corner]]
name = "fast"
process = "ff"

[[spec]]
name = "code_span"
figure = "transfer.code_span"
min = 256
unit = "codes"
about = "codes across the range"

[[spec]]
name = "linearity_stretch"
figure = "transfer.linearity_pct"
max = 1
unit = "% FS"
stretch = true
about = "stretch: linearity"

[[spec]]
name = "ring_fmax"
figure = "fmax.fmax_mhz"
max = 400
unit = "MHz"
about = "highest ring frequency"
at = {temp = [-40, 85]}

[[spec]]
name = "wakeup"
figure = "system.wake_error_lsb"
max = 4
unit = "LSB"
about = "first code after release"

[[spec]]
name = "supply_current"
figure = "system.supply_ua"
max = 150
unit = "uA"
corners = ["tt"]
reason = "typical corner"
about = "VDDA current at 250 kS/s"

[[spec]]
name = "offset_sigma"
figure = "mismatch.offset_pct"
max = 3
unit = "% FS"
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "typical corner"
about = "mid-scale offset"

[[spec]]
name = "sndr"
figure = "transfer.sndr_db"
min = 36
unit = "dB"
corners = ["tt"]
reason = "typical corner"
about = "SNDR with a 10 kHz sine, model"
