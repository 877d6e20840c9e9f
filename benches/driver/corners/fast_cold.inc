.lib cornerMOShv.lib mos_ff
.temp -40
.param vdrv = 3.15
.csparam supply = {vdrv}
