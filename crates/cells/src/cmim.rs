use pemrf_layout::{um, Cell, Device, Direction, Nm, PortUse, Rect};
use pemrf_sg13g2::{layers, rules, KIT};

use crate::check::{self, CheckError};
use crate::draw::{self, CutRule};

/// Width of the Metal5 tab that brings the bottom plate out on the left.
const BOTTOM_TAB: Nm = 2_000;

/// Vmim joins each MIM top plate to TopMetal1 in place of TopVia1.
const VMIM: CutRule = CutRule {
    layer: layers::VMIM,
    size: rules::TV1_A,
    space: rules::TV1_B,
    dense_space: rules::TV1_B,
    dense_after: usize::MAX,
    below: rules::MIM_D,
    above: rules::MIM_D,
};

/// Rows by columns of cap_cmim units in parallel.
///
/// The bottom plates are one Metal5 plate, brought out by a tab on the left (MINUS). The top
/// plates are joined by one TopMetal1 plate over the whole array (PLUS), which keeps every
/// TopMetal1 edge outside the MIM it covers.
#[derive(Clone, Debug, PartialEq)]
pub struct CmimArray {
    pub kit: String,
    /// unit width and length, um
    pub unit_width: f64,
    pub unit_length: f64,
    pub rows: u32,
    pub columns: u32,
}

#[derive(Clone, Copy, Debug)]
struct Sizes {
    width: Nm,
    length: Nm,
}

impl CmimArray {
    pub fn new(unit_width: f64, unit_length: f64, rows: u32, columns: u32) -> Self {
        CmimArray {
            kit: KIT.to_string(),
            unit_width,
            unit_length,
            rows,
            columns,
        }
    }

    fn sizes(&self) -> Result<Sizes, CheckError> {
        check::kit(&self.kit)?;
        let width = check::length("unit width", self.unit_width)?;
        let length = check::length("unit length", self.unit_length)?;
        check::at_least("unit width", width, rules::MIM_A, "MIM.a")?;
        check::at_least("unit length", length, rules::MIM_A, "MIM.a")?;
        let area = width as i128 * length as i128;
        check::area_between(
            "unit area",
            area,
            rules::MIM_F,
            rules::MIM_G,
            "MIM.f",
            "MIM.g",
        )?;
        check::count_between("rows", self.rows, 1, u32::MAX, "at least one row")?;
        check::count_between("columns", self.columns, 1, u32::MAX, "at least one column")?;
        let total = area * self.rows as i128 * self.columns as i128;
        check::area_between("array MIM area", total, 0, rules::MIM_GR, "", "MIM.gR")?;
        Ok(Sizes { width, length })
    }

    pub fn check(&self) -> Result<(), CheckError> {
        self.sizes().map(|_| ())
    }

    pub fn name(&self) -> String {
        let nm = |v: f64| (v * 1000.0).round() as Nm;
        let unit = if nm(self.unit_width) == nm(self.unit_length) {
            format!("u{}", nm(self.unit_width))
        } else {
            format!("u{}x{}", nm(self.unit_width), nm(self.unit_length))
        };
        format!("cmim_{}x{}_{unit}", self.rows, self.columns)
    }

    pub fn cell(&self) -> Result<Cell, CheckError> {
        let s = self.sizes()?;
        let mut cell = Cell::new(self.name());
        let gap = rules::MIM_B;

        let mut mims = Rect::new(0, 0, 0, 0);
        let mut index = 0;
        for row in 0..self.rows as Nm {
            for column in 0..self.columns as Nm {
                let x = column * (s.width + gap);
                let y = row * (s.length + gap);
                let mim = Rect::new(x, y, x + s.width, y + s.length);
                cell.rect(layers::MIM, mim);
                draw::cuts(&mut cell, &VMIM, mim);
                mims = if index == 0 { mim } else { mims.union(&mim) };
                index += 1;
                cell.device(Device {
                    name: format!("C{index}"),
                    model: "cap_cmim".to_string(),
                    terminals: vec!["PLUS".into(), "MINUS".into()],
                    params: vec![
                        ("w".into(), format!("{}u", um(s.width))),
                        ("l".into(), format!("{}u", um(s.length))),
                    ],
                });
            }
        }

        // plates
        let top = widen(mims.grow(rules::TV1_D - rules::MIM_D), rules::TM1_A);
        let bottom = mims.grow(rules::MIM_C);
        let tab = Rect::new(bottom.x0 - BOTTOM_TAB, bottom.y0, bottom.x0, bottom.y1);
        cell.rect(layers::TOPMETAL1, top);
        cell.rect(layers::METAL5, bottom);
        cell.rect(layers::METAL5, tab);

        cell.port(
            "PLUS",
            layers::TOPMETAL1_C,
            top,
            Direction::InOut,
            PortUse::Signal,
        );
        cell.port(
            "MINUS",
            layers::METAL5_C,
            tab,
            Direction::InOut,
            PortUse::Signal,
        );
        cell.normalise();
        Ok(cell)
    }
}

/// Grows a rectangle about its centre until both sides reach `min`, staying on the grid.
fn widen(r: Rect, min: Nm) -> Rect {
    let grow = |side: Nm| {
        let short = (min - side).max(0);
        (short + 2 * rules::GRID - 1) / (2 * rules::GRID) * rules::GRID
    };
    r.grow_xy(grow(r.width()), grow(r.height()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stage_array_passes() {
        let a = CmimArray::new(10.0, 10.0, 4, 4);
        assert!(a.check().is_ok());
        assert_eq!(a.name(), "cmim_4x4_u10000");
        let cell = a.cell().unwrap();
        assert_eq!(cell.devices.len(), 16);
        assert_eq!(cell.port_names(), vec!["PLUS", "MINUS"]);
    }

    #[test]
    fn top_plate_is_never_narrower_than_topmetal1_allows() {
        let cell = CmimArray::new(1.145, 1.145, 1, 1).cell().unwrap();
        let plate = cell
            .shapes_on(layers::TOPMETAL1)
            .next()
            .unwrap()
            .geometry
            .bbox()
            .unwrap();
        assert!(
            plate.width() >= rules::TM1_A && plate.height() >= rules::TM1_A,
            "{plate}"
        );
        assert_eq!(
            widen(Rect::new(0, 0, 1265, 2000), 1640),
            Rect::new(-190, 0, 1455, 2000)
        );
    }

    #[test]
    fn unit_width_limits() {
        let mut a = CmimArray::new(1.135, 2.0, 1, 1);
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin { rule: "MIM.a", .. })
        ));
        a.unit_width = 1.14;
        assert!(a.check().is_ok());
    }

    #[test]
    fn unit_area_limits() {
        // 1.14 um square is 1.2996 um2, just under MIM.f
        let a = CmimArray::new(1.14, 1.14, 1, 1);
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin { rule: "MIM.f", .. })
        ));
        assert!(CmimArray::new(1.14, 1.145, 1, 1).check().is_ok());
        assert!(CmimArray::new(75.0, 75.0, 1, 1).check().is_ok());
        let a = CmimArray::new(75.0, 75.005, 1, 1);
        assert!(matches!(
            a.check(),
            Err(CheckError::AboveMax { rule: "MIM.g", .. })
        ));
    }

    #[test]
    fn counts_and_total_area() {
        let a = CmimArray::new(10.0, 10.0, 0, 4);
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin { name: "rows", .. })
        ));
        let a = CmimArray::new(10.0, 10.0, 4, 0);
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin {
                name: "columns",
                ..
            })
        ));
        // 1748 units of 10 um x 10 um reach the recommended total exactly
        assert!(CmimArray::new(10.0, 10.0, 38, 46).check().is_ok());
        let a = CmimArray::new(10.0, 10.0, 38, 47);
        assert!(matches!(
            a.check(),
            Err(CheckError::AboveMax { rule: "MIM.gR", .. })
        ));
    }

    #[test]
    fn bad_values_fail() {
        let mut a = CmimArray::new(10.0, 10.0, 2, 2);
        a.unit_length = f64::NAN;
        assert!(matches!(a.check(), Err(CheckError::NotFinite { .. })));
        let mut a = CmimArray::new(10.0, 10.0, 2, 2);
        a.unit_width = -10.0;
        assert!(matches!(a.check(), Err(CheckError::Negative { .. })));
        let mut a = CmimArray::new(10.0, 10.0, 2, 2);
        a.unit_width = 10.002;
        assert!(matches!(a.check(), Err(CheckError::OffGrid { .. })));
        a.unit_width = 10.005;
        assert!(a.check().is_ok());
        let mut a = CmimArray::new(10.0, 10.0, 2, 2);
        a.kit = "nokit".into();
        assert!(matches!(a.check(), Err(CheckError::Kit { .. })));
    }
}
