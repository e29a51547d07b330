# Limits of the synthetic run for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.9
temp = 85

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.9
temp = -20

[[corner]]
name = "fast"
process = "ff"
vdd = 2.1
temp = -20

[[spec]]
name = "s21_band"
figure = "sp.s21_min_db"
min = 10
unit = "dB"
about = "lowest S21 from 57 to 64 GHz"

[[spec]]
name = "s11_band"
figure = "sp.s11_max_db"
max = -9
unit = "dB"
about = "highest S11 from 57 to 64 GHz"

[[spec]]
name = "nf_60ghz"
figure = "noise.nf_db"
max = 7.0
unit = "dB"
about = "noise figure at 60 GHz"

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_min_db"
min = 10
unit = "dB"
about = "lowest S21 from 57 to 64 GHz over mismatch samples"
samples = 3
corners = ["typical"]
reason = "mismatch is drawn at the typical corner"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -22
unit = "dBm"
about = "input 1 dB compression at 60 GHz"
corners = ["typical"]
reason = "compression is set at the typical corner"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 30
unit = "mW"
about = "supply power, references included"
corners = ["typical"]
reason = "power is set at the typical corner"

[[spec]]
name = "model_agreement"
figure = "model.s21_error_db"
max = 1.0
unit = "dB"
about = "|S21 of the model minus S21 of the transistors| at 60 GHz"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 5.5
unit = "dB"
about = "noise figure at 60 GHz, stretch"
stretch = true
corners = ["typical"]
reason = "a stretch goal at the typical corner"
