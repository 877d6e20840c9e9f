* peaks over the whole run, for runs whose schedule the post-processing does not follow
meas tran vdrv_peak_check_v max v(vdrv)
meas tran vds_peak_check_v max v(xdut.drain)
meas tran drvin_high max v(xdut.drvin)
meas tran drvin_low min v(xdut.drvin)
meas tran drv1_high max v(xdut.drv1)
meas tran drv1_low min v(xdut.drv1)
let vgs_driver_check_v = max(max(drvin_high, drv1_high), vdrv_peak_check_v - min(drvin_low, drv1_low))
print vdrv_peak_check_v vds_peak_check_v vgs_driver_check_v
