amam classe_pa with VDRAIN stepped through 15 levels from 0.10 to 0.80 V at 0.14 V/ns

.param period = {1 / 2.4e9}
.param edge = 20p
.param slew = 0.14e9

* VDRAIN held 12 periods at each level, and VDRV, each through 1 nH and 0.2 ohm
Vdrain_source drain_source 0 pwl(0 0 {0.10 / slew} 0.10
+ {12 * period} 0.10 {12 * period + 0.05 / slew} 0.15 {24 * period} 0.15 {24 * period + 0.05 / slew} 0.20
+ {36 * period} 0.20 {36 * period + 0.05 / slew} 0.25 {48 * period} 0.25 {48 * period + 0.05 / slew} 0.30
+ {60 * period} 0.30 {60 * period + 0.05 / slew} 0.35 {72 * period} 0.35 {72 * period + 0.05 / slew} 0.40
+ {84 * period} 0.40 {84 * period + 0.05 / slew} 0.45 {96 * period} 0.45 {96 * period + 0.05 / slew} 0.50
+ {108 * period} 0.50 {108 * period + 0.05 / slew} 0.55 {120 * period} 0.55 {120 * period + 0.05 / slew} 0.60
+ {132 * period} 0.60 {132 * period + 0.05 / slew} 0.65 {144 * period} 0.65 {144 * period + 0.05 / slew} 0.70
+ {156 * period} 0.70 {156 * period + 0.05 / slew} 0.75 {168 * period} 0.75 {168 * period + 0.05 / slew} 0.80)
Ldrain_wire drain_source drain_wire 1n
Rdrain_wire drain_wire vdrain 0.2
Vdrv_source drv_source 0 {vdrv}
Ldrv_wire drv_source drv_wire 1n
Rdrv_wire drv_wire vdrv 0.2

* RFIN: 50 % pulses with 20 ps edges, stepped 180 degrees at the start of the 0.35 V level
Brfin rfin 0 v = {vdrv} * max(0, min(1, min(cycle(time) / (edge / period), (0.5 + edge / period - cycle(time)) / (edge / period))))
.func cycle(t) {(t - (t >= 60 * period) * period / 2) / period - floor((t - (t >= 60 * period) * period / 2) / period)}

Xdut rfin rfout vdrain vdrv 0 classe_pa
Rload rfout 0 50

.control
set num_threads=1
tran 1.0416667p 75n 0 1.0416667p
let rfout = v(rfout)
let rfin = v(rfin)
let drain = v(xdut.drain)
let vdrain = v(vdrain)
set wr_singlescale
set wr_vecnames
wrdata amam.txt rfout rfin drain vdrain
.endc

.end
