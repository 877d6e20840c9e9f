.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 85
.param vdd = 0.8 vdrv = 2.85 rsh_tm2 = 0.0145
