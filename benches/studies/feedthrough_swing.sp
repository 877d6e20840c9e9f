feedthrough_swing gate feedthrough to RFOUT against the driver supply at ss and 85 C

.lib cornerMOShv.lib mos_ss
.include ../../spice/switch_f32_w10000_l600_b3000.spice
.temp 85

.param vdrv = 2.85
.param vdrain = 0
.param period = 416.667p

* gate edges of 60 degrees, 50 % duty
Vgate gate 0 pulse(0 {vdrv} 0 {period/6} {period/6} {period/3} {period})
Vdrain vdrain 0 {vdrain}
Lfeed vdrain drain 5n
Cdrain drain 0 0.37p
Xswitch drain gate 0 0 switch_f32_w10000_l600_b3000
Lseries drain mid 10.45n
Cfilter mid out 0.663p
Rload out 0 50

.control
set num_threads=1
let w = 2 * pi * 2.4e9
let amplitude = vector(6)
let k = 0
foreach drive 2.85 3.15
  foreach level 0 0.2 0.8
    alterparam vdrv = $drive
    alterparam vdrain = $level
    reset
    tran 0.5p 12.5n 0 1p

    linearize v(out)
    let window = time ge 8.333e-9
    let re = 2 * mean(v(out) * cos(w * time) * window) / mean(window)
    let im = 2 * mean(v(out) * sin(w * time) * window) / mean(window)
    let amplitude[k] = sqrt(re * re + im * im)
    let k = k + 1
    setplot const
  end
end

let feed_2v85_mv = 1000 * amplitude[0]
let feed_3v15_mv = 1000 * amplitude[3]
let feed_growth_pct = 100 * (amplitude[3] / amplitude[0] - 1)
let swing_growth_pct = 100 * (3.15 / 2.85 - 1)
let out_0v2_2v85_mv = 1000 * amplitude[1]
let out_0v8_2v85_mv = 1000 * amplitude[2]
let out_0v2_3v15_mv = 1000 * amplitude[4]
let out_0v8_3v15_mv = 1000 * amplitude[5]
let dev_2v85_db = abs(20 * log10(amplitude[2] / 0.8) - 20 * log10(amplitude[1] / 0.2)) / 2
let dev_3v15_db = abs(20 * log10(amplitude[5] / 0.8) - 20 * log10(amplitude[4] / 0.2)) / 2

print feed_2v85_mv feed_3v15_mv feed_growth_pct swing_growth_pct
print out_0v2_2v85_mv out_0v8_2v85_mv out_0v2_3v15_mv out_0v8_3v15_mv
print dev_2v85_db dev_3v15_db
.endc

.end
