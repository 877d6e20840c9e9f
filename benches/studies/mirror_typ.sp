mirror_typ current ratio and output resistance of the sweep mirrors at tt and 27 C

.lib cornerMOShv.lib mos_tt
.include ../../spice/mirror_u1_x1_w2000_l1000.spice
.include ../../spice/mirror_u2_x4_w5000_l600.spice
.include ../../spice/mirror_u1_x2_w1000_l500_pmos.spice

* every output held at 1.5 V through its own ammeter
Vout out 0 1.5
Vsupply vdd 0 3.0

Iin_a 0 in_a 10u
Vsense_a out out_a 0
Xmirror_a in_a out_a 0 0 mirror_u1_x1_w2000_l1000

Iin_b 0 in_b 100u
Vsense_b out out_b 0
Xmirror_b in_b out_b 0 0 mirror_u2_x4_w5000_l600

Iin_c in_c 0 5u
Vsense_c out out_c 0
Xmirror_c in_c out_c vdd vdd mirror_u1_x2_w1000_l500_pmos

.control
set num_threads=1

* output resistance from 1.45 to 1.55 V
dc vout 1.45 1.55 0.05
let rout_a = 0.1 / (i(vsense_a)[2] - i(vsense_a)[0])
let rout_b = 0.1 / (i(vsense_b)[2] - i(vsense_b)[0])
let rout_c = 0.1 / (i(vsense_c)[2] - i(vsense_c)[0])

op
let u1x1_vin_v = v(in_a)
let u2x4_vin_v = v(in_b)
let u1x2_pmos_vin_v = v(in_c)
let u1x1_ratio_err_pct = 100 * (i(vsense_a) / (1 * 10e-6) - 1)
let u2x4_ratio_err_pct = 100 * (i(vsense_b) / (4 * 100e-6) - 1)
let u1x2_pmos_ratio_err_pct = 100 * (-i(vsense_c) / (2 * 5e-6) - 1)
let u1x1_rout_kohm = dc1.rout_a / 1000
let u2x4_rout_kohm = dc1.rout_b / 1000
let u1x2_pmos_rout_kohm = dc1.rout_c / 1000

* output conductance at VDS = Vout (output units) and at VDS = Vin (reference units times the ratio)
let gds_out_a = @n.xmirror_a.xmo1.nsg13_hv_nmos[gds]
let gds_in_a = 1 * @n.xmirror_a.xmi1.nsg13_hv_nmos[gds]
let gds_out_b = 0
foreach unit 1 2 3 4 5 6 7 8
  let gds_out_b = gds_out_b + @n.xmirror_b.xmo{$unit}.nsg13_hv_nmos[gds]
end
let gds_in_b = 4 * (@n.xmirror_b.xmi1.nsg13_hv_nmos[gds] + @n.xmirror_b.xmi2.nsg13_hv_nmos[gds])
let gds_out_c = @n.xmirror_c.xmo1.nsg13_hv_pmos[gds] + @n.xmirror_c.xmo2.nsg13_hv_pmos[gds]
let gds_in_c = 2 * @n.xmirror_c.xmi1.nsg13_hv_pmos[gds]

* ratio error from the VDS difference and the mean of the two conductances
let u1x1_ratio_err_hand_pct = 100 * (1.5 - v(in_a)) * (gds_out_a + gds_in_a) / 2 / (1 * 10e-6)
let u2x4_ratio_err_hand_pct = 100 * (1.5 - v(in_b)) * (gds_out_b + gds_in_b) / 2 / (4 * 100e-6)
let u1x2_pmos_ratio_err_hand_pct = 100 * (v(in_c) - 1.5) * (gds_out_c + gds_in_c) / 2 / (2 * 5e-6)
let u1x1_ratio_err_dev_pct = 100 * (u1x1_ratio_err_pct / u1x1_ratio_err_hand_pct - 1)
let u2x4_ratio_err_dev_pct = 100 * (u2x4_ratio_err_pct / u2x4_ratio_err_hand_pct - 1)
let u1x2_pmos_ratio_err_dev_pct = 100 * (u1x2_pmos_ratio_err_pct / u1x2_pmos_ratio_err_hand_pct - 1)

let u1x1_rout_gds_kohm = 1 / gds_out_a / 1000
let u2x4_rout_gds_kohm = 1 / gds_out_b / 1000
let u1x2_pmos_rout_gds_kohm = 1 / gds_out_c / 1000
let u1x1_rout_dev_pct = 100 * (u1x1_rout_kohm / u1x1_rout_gds_kohm - 1)
let u2x4_rout_dev_pct = 100 * (u2x4_rout_kohm / u2x4_rout_gds_kohm - 1)
let u1x2_pmos_rout_dev_pct = 100 * (u1x2_pmos_rout_kohm / u1x2_pmos_rout_gds_kohm - 1)

print u1x1_vin_v u1x1_ratio_err_pct u1x1_rout_kohm
print u1x1_ratio_err_hand_pct u1x1_ratio_err_dev_pct u1x1_rout_gds_kohm u1x1_rout_dev_pct
print u2x4_vin_v u2x4_ratio_err_pct u2x4_rout_kohm
print u2x4_ratio_err_hand_pct u2x4_ratio_err_dev_pct u2x4_rout_gds_kohm u2x4_rout_dev_pct
print u1x2_pmos_vin_v u1x2_pmos_ratio_err_pct u1x2_pmos_rout_kohm
print u1x2_pmos_ratio_err_hand_pct u1x2_pmos_ratio_err_dev_pct u1x2_pmos_rout_gds_kohm u1x2_pmos_rout_dev_pct

* each comparison within its tolerance
if abs(u1x1_ratio_err_dev_pct) > 10
  echo "u1x1_ratio_err_dev_pct is beyond its 10 % tolerance, so the comparison failed"
end
if abs(u2x4_ratio_err_dev_pct) > 10
  echo "u2x4_ratio_err_dev_pct is beyond its 10 % tolerance, so the comparison failed"
end
if abs(u1x2_pmos_ratio_err_dev_pct) > 10
  echo "u1x2_pmos_ratio_err_dev_pct is beyond its 10 % tolerance, so the comparison failed"
end
if abs(u1x1_rout_dev_pct) > 2
  echo "u1x1_rout_dev_pct is beyond its 2 % tolerance, so the comparison failed"
end
if abs(u2x4_rout_dev_pct) > 2
  echo "u2x4_rout_dev_pct is beyond its 2 % tolerance, so the comparison failed"
end
if abs(u1x2_pmos_rout_dev_pct) > 2
  echo "u1x2_pmos_rout_dev_pct is beyond its 2 % tolerance, so the comparison failed"
end
.endc

.end
