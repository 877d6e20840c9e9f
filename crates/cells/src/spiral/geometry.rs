use pemrf_layout::{Nm, Point};
use pemrf_sg13g2::layers::Metal;
use pemrf_sg13g2::{rules, KIT};

use super::crowding;
use super::metals::Stack;
use crate::check::{self, CheckError};

/// IND marker, fill blocks and PWell block reach this far beyond the outer turn. The leads cross
/// the marker's edge, so a block keeps its other metal out of this band.
pub const KEEP_OUT: Nm = 30_000;

/// Gap between the quarters of GatPoly:nofill, and the largest side of one (GFil.i).
pub(super) const GATPOLY_NOFILL_GAP: Nm = 1_000;
const GATPOLY_NOFILL_MAX: Nm = 400_000;

/// Metal1 strips of the patterned ground shield, the slot between them, and the half gap
/// left on each side of the diagonals where the sectors meet.
pub const SHIELD_STRIP: Nm = 2_000;
pub const SHIELD_SLOT: Nm = 1_000;

/// tan(22.5 degrees), the ratio of an octagon's half side to its half width across flats
const TAN_22_5: f64 = std::f64::consts::SQRT_2 - 1.0;

/// The leads keep a spacing of at least TM2.bR to the outer turn only up to this width.
pub const WIDTH_MAX: Nm = KEEP_OUT - rules::TM2_BR;

/// The model's range, that of its crowding fit, in nm.
fn model_nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

/// The least and greatest inner diameter of the crowding fit's geometries, in nm.
pub fn fitted_inner_diameters() -> (Nm, Nm) {
    let diameters = crowding::FITTED_SET
        .iter()
        .map(|g| model_nm(g.inner_diameter));
    let smallest = diameters.clone().min().unwrap_or(Nm::MAX);
    let largest = diameters.max().unwrap_or(Nm::MIN);
    (smallest, largest)
}

/// An octagonal spiral inductor on TopMetal2.
///
/// The winding runs counterclockwise from the outer end LA and inward by one pitch on the
/// bottom-right diagonal of each turn. The inner end returns under the turns on a TopMetal1
/// underpass and rises to TopMetal2 at LB just outside the IND marker. Both leads cross the
/// marker's bottom edge and end one width beyond it. The open p+ tap ring around the marker is
/// the substrate port SUB, and the Metal1 strips of the optional patterned ground shield run
/// from that ring inwards under the whole marker.
#[derive(Clone, Debug, PartialEq)]
pub struct Spiral {
    pub kit: String,
    pub turns: u32,
    /// conductor width, spacing between turns and inner diameter across flats, um
    pub width: f64,
    pub spacing: f64,
    pub inner_diameter: f64,
    pub stack: Stack,
    /// metal of the underpass, which the kit's LVS deck allows only on TopMetal1
    pub underpass: Metal,
    pub shield: bool,
}

/// The spiral's dimensions in nanometres, as `check` accepts them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Geometry {
    pub turns: Nm,
    pub width: Nm,
    pub spacing: Nm,
    pub inner_diameter: Nm,
    pub outer_diameter: Nm,
}

impl Geometry {
    pub fn pitch(&self) -> Nm {
        self.width + self.spacing
    }

    /// Half width across flats of the inner edge of turn `turn`, 0 being the outermost.
    pub fn inner_edge(&self, turn: Nm) -> Nm {
        self.inner_diameter / 2 + (self.turns - 1 - turn) * self.pitch()
    }

    /// Half width across flats of the IND marker.
    pub fn marker(&self) -> Nm {
        self.outer_diameter / 2 + KEEP_OUT
    }

    /// The y of the ends of both leads, one width below the marker.
    pub fn lead_end(&self) -> Nm {
        -self.marker() - self.width
    }

    /// The conductor width and the turn spacing measured along x - y on a diagonal side,
    /// rounded up, so that neither falls below its drawn value.
    pub fn diagonal_width(&self) -> Nm {
        snap_up(self.width as f64 * std::f64::consts::SQRT_2)
    }

    pub fn diagonal_spacing(&self) -> Nm {
        snap_up(self.spacing as f64 * std::f64::consts::SQRT_2)
    }

    /// The constant k of the line x + y = k that the inner edge of the top-right diagonal of
    /// turn `turn` lies on; the other diagonals are its mirror images.
    pub fn diagonal(&self, turn: Nm) -> Nm {
        let innermost = snap_up(self.inner_edge(self.turns - 1) as f64 * std::f64::consts::SQRT_2);
        let pitch = self.diagonal_width() + self.diagonal_spacing();
        innermost + (self.turns - 1 - turn) * pitch
    }

    /// Along x, the gap between the inner end and the diagonal that enters the innermost turn,
    /// at the last flat's outer edge.
    ///
    /// It is a spacing measured across the diagonal, and at least TM1.b more than a spacing, so
    /// that the underpass crossing the next turn out keeps TM1.b from the TopMetal1 of a
    /// two-metal winding up to where that turn's bottom flat meets its diagonal.
    pub fn inner_end_gap(&self) -> Nm {
        self.diagonal_spacing().max(self.spacing + rules::TM1_B)
    }

    /// The x of the right edge of the inner end, where the underpass leaves the last flat.
    pub(super) fn inner_end(&self) -> Nm {
        let last = self.turns - 1;
        self.diagonal(last) - self.inner_edge(last) - self.width - self.inner_end_gap()
    }

    /// The x of the left edge of the outer lead, where the first diagonal meets the outer flat.
    pub(super) fn outer_lead(&self) -> Nm {
        self.diagonal(0) - self.inner_edge(0)
    }

    /// The x where the inner edge of the last flat begins.
    pub(super) fn last_flat_start(&self) -> Nm {
        let last = self.turns - 1;
        self.inner_edge(last) - self.diagonal(last)
    }
}

/// Half side of an octagon of the given half width across flats, on the grid.
pub fn half_side(half_width: Nm) -> Nm {
    snap_down((half_width as f64 * TAN_22_5).round() as Nm)
}

pub(super) fn snap_down(v: Nm) -> Nm {
    v.div_euclid(rules::GRID) * rules::GRID
}

fn snap_up(v: f64) -> Nm {
    (v / rules::GRID as f64 - 1e-9).ceil() as Nm * rules::GRID
}

/// A straight line that a side of the winding lies on, with the sense in which it is run.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) enum Line {
    /// y = k, run along +x when `sense` is 1
    Horizontal(Nm, Nm),
    /// x = k, run along +y
    Vertical(Nm, Nm),
    /// x - y = k, run along (1, 1)
    Rising(Nm, Nm),
    /// x + y = k, run along (1, -1)
    Falling(Nm, Nm),
}

impl Line {
    /// The parallel line moved to the left of the running direction by `offset`, and by its
    /// grid-rounded sqrt(2) multiple on the diagonals.
    pub(super) fn left(self, offset: Nm, diagonal_offset: Nm) -> Line {
        match self {
            Line::Horizontal(k, s) => Line::Horizontal(k + offset * s, s),
            Line::Vertical(k, s) => Line::Vertical(k - offset * s, s),
            Line::Rising(k, s) => Line::Rising(k - diagonal_offset * s, s),
            Line::Falling(k, s) => Line::Falling(k + diagonal_offset * s, s),
        }
    }

    pub(super) fn meet(self, other: Line) -> Point {
        use Line::*;
        match (self, other) {
            (Horizontal(y, _), Vertical(x, _)) | (Vertical(x, _), Horizontal(y, _)) => {
                Point::new(x, y)
            }
            (Horizontal(y, _), Rising(k, _)) | (Rising(k, _), Horizontal(y, _)) => {
                Point::new(k + y, y)
            }
            (Horizontal(y, _), Falling(k, _)) | (Falling(k, _), Horizontal(y, _)) => {
                Point::new(k - y, y)
            }
            (Vertical(x, _), Rising(k, _)) | (Rising(k, _), Vertical(x, _)) => Point::new(x, x - k),
            (Vertical(x, _), Falling(k, _)) | (Falling(k, _), Vertical(x, _)) => {
                Point::new(x, k - x)
            }
            _ => unreachable!("the winding never joins parallel or perpendicular diagonals"),
        }
    }
}

/// The polygon of a conductor of width `width` whose left edge runs along `lines`, closed by
/// the caps `start` and `end`.
pub(super) fn conductor(
    lines: &[Line],
    start: Line,
    end: Line,
    width: Nm,
    diagonal: Nm,
) -> Vec<Point> {
    let right: Vec<Line> = lines.iter().map(|l| l.left(-width, -diagonal)).collect();
    let mut points = joints(lines, start, end);
    points.extend(joints(&right, start, end).into_iter().rev());

    // a cap through a joint gives that joint twice
    points.dedup();
    points
}

/// Where each line meets the next, from the start cap to the end cap.
pub(super) fn joints(lines: &[Line], start: Line, end: Line) -> Vec<Point> {
    let mut points = vec![start.meet(lines[0])];
    for pair in lines.windows(2) {
        points.push(pair[0].meet(pair[1]));
    }
    points.push(lines[lines.len() - 1].meet(end));
    points
}

/// The inner-edge lines of the winding, from the outer lead to the inner end, with its caps.
///
/// Line 0 is the outer lead, and turn k runs on lines 1 + 8k to 8 + 8k: the bottom-right
/// diagonal, the right flat, the top-right diagonal, the top flat, the top-left diagonal, the
/// left flat, the bottom-left diagonal and the bottom flat.
pub(super) fn winding(g: &Geometry, port_y: Nm) -> (Vec<Line>, Line, Line) {
    let mut lines = vec![Line::Vertical(g.outer_lead(), 1)];
    for turn in 0..g.turns {
        let r = g.inner_edge(turn);
        let k = g.diagonal(turn);
        lines.push(Line::Rising(k, 1));
        lines.push(Line::Vertical(r, 1));
        lines.push(Line::Falling(k, -1));
        lines.push(Line::Horizontal(r, -1));
        lines.push(Line::Rising(-k, -1));
        lines.push(Line::Vertical(-r, -1));
        lines.push(Line::Falling(-k, 1));
        lines.push(Line::Horizontal(-r, 1));
    }
    let start = Line::Horizontal(port_y, 1);
    let end = Line::Vertical(g.inner_end(), 1);
    (lines, start, end)
}

impl Spiral {
    pub fn new(turns: u32, width: f64, spacing: f64, inner_diameter: f64) -> Self {
        Spiral {
            kit: KIT.to_string(),
            turns,
            width,
            spacing,
            inner_diameter,
            stack: Stack::TopMetal2,
            underpass: Metal::TopMetal1,
            shield: false,
        }
    }

    pub fn geometry(&self) -> Result<Geometry, CheckError> {
        check::kit(&self.kit)?;
        check::count_between(
            "turns",
            self.turns,
            crowding::TURNS_MIN,
            crowding::TURNS_MAX,
            "the spiral model's fitted range",
        )?;
        let width = check::length("conductor width", self.width)?;
        let spacing = check::length("turn spacing", self.spacing)?;
        let inner_diameter = check::length("inner diameter", self.inner_diameter)?;

        // layout rules of the winding's metals
        // TopMetal2's minimum width and space exceed TopMetal1's (TM1.a, TM1.b)
        check::at_least("conductor width", width, rules::TM2_A, "TM2.a")?;
        check::at_least("turn spacing", spacing, rules::TM2_B, "TM2.b")?;
        check::at_most("conductor width", width, rules::SLT_C, "Slt.c")?;
        check::at_most(
            "conductor width",
            width,
            WIDTH_MAX,
            "the lead's clearance of TM2.bR within the keep-out",
        )?;

        // the model's fitted range
        let fitted = "the spiral model's fitted range";
        check::at_least(
            "conductor width",
            width,
            model_nm(crowding::WIDTH_MIN),
            fitted,
        )?;
        check::at_most(
            "conductor width",
            width,
            model_nm(crowding::WIDTH_MAX),
            fitted,
        )?;
        check::at_most(
            "turn spacing",
            spacing,
            model_nm(crowding::SPACING_MAX),
            fitted,
        )?;
        if inner_diameter % (2 * rules::GRID) != 0 {
            return Err(CheckError::OffGrid {
                name: "inner diameter",
                value: self.inner_diameter,
                grid: 2 * rules::GRID,
            });
        }
        let (smallest, largest) = fitted_inner_diameters();
        check::at_least("inner diameter", inner_diameter, smallest, fitted)?;
        check::at_most("inner diameter", inner_diameter, largest, fitted)?;

        // the kit's LVS deck joins the core of an inductor2 only on TopMetal1 and TopMetal2
        if self.underpass != Metal::TopMetal1 {
            return Err(CheckError::Refused {
                name: "underpass metal",
                reason: "the kit's LVS deck finds the spiral only as one piece of TopMetal1 and \
                         TopMetal2 in plan view, so the underpass must be TopMetal1",
            });
        }

        let turns = self.turns as Nm;
        let g = Geometry {
            turns,
            width,
            spacing,
            inner_diameter,
            outer_diameter: inner_diameter + 2 * turns * width + 2 * (turns - 1) * spacing,
        };

        check::at_most(
            "IND marker half width",
            g.marker() - GATPOLY_NOFILL_GAP / 2,
            GATPOLY_NOFILL_MAX,
            "GFil.i on a quarter of GatPoly:nofill",
        )?;

        // the inner end must hold the underpass landing clear of the diagonal that enters
        // the innermost turn
        check::at_least(
            "inner end",
            g.inner_end() - g.last_flat_start(),
            width,
            "an underpass landing of one width on the last flat",
        )?;
        Ok(g)
    }

    pub fn check(&self) -> Result<(), CheckError> {
        self.geometry().map(|_| ())
    }

    pub fn name(&self) -> String {
        let nm = |v: f64| (v * 1000.0).round() as Nm;
        format!(
            "spiral_n{}_w{}_s{}_d{}_{}_u{}{}",
            self.turns,
            nm(self.width),
            nm(self.spacing),
            nm(self.inner_diameter),
            self.stack.tag(),
            self.underpass.short_name().to_lowercase(),
            if self.shield { "_pgs" } else { "" }
        )
    }

    /// The winding's polygon, uncut, with the y of the end of the outer lead.
    pub fn winding(&self) -> Result<(Vec<Point>, Nm), CheckError> {
        let g = self.geometry()?;
        let (lines, start, end) = winding(&g, g.lead_end());
        let points = conductor(&lines, start, end, g.width, g.diagonal_width());
        Ok((points, g.lead_end()))
    }

    /// The centre line of the winding in um, from the end of the outer lead to the inner end,
    /// with the spiral's centre at the origin.
    pub fn centreline(&self) -> Result<Vec<[f64; 2]>, CheckError> {
        let g = self.geometry()?;
        let (lines, start, end) = winding(&g, g.lead_end());
        let right: Vec<Line> = lines
            .iter()
            .map(|l| l.left(-g.width, -g.diagonal_width()))
            .collect();
        let mid = |a: Point, b: Point| [(a.x + b.x) as f64 / 2000.0, (a.y + b.y) as f64 / 2000.0];
        Ok(joints(&lines, start, end)
            .into_iter()
            .zip(joints(&right, start, end))
            .map(|(a, b)| mid(a, b))
            .collect())
    }

    /// The centre line of the underpass in um, from the landing at the inner end down to LB.
    pub fn underpass_line(&self) -> Result<[[f64; 2]; 2], CheckError> {
        let g = self.geometry()?;
        let x = (g.inner_end() as f64 - g.width as f64 / 2.0) / 1000.0;
        let top = -(g.inner_edge(g.turns - 1) as f64 + g.width as f64 / 2.0) / 1000.0;
        let bottom = (g.lead_end() as f64 + g.width as f64 / 2.0) / 1000.0;
        Ok([[x, top], [x, bottom]])
    }
}

/// A regular octagon of the given half width across flats, centred on the origin.
pub fn octagon(half_width: Nm) -> Vec<Point> {
    let h = half_width;
    let c = half_side(h);
    vec![
        Point::new(c, -h),
        Point::new(h, -c),
        Point::new(h, c),
        Point::new(c, h),
        Point::new(-c, h),
        Point::new(-h, c),
        Point::new(-h, -c),
        Point::new(-c, -h),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn stage() -> Spiral {
        Spiral::new(4, 20.0, 5.0, 160.0)
    }

    #[test]
    fn stage_spiral_is_drawn() {
        let s = stage();
        assert_eq!(s.name(), "spiral_n4_w20000_s5000_d160000_tm2_utm1");
        let g = s.geometry().unwrap();
        assert_eq!(g.outer_diameter, 350_000);
        let cell = s.cell().unwrap();
        assert_eq!(cell.port_names(), vec!["LA", "LB", "SUB"]);
        assert_eq!(cell.devices.len(), 1);
    }

    #[test]
    fn winding_edges_are_manhattan_or_diagonal_and_on_grid() {
        for s in [
            stage(),
            Spiral::new(2, 8.0, 2.0, 70.0),
            Spiral::new(6, 12.5, 3.5, 120.0),
        ] {
            let (points, _) = s.winding().unwrap();
            for (i, p) in points.iter().enumerate() {
                let q = points[(i + 1) % points.len()];
                assert_eq!(p.x % rules::GRID, 0);
                assert_eq!(p.y % rules::GRID, 0);
                let (dx, dy) = ((q.x - p.x).abs(), (q.y - p.y).abs());
                assert!(
                    dx == 0 || dy == 0 || dx == dy,
                    "{}: edge {p:?} to {q:?}",
                    s.name()
                );
            }
        }
    }
    #[test]
    fn turn_limits() {
        let mut s = stage();
        s.turns = crowding::TURNS_MIN - 1;
        assert!(matches!(
            s.check(),
            Err(CheckError::BelowMin { name: "turns", .. })
        ));
        s.turns = crowding::TURNS_MIN;
        assert!(s.check().is_ok(), "{:?}", s.check());
        s.turns = crowding::TURNS_MAX + 1;
        assert!(matches!(
            s.check(),
            Err(CheckError::AboveMax { name: "turns", .. })
        ));
        s.turns = crowding::TURNS_MAX;
        assert!(s.check().is_ok(), "{:?}", s.check());
    }

    #[test]
    fn width_limits_in_the_order_they_run() {
        let width = |w: f64| Spiral::new(2, w, 5.0, 200.0).check();
        assert!(matches!(
            width(1.995),
            Err(CheckError::BelowMin { rule: "TM2.a", .. })
        ));
        assert!(matches!(
            width(2.0),
            Err(CheckError::BelowMin {
                rule: "the spiral model's fitted range",
                ..
            })
        ));
        assert!(matches!(
            width(7.995),
            Err(CheckError::BelowMin {
                rule: "the spiral model's fitted range",
                ..
            })
        ));
        assert!(width(8.0).is_ok(), "{:?}", width(8.0));
        assert!(width(20.0).is_ok(), "{:?}", width(20.0));
        assert!(matches!(
            width(20.005),
            Err(CheckError::AboveMax {
                rule: "the spiral model's fitted range",
                ..
            })
        ));
        assert!(matches!(
            width(WIDTH_MAX as f64 / 1000.0 + 0.005),
            Err(CheckError::AboveMax {
                rule: "the lead's clearance of TM2.bR within the keep-out",
                ..
            })
        ));
        assert!(matches!(
            width(30.005),
            Err(CheckError::AboveMax { rule: "Slt.c", .. })
        ));
    }

    #[test]
    fn spacing_limits() {
        let spacing = |s: f64| Spiral::new(2, 8.0, s, 100.0).check();
        assert!(matches!(
            spacing(1.995),
            Err(CheckError::BelowMin { rule: "TM2.b", .. })
        ));
        assert!(spacing(2.0).is_ok(), "{:?}", spacing(2.0));
        assert!(spacing(5.0).is_ok(), "{:?}", spacing(5.0));
        assert!(matches!(
            spacing(5.005),
            Err(CheckError::AboveMax {
                rule: "the spiral model's fitted range",
                ..
            })
        ));
    }

    #[test]
    fn inner_end_needs_room_for_its_landing() {
        // the last flat must hold one width between its start and the inner end
        let fits = |d: f64| Spiral::new(3, 20.0, 5.0, d).check();
        let mut tenths = 6600;
        while fits(tenths as f64 / 100.0).is_err() {
            tenths += 1;
        }
        let smallest = tenths as f64 / 100.0;
        assert!(matches!(
            fits(smallest - 0.01),
            Err(CheckError::BelowMin {
                name: "inner end",
                ..
            })
        ));
        let g = Spiral::new(3, 20.0, 5.0, smallest).geometry().unwrap();
        assert!(g.inner_end() - g.last_flat_start() >= g.width);
    }

    #[test]
    fn marker_limit_of_gatpoly_nofill() {
        let ok = |d: f64| Spiral::new(6, 20.0, 5.0, d).check();
        // half marker = d/2 + 6 * 20 + 5 * 5 + 30, limited to 400.5 um
        assert!(ok(451.0).is_ok(), "{:?}", ok(451.0));
        assert!(matches!(
            ok(451.02),
            Err(CheckError::AboveMax {
                name: "IND marker half width",
                ..
            })
        ));
    }

    #[test]
    fn inner_diameter_limits() {
        let (smallest, largest) = fitted_inner_diameters();
        assert!(smallest < largest);
        let d = |nm: Nm| Spiral::new(2, 8.0, 2.0, nm as f64 / 1000.0).check();
        assert!(d(smallest).is_ok(), "{:?}", d(smallest));
        assert!(matches!(
            d(smallest - 10),
            Err(CheckError::BelowMin {
                name: "inner diameter",
                ..
            })
        ));
        assert!(d(largest).is_ok(), "{:?}", d(largest));
        assert!(matches!(
            d(largest + 10),
            Err(CheckError::AboveMax {
                name: "inner diameter",
                ..
            })
        ));
    }

    #[test]
    fn leads_keep_tm2_br_over_the_whole_range() {
        // the gap between the leads is at least one width and sqrt(2) spacings
        let (smallest, _) = fitted_inner_diameters();
        for turns in crowding::TURNS_MIN..=crowding::TURNS_MAX {
            let s = Spiral::new(turns, 20.0, 2.0, smallest as f64 / 1000.0);
            let Ok(g) = s.geometry() else { continue };
            assert!(g.outer_lead() - g.inner_end() >= rules::TM2_BR);
            let s = Spiral::new(turns, 8.0, 2.0, smallest as f64 / 1000.0);
            let g = s.geometry().unwrap();
            assert!(g.outer_lead() - g.inner_end() >= rules::TM2_BR);
        }
    }

    #[test]
    fn underpass_is_topmetal1_in_both_stacks() {
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            for shield in [false, true] {
                let mut s = stage();
                s.stack = stack_kind;
                s.shield = shield;
                assert!(s.check().is_ok(), "{:?}", s.check());
                for metal in [Metal::Metal1, Metal::Metal5, Metal::TopMetal2] {
                    s.underpass = metal;
                    assert!(
                        matches!(
                            s.check(),
                            Err(CheckError::Refused {
                                name: "underpass metal",
                                ..
                            })
                        ),
                        "{metal:?}: {:?}",
                        s.check()
                    );
                }
            }
        }
    }

    #[test]
    fn bad_values_fail() {
        let mut s = stage();
        s.width = f64::NAN;
        assert!(matches!(s.check(), Err(CheckError::NotFinite { .. })));
        let mut s = stage();
        s.spacing = -5.0;
        assert!(matches!(s.check(), Err(CheckError::Negative { .. })));
        let mut s = stage();
        s.inner_diameter = 160.005;
        assert!(matches!(
            s.check(),
            Err(CheckError::OffGrid { grid: 10, .. })
        ));
        let mut s = stage();
        s.width = 19.998;
        assert!(matches!(
            s.check(),
            Err(CheckError::OffGrid { grid: 5, .. })
        ));
        let mut s = stage();
        s.kit = "nokit".into();
        assert!(matches!(s.check(), Err(CheckError::Kit { .. })));
    }

    #[test]
    fn names_differ_in_every_drawn_parameter() {
        let base = stage();
        let mut variants = vec![base.clone()];
        let mut v = base.clone();
        v.turns = 3;
        variants.push(v);
        let mut v = base.clone();
        v.width = 19.0;
        variants.push(v);
        let mut v = base.clone();
        v.spacing = 4.0;
        variants.push(v);
        let mut v = base.clone();
        v.inner_diameter = 150.0;
        variants.push(v);
        let mut v = base.clone();
        v.stack = Stack::TopMetal2TopMetal1;
        variants.push(v);
        let mut v = base.clone();
        v.underpass = Metal::Metal5;
        variants.push(v);
        let mut v = base.clone();
        v.shield = true;
        variants.push(v);
        let mut names: Vec<String> = variants.iter().map(|s| s.name()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), variants.len());
    }

    #[test]
    fn centreline_runs_from_the_outer_lead_to_the_inner_end() {
        let s = stage();
        let g = s.geometry().unwrap();
        let line = s.centreline().unwrap();
        let first = line[0];
        let last = line[line.len() - 1];
        assert_eq!(first[1], g.lead_end() as f64 / 1000.0);
        assert_eq!(last[0], g.inner_end() as f64 / 1000.0);
        // 1 lead, 8 sides for each turn
        assert_eq!(line.len(), 1 + 8 * 4 + 1);
    }
}
