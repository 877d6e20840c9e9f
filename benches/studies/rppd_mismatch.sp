rppd_mismatch ratio of two instances of each sweep rppd array by 40 Monte Carlo runs at res_typ and 27 C

.lib cornerRES.lib res_typ_mismatch
.include ../../spice/rppd_s4_w1000_l10000.spice
.include ../../spice/rppd_p2_w2000_l5000.spice
.include ../../spice/rppd_s8_w500_l4000.spice

* 0.1 V across every array, MINUS and B at ground
Vplus plus 0 0.1
Vfirst_a plus first_a 0
Xfirst_a first_a 0 0 rppd_s4_w1000_l10000
Vsecond_a plus second_a 0
Xsecond_a second_a 0 0 rppd_s4_w1000_l10000
Vfirst_b plus first_b 0
Xfirst_b first_b 0 0 rppd_p2_w2000_l5000
Vsecond_b plus second_b 0
Xsecond_b second_b 0 0 rppd_p2_w2000_l5000
Vfirst_c plus first_c 0
Xfirst_c first_c 0 0 rppd_s8_w500_l4000
Vsecond_c plus second_c 0
Xsecond_c second_c 0 0 rppd_s8_w500_l4000

.control
set num_threads=1

* mc_source reads the netlist again before every run, drawing each segment from the seeded sequence
setseed 1
let runs = 40
let ratio_a = vector(runs)
let ratio_b = vector(runs)
let ratio_c = vector(runs)
let k = 0
dowhile k < runs
  mc_source
  op
  let ratio_a[k] = i(vsecond_a) / i(vfirst_a) - 1
  let ratio_b[k] = i(vsecond_b) / i(vfirst_b) - 1
  let ratio_c[k] = i(vsecond_c) / i(vfirst_c) - 1
  destroy
  let k = k + 1
end

let s4_ratio_sigma_pct = 100 * sqrt(mean((ratio_a - mean(ratio_a)) ^ 2) * runs / (runs - 1))
let p2_ratio_sigma_pct = 100 * sqrt(mean((ratio_b - mean(ratio_b)) ^ 2) * runs / (runs - 1))
let s8_ratio_sigma_pct = 100 * sqrt(mean((ratio_c - mean(ratio_c)) ^ 2) * runs / (runs - 1))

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

* the model card's smm_rsh (1.5 % um), smm_w and smm_l (0.01 um^1.5) over the body's share of the
* segment, averaged over the segments and taken for the difference of two arrays
let body_a = 260 * s4_l / (s4_w + 0.012)
let body_b = 260 * p2_l / (p2_w + 0.012)
let body_c = 260 * s8_l / (s8_w + 0.012)
let share_a = body_a / (body_a + 70 / s4_w)
let share_b = body_b / (body_b + 70 / p2_w)
let share_c = body_c / (body_c + 70 / s8_w)
let segment_a = share_a * sqrt(0.015 ^ 2 / (s4_w * s4_l) + (0.01 / sqrt(s4_l) / (s4_w + 0.012)) ^ 2 + (0.01 / sqrt(s4_w) / s4_l) ^ 2)
let segment_b = share_b * sqrt(0.015 ^ 2 / (p2_w * p2_l) + (0.01 / sqrt(p2_l) / (p2_w + 0.012)) ^ 2 + (0.01 / sqrt(p2_w) / p2_l) ^ 2)
let segment_c = share_c * sqrt(0.015 ^ 2 / (s8_w * s8_l) + (0.01 / sqrt(s8_l) / (s8_w + 0.012)) ^ 2 + (0.01 / sqrt(s8_w) / s8_l) ^ 2)
let s4_ratio_hand_pct = 100 * sqrt(2) * segment_a / sqrt(s4_segments)
let p2_ratio_hand_pct = 100 * sqrt(2) * segment_b / sqrt(p2_segments)
let s8_ratio_hand_pct = 100 * sqrt(2) * segment_c / sqrt(s8_segments)
let s4_ratio_dev_pct = 100 * (s4_ratio_sigma_pct / s4_ratio_hand_pct - 1)
let p2_ratio_dev_pct = 100 * (p2_ratio_sigma_pct / p2_ratio_hand_pct - 1)
let s8_ratio_dev_pct = 100 * (s8_ratio_sigma_pct / s8_ratio_hand_pct - 1)

print s4_ratio_sigma_pct s4_ratio_hand_pct s4_ratio_dev_pct
print p2_ratio_sigma_pct p2_ratio_hand_pct p2_ratio_dev_pct
print s8_ratio_sigma_pct s8_ratio_hand_pct s8_ratio_dev_pct

* each comparison within its tolerance
if abs(s4_ratio_dev_pct) > 30
  echo "s4_ratio_dev_pct is beyond its 30 % tolerance, so the comparison failed"
end
if abs(p2_ratio_dev_pct) > 30
  echo "p2_ratio_dev_pct is beyond its 30 % tolerance, so the comparison failed"
end
if abs(s8_ratio_dev_pct) > 30
  echo "s8_ratio_dev_pct is beyond its 30 % tolerance, so the comparison failed"
end
.endc

.end
