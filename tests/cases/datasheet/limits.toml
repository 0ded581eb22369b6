kind = "models"

[[spec]]
name = "ota_gain"
figure = "ota_dc.gain_db"
min = 40
unit = "dB"
about = "OTA DC gain with its full load, each integrator"

[[spec]]
name = "ota_gain_stretch"
figure = "ota_dc.gain_db"
min = 50
stretch = true
unit = "dB"
about = "OTA DC gain with its full load, each integrator (stretch)"

[[spec]]
name = "sndr_model"
figure = "model.sndr_peak_db"
min = 58
unit = "dB"
about = "Peak SNDR over 625 kHz after calibration, from the model with parameters from block runs"
