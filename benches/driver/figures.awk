# the figures of one driver.log as "name value" lines, each compared with its second computation

BEGIN {
	split("edge_deg gate_rise_deg gate_fall_deg duty_pct i_off_ma gate_low_v gate_high_v " \
		"vdrv_pin_min_v vdrv_pin_max_v vdrv_ma vdrv_mw final_stage_ma rfin_mw vgs_driver_peak_v " \
		"edge_check_deg rise_check_deg fall_check_deg duty_check_pct gate_low_check_v " \
		"gate_high_check_v stage_sum_ma balance_mw rfin_check_mw vgs_check_v", names, " ")

	# figure, its second computation, tolerance, and abs or rel (percent of the figure)
	if (comparisons == "") {
		print "figures.awk: no comparisons file given" > "/dev/stderr"
		exit 1
	}
	while ((status = getline line < comparisons) > 0) {
		if (split(line, field, " ") != 4 || field[3] !~ /^[0-9.]+$/ || field[4] !~ /^(abs|rel)$/) {
			print "figures.awk: bad line in " comparisons ": " line > "/dev/stderr"
			exit 1
		}
		rows[++count] = line
	}
	if (status < 0 || count == 0) {
		print "figures.awk: cannot read " comparisons > "/dev/stderr"
		exit 1
	}
}

tolower($0) ~ /error|fail|abort|too small|not available/ {
	print "figures.awk: ngspice reported a failure: " $0 > "/dev/stderr"
	failed = 1
}

$2 == "=" && NF == 3 { value[$1] = $3 }

END {
	if (!count)
		exit 1
	for (i = 1; i in names; i++) {
		name = names[i]
		if (!(name in value)) {
			print "figures.awk: " name " is missing" > "/dev/stderr"
			failed = 1
		} else if (value[name] !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) {
			print "figures.awk: " name " = " value[name] " is not a finite number" > "/dev/stderr"
			failed = 1
			delete value[name]
		}
	}

	for (i = 1; i <= count; i++) {
		split(rows[i], field, " ")
		if (!(field[1] in value) || !(field[2] in value))
			continue
		deviation = value[field[2]] - value[field[1]]
		if (field[4] == "rel") {
			if (value[field[1]] == 0) {
				print "figures.awk: " field[1] " is zero, so " field[2] " cannot be compared" > "/dev/stderr"
				failed = 1
				continue
			}
			deviation = 100 * deviation / value[field[1]]
		}
		if (deviation > field[3] || deviation < -field[3]) {
			printf "figures.awk: %s = %s and %s = %s differ by %g%s, beyond %g%s\n", field[1], value[field[1]], \
				field[2], value[field[2]], deviation, field[4] == "rel" ? " %" : "", field[3], \
				field[4] == "rel" ? " %" : "" > "/dev/stderr"
			failed = 1
		}
	}

	if (failed)
		exit 1
	for (i = 1; i in names; i++)
		print names[i], value[names[i]]
}
