switch tables: on-conductance and off capacitances of the stage switch at one corner

.csparam vdrv = {vdrv}

* stage switch, drain and gate driven, source and bulk at ground
Vdrain drain 0 dc 50m ac 1
Vgate gate 0 dc 0
Xswitch drain gate 0 0 switch_f32_w10000_l600_b3000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let omega = 2 * pi * 10e6

* on-conductance at VDS 50 mV, gate from 0 to VDRV in 0.05 V steps
dc vgate 0 $&vdrv 0.05
let conductance = -i(vdrain) / 0.05
wrdata on_conductance.txt conductance

* small-signal capacitances of the off switch at 10 MHz, drain from 0 to 3.3 V in 0.1 V steps
alter vgate dc = 0
setplot const
let count = 34
let drain_list = vector(count) * 0.1
let drain_total = vector(count)
let gate_drain = vector(count)
let k = 0
while k < count
  alter vdrain dc = drain_list[k]
  ac lin 1 10meg 10meg
  let drain_total[k] = imag(-i(vdrain)) / omega
  let gate_drain[k] = imag(i(vgate)) / omega
  let k = k + 1
  setplot const
end

* a plot of its own, so that wrdata has the drain voltage as its scale
setplot new
let drain_v = const.drain_list
let output_f = const.drain_total - const.gate_drain
let gate_drain_f = const.gate_drain
setscale drain_v
wrdata capacitance.txt output_f gate_drain_f

* charges of a 10 ns ramp of the drain from 0 to 2.8 V
alter @vdrain[pwl] = [ 0 0 10n 2.8 ]
tran 10p 10n
let charge = integ(-i(vdrain)) - integ(i(vgate))
let gate_charge = integ(i(vgate))
let output_ramp_f = charge[length(time) - 1] / 2.8
let gate_drain_ramp_f = gate_charge[length(time) - 1] / 2.8
print output_ramp_f gate_drain_ramp_f
.endc

.end
