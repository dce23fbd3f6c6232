kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 85

[[spec]]
name = "gain"
figure = "gain.s21_db"
min = 10
unit = "dB"
about = "S21 at 2.44 GHz"

[[spec]]
name = "gain_mismatch"
figure = "gain.s21_db"
min = 10
unit = "dB"
about = "S21 at 2.44 GHz under mismatch"
samples = 2
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"
about = "Model S21 against the transistors"
