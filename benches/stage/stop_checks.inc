* peaks over the whole run, for runs whose schedule the post-processing does not follow
meas tran vdrv_peak_check_v max v(vdrv)
meas tran vds_peak_check_v max v(xdut.drain)
let vsg_first = v(vdrv) - v(xdut.drvin)
let vsg_second = v(vdrv) - v(xdut.drv1)
meas tran vgs_first max v(xdut.drvin)
meas tran vgs_second max v(xdut.drv1)
meas tran vsg_first_peak max vsg_first
meas tran vsg_second_peak max vsg_second
let vgs_driver_check_v = max(max(vgs_first, vgs_second), max(vsg_first_peak, vsg_second_peak))
print vdrv_peak_check_v vds_peak_check_v vgs_driver_check_v
