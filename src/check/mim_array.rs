//! The MiM array's check: centroid coincidence of unit groups and
//! point-symmetric pairs, the dummy ring and the placement against the pattern.

use std::collections::BTreeMap;

use crate::check::report::verdict;
use crate::check::trace::Nets;
use crate::desc::MimArray;
use crate::geom::{Point, Rect};
use crate::io::gds_read::read_flat;
use crate::tech::Layer;

/// A group and, for an indexed group, the unit's index.
type Place = (usize, Option<usize>);

/// Largest distance of a group's or a pair's centroid from the array centre.
pub const CENTROID_LIMIT_NM: f64 = 5.0;

/// Every capm rectangle with the nets of its two plates.
pub fn units(nets: &mut Nets) -> Vec<UnitNets> {
    let mut units = Vec::new();
    for (id, rect) in nets.pieces(Layer::Capm) {
        let bottom = nets.containing(Layer::Met3, &rect).first().copied().and_then(|p| nets.name(p));
        units.push(UnitNets { rect, top: nets.name(id), bottom });
    }
    units
}

#[derive(Clone, Debug, PartialEq)]
pub struct UnitNets {
    pub rect: Rect,
    pub top: Option<String>,
    pub bottom: Option<String>,
}

/// What the description says of the array's groups, for the checks.
#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub groups: Vec<GroupSpec>,
    pub dummy: String,
    /// Side of every capm plate, in nm.
    pub plate: i64,
    /// Group and index that each position must hold, rows from the bottom and
    /// the ring included; `None` is a dummy.
    pub expected: Vec<Vec<Option<Place>>>,
}

#[derive(Clone, Debug)]
pub struct GroupSpec {
    pub token: String,
    pub top: String,
    pub bottom: String,
    pub indexed: bool,
    pub mirror: usize,
}

impl ArraySpec {
    pub fn from_description(d: &MimArray) -> Result<ArraySpec, String> {
        let mut groups = Vec::new();
        for g in &d.groups {
            let mirror = d
                .groups
                .iter()
                .position(|o| o.token == g.mirror)
                .ok_or_else(|| format!("group {}: mirror {} names no group", g.token, g.mirror))?;
            groups.push(GroupSpec {
                token: g.token.clone(),
                top: g.top.clone(),
                bottom: g.bottom.clone(),
                indexed: g.indexed,
                mirror,
            });
        }
        let plate = d.plate()?;
        let expected = expected_positions(&d.pattern, &groups)?;
        Ok(ArraySpec { groups, dummy: d.dummy.net.clone(), plate, expected })
    }

    fn slot_name(&self, slot: Option<Place>) -> String {
        match slot {
            None => format!("a dummy on {}", self.dummy),
            Some((g, Some(i))) => format!("{}{i}", self.groups[g].token),
            Some((g, None)) => self.groups[g].token.clone(),
        }
    }
}

/// Reads the pattern apart from the tiler, so that a fault in the tiler's
/// reading cannot hide from the comparison.
fn expected_positions(pattern: &[String], groups: &[GroupSpec]) -> Result<Vec<Vec<Option<Place>>>, String> {
    let rows: Vec<Vec<&str>> = pattern.iter().map(|r| r.split_whitespace().collect()).collect();
    let width = rows.first().map_or(0, |r| r.len());
    if width == 0 || rows.iter().any(|r| r.len() != width) {
        return Err("pattern: rows are empty or of unequal length".into());
    }
    let mut expected = vec![vec![None; width + 2]; rows.len() + 2];
    for (i, row) in rows.iter().enumerate() {
        for (j, token) in row.iter().enumerate() {
            let slot = groups.iter().enumerate().find_map(|(g, group)| {
                let rest = token.strip_prefix(group.token.as_str())?;
                match (group.indexed, rest.parse::<usize>()) {
                    (false, _) if rest.is_empty() => Some((g, None)),
                    (true, Ok(index)) if index.to_string() == rest => Some((g, Some(index))),
                    _ => None,
                }
            });
            let slot = slot.ok_or_else(|| format!("pattern: '{token}' names no group"))?;
            expected[rows.len() - i][j + 1] = Some(slot);
        }
    }
    Ok(expected)
}

#[derive(Clone, Debug, PartialEq)]
pub struct GroupResult {
    pub token: String,
    pub units: usize,
    /// Centroid minus array centre, in nm.
    pub dx: f64,
    pub dy: f64,
}

impl GroupResult {
    pub fn offset(&self) -> f64 {
        self.dx.hypot(self.dy)
    }
}

#[derive(Clone, Debug, Default)]
pub struct ArrayReport {
    /// Array centre in nm.
    pub center: (f64, f64),
    pub cols: usize,
    pub rows: usize,
    pub groups: Vec<GroupResult>,
    pub pairs: usize,
    pub worst_pair: (f64, String),
    /// Closest distance in um between units of consecutive index, the last
    /// index followed by the first, for each indexed group.
    pub spread: Vec<(String, f64)>,
    pub ring: usize,
    pub worst: (f64, String),
    pub failures: Vec<String>,
}

impl ArrayReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }

    pub fn text(&self) -> String {
        let mut out = format!(
            "array centre ({:.3}, {:.3}) um, {} x {} positions\n",
            self.center.0 / 1000.0,
            self.center.1 / 1000.0,
            self.cols,
            self.rows
        );
        for g in &self.groups {
            out += &format!(
                "group {}: {} units, centroid offset {:.1} nm (dx {:.1}, dy {:.1})\n",
                g.token,
                g.units,
                g.offset(),
                g.dx,
                g.dy
            );
        }
        for (token, closest) in &self.spread {
            out += &format!("group {token}: consecutive indices at least {closest:.1} um apart\n");
        }
        out += &format!("mirror partners: {} units, worst {} at {:.1} nm\n", self.pairs, self.worst_pair.1, self.worst_pair.0);
        out += &format!("ring: {} positions\n", self.ring);
        out += &format!("worst centroid offset {:.1} nm ({}), limit {CENTROID_LIMIT_NM} nm\n", self.worst.0, self.worst.1);
        out += &verdict(&self.failures);
        out
    }
}

/// Starts of the clusters of `values` whose members lie within `reach` of the previous one.
fn lines(mut values: Vec<i64>, reach: i64) -> Vec<i64> {
    values.sort();
    let mut starts: Vec<i64> = Vec::new();
    let mut last = None;
    for v in values {
        if last.is_none_or(|l| v - l > reach) {
            starts.push(v);
        }
        last = Some(v);
    }
    starts
}

fn classify(unit: &UnitNets, spec: &ArraySpec) -> Option<Place> {
    let top = unit.top.as_deref()?;
    let bottom = unit.bottom.as_deref()?;
    let g = spec.groups.iter().position(|g| g.top == top)?;
    let group = &spec.groups[g];
    if group.indexed {
        let digits = bottom.strip_prefix(group.bottom.as_str())?;
        let index: usize = digits.parse().ok()?;
        (index.to_string() == digits).then_some((g, Some(index)))
    } else {
        (bottom == group.bottom).then_some((g, None))
    }
}

fn is_dummy(unit: &UnitNets, spec: &ArraySpec) -> bool {
    unit.top.as_deref() == Some(spec.dummy.as_str()) && unit.bottom.as_deref() == Some(spec.dummy.as_str())
}

fn describe(unit: &UnitNets) -> String {
    format!(
        "{}/{}",
        unit.top.clone().unwrap_or_else(|| "unnamed".into()),
        unit.bottom.clone().unwrap_or_else(|| "unnamed".into())
    )
}

/// Units by grid position, columns from the left and rows from the bottom.
struct Positions {
    at: BTreeMap<(usize, usize), Vec<usize>>,
    cols: usize,
    rows: usize,
}

impl Positions {
    fn is_ring(&self, col: usize, row: usize) -> bool {
        col == 0 || row == 0 || col + 1 == self.cols || row + 1 == self.rows
    }
}

fn at_um(unit: &UnitNets) -> String {
    let c = unit.rect.center2();
    format!("({:.3}, {:.3}) um", c.x as f64 / 2000.0, c.y as f64 / 2000.0)
}

/// Centres closer than the smallest unit side share a column or row.
fn positions(units: &[UnitNets]) -> Positions {
    let reach = units.iter().map(|u| u.rect.width().min(u.rect.height())).min().expect("units exist");
    let xs = lines(units.iter().map(|u| u.rect.center2().x).collect(), reach);
    let ys = lines(units.iter().map(|u| u.rect.center2().y).collect(), reach);
    let line_of = |starts: &[i64], v: i64| starts.iter().rposition(|s| *s <= v).expect("every centre has its line");
    let mut at: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
    for (i, u) in units.iter().enumerate() {
        let p = u.rect.center2();
        at.entry((line_of(&xs, p.x), line_of(&ys, p.y))).or_default().push(i);
    }
    Positions { at, cols: xs.len(), rows: ys.len() }
}

/// The grid's size, every plate's size, one unit at each position and a dummy all round.
fn check_grid(report: &mut ArrayReport, units: &[UnitNets], grid: &Positions, spec: &ArraySpec) {
    if grid.cols < 3 || grid.rows < 3 {
        report.failures.push(format!("{} x {} positions leave no room for a dummy ring", grid.cols, grid.rows));
    }
    let (want_rows, want_cols) = (spec.expected.len(), spec.expected.first().map_or(0, |r| r.len()));
    if (grid.cols, grid.rows) != (want_cols, want_rows) {
        report.failures.push(format!(
            "the layout has {} x {} positions, the description {want_cols} x {want_rows}",
            grid.cols, grid.rows
        ));
    }
    for u in units {
        if (u.rect.width(), u.rect.height()) != (spec.plate, spec.plate) {
            report.failures.push(format!(
                "unit at {} is {:.3} x {:.3} um, the description gives {:.3} um",
                at_um(u),
                u.rect.width() as f64 / 1000.0,
                u.rect.height() as f64 / 1000.0,
                spec.plate as f64 / 1000.0
            ));
        }
    }
    for col in 0..grid.cols {
        for row in 0..grid.rows {
            let held = grid.at.get(&(col, row)).map_or(0, |v| v.len());
            if held != 1 {
                report.failures.push(format!("grid position ({col}, {row}) holds {held} units"));
            }
            if !grid.is_ring(col, row) || held != 1 {
                continue;
            }
            report.ring += 1;
            let unit = &units[grid.at[&(col, row)][0]];
            if !is_dummy(unit, spec) {
                report.failures.push(format!(
                    "ring position ({col}, {row}) holds a unit on {}, not a dummy on {}",
                    describe(unit),
                    spec.dummy
                ));
            }
        }
    }
}

/// The active units of each group, with their indices.
fn members(report: &mut ArrayReport, units: &[UnitNets], spec: &ArraySpec) -> Vec<Vec<Place>> {
    let mut members: Vec<Vec<Place>> = vec![Vec::new(); spec.groups.len()];
    for (i, u) in units.iter().enumerate() {
        if is_dummy(u, spec) {
            continue;
        }
        match classify(u, spec) {
            Some((g, index)) => members[g].push((i, index)),
            None => report.failures.push(format!("unit at {} on {} belongs to no group", at_um(u), describe(u))),
        }
    }
    members
}

/// Every inner position against the pattern.
fn check_pattern(report: &mut ArrayReport, units: &[UnitNets], grid: &Positions, spec: &ArraySpec) {
    if (grid.rows, grid.cols) != (spec.expected.len(), spec.expected.first().map_or(0, |r| r.len())) {
        return;
    }
    for ((col, row), held) in &grid.at {
        let [one] = held.as_slice() else { continue };
        if grid.is_ring(*col, *row) {
            continue;
        }
        let unit = &units[*one];
        let dummy = is_dummy(unit, spec);
        let actual = if dummy { None } else { classify(unit, spec) };
        let expected = spec.expected[*row][*col];
        // a unit that belongs to no group is reported once, by members
        if actual != expected && (actual.is_some() || dummy) {
            report.failures.push(format!(
                "position ({col}, {row}) holds {}, the pattern gives {}",
                spec.slot_name(actual),
                spec.slot_name(expected)
            ));
        }
    }
}

impl ArrayReport {
    fn consider(&mut self, offset: f64, place: String) {
        if offset > self.worst.0 || self.worst.1.is_empty() {
            self.worst = (offset, place.clone());
        }
        if offset > CENTROID_LIMIT_NM {
            self.failures.push(format!("centroid offset {offset:.1} nm of {place} exceeds {CENTROID_LIMIT_NM} nm"));
        }
    }
}

/// Each group's centroid against the centre, and the spread of consecutive indices.
fn check_groups(report: &mut ArrayReport, units: &[UnitNets], members: &[Vec<Place>], spec: &ArraySpec, c2: Point) {
    for (g, group) in spec.groups.iter().enumerate() {
        let list = &members[g];
        if list.is_empty() {
            report.failures.push(format!("group {} has no units", group.token));
            continue;
        }
        let n = list.len() as f64;
        let sx: i64 = list.iter().map(|(i, _)| units[*i].rect.center2().x).sum();
        let sy: i64 = list.iter().map(|(i, _)| units[*i].rect.center2().y).sum();
        let dx = (sx as f64 / n - c2.x as f64) / 2.0;
        let dy = (sy as f64 / n - c2.y as f64) / 2.0;
        let result = GroupResult { token: group.token.clone(), units: list.len(), dx, dy };
        report.consider(result.offset(), format!("group {}", group.token));
        report.groups.push(result);
        if group.indexed {
            let mut indexed: Vec<(usize, Point)> =
                list.iter().filter_map(|(i, k)| k.map(|k| (k, units[*i].rect.center2()))).collect();
            indexed.sort_by_key(|(k, _)| *k);
            if indexed.iter().enumerate().any(|(k, (v, _))| k != *v) {
                report.failures.push(format!("group {} is not numbered 0 to {} once each", group.token, list.len() - 1));
            } else if indexed.len() > 1 {
                let closest = (0..indexed.len())
                    .map(|k| {
                        let (a, b) = (indexed[k].1, indexed[(k + 1) % indexed.len()].1);
                        ((a.x - b.x) as f64).hypot((a.y - b.y) as f64) / 2000.0
                    })
                    .fold(f64::INFINITY, f64::min);
                report.spread.push((group.token.clone(), closest));
            }
        }
    }
}

/// Each unit and its partner through the centre: of the same index, or the nearest of a shared group.
fn check_pairs(report: &mut ArrayReport, units: &[UnitNets], members: &[Vec<Place>], spec: &ArraySpec, c2: Point) {
    for (g, group) in spec.groups.iter().enumerate() {
        let mirror = &spec.groups[group.mirror];
        for (i, index) in &members[g] {
            let p = units[*i].rect.center2();
            let want = Point::new(2 * c2.x - p.x, 2 * c2.y - p.y);
            let partner = members[group.mirror]
                .iter()
                .filter(|(_, other)| !mirror.indexed || *other == *index)
                .map(|(j, _)| units[*j].rect.center2())
                .min_by_key(|q| (q.x - want.x).abs() + (q.y - want.y).abs());
            let name = match index {
                Some(k) => format!("pair {}{k}/{}{k}", group.token, mirror.token),
                None => format!("pair {} at ({:.3}, {:.3}) um", group.token, p.x as f64 / 2000.0, p.y as f64 / 2000.0),
            };
            let Some(q) = partner else {
                report.failures.push(format!("{name} has no partner in group {}", mirror.token));
                continue;
            };
            let offset = (((p.x + q.x - 2 * c2.x) as f64).hypot((p.y + q.y - 2 * c2.y) as f64)) / 4.0;
            report.pairs += 1;
            if offset > report.worst_pair.0 || report.worst_pair.1.is_empty() {
                report.worst_pair = (offset, name.clone());
            }
            report.consider(offset, name);
        }
    }
}

/// Judges a traced array against its groups. Offsets use doubled
/// coordinates so that half-nanometre centres stay exact.
pub fn check_units(units: &[UnitNets], spec: &ArraySpec) -> ArrayReport {
    let mut report = ArrayReport::default();
    if units.is_empty() {
        report.failures.push("no MiM units (capm) in the layout".into());
        return report;
    }
    let bbox = units.iter().map(|u| u.rect).reduce(|a, b| a.union(&b)).expect("units exist");
    let c2 = bbox.center2();
    report.center = (c2.x as f64 / 2.0, c2.y as f64 / 2.0);

    let grid = positions(units);
    report.cols = grid.cols;
    report.rows = grid.rows;
    check_grid(&mut report, units, &grid, spec);
    let members = members(&mut report, units, spec);
    check_pattern(&mut report, units, &grid, spec);
    check_groups(&mut report, units, &members, spec, c2);
    check_pairs(&mut report, units, &members, spec, c2);
    report
}

/// Reads the GDS, traces its nets and judges the array.
pub fn check_gds(path: &std::path::Path, spec: &ArraySpec) -> Result<ArrayReport, String> {
    let flat = read_flat(path)?;
    let mut nets = Nets::trace(&flat).map_err(|e| format!("{}: {e}", path.display()))?;
    let units = units(&mut nets);
    if units.is_empty() {
        return Err(format!("{}: no MiM units (capm) in cell {}", path.display(), flat.top));
    }
    Ok(check_units(&units, spec))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn unit(x: i64, y: i64, top: &str, bottom: &str) -> UnitNets {
        UnitNets { rect: Rect::centered(x, y, 1000, 1000), top: Some(top.into()), bottom: Some(bottom.into()) }
    }

    #[test]
    fn pattern_tokens_are_read_strictly() {
        let groups = vec![
            GroupSpec { token: "P".into(), top: "TP".into(), bottom: "BP".into(), indexed: true, mirror: 1 },
            GroupSpec { token: "HP".into(), top: "VGP".into(), bottom: "OUTP".into(), indexed: false, mirror: 0 },
        ];
        let read = |rows: &[&str]| expected_positions(&rows.iter().map(|r| r.to_string()).collect::<Vec<_>>(), &groups);
        let grid = read(&["P1 HP", "HP P0"]).unwrap();
        assert_eq!(grid[2][1], Some((0, Some(1))));
        assert_eq!(grid[1][1], Some((1, None)));
        assert_eq!(grid[0][1], None);
        assert!(read(&["P01 HP"]).is_err());
        assert!(read(&["P HP"]).is_err());
        assert!(read(&["HP1 P0"]).is_err());
        assert!(read(&["P0 HP", "P1"]).is_err());
    }

    #[test]
    fn spread_takes_the_wrap_from_last_to_first_index() {
        let spec = ArraySpec {
            groups: vec![
                GroupSpec { token: "P".into(), top: "TP".into(), bottom: "BP".into(), indexed: true, mirror: 1 },
                GroupSpec { token: "N".into(), top: "TN".into(), bottom: "BN".into(), indexed: true, mirror: 0 },
            ],
            dummy: "VSS".into(),
            plate: 1000,
            expected: (0..3)
                .map(|row| (0..6).map(|col| if row == 1 && col > 0 && col < 5 { Some((0, Some(col - 1))) } else { None }).collect())
                .collect(),
        };
        // on a row at 3 um pitch: P0 to P1 is 9 um, P1 to P2 is 6 um, and only
        // the wrap from P2 back to P0 is as close as 3 um
        let place = |units: &mut Vec<UnitNets>, order: [(i64, &str); 3]| {
            units.clear();
            for col in 0..6 {
                for row in 0..3 {
                    let (x, y) = (col * 3000, row * 3000);
                    let active = order.iter().find(|(c, _)| row == 1 && *c == col);
                    units.push(match active {
                        Some((_, bottom)) => unit(x, y, "TP", bottom),
                        None => unit(x, y, "VSS", "VSS"),
                    });
                }
            }
        };
        let mut units = Vec::new();
        place(&mut units, [(1, "BP0"), (4, "BP1"), (2, "BP2")]);
        let report = check_units(&units, &spec);
        assert_eq!(report.spread, vec![("P".to_string(), 3.0)]);

        // the same places in the other order: P0 to P1 is now the 3 um step
        place(&mut units, [(1, "BP0"), (2, "BP1"), (4, "BP2")]);
        let report = check_units(&units, &spec);
        assert_eq!(report.spread, vec![("P".to_string(), 3.0)]);
    }
}
