finite one finite figure
V1 a 0 1
R1 a 0 1
.control
op
let current_ma = 1000 * i(v1)
print current_ma
.endc
.end
