passes_tolerance a comparison 0.01 % inside its 1 % tolerance
V1 a 0 1
R1 a 0 1k

.control
op
let r_kohm = 1.0099
let r_hand_kohm = 1
let r_dev_pct = 100 * (r_kohm / r_hand_kohm - 1)
print r_kohm r_hand_kohm r_dev_pct
if abs(r_dev_pct) > 1
  echo "r_dev_pct is beyond its 1 % tolerance, so the comparison failed"
end
.endc

.end
