Class E stage of the network include, stopped after three periods
.include network.inc
.param periods=3 steps=2000
.csparam steps={steps}
.options reltol=1e-6 abstol=1e-12 vntol=1e-9
.tran {1/(freq*steps)} {periods/freq} {(periods-2)/freq} {1/(freq*steps)}
.control
set num_threads=1
set numdgt=10
run
linearize
* equal samples that cover each period exactly, so a plain mean is the period's integral
let w = 2*pi/period
let n = length(time)

* last period
let first = n - steps
let last = n - 1
let t = time[first,last]
let vo = v(o)[first,last]
let a = 2*mean(vo*cos(w*t))
let b = 2*mean(vo*sin(w*t))
let pout = (a*a + b*b)/(2*rload)
let efficiency = -pout/mean(v(vdd)[first,last]*i(vdd)[first,last])
let vpeak = vecmax(v(d)[first,last])
print pout
print efficiency
print vpeak

* the period before
let first = n - 2*steps
let last = n - steps - 1
let t = time[first,last]
let vo = v(o)[first,last]
let a = 2*mean(vo*cos(w*t))
let b = 2*mean(vo*sin(w*t))
let pout_before = (a*a + b*b)/(2*rload)
let efficiency_before = -pout_before/mean(v(vdd)[first,last]*i(vdd)[first,last])
let vpeak_before = vecmax(v(d)[first,last])
print pout_before
print efficiency_before
print vpeak_before
.endc
.end
