.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd = 0.8 vdrv = 3.0 rsh_tm2 = 0.011
