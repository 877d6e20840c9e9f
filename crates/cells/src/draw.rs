use pemrf_layout::{Cell, Layer, Nm, Rect};
use pemrf_sg13g2::{layers, rules};

/// A cut layer with its size, spacing and the enclosures it needs from the layers below and above.
#[derive(Clone, Copy, Debug)]
pub struct CutRule {
    pub layer: Layer,
    pub size: Nm,
    pub space: Nm,
    /// spacing once the array is larger than `dense_after` cuts in both directions
    pub dense_space: Nm,
    pub dense_after: usize,
    pub below: Nm,
    pub above: Nm,
}

impl CutRule {
    pub fn enclosure(&self) -> Nm {
        self.below.max(self.above)
    }
}

/// Cont on Activ or GatPoly, covered by Metal1 with the endcap enclosure on every side.
pub const CONT: CutRule = CutRule {
    layer: layers::CONT,
    size: rules::CNT_A,
    space: rules::CNT_B,
    dense_space: rules::CNT_B1,
    dense_after: 4,
    below: rules::CNT_C,
    above: rules::M1_C1,
};

/// The via joining `METALS[level]` to `METALS[level + 1]`.
///
/// The endcap enclosures (V1.c1, Vn.c1, Mn.c1) are applied on all four sides, so no cut
/// depends on which way its metal runs.
pub fn via(level: usize) -> CutRule {
    match level {
        0 => CutRule {
            layer: layers::VIAS[0],
            size: rules::V1_A,
            space: rules::V1_B,
            dense_space: rules::V1_B1,
            dense_after: 3,
            below: rules::V1_C1,
            above: rules::MN_C1,
        },
        1..=3 => CutRule {
            layer: layers::VIAS[level],
            size: rules::VN_A,
            space: rules::VN_B,
            dense_space: rules::VN_B1,
            dense_after: 3,
            below: rules::VN_C1,
            above: rules::MN_C1,
        },
        4 => CutRule {
            layer: layers::VIAS[4],
            size: rules::TV1_A,
            space: rules::TV1_B,
            dense_space: rules::TV1_B,
            dense_after: usize::MAX,
            below: rules::TV1_C,
            above: rules::TV1_D,
        },
        5 => CutRule {
            layer: layers::VIAS[5],
            size: rules::TV2_A,
            space: rules::TV2_B,
            dense_space: rules::TV2_B,
            dense_after: usize::MAX,
            below: rules::TV2_C,
            above: rules::TV2_D,
        },
        _ => panic!("no via above metal level {level}"),
    }
}

fn snap_down(v: Nm) -> Nm {
    v.div_euclid(rules::GRID) * rules::GRID
}

/// How many cuts fit in a length, and the offset that centres them on the grid.
fn fit(length: Nm, size: Nm, space: Nm) -> (usize, Nm) {
    if length < size {
        return (0, 0);
    }
    let n = ((length - size) / (size + space) + 1) as usize;
    let used = n as Nm * size + (n as Nm - 1) * space;
    (n, snap_down((length - used) / 2))
}

/// Fills `metal` (the overlap of the two layers the cuts join) with as many cuts as its
/// enclosures allow, centred, and returns their count.
pub fn cuts(cell: &mut Cell, rule: &CutRule, metal: Rect) -> usize {
    let least = rule.size + 2 * rule.enclosure();
    if metal.width() < least || metal.height() < least {
        return 0;
    }
    let inner = metal.grow(-rule.enclosure());
    let (mut nx, mut ox) = fit(inner.width(), rule.size, rule.space);
    let (mut ny, mut oy) = fit(inner.height(), rule.size, rule.space);
    let mut space = rule.space;
    if nx > rule.dense_after && ny > rule.dense_after {
        space = rule.dense_space;
        (nx, ox) = fit(inner.width(), rule.size, space);
        (ny, oy) = fit(inner.height(), rule.size, space);
    }
    let pitch = rule.size + space;
    for i in 0..nx {
        for j in 0..ny {
            let x = inner.x0 + ox + i as Nm * pitch;
            let y = inner.y0 + oy + j as Nm * pitch;
            cell.rect(rule.layer, Rect::new(x, y, x + rule.size, y + rule.size));
        }
    }
    nx * ny
}

/// Draws `r` on every metal from `bottom` to `top` (indices into METALS) with vias between them.
pub fn stack(cell: &mut Cell, r: Rect, bottom: usize, top: usize) -> usize {
    let mut count = 0;
    for level in bottom..=top {
        cell.rect(layers::METALS[level].drawing, r);
        if level < top {
            count += cuts(cell, &via(level), r);
        }
    }
    count
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn single_cut_fits_its_enclosure_exactly() {
        let mut c = Cell::new("t");
        let rule = via(0);
        let side = rule.size + 2 * rule.enclosure();
        assert_eq!(cuts(&mut c, &rule, Rect::new(0, 0, side, side)), 1);
        assert_eq!(cuts(&mut c, &rule, Rect::new(0, 0, side - 5, side)), 0);
    }

    #[test]
    fn no_cut_in_a_metal_narrower_than_its_enclosures() {
        // grown inwards, a rectangle this narrow would turn inside out and hold a cut
        let mut c = Cell::new("t");
        let rule = via(4);
        let side = 2 * rule.enclosure() - rule.size / 2;
        assert_eq!(cuts(&mut c, &rule, Rect::new(0, 0, side, 10_000)), 0);
        assert_eq!(cuts(&mut c, &rule, Rect::new(0, 0, 0, 10_000)), 0);
        assert!(c.shapes.is_empty());
    }

    #[test]
    fn large_arrays_use_the_dense_spacing() {
        let mut c = Cell::new("t");
        let rule = via(0);
        let n = cuts(&mut c, &rule, Rect::new(0, 0, 3000, 3000));
        let mut xs: Vec<Nm> = c
            .shapes
            .iter()
            .filter_map(|s| s.geometry.bbox())
            .map(|r| r.x0)
            .collect();
        xs.sort();
        xs.dedup();
        assert!(n > 16);
        assert_eq!(xs[1] - xs[0], rule.size + rule.dense_space);
    }

    #[test]
    fn cuts_stay_on_the_grid() {
        let mut c = Cell::new("t");
        cuts(&mut c, &CONT, Rect::new(5, 10, 2005, 1115));
        assert!(!c.shapes.is_empty());
        for s in &c.shapes {
            let r = s.geometry.bbox().unwrap();
            for v in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(v % rules::GRID, 0, "{r}");
            }
            assert_eq!(r.width(), CONT.size);
        }
    }
}
