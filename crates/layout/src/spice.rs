use std::fmt::Write as _;

use crate::cell::{Cell, Library};

#[derive(Debug, thiserror::Error)]
pub enum SpiceError {
    #[error("cell {cell}: instance {instance} of missing cell {master}")]
    MissingMaster {
        cell: String,
        instance: String,
        master: String,
    },
    #[error("cell {cell}: instance {instance} leaves port {port} of {master} unconnected")]
    Unconnected {
        cell: String,
        instance: String,
        master: String,
        port: String,
    },
    #[error("cell {cell}: name {name:?} is not a valid SPICE name")]
    Name { cell: String, name: String },
}

fn valid_name(name: &str) -> bool {
    !name.is_empty()
        && name.chars().all(|c| {
            c.is_ascii_alphanumeric() || matches!(c, '_' | '#' | '!' | '.' | '[' | ']' | '<' | '>')
        })
}

fn check_name(cell: &Cell, name: &str) -> Result<(), SpiceError> {
    if valid_name(name) {
        Ok(())
    } else {
        Err(SpiceError::Name {
            cell: cell.name.clone(),
            name: name.to_string(),
        })
    }
}

/// The subcircuit of one cell, its ports in the order of `Cell::port_names`.
pub fn subckt(library: &Library, cell: &Cell) -> Result<String, SpiceError> {
    let mut out = String::new();
    let ports = cell.port_names();
    check_name(cell, &cell.name)?;
    for p in &ports {
        check_name(cell, p)?;
    }
    writeln!(out, ".subckt {} {}", cell.name, ports.join(" ")).unwrap();
    for d in &cell.devices {
        check_name(cell, &d.name)?;
        for t in &d.terminals {
            check_name(cell, t)?;
        }
        let mut line = format!("X{} {} {}", d.name, d.terminals.join(" "), d.model);
        for (k, v) in &d.params {
            write!(line, " {k}={v}").unwrap();
        }
        writeln!(out, "{line}").unwrap();
    }
    for inst in &cell.instances {
        let master = library
            .get(&inst.cell)
            .ok_or_else(|| SpiceError::MissingMaster {
                cell: cell.name.clone(),
                instance: inst.name.clone(),
                master: inst.cell.clone(),
            })?;
        let mut nets = Vec::new();
        for port in master.port_names() {
            let net = inst
                .connections
                .iter()
                .find(|(p, _)| *p == port)
                .map(|(_, n)| n.clone())
                .ok_or_else(|| SpiceError::Unconnected {
                    cell: cell.name.clone(),
                    instance: inst.name.clone(),
                    master: inst.cell.clone(),
                    port: port.clone(),
                })?;
            check_name(cell, &net)?;
            nets.push(net);
        }
        writeln!(out, "X{} {} {}", inst.name, nets.join(" "), inst.cell).unwrap();
    }
    writeln!(out, ".ends {}", cell.name).unwrap();
    Ok(out)
}

/// The netlist of `top` with every subcell it uses, each once, subcells first.
pub fn netlist(library: &Library, top: &str, header: &str) -> Result<String, SpiceError> {
    let mut order: Vec<&Cell> = Vec::new();
    fn visit<'a>(
        library: &'a Library,
        name: &str,
        order: &mut Vec<&'a Cell>,
        parent: &str,
    ) -> Result<(), SpiceError> {
        let cell = library.get(name).ok_or_else(|| SpiceError::MissingMaster {
            cell: parent.to_string(),
            instance: String::new(),
            master: name.to_string(),
        })?;
        if order.iter().any(|c| c.name == cell.name) {
            return Ok(());
        }
        for inst in &cell.instances {
            visit(library, &inst.cell, order, &cell.name)?;
        }
        order.push(cell);
        Ok(())
    }
    visit(library, top, &mut order, top)?;

    let mut out = String::new();
    for line in header.lines() {
        writeln!(out, "* {line}").unwrap();
    }
    for cell in order {
        out.push_str(&subckt(library, cell)?);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Conductor, Device, Direction, Instance, Layer, PortUse};
    use crate::geom::{Point, Rect};

    const M1: Conductor = Conductor {
        name: "Metal1",
        drawing: Layer::new("Metal1", "drawing", 8, 0),
        pin: Layer::new("Metal1", "pin", 8, 2),
        text: Layer::new("Metal1", "text", 8, 25),
    };

    fn leaf() -> Cell {
        let mut c = Cell::new("leaf");
        for n in ["A", "B", "A"] {
            c.port(
                n,
                M1,
                Rect::new(0, 0, 10, 10),
                Direction::InOut,
                PortUse::Signal,
            );
        }
        c.device(Device {
            name: "C1".into(),
            model: "cap_cmim".into(),
            terminals: vec!["A".into(), "B".into()],
            params: vec![("w".into(), "10u".into()), ("l".into(), "10u".into())],
        });
        c
    }

    #[test]
    fn subcircuit_lists_ports_once() {
        let mut lib = Library::new("t");
        lib.add(leaf());
        let text = subckt(&lib, &lib.cells[0]).unwrap();
        assert_eq!(
            text,
            ".subckt leaf A B\nXC1 A B cap_cmim w=10u l=10u\n.ends leaf\n"
        );
    }

    #[test]
    fn instances_follow_master_port_order() {
        let mut lib = Library::new("t");
        lib.add(leaf());
        let mut top = Cell::new("top");
        top.port(
            "P",
            M1,
            Rect::new(0, 0, 1, 1),
            Direction::InOut,
            PortUse::Signal,
        );
        top.instances.push(Instance {
            name: "U1".into(),
            cell: "leaf".into(),
            at: Point::new(0, 0),
            orientation: crate::cell::Orientation::R0,
            connections: vec![("B".into(), "0".into()), ("A".into(), "P".into())],
        });
        lib.add(top);
        let text = netlist(&lib, "top", "test").unwrap();
        assert!(text.starts_with("* test\n.subckt leaf A B\n"));
        assert!(text.contains("XU1 P 0 leaf\n"));

        lib.cells[1].instances[0].connections.pop();
        assert!(matches!(
            netlist(&lib, "top", ""),
            Err(SpiceError::Unconnected { .. })
        ));
    }

    #[test]
    fn bad_names_fail() {
        let mut c = leaf();
        c.ports[0].name = "A B".into();
        let lib = Library::new("t");
        assert!(matches!(subckt(&lib, &c), Err(SpiceError::Name { .. })));
    }
}
