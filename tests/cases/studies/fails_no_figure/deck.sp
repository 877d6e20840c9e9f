no_figure a deck that prints no figure
V1 a 0 1
R1 a 0 1
.control
op
echo "done"
.endc
.end
