error a figure of a vector that does not exist
V1 a 0 1
R1 a 0 1
.control
op
let missing_v = nothing
print missing_v
.endc
.end
