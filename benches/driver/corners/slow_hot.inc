.lib cornerMOShv.lib mos_ss
.temp 85
.param vdrv = 2.85
.csparam supply = {vdrv}
