.lib cornerMOShv.lib mos_tt
.temp 27
.param vdrv = 3.0
.csparam supply = {vdrv}
