rfin_high_restart first turn-off after RFIN rested high at VDRAIN 0.8 V

.lib cornerMOShv.lib mos_tt
.include ../../spice/switch_f32_w10000_l600_b3000.spice

.param vdrv = 3.0
.param lfeed = 5n
.param cdrain = 0.37p

* gate held on, then the drive turns the switch off with a 20 ps edge
Vgate gate 0 pwl(0 {vdrv} 2n {vdrv} 2.02n 0)
Vdrain vdrain 0 0.8

* drain node alone
Lfeed_a vdrain feed_a {lfeed}
Rfeed_a feed_a sense_a 2.6
Vsense_a sense_a drain_a 0
Cdrain_a drain_a 0 {cdrain}
Xswitch_a drain_a gate 0 0 switch_f32_w10000_l600_b3000

* with a series branch of loaded Q 2 into 50 ohm
Lfeed_b vdrain feed_b {lfeed}
Rfeed_b feed_b sense_b 2.6
Vsense_b sense_b drain_b 0
Cdrain_b drain_b 0 {cdrain}
Xswitch_b drain_b gate 0 0 switch_f32_w10000_l600_b3000
Lseries drain_b mid 10.45n
Cfilter mid out 0.663p
Rload out 0 50

.control
set num_threads=1
tran 0.5p 4n

meas tran feed_on find i(vsense_a) at=1.9n
meas tran drain_on find v(drain_a) at=1.9n
meas tran peak_alone max v(drain_a) from=2n to=4n
meas tran peak_loaded max v(drain_b) from=2n to=4n

let i_feed_ma = 1000 * feed_on
let vds_on_v = drain_on
let drain_peak_v = peak_alone
let drain_peak_loaded_v = peak_loaded
let undamped_v = 0.8 + feed_on * sqrt(5e-9 / 0.47e-12)
print i_feed_ma vds_on_v drain_peak_v drain_peak_loaded_v undamped_v
.endc

.end
