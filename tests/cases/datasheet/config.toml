include = "limits.toml"

[[spec]]
name = "offset"
figure = "bias.ota_offset_mv"
max = 5
unit = "mV"
at = {temp = [-40, 125]}
about = "Bias amplifier offset"
