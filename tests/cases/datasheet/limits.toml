# Limits of the datasheet generator's test run
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.3
temp = -20

[[corner]]
name = "fast"
process = "ff"
vdd = 2.7
temp = 85

[[spec]]
name = "gain_code16"
figure = "mixer.gain_db"
min = 5
unit = "dB"
about = "Conversion gain before trim, code 16"

[[spec]]
name = "gain_samples"
figure = "mixer.gain_db"
min = 0
unit = "dB"
corners = ["tt", "slow", "fast"]
samples = 6
about = "Lowest conversion gain before trim over mismatch"

[[spec]]
name = "gain_trimmed"
figure = "trim.gain_db"
min = 5
unit = "dB"
about = "Conversion gain after trim"

[[spec]]
name = "trim_step"
figure = "trim.step_max_db"
max = 0.5
unit = "dB"
about = "Largest gain step between adjacent codes"

[[goal]]
figure = "untrimmed_spread_db"
value = "spec.gain_code16 - spec.gain_samples"
