$1 ~ /^#/ || NF == 0 { next }
$1 == "input_resistance" && NF == 2 { printf ".param input_resistance = %g\n.csparam input_ohm = %g\n", $2, $2; resistance = 1; next }
NF != 7 { print "chain.awk: line " NR " has " NF " fields, not 7" > "/dev/stderr"; failed = 1; exit 1 }
{
	stage = $1
	if (stage != ++stages) { print "chain.awk: stage " stage " is out of order" > "/dev/stderr"; failed = 1; exit 1 }
	line[stage] = sprintf("Xstage%d stage%d %%s vdd%d 0 inverter wn=%gu ngn=%d nl=%gu wp=%gu ngp=%d pl=%gu", \
		stage, stage - 1, stage, $2 * $3, $3, $4, $5 * $6, $6, $7)
}
END {
	if (failed) exit 1
	if (!resistance) { print "chain.awk: no input_resistance line" > "/dev/stderr"; exit 1 }
	if (stages == 0 || stages % 2) { print "chain.awk: " (stages + 0) " stages, not an even count" > "/dev/stderr"; exit 1 }
	for (stage = 1; stage <= stages; stage++) {
		printf "Vsupply%d vdrv_pin vdd%d 0\n", stage, stage
		printf line[stage] "\n", stage < stages ? "stage" stage : "gate"
	}
	printf ".param stages = %d\n.csparam stages = %d\n", stages, stages
}
