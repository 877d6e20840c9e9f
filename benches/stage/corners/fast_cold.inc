.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd = 0.8 vdrv = 3.15 rsh_tm2 = 0.0075
