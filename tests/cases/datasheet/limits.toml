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
vdd = 1.62
temp = 125

[[spec]]
name = "drive_low"
figure = "drive.vdrv_min"
min = 4.365
unit = "V"
about = "Gate drive, lowest"
at = {temp = [-40, 125]}

[[spec]]
name = "drive_high_mismatch"
figure = "drive.vdrv_max"
max = 4.635
unit = "V"
about = "Gate drive, highest, mismatch samples"
samples = 3

[[spec]]
name = "read_time_stretch"
figure = "read.t_read_ns"
max = 20
unit = "ns"
about = "Strobe to last output valid"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.drive_err_mv"
max = 25
unit = "mV"
about = "Model drive against the circuit"
