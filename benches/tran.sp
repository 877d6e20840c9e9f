tran classe_pa at VDRAIN vdd with the drive stopped, restarted and stepped 20 degrees late

.param period = {1 / 2.4e9}
.param edge = 20p
.param ramp = {vdd / 0.14e9}
.param stop = 5

* VDRAIN ramped at 0.14 V/ns, and VDRV, each through 1 nH and 0.2 ohm
Vdrain_source drain_source 0 pwl(0 0 {ramp} {vdd})
Ldrain_wire drain_source drain_wire 1n
Rdrain_wire drain_wire drain_meter 0.2
Vdrain_meter drain_meter vdrain 0
Vdrv_source drv_source 0 {vdrv}
Ldrv_wire drv_source drv_wire 1n
Rdrv_wire drv_wire drv_meter 0.2
Vdrv_meter drv_meter vdrv 0

* RFIN: 50 % pulses with 20 ps edges, low for `stop` periods from period 31, restarted for 10
* periods, then 20 degrees late for 5
Brfin_source rfin_source 0 v = {vdrv} * (1 - (time >= 30 * period) * (time < (30 + stop) * period))
+ * max(0, min(1, min(cycle(time) / (edge / period), (0.5 + edge / period - cycle(time)) / (edge / period))))
.func cycle(t) {(t - (t >= (40 + stop) * period) * period / 18) / period - floor((t - (t >= (40 + stop) * period) * period / 18) / period)}
Vrfin_meter rfin_source rfin 0

Xdut rfin rfout vdrain vdrv 0 classe_pa
Rload rfout 0 50

.tran 1.0416667p {(45 + stop) * period} 0 1.0416667p

.control
set num_threads=1
save all @n.xdut.xsw.xm1.nsg13_hv_nmos[ids]
run
let rfout = v(rfout)
let rfin = v(rfin)
let vdrain = v(vdrain)
let vdrv = v(vdrv)
let idrain = i(vdrain_meter)
let idrv = i(vdrv_meter)
let irfin = i(vrfin_meter)
let isw = @n.xdut.xsw.xm1.nsg13_hv_nmos[ids]
let drain = v(xdut.drain)
let gate = v(xdut.gate)
let drv_in_1 = v(xdut.drvin)
let drv_in_2 = v(xdut.drv1)
set wr_singlescale
set wr_vecnames
wrdata tran.txt rfout rfin drain gate vdrain idrain vdrv idrv irfin isw drv_in_1 drv_in_2
.endc

.end
