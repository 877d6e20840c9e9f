nan_figure a figure that is not a number
V1 a 0 1
R1 a 0 1
.control
op
echo "ratio_pct = nan"
.endc
.end
