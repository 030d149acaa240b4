include = "limits.toml"

[[spec]]
name = "if_dc_code16"
figure = "mixer.ifn_dc_v"
min = 1.05
max = 1.45
unit = "V"
about = "IF node DC at code 16"
