# PORT PLACES
# presla_top sits the block at its left edge: the chip's ports come in on the left, bias_en,
# gain_sel and clamp leave on the right towards the analog macro. Places are on met3 tracks
# (0.34 + k * 0.68 um); a pin of 0.8 by 0.3 um sits exactly on met3's least area and the KLayout
# deck flags it (m3.6).
foreach {pin y} {gain 43.86 en 37.74 clk 31.62 rst_n 25.50 ready 19.38} {
    place_pin -pin_name $pin -layer met3 -location [list 0.0 $y] -pin_size {1.0 0.3} -force_to_die_boundary
}
foreach {pin y} {bias_en 44.54 gain_sel 29.58 clamp 15.30} {
    place_pin -pin_name $pin -layer met3 -location [list 60.0 $y] -pin_size {1.0 0.3} -force_to_die_boundary
}
