prim_cmim MIM array capacitance at 10 MHz

* array under test
Vplus plus 0 dc 0 ac 1
Xdut plus 0 cmim_4x4_u10000

* sixteen bare kit units
Vplus_ref plus_ref 0 dc 0 ac 1
Xref1 plus_ref 0 cap_cmim w=10u l=10u
Xref2 plus_ref 0 cap_cmim w=10u l=10u
Xref3 plus_ref 0 cap_cmim w=10u l=10u
Xref4 plus_ref 0 cap_cmim w=10u l=10u
Xref5 plus_ref 0 cap_cmim w=10u l=10u
Xref6 plus_ref 0 cap_cmim w=10u l=10u
Xref7 plus_ref 0 cap_cmim w=10u l=10u
Xref8 plus_ref 0 cap_cmim w=10u l=10u
Xref9 plus_ref 0 cap_cmim w=10u l=10u
Xref10 plus_ref 0 cap_cmim w=10u l=10u
Xref11 plus_ref 0 cap_cmim w=10u l=10u
Xref12 plus_ref 0 cap_cmim w=10u l=10u
Xref13 plus_ref 0 cap_cmim w=10u l=10u
Xref14 plus_ref 0 cap_cmim w=10u l=10u
Xref15 plus_ref 0 cap_cmim w=10u l=10u
Xref16 plus_ref 0 cap_cmim w=10u l=10u

.control
set num_threads=1
ac lin 1 10meg 10meg
let c_pf = imag(-i(vplus)) / (2 * pi * real(frequency)) * 1e12
let c_model_pf = imag(-i(vplus_ref)) / (2 * pi * real(frequency)) * 1e12
let c_dev_pct = 100 * abs(c_pf / c_model_pf - 1)
print c_pf c_model_pf c_dev_pct
.endc

.end
