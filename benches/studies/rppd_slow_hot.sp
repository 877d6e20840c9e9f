rppd_slow_hot resistance of the sweep rppd arrays at res_wcs and 85 C

.lib cornerRES.lib res_wcs
.include ../../spice/rppd_s4_w1000_l10000.spice
.include ../../spice/rppd_p2_w2000_l5000.spice
.include ../../spice/rppd_s8_w500_l4000.spice
.temp 85

* 0.1 V across every array, MINUS and B at ground
Vplus plus 0 0.1
Vsense_a plus plus_a 0
Xarray_a plus_a 0 0 rppd_s4_w1000_l10000
Vsense_b plus plus_b 0
Xarray_b plus_b 0 0 rppd_p2_w2000_l5000
Vsense_c plus plus_c 0
Xarray_c plus_c 0 0 rppd_s8_w500_l4000

.control
set num_threads=1
op
let s4_r_kohm = 0.1 / i(vsense_a) / 1000
let p2_r_kohm = 0.1 / i(vsense_b) / 1000
let s8_r_kohm = 0.1 / i(vsense_c) / 1000

* segment count, width and length (um) of each array, as its name gives them
let s4_segments = 4
let s4_w = 1
let s4_l = 10
let p2_segments = 2
let p2_w = 2
let p2_l = 5
let s8_segments = 8
let s8_w = 0.5
let s8_l = 4

* the corner's rsh_rppd over the squares, the width widened twice by 0.006 um (the subcircuit's weff
* and the model card's xw), and 35 ohm um at each head, with the model's temperature coefficients
let rsh = 286
let dt = 85 - 27
let body = 1 + 170e-6 * dt + 0.4e-6 * dt * dt
let head = 1 - 950e-6 * dt
let s4_r_hand_kohm = s4_segments * (rsh * s4_l / (s4_w + 0.012) * body + 2 * 35 / s4_w * head) / 1000
let p2_r_hand_kohm = (rsh * p2_l / (p2_w + 0.012) * body + 2 * 35 / p2_w * head) / p2_segments / 1000
let s8_r_hand_kohm = s8_segments * (rsh * s8_l / (s8_w + 0.012) * body + 2 * 35 / s8_w * head) / 1000
let s4_r_dev_pct = 100 * (s4_r_kohm / s4_r_hand_kohm - 1)
let p2_r_dev_pct = 100 * (p2_r_kohm / p2_r_hand_kohm - 1)
let s8_r_dev_pct = 100 * (s8_r_kohm / s8_r_hand_kohm - 1)

print s4_r_kohm s4_r_hand_kohm s4_r_dev_pct
print p2_r_kohm p2_r_hand_kohm p2_r_dev_pct
print s8_r_kohm s8_r_hand_kohm s8_r_dev_pct

* each comparison within its tolerance
if abs(s4_r_dev_pct) > 1
  echo "s4_r_dev_pct is beyond its 1 % tolerance, so the comparison failed"
end
if abs(p2_r_dev_pct) > 1
  echo "p2_r_dev_pct is beyond its 1 % tolerance, so the comparison failed"
end
if abs(s8_r_dev_pct) > 1
  echo "s8_r_dev_pct is beyond its 1 % tolerance, so the comparison failed"
end
.endc

.end
