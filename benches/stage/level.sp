level classe_pa with VDRAIN ramped at 0.14 V/ns to one level and held for 30 periods

.param period = {1 / 2.4e9}
.param edge = 20p
.param level = 0.5

* VDRAIN and VDRV, each through 1 nH and 0.2 ohm
Vdrain_source drain_source 0 pwl(0 0 {level / 0.14e9} {level})
Ldrain_wire drain_source drain_wire 1n
Rdrain_wire drain_wire vdrain 0.2
Vdrv_source drv_source 0 {vdrv}
Ldrv_wire drv_source drv_wire 1n
Rdrv_wire drv_wire vdrv 0.2

* RFIN: 50 % pulses with 20 ps edges
Brfin rfin 0 v = {vdrv} * max(0, min(1, min(cycle(time) / (edge / period), (0.5 + edge / period - cycle(time)) / (edge / period))))
.func cycle(t) {t / period - floor(t / period)}

Xdut rfin rfout vdrain vdrv 0 classe_pa
Rload rfout 0 50

.tran 1.0416667p {30 * period} 0 1.0416667p

.control
set num_threads=1
run
fourier 2.4e9 v(rfout)
.endc

.end
