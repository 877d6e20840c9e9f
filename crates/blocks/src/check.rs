/// Requires every element of a netlist to be a subcircuit call, so that a block holds kit
/// devices and the project's own models but no ideal R, L, C or source. Returns the count of
/// calls, and fails on a netlist that holds no element at all, or no subcircuit.
pub fn no_ideal_element(netlist: &str) -> Result<usize, String> {
    let mut calls = 0;
    let mut subcircuits = 0;
    let mut ideal = Vec::new();
    for (number, line) in netlist.lines().enumerate() {
        let line = line.trim_start();
        let Some(first) = line.chars().next() else {
            continue;
        };
        match first.to_ascii_uppercase() {
            '*' | '+' => {}
            '.' => {
                if line.to_ascii_lowercase().starts_with(".subckt ") {
                    subcircuits += 1;
                }
            }
            'X' => calls += 1,
            _ => ideal.push(format!("line {}: {line}", number + 1)),
        }
    }
    if !ideal.is_empty() {
        return Err(format!(
            "the netlist holds elements that are not subcircuit calls:\n{}",
            ideal.join("\n")
        ));
    }
    if calls == 0 || subcircuits == 0 {
        return Err(format!(
            "the netlist holds {subcircuits} subcircuits and {calls} calls, so there is \
             nothing to check"
        ));
    }
    Ok(calls)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "* header\n.subckt top A B\nXC1 A B cap_cmim w=5u l=5u\n+ m=1\n\n\
                        XR1 A B B rppd w=1u l=2u\n.ends top\n";

    #[test]
    fn subcircuit_calls_pass() {
        assert_eq!(no_ideal_element(GOOD), Ok(2));
    }

    #[test]
    fn every_ideal_element_fails() {
        for line in [
            "R1 A B 50",
            "L1 A B 1n",
            "C1 A B 1p",
            "V1 A 0 0.8",
            "I1 A 0 1m",
            "E1 A 0 B 0 2",
            "M1 A B 0 0 nmos",
            "  c2 a b 1p",
        ] {
            let netlist = GOOD.replace(".ends top", &format!("{line}\n.ends top"));
            let error = no_ideal_element(&netlist).unwrap_err();
            assert!(
                error.contains(&format!("line 7: {}", line.trim())),
                "{error}"
            );
        }
    }

    #[test]
    fn empty_or_garbled_netlists_fail() {
        for netlist in [
            "",
            "* only a comment\n",
            ".subckt top A\n.ends top\n",
            "XC1 A B c\n",
        ] {
            assert!(no_ideal_element(netlist).is_err(), "{netlist:?}");
        }
        assert!(no_ideal_element("garbled text\n").is_err());
    }
}
