use std::collections::BTreeMap;

use pemrf_cells::spiral::Stack;
use pemrf_cells::{
    sweep, CentroidPair, CmimArray, Connection, GuardRing, Mirror, Polarity, Primitive, RingKind,
    RppdArray, Spiral, Switch,
};
use pemrf_sg13g2::layers::Metal;
use pemrf_sg13g2::rules::GRID;

/// A length in um moved by `steps` grid steps.
///
/// The result is rebuilt from whole nanometres so that it compares equal to the same value
/// written as a literal, which plain float addition would not.
fn step(value: f64, steps: i64) -> f64 {
    ((value * 1000.0).round() as i64 + steps * GRID) as f64 / 1000.0
}

/// Every copy of `base` with one parameter edited.
fn vary<T: Clone>(base: &T, edits: &[&dyn Fn(&mut T)]) -> Vec<T> {
    edits
        .iter()
        .map(|edit| {
            let mut variant = base.clone();
            edit(&mut variant);
            variant
        })
        .collect()
}

fn switch_neighbours(base: &Switch) -> Vec<Switch> {
    let mut out = vary(
        base,
        &[&|s: &mut Switch| {
            s.polarity = match s.polarity {
                Polarity::Nmos => Polarity::Pmos,
                Polarity::Pmos => Polarity::Nmos,
            }
        }],
    );
    let ring = base.ring_width.unwrap_or(0.5);
    for width in [None, Some(0.5), Some(step(ring, -1)), Some(step(ring, 1))] {
        out.extend(vary(base, &[&|s: &mut Switch| s.ring_width = width]));
    }
    for d in [-1, 1] {
        out.extend(vary(
            base,
            &[
                &|s: &mut Switch| s.finger_width = step(s.finger_width, d),
                &|s: &mut Switch| s.fingers = s.fingers.saturating_add_signed(d as i32),
                &|s: &mut Switch| s.length = step(s.length, d),
                &|s: &mut Switch| s.strap_top = s.strap_top.saturating_add_signed(d as i32),
                &|s: &mut Switch| s.bus_width = step(s.bus_width, d),
            ],
        ));
    }
    out
}

fn guard_ring_neighbours(base: &GuardRing) -> Vec<GuardRing> {
    let mut out = vary(
        base,
        &[&|r: &mut GuardRing| {
            r.kind = match r.kind {
                RingKind::Substrate => RingKind::Well,
                RingKind::Well => RingKind::Substrate,
            }
        }],
    );
    for net in ["SUB", "WELL", "VSS"] {
        out.extend(vary(base, &[&|r: &mut GuardRing| r.net = net.to_string()]));
    }
    for d in [-1, 1] {
        out.extend(vary(
            base,
            &[
                &|r: &mut GuardRing| r.inner_width = step(r.inner_width, d),
                &|r: &mut GuardRing| r.inner_height = step(r.inner_height, d),
                &|r: &mut GuardRing| r.ring_width = step(r.ring_width, d),
            ],
        ));
    }
    out
}

fn cmim_neighbours(base: &CmimArray) -> Vec<CmimArray> {
    let mut out = Vec::new();
    for d in [-1, 1] {
        out.extend(vary(
            base,
            &[
                &|c: &mut CmimArray| c.unit_width = step(c.unit_width, d),
                &|c: &mut CmimArray| c.unit_length = step(c.unit_length, d),
                &|c: &mut CmimArray| c.rows = c.rows.saturating_add_signed(d as i32),
                &|c: &mut CmimArray| c.columns = c.columns.saturating_add_signed(d as i32),
            ],
        ));
    }
    out
}

fn spiral_neighbours(base: &Spiral) -> Vec<Spiral> {
    let mut out = vary(
        base,
        &[
            &|s: &mut Spiral| {
                s.stack = match s.stack {
                    Stack::TopMetal2 => Stack::TopMetal2TopMetal1,
                    Stack::TopMetal2TopMetal1 => Stack::TopMetal2,
                }
            },
            &|s: &mut Spiral| s.shield = !s.shield,
        ],
    );
    for metal in Metal::ALL {
        out.extend(vary(base, &[&|s: &mut Spiral| s.underpass = metal]));
    }
    for d in [-1, 1] {
        out.extend(vary(
            base,
            &[
                &|s: &mut Spiral| s.turns = s.turns.saturating_add_signed(d as i32),
                &|s: &mut Spiral| s.width = step(s.width, d),
                &|s: &mut Spiral| s.spacing = step(s.spacing, d),
                &|s: &mut Spiral| s.inner_diameter = step(s.inner_diameter, d),
            ],
        ));
    }
    out
}

fn rppd_neighbours(base: &RppdArray) -> Vec<RppdArray> {
    let mut out = vary(
        base,
        &[
            &|r: &mut RppdArray| {
                r.connection = match r.connection {
                    Connection::Series => Connection::Parallel,
                    Connection::Parallel => Connection::Series,
                }
            },
            &|r: &mut RppdArray| r.dummies = 1,
            &|r: &mut RppdArray| r.ring_width = 0.5,
        ],
    );
    for d in [-1, 1] {
        out.extend(vary(
            base,
            &[
                &|r: &mut RppdArray| r.segment_width = step(r.segment_width, d),
                &|r: &mut RppdArray| r.segment_length = step(r.segment_length, d),
                &|r: &mut RppdArray| r.segments = r.segments.saturating_add_signed(d as i32),
                &|r: &mut RppdArray| r.dummies = r.dummies.saturating_add_signed(d as i32),
                &|r: &mut RppdArray| r.ring_width = step(r.ring_width, d),
            ],
        ));
    }
    out
}

fn flip(polarity: Polarity) -> Polarity {
    match polarity {
        Polarity::Nmos => Polarity::Pmos,
        Polarity::Pmos => Polarity::Nmos,
    }
}

fn mirror_neighbours(base: &Mirror) -> Vec<Mirror> {
    let mut out = vary(
        base,
        &[
            &|m: &mut Mirror| m.polarity = flip(m.polarity),
            &|m: &mut Mirror| m.ring_width = 0.5,
        ],
    );
    for d in [-1, 1] {
        out.extend(vary(
            base,
            &[
                &|m: &mut Mirror| m.finger_width = step(m.finger_width, d),
                &|m: &mut Mirror| m.length = step(m.length, d),
                &|m: &mut Mirror| m.ring_width = step(m.ring_width, d),
                &|m: &mut Mirror| m.units = m.units.saturating_add_signed(d as i32),
                &|m: &mut Mirror| m.ratio = m.ratio.saturating_add_signed(d as i32),
                &|m: &mut Mirror| m.dummies = m.dummies.saturating_add_signed(d as i32),
            ],
        ));
    }
    out
}

fn pair_neighbours(base: &CentroidPair) -> Vec<CentroidPair> {
    let swapped = |row: &String| -> String {
        row.chars()
            .map(|c| match c {
                'A' => 'B',
                'B' => 'A',
                other => other,
            })
            .collect()
    };
    let mut out = vary(
        base,
        &[
            &|p: &mut CentroidPair| p.polarity = flip(p.polarity),
            &|p: &mut CentroidPair| p.ring_width = 0.5,
            &|p: &mut CentroidPair| p.pattern = p.pattern.iter().map(swapped).collect(),
            &|p: &mut CentroidPair| p.pattern.reverse(),
            &|p: &mut CentroidPair| p.pattern.extend(p.pattern.first().cloned()),
            &|p: &mut CentroidPair| p.pattern.extend(p.pattern.first().map(swapped)),
            &|p: &mut CentroidPair| {
                p.pattern.pop();
            },
            &|p: &mut CentroidPair| {
                p.pattern = p
                    .pattern
                    .iter()
                    .map(|r| format!("{r}{}", swapped(r)))
                    .collect()
            },
            &|p: &mut CentroidPair| p.pattern = vec![p.pattern.concat()],
        ],
    );
    for d in [-1, 1] {
        out.extend(vary(
            base,
            &[
                &|p: &mut CentroidPair| p.finger_width = step(p.finger_width, d),
                &|p: &mut CentroidPair| p.length = step(p.length, d),
                &|p: &mut CentroidPair| p.ring_width = step(p.ring_width, d),
                &|p: &mut CentroidPair| p.dummies = p.dummies.saturating_add_signed(d as i32),
            ],
        ));
    }
    out
}

fn neighbours(primitive: &Primitive) -> Vec<Primitive> {
    match primitive {
        Primitive::Switch(p) => switch_neighbours(p)
            .into_iter()
            .map(Primitive::Switch)
            .collect(),
        Primitive::GuardRing(p) => guard_ring_neighbours(p)
            .into_iter()
            .map(Primitive::GuardRing)
            .collect(),
        Primitive::CmimArray(p) => cmim_neighbours(p)
            .into_iter()
            .map(Primitive::CmimArray)
            .collect(),
        Primitive::Spiral(p) => spiral_neighbours(p)
            .into_iter()
            .map(Primitive::Spiral)
            .collect(),
        Primitive::RppdArray(p) => rppd_neighbours(p)
            .into_iter()
            .map(Primitive::RppdArray)
            .collect(),
        Primitive::Mirror(p) => mirror_neighbours(p)
            .into_iter()
            .map(Primitive::Mirror)
            .collect(),
        Primitive::CentroidPair(p) => pair_neighbours(p)
            .into_iter()
            .map(Primitive::CentroidPair)
            .collect(),
    }
}

/// A ringless switch is refused as a cell of its own, but it can still be drawn under its
/// name as a part of a block.
fn is_drawn(primitive: &Primitive) -> bool {
    match primitive {
        Primitive::Switch(s) if s.ring_width.is_none() => s.check().is_ok(),
        _ => primitive.check().is_ok(),
    }
}

#[test]
fn different_parameters_never_share_a_name() {
    let mut named: BTreeMap<String, Vec<Primitive>> = BTreeMap::new();
    let mut variants = 0;

    // the sweep, its neighbours and theirs, filtered only at the end because an illegal
    // first step can lead to a legal variant (a ringless PMOS switch turned NMOS)
    for base in sweep() {
        let first = neighbours(&base);
        let second = first.iter().flat_map(neighbours);
        let all = std::iter::once(base.clone())
            .chain(first.clone())
            .chain(second);
        for primitive in all.filter(is_drawn) {
            let sets = named.entry(primitive.name()).or_default();
            if !sets.contains(&primitive) {
                sets.push(primitive);
                variants += 1;
            }
        }
    }

    let collisions: Vec<String> = named
        .iter()
        .filter(|(_, sets)| sets.len() > 1)
        .map(|(name, sets)| {
            let listed: Vec<String> = sets.iter().map(|p| format!("  {p:?}")).collect();
            format!("{name} is shared by\n{}", listed.join("\n"))
        })
        .collect();
    println!("{variants} drawn variants under {} names", named.len());
    assert!(
        collisions.is_empty(),
        "{} names are shared by different parameter sets:\n{}",
        collisions.len(),
        collisions.join("\n")
    );
    assert!(named.len() >= 300, "only {} names", named.len());
}
