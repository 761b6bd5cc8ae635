# limits for the margins tests: a two-sided row, a max row, a min row, a stretch row, an unmeasured row
[[spec]]
name = "ratio"
figure = "ratio.gain_ratio"
min = 7.88
max = 8.12

[[spec]]
name = "noise"
figure = "noise.hg_uV"
max = 300
unit = "uV rms"

[[spec]]
name = "margin_deg"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "noise_stretch"
figure = "noise.hg_uV"
max = 200
unit = "uV rms"
stretch = true

[[spec]]
name = "dr"
figure = "model.dr_db"
min = 68
unit = "dB"
