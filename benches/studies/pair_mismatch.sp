pair_mismatch input-referred offset of the sweep centroid pairs by 40 Monte Carlo runs at tt and 27 C

.lib cornerMOShv.lib mos_tt_mismatch
.include ../../spice/pair_abba_w2000_l1000.spice
.include ../../spice/pair_abba_baab_w1000_l600.spice
.include ../../spice/pair_abba_w2000_l500_pmos.spice

Vsupply vdd 0 3.0

* both sides diode-connected, each fed the same current
Ia_a 0 ga_a 20u
Ib_a 0 gb_a 20u
Xpair_a ga_a gb_a ga_a gb_a 0 0 pair_abba_w2000_l1000

Ia_b 0 ga_b 40u
Ib_b 0 gb_b 40u
Xpair_b ga_b gb_b ga_b gb_b 0 0 pair_abba_baab_w1000_l600

Ia_c ga_c 0 20u
Ib_c gb_c 0 20u
Xpair_c ga_c gb_c ga_c gb_c vdd vdd pair_abba_w2000_l500_pmos

.control
set num_threads=1

* mc_source reads the netlist again before every run, drawing each device from the seeded sequence
setseed 1
let runs = 40
let offset_a = vector(runs)
let offset_b = vector(runs)
let offset_c = vector(runs)
let gm_id_a = vector(runs)
let gm_id_b = vector(runs)
let gm_id_c = vector(runs)
let k = 0
dowhile k < runs
  mc_source
  op
  let offset_a[k] = v(ga_a) - v(gb_a)
  let offset_b[k] = v(ga_b) - v(gb_b)
  let offset_c[k] = v(ga_c) - v(gb_c)
  let gm_id_a[k] = @n.xpair_a.xma1.nsg13_hv_nmos[gm] / @n.xpair_a.xma1.nsg13_hv_nmos[ids]
  let gm_id_b[k] = @n.xpair_b.xma1.nsg13_hv_nmos[gm] / @n.xpair_b.xma1.nsg13_hv_nmos[ids]
  let gm_id_c[k] = @n.xpair_c.xma1.nsg13_hv_pmos[gm] / @n.xpair_c.xma1.nsg13_hv_pmos[ids]
  destroy
  let k = k + 1
end

let abba_w2000_l1000_offset_sigma_mv = 1000 * sqrt(mean((offset_a - mean(offset_a)) ^ 2) * runs / (runs - 1))
let abba_baab_w1000_l600_offset_sigma_mv = 1000 * sqrt(mean((offset_b - mean(offset_b)) ^ 2) * runs / (runs - 1))
let abba_w2000_l500_pmos_offset_sigma_mv = 1000 * sqrt(mean((offset_c - mean(offset_c)) ^ 2) * runs / (runs - 1))

* units per side, unit width over both fingers and length (um) of each pair, as its name gives them
let a_units = 2
let a_w = 4
let a_l = 1
let b_units = 4
let b_w = 2
let b_l = 0.6
let c_units = 2
let c_w = 4
let c_l = 0.5

* pelgrom sums over the units of one side of the kit's per-instance deviations: delvto (7 and
* 4.5 mV um), factuo (0.5 and 0.4 % um) and 3 nm on w and on l
let avt_nmos = 7e-3
let avt_pmos = 4.5e-3
let abeta_nmos = 5e-3
let abeta_pmos = 4e-3
let dwl = 3e-3
let vt_a = avt_nmos ^ 2 / (a_w * a_l) / a_units
let beta_a = (abeta_nmos ^ 2 / (a_w * a_l) + (dwl / a_l) ^ 2 + (dwl / a_w) ^ 2) / a_units
let vt_b = avt_nmos ^ 2 / (b_w * b_l) / b_units
let beta_b = (abeta_nmos ^ 2 / (b_w * b_l) + (dwl / b_l) ^ 2 + (dwl / b_w) ^ 2) / b_units
let vt_c = avt_pmos ^ 2 / (c_w * c_l) / c_units
let beta_c = (abeta_pmos ^ 2 / (c_w * c_l) + (dwl / c_l) ^ 2 + (dwl / c_w) ^ 2) / c_units
let abba_w2000_l1000_offset_hand_mv = 1000 * sqrt(2 * (vt_a + beta_a / mean(gm_id_a) ^ 2))
let abba_baab_w1000_l600_offset_hand_mv = 1000 * sqrt(2 * (vt_b + beta_b / mean(gm_id_b) ^ 2))
let abba_w2000_l500_pmos_offset_hand_mv = 1000 * sqrt(2 * (vt_c + beta_c / mean(gm_id_c) ^ 2))
let abba_w2000_l1000_offset_dev_pct = 100 * (abba_w2000_l1000_offset_sigma_mv / abba_w2000_l1000_offset_hand_mv - 1)
let abba_baab_w1000_l600_offset_dev_pct = 100 * (abba_baab_w1000_l600_offset_sigma_mv / abba_baab_w1000_l600_offset_hand_mv - 1)
let abba_w2000_l500_pmos_offset_dev_pct = 100 * (abba_w2000_l500_pmos_offset_sigma_mv / abba_w2000_l500_pmos_offset_hand_mv - 1)

print abba_w2000_l1000_offset_sigma_mv abba_w2000_l1000_offset_hand_mv abba_w2000_l1000_offset_dev_pct
print abba_baab_w1000_l600_offset_sigma_mv abba_baab_w1000_l600_offset_hand_mv abba_baab_w1000_l600_offset_dev_pct
print abba_w2000_l500_pmos_offset_sigma_mv abba_w2000_l500_pmos_offset_hand_mv abba_w2000_l500_pmos_offset_dev_pct

* each comparison within its tolerance
if abs(abba_w2000_l1000_offset_dev_pct) > 30
  echo "abba_w2000_l1000_offset_dev_pct is beyond its 30 % tolerance, so the comparison failed"
end
if abs(abba_baab_w1000_l600_offset_dev_pct) > 30
  echo "abba_baab_w1000_l600_offset_dev_pct is beyond its 30 % tolerance, so the comparison failed"
end
if abs(abba_w2000_l500_pmos_offset_dev_pct) > 30
  echo "abba_w2000_l500_pmos_offset_dev_pct is beyond its 30 % tolerance, so the comparison failed"
end
.endc

.end
