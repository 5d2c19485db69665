kind = "models"

[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 1.5
unit = "dB"
