aborted a figure printed after an aborted analysis
V1 a 0 1
R1 a 0 1
.control
op
echo "peak_v = 1.000000e+00"
echo "tran simulation(s) aborted"
.endc
.end
