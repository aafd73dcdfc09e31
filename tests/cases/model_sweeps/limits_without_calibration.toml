# Limits for the sweep tests; written for these tests with the specification's values
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "band_low"
figure = "band_ends.f_low_mhz"
max = 500

[[spec]]
name = "band_high"
figure = "band_ends.f_high_mhz"
min = 1000

[[spec]]
name = "band_overlap"
figure = "bands.overlap_pct"
min = 0
