units = "um"
grid = 0.005

[layers.poly]
drawing = [66, 20]

[rules."poly.1a"]
value = 0.15
unit = "um"
about = "poly width"

[template]
site = "small"
site_width = { value = 0.46, unit = "um" }
height = { value = 2.38, unit = "um" }
rail_met1_width = { value = 0.34, unit = "um" }
rail_li1_width = {
[rules."poly.2"
value = = 0.21
