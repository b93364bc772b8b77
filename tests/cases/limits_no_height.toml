# size rows with the height row left out
[[spec]]
name   = "width"
figure = "optical_sensor.width_um"
max    = 5.52
