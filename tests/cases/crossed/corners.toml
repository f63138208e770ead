[[corner]]
name = "cold_high"
process = "ss"
vdd = 1.32
temp = -30
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
