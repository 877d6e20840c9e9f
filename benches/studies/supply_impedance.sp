supply_impedance VDRAIN fed ideally, through 1 nH and 0.2 ohm, and through the same with an 80 pF bypass

.lib cornerMOShv.lib mos_tt
.include ../../spice/switch_f32_w10000_l600_b3000.spice

.param vdrv = 3.0
.param period = 416.667p

* gate edges of 60 degrees, 50 % duty
Vgate gate 0 pulse(0 {vdrv} 0 {period/6} {period/6} {period/3} {period})
Vdrain vdrain 0 0.8

* ideal source
Lfeed_a vdrain drain_a 5n
Cdrain_a drain_a 0 0.37p
Xswitch_a drain_a gate 0 0 switch_f32_w10000_l600_b3000
Lseries_a drain_a mid_a 10.45n
Cfilter_a mid_a out_a 0.663p
Rload_a out_a 0 50

* 1 nH and 0.2 ohm, no bypass
Lsource_b vdrain wire_b 1n
Rsource_b wire_b pin_b 0.2
Lfeed_b pin_b drain_b 5n
Cdrain_b drain_b 0 0.37p
Xswitch_b drain_b gate 0 0 switch_f32_w10000_l600_b3000
Lseries_b drain_b mid_b 10.45n
Cfilter_b mid_b out_b 0.663p
Rload_b out_b 0 50

* 1 nH and 0.2 ohm with 80 pF at the pin
Lsource_c vdrain wire_c 1n
Rsource_c wire_c pin_c 0.2
Cbypass_c pin_c 0 80p
Lfeed_c pin_c drain_c 5n
Cdrain_c drain_c 0 0.37p
Xswitch_c drain_c gate 0 0 switch_f32_w10000_l600_b3000
Lseries_c drain_c mid_c 10.45n
Cfilter_c mid_c out_c 0.663p
Rload_c out_c 0 50

.control
set num_threads=1
let w = 2 * pi * 2.4e9
tran 0.5p 62.5n 0 1p

meas tran peak_ideal max v(drain_a) from=50n to=62.5n
meas tran peak_source max v(drain_b) from=50n to=62.5n
meas tran peak_bypass max v(drain_c) from=50n to=62.5n
let drain_peak_ideal_v = peak_ideal
let drain_peak_source_v = peak_source
let drain_peak_bypass_v = peak_bypass
print drain_peak_ideal_v drain_peak_source_v drain_peak_bypass_v

fourier 2.4e9 v(out_a) v(pin_b)
linearize v(out_a) v(out_b) v(out_c) v(pin_b) v(pin_c)

let window = time ge 50e-9
let amplitude = vector(5)
let k = 0
foreach node out_a out_b out_c pin_b pin_c
  let re = 2 * mean(v($node) * cos(w * time) * window) / mean(window)
  let im = 2 * mean(v($node) * sin(w * time) * window) / mean(window)
  let amplitude[k] = sqrt(re * re + im * im)
  let k = k + 1
end

let pout_ideal_dbm = 10 * log10(amplitude[0]^2 / 100 / 1e-3)
let pout_source_dbm = 10 * log10(amplitude[1]^2 / 100 / 1e-3)
let pout_bypass_dbm = 10 * log10(amplitude[2]^2 / 100 / 1e-3)
let pin_ripple_mv = 1000 * amplitude[3]
let pin_ripple_bypass_mv = 1000 * amplitude[4]
print pout_ideal_dbm pout_source_dbm pout_bypass_dbm
print pin_ripple_mv pin_ripple_bypass_mv
.endc

.end
