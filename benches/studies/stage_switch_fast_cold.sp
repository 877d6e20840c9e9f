stage_switch_fast_cold on-resistance and capacitances of the stage switch and the VDRAIN damping resistor at fast_cold

.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.include ../../spice/classe_pa.spice
.temp -40

* stage switch, drain and gate driven, source and bulk at ground
Vdrain drain 0 dc 50m ac 1
Vgate gate 0 dc 3.179
Xswitch drain gate 0 0 switch_f32_w10000_l600_b3000

* the VDRAIN bypass damping resistor of classe_pa, 0.1 V across it
Vdamping damping 0 0.1
Xdamping damping 0 0 rppd_p6_w20000_l2040

.control
set num_threads=1
let f = 10e6
let omega = 2 * pi * f

* figures are kept in the const plot, which outlives each analysis's own plot
let ron_ohm = 0
let ron_vdrv_ohm = 0
let roff_ohm = 0
let damping_ohm = 0
let cout_ramp_ff = 0
let cgd_ramp_ff = 0

* on-resistance at the driver's gate high level of ff, -40 C (3.179 V) and at VDRV (3.15 V),
* VDS 50 mV, off-resistance at VGS 0 and 0.8 V
op
let ron_ohm[0] = v(drain) / -i(vdrain)
let damping_ohm[0] = 0.1 / -i(vdamping)
alter vgate dc = 3.15
op
let ron_vdrv_ohm[0] = v(drain) / -i(vdrain)
alter vgate dc = 0
alter vdrain dc = 0.8
op
let roff_ohm[0] = v(drain) / -i(vdrain)
setplot const

* small-signal drain capacitances of the off switch from 0 to 2.8 V in 0.2 V steps
let cdd = vector(15)
let cgd = vector(15)
let k = 0
foreach vds 0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8
  alter vdrain dc = $vds
  ac lin 1 10meg 10meg
  let cdd[k] = imag(-i(vdrain)) / omega
  let cgd[k] = imag(i(vgate)) / omega
  let k = k + 1
  setplot const
end

* charge-equivalent over 0 to 2.8 V, the trapezoid mean of the small-signal values
let cout = cdd - cgd
let cout_ff = 1e15 * (15 * mean(cout) - (cout[0] + cout[14]) / 2) / 14
let cgd_ff = 1e15 * (15 * mean(cgd) - (cgd[0] + cgd[14]) / 2) / 14
let cout_0v8_ff = 1e15 * cout[4]
let cgd_0v8_ff = 1e15 * cgd[4]

* the same charges from a 10 ns ramp of the drain from 0 to 2.8 V
alter @vdrain[pwl] = [ 0 0 10n 2.8 ]
tran 10p 10n
let idrain = -i(vdrain)
let igate = i(vgate)
let charge = integ(idrain) - integ(igate)
let gate_charge = integ(igate)
let cout_ramp_ff[0] = 1e15 * charge[length(time) - 1] / 2.8
let cgd_ramp_ff[0] = 1e15 * gate_charge[length(time) - 1] / 2.8
setplot const
let cout_dev_pct = 100 * (cout_ramp_ff / cout_ff - 1)
let cgd_dev_pct = 100 * (cgd_ramp_ff / cgd_ff - 1)

print ron_ohm ron_vdrv_ohm roff_ohm damping_ohm
print cout_ff cout_0v8_ff cout_ramp_ff cout_dev_pct
print cgd_ff cgd_0v8_ff cgd_ramp_ff cgd_dev_pct

* each comparison within its tolerance
if abs(cout_dev_pct) > 2
  echo "cout_dev_pct is beyond its 2 % tolerance, so the comparison failed"
end
if abs(cgd_dev_pct) > 2
  echo "cgd_dev_pct is beyond its 2 % tolerance, so the comparison failed"
end
.endc

.end
