prim_ron switch on-resistance in deep triode

* switch under test
Vdrain d 0 50m
Vgate g 0 {vdd}
Xdut d g 0 0 switch_f32_w10000_l600_b3000

* bare kit device
Vdrain_ref dref 0 50m
Xref dref g 0 0 sg13_hv_nmos w=320u l=0.6u ng=32

.control
set num_threads=1
op
let ron_ohm = v(d) / -i(vdrain)
let ron_device_ohm = v(dref) / -i(vdrain_ref)
let strap_pct = 100 * (ron_ohm / ron_device_ohm - 1)
print ron_ohm ron_device_ohm strap_pct
.endc

.end
