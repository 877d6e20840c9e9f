* second computations over periods 21 to 30
let pdrain = v(vdrain) * i(vdrain_meter)
meas tran pdrain_check_w avg pdrain from=8.3333333n to=12.5n
meas tran vdrv_peak_check_v max v(vdrv)
print pdrain_check_w vdrv_peak_check_v

* the gate on a uniform grid of the transient's step, in a plot of its own
linearize v(xdut.gate) v(vdrv)
let window = (time ge 8.3333333e-9) and (time lt 12.5e-9)
let high = v(xdut.gate) gt (mean(v(vdrv)) / 2)
let duty_check_pct = 100 * mean(high * window) / mean(window)
print duty_check_pct
