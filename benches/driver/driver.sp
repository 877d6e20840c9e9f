driver chain from RFIN into the switch gate, with the Class E drain load at VDRAIN 0.8 V

.include corner.inc
.include chain.inc
.include ../../spice/switch_f32_w10000_l600_b3000.spice

.param period = {1 / 2.4e9}
.param edge = 20p

.subckt inverter in out vdd vss wn=10u ngn=1 nl=0.6u wp=10u ngp=1 pl=0.5u
XMn out in vss vss sg13_hv_nmos w={wn} l={nl} ng={ngn}
XMp out in vdd vdd sg13_hv_pmos w={wp} l={pl} ng={ngp}
.ends inverter

* rail-to-rail RFIN, 50 % at mid-swing, first edge after one period at rest
Vrfin rfin 0 pulse(0 {vdrv} {period} {edge} {edge} {period / 2 - edge} {period})
Rinput rfin stage0 {input_resistance}

* VDRV through 1 nH and 0.2 ohm, 150 pF at the pin and 300 pF damped by 1.5 ohm
Vdrv vdrv 0 {vdrv}
Lvdrv vdrv vdrv_wire 1n
Rvdrv vdrv_wire vdrv_pin 0.2
Cbypass vdrv_pin 0 150p
Cdamped vdrv_pin damped 300p
Rdamped damped 0 1.5

* the chain ends on the switch gate
Xswitch drain gate 0 0 switch_f32_w10000_l600_b3000

* Class E drain network at 0.8 V
Vdrain vdrain 0 0.8
Lfeed vdrain drain 5n
Cshunt drain 0 0.5p
Lseries drain series 8.6n
Cseries series out 0.66p
Rload out 0 50

.control
set num_threads=1
let period = 1 / 2.4e9
let first = 21
let count = 10
let step = period / 400
let input_resistance = input_ohm
let stop = (first + count + 1) * period
let start = first * period
let end = (first + count) * period
let degree = 360 / period
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
save all @n.xswitch.xm1.nsg13_hv_nmos[ids]
tran $&step $&stop 0 $&step
let ids = @n.xswitch.xm1.nsg13_hv_nmos[ids]

* gate pulses launched in driven periods 21 to 30, each with its turn-off
let duty_sum = 0
let rise_sum = 0
let fall_sum = 0
let edge_sum = 0
let off_sum = 0
let k = first
while k < first + count
  let t0 = k * period
  meas tran t_up when v(gate)=$&half rise=1 td=$&t0
  meas tran t_down when v(gate)=$&half fall=1 td=$&t_up
  meas tran t_rise_low when v(gate)=$&low rise=1 td=$&t0
  meas tran t_rise_high when v(gate)=$&high rise=1 td=$&t_rise_low
  meas tran t_fall_high when v(gate)=$&high fall=1 td=$&t_up
  meas tran t_fall_low when v(gate)=$&low fall=1 td=$&t_fall_high
  meas tran gate_top max v(gate) from=$&t_up to=$&t_down
  meas tran t_top max_at v(gate) from=$&t_up to=$&t_down
  let gate_start = 0.9 * gate_top
  meas tran t_start when v(gate)=$&gate_start fall=1 td=$&t_top
  meas tran i_off find ids at=$&t_start
  let i_90 = 0.9 * i_off
  let i_10 = 0.1 * i_off
  meas tran t_90 when ids=$&i_90 fall=1 td=$&t_start
  meas tran t_10 when ids=$&i_10 fall=1 td=$&t_90
  let duty_sum = duty_sum + (t_down - t_up)
  let rise_sum = rise_sum + (t_rise_high - t_rise_low)
  let fall_sum = fall_sum + (t_fall_low - t_fall_high)
  let edge_sum = edge_sum + (t_10 - t_90)
  let off_sum = off_sum + i_off
  let k = k + 1
end
let edge_deg = degree * edge_sum / count
let gate_rise_deg = degree * rise_sum / count
let gate_fall_deg = degree * fall_sum / count
let duty_pct = 100 * duty_sum / (count * period)
let i_off_ma = 1000 * off_sum / count
print edge_deg gate_rise_deg gate_fall_deg duty_pct i_off_ma

* levels, currents and powers over the same ten periods
meas tran gate_min min v(gate) from=$&start to=$&end
meas tran gate_max max v(gate) from=$&start to=$&end
meas tran pin_min min v(vdrv_pin) from=$&start to=$&end
meas tran pin_max max v(vdrv_pin) from=$&start to=$&end
meas tran supply_avg avg i(vdrv) from=$&start to=$&end
let rfin_power = v(rfin) * i(vrfin)
let input_power = v(stage0) * i(vrfin) - (v(rfin) - v(stage0)) ^ 2 / input_resistance
meas tran rfin_avg avg rfin_power from=$&start to=$&end
let final_stage = i(vsupply$&stages)
meas tran final_avg avg final_stage from=$&start to=$&end
let gate_low_v = gate_min
let gate_high_v = gate_max
let vdrv_pin_min_v = pin_min
let vdrv_pin_max_v = pin_max
let vdrv_ma = -1000 * supply_avg
let vdrv_mw = supply * vdrv_ma
let final_stage_ma = 1000 * final_avg
let rfin_mw = -1000 * rfin_avg
print gate_low_v gate_high_v vdrv_pin_min_v vdrv_pin_max_v
print vdrv_ma vdrv_mw final_stage_ma rfin_mw

* largest gate-source voltage of a driver device over the whole run
let vgs_driver_peak_v = 0
let k = 0
while k < stages
  let next = k + 1
  let nmos_vgs = vecmax(v(stage$&k))
  let pmos_vgs = vecmax(v(vdd$&next) - v(stage$&k))
  let vgs_driver_peak_v = vgs_driver_peak_v + (nmos_vgs - vgs_driver_peak_v) * (nmos_vgs gt vgs_driver_peak_v)
  let vgs_driver_peak_v = vgs_driver_peak_v + (pmos_vgs - vgs_driver_peak_v) * (pmos_vgs gt vgs_driver_peak_v)
  let k = k + 1
end
print vgs_driver_peak_v

* second computations, the stage currents and the power balance first
let vgs_check_v = 0
let k = 0
while k < stages
  let next = k + 1
  let pmos_vgs = v(vdd$&next) - v(stage$&k)
  meas tran nmos_peak max v(stage$&k)
  meas tran pmos_peak max pmos_vgs
  let vgs_check_v = vgs_check_v + (nmos_peak - vgs_check_v) * (nmos_peak gt vgs_check_v)
  let vgs_check_v = vgs_check_v + (pmos_peak - vgs_check_v) * (pmos_peak gt vgs_check_v)
  let k = k + 1
end

let stage_sum = 0
let chain_current = 0 * time
let k = 1
while k <= stages
  meas tran stage_avg avg i(vsupply$&k) from=$&start to=$&end
  let stage_sum = stage_sum + stage_avg
  let chain_current = chain_current + i(vsupply$&k)
  let k = k + 1
end
let wire_loss = 0.2 * i(vdrv) * i(vdrv)
let damping_loss = v(damped) * v(damped) / 1.5
let chain_power = v(vdrv_pin) * chain_current
meas tran wire_avg avg wire_loss from=$&start to=$&end
meas tran damping_avg avg damping_loss from=$&start to=$&end
meas tran chain_avg avg chain_power from=$&start to=$&end
let stage_sum_ma = 1000 * stage_sum
let balance_mw = 1000 * (wire_avg + damping_avg + chain_avg)
meas tran input_avg avg input_power from=$&start to=$&end
let rfin_check_mw = -1000 * input_avg
print vgs_check_v stage_sum_ma balance_mw rfin_check_mw

* the rest on the waveform resampled at the step
set measured = ( $&duty_pct $&gate_rise_deg $&gate_fall_deg $&edge_deg $&gate_low_v $&gate_high_v $&i_off_ma )
linearize v(gate) ids
let window = (time ge start) * (time lt end)
let gate_slope = deriv(v(gate))
let ids_slope = deriv(ids)
let above = v(gate) gt half
let between = (v(gate) gt low) * (v(gate) lt high)
let i_off = $measured[7] / 1000
let falling = (ids gt 0.1 * i_off) * (ids lt 0.9 * i_off) * (ids_slope lt 0) * (gate_slope lt 0)
let duty_check_pct = 100 * mean(window * above) / mean(window)
let rise_check_deg = 360 * mean(window * between * (gate_slope gt 0)) / mean(window)
let fall_check_deg = 360 * mean(window * between * (gate_slope lt 0)) / mean(window)
let edge_check_deg = 360 * mean(window * falling) / mean(window)
let gate_low_check_v = vecmin(v(gate) + 10 * (1 - window))
let gate_high_check_v = vecmax(v(gate) - 10 * (1 - window))
print duty_check_pct rise_check_deg fall_check_deg edge_check_deg gate_low_check_v gate_high_check_v
.endc

.end
