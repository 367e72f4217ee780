// ----------------------------------------------------------------------
// histogram.rs  Binned leakage ratios, as a table and a drawing
// ----------------------------------------------------------------------

use std::fmt::Write as _;

use anyhow::{bail, Result};

use super::text::table;

/// Edges of the total ratio, WPE over nominal leakage power.
pub const TOTAL_EDGES: [f64; 11] =
    [0.950, 0.955, 0.960, 0.965, 0.970, 0.975, 0.980, 0.985, 0.990, 0.995, 1.000];
/// Edges of the channel ratio, I(VPWR) - I(VNB) under WPE over nominal.
pub const CHANNEL_EDGES: [f64; 10] = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70];

/// Steps within this share of their mean count as equal, and the step is
/// printed to as many significant digits as this tolerance leaves exact.
const STEP_TOLERANCE: f64 = 1e-9;
const STEP_DIGITS:    usize = 9;

// ----------------------------------------------------------------------
// Counting
// ----------------------------------------------------------------------

/// Counts of values in the bins of fixed edges, with one open bin below the
/// first edge and one above the last.
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub name:   String,
    pub edges:  Vec<f64>,
    pub counts: Vec<usize>,
}

impl Histogram {
    /// Bins `values` between `edges`. Bin 0 holds values below the first edge,
    /// bin k holds edge k-1 <= v < edge k, and the last bin holds values at or
    /// above the last edge, so a value on an edge counts in the bin that starts at it.
    pub fn new(name: &str, edges: &[f64], values: &[f64]) -> Result<Histogram> {
        check_edges(name, edges)?;
        if values.is_empty() {
            bail!("{name} histogram has no states");
        }
        if let Some(index) = values.iter().position(|value| !value.is_finite()) {
            bail!("{name} histogram value {index} is {}, not a finite number", values[index]);
        }

        let mut counts = vec![0; edges.len() + 1];
        for value in values {
            counts[edges.partition_point(|edge| edge <= value)] += 1;
        }
        Ok(Histogram { name: name.to_string(), edges: edges.to_vec(), counts })
    }

    /// One label per bin, "below 0.95", "0.95 to 0.955", ..., "1 and above".
    pub fn labels(&self) -> Vec<String> {
        let (Some(first), Some(last)) = (self.edges.first(), self.edges.last()) else {
            return Vec::new();
        };
        let mut labels = vec![format!("below {first}")];
        labels.extend(self.edges.windows(2).map(|pair| format!("{} to {}", pair[0], pair[1])));
        labels.push(format!("{last} and above"));
        labels
    }

    /// Index of the bin with the most values. Of bins with equal counts the
    /// lowest is taken, so the report always names the same bin.
    pub fn fullest(&self) -> usize {
        let mut fullest = 0;
        for (index, count) in self.counts.iter().enumerate() {
            if *count > self.counts[fullest] {
                fullest = index;
            }
        }
        fullest
    }

    /// Number of values counted.
    pub fn total(&self) -> usize {
        self.counts.iter().sum()
    }

    /// A sentence giving the edges, the table of bins and a line naming the fullest bin.
    pub fn markdown(&self) -> String {
        let labels = self.labels();
        let rows: Vec<Vec<String>> =
            labels.iter().zip(&self.counts).map(|(label, count)| vec![label.clone(), count.to_string()]).collect();
        let fullest = self.fullest();
        let most = self.counts.get(fullest).copied().unwrap_or(0);
        let tied = self.counts.iter().filter(|count| **count == most).count();

        let mut text = format!(
            "The {} is counted in {}, with one bin below and one above. \
             A value on an edge counts in the bin that starts at it.\n\n",
            self.name,
            spacing(&self.edges)
        );
        text += &table(&["bin", "states"], &rows);
        text += &format!(
            "\nThe fullest bin is {}, with {most} of {} states",
            labels.get(fullest).map_or("", String::as_str),
            self.total()
        );
        if tied > 1 {
            text += &format!(", the lowest of {tied} bins at that count");
        }
        text += ".\n";
        text
    }

    /// Fails where the fields were filled by hand and no longer fit together.
    fn check_shape(&self) -> Result<()> {
        check_edges(&self.name, &self.edges)?;
        if self.counts.len() != self.edges.len() + 1 {
            bail!(
                "{} histogram has {} counts for {} edges, not {}",
                self.name,
                self.counts.len(),
                self.edges.len(),
                self.edges.len() + 1
            );
        }
        Ok(())
    }
}

fn check_edges(name: &str, edges: &[f64]) -> Result<()> {
    if edges.len() < 2 {
        bail!("{name} histogram has {} edges, fewer than two", edges.len());
    }
    if let Some(index) = edges.iter().position(|edge| !edge.is_finite()) {
        bail!("{name} histogram edge {index} is {}, not a finite number", edges[index]);
    }
    if let Some(index) = edges.windows(2).position(|pair| pair[0] >= pair[1]) {
        bail!(
            "{name} histogram edges are not strictly increasing, edge {} is {} after {}",
            index + 1,
            edges[index + 1],
            edges[index]
        );
    }
    Ok(())
}

/// "bins of 0.005 from 0.95 to 1" for equal steps, else the edges listed.
fn spacing(edges: &[f64]) -> String {
    let first = edges[0];
    let last = edges[edges.len() - 1];
    let step = (last - first) / (edges.len() - 1) as f64;
    let equal = edges.windows(2).all(|pair| ((pair[1] - pair[0]) - step).abs() <= step * STEP_TOLERANCE);
    if equal {
        let step: f64 = format!("{step:.*e}", STEP_DIGITS - 1).parse().unwrap_or(step);
        return format!("bins of {step} from {first} to {last}");
    }

    let shown: Vec<String> = edges.iter().map(f64::to_string).collect();
    let (others, final_edge) = shown.split_at(shown.len() - 1);
    format!("bins with edges at {} and {}", others.join(", "), final_edge[0])
}

// ----------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------

const WIDTH:   f64 = 720.0;
const HEADING: f64 = 32.0;
const PANEL:   f64 = 240.0;
const LEFT:    f64 = 56.0;
const RIGHT:   f64 = 704.0;
const TOP:     f64 = 48.0;
const BOTTOM:  f64 = 196.0;
const GAP:     f64 = 2.0;

/// Histograms drawn one above the other in a single SVG, one bar per bin.
pub fn svg(histograms: &[&Histogram], title: &str) -> Result<String> {
    if histograms.is_empty() {
        bail!("drawing {title:?} has no histograms");
    }
    for histogram in histograms {
        histogram.check_shape()?;
    }

    let height = HEADING + PANEL * histograms.len() as f64;
    let mut text = String::new();
    writeln!(
        text,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{}" height="{}" viewBox="0 0 {} {}" font-family="sans-serif" font-size="11">"#,
        number(WIDTH),
        number(height),
        number(WIDTH),
        number(height)
    )?;
    writeln!(text, "<title>{}</title>", escape(title))?;
    writeln!(
        text,
        r#"<text class="heading" x="{}" y="22" font-size="15" font-weight="bold">{}</text>"#,
        number(LEFT),
        escape(title)
    )?;
    for (index, histogram) in histograms.iter().enumerate() {
        panel(&mut text, histogram, HEADING + PANEL * index as f64)?;
    }
    text += "</svg>\n";
    Ok(text)
}

fn panel(text: &mut String, histogram: &Histogram, offset: f64) -> Result<()> {
    let bins = histogram.counts.len();
    let width = (RIGHT - LEFT) / bins as f64;
    let most = histogram.counts.iter().copied().max().unwrap_or(0);
    let (step, top) = ticks(most);
    let scale = (BOTTOM - TOP) / top as f64;

    writeln!(text, r#"<g class="histogram" transform="translate(0,{})">"#, number(offset))?;
    writeln!(
        text,
        r#"<text class="name" x="{}" y="20" font-size="13" font-weight="bold">{}</text>"#,
        number(LEFT),
        escape(&histogram.name)
    )?;
    writeln!(text, r#"<text x="{}" y="{}" text-anchor="end">states</text>"#, number(LEFT - 6.0), number(TOP - 14.0))?;

    // Axes and count ticks
    let axis = r##"stroke="#000" stroke-width="1""##;
    writeln!(
        text,
        r#"<line class="axis" x1="{}" y1="{}" x2="{}" y2="{}" {axis}/>"#,
        number(LEFT),
        number(BOTTOM),
        number(RIGHT),
        number(BOTTOM)
    )?;
    writeln!(
        text,
        r#"<line class="axis" x1="{}" y1="{}" x2="{}" y2="{}" {axis}/>"#,
        number(LEFT),
        number(TOP),
        number(LEFT),
        number(BOTTOM)
    )?;
    for count in (0..=top).step_by(step) {
        let y = BOTTOM - count as f64 * scale;
        writeln!(
            text,
            r#"<line x1="{}" y1="{}" x2="{}" y2="{}" {axis}/>"#,
            number(LEFT - 4.0),
            number(y),
            number(LEFT),
            number(y)
        )?;
        writeln!(
            text,
            r#"<text class="tick" x="{}" y="{}" text-anchor="end">{count}</text>"#,
            number(LEFT - 6.0),
            number(y + 4.0)
        )?;
    }

    // Bars and their counts
    for (bin, count) in histogram.counts.iter().enumerate() {
        let left = LEFT + bin as f64 * width;
        let bar = *count as f64 * scale;
        writeln!(
            text,
            r##"<rect class="bar" x="{}" y="{}" width="{}" height="{}" fill="#4a78b0"/>"##,
            number(left + GAP),
            number(BOTTOM - bar),
            number(width - 2.0 * GAP),
            number(bar)
        )?;
        writeln!(
            text,
            r#"<text class="count" x="{}" y="{}" text-anchor="middle" font-size="10">{count}</text>"#,
            number(left + width / 2.0),
            number(BOTTOM - bar - 4.0)
        )?;
    }

    // Edge values under the bin boundaries
    for (index, edge) in histogram.edges.iter().enumerate() {
        let x = LEFT + (index + 1) as f64 * width;
        writeln!(
            text,
            r#"<line x1="{}" y1="{}" x2="{}" y2="{}" {axis}/>"#,
            number(x),
            number(BOTTOM),
            number(x),
            number(BOTTOM + 4.0)
        )?;
        writeln!(
            text,
            r#"<text class="edge" x="{}" y="{}" text-anchor="middle" font-size="10">{edge}</text>"#,
            number(x),
            number(BOTTOM + 15.0)
        )?;
    }

    // Open bins, one line lower so they clear the edge values
    let (first, last) = (histogram.edges[0], histogram.edges[histogram.edges.len() - 1]);
    for (bin, label) in [(0, format!("< {first}")), (bins - 1, format!("≥ {last}"))] {
        writeln!(
            text,
            r#"<text class="open" x="{}" y="{}" text-anchor="middle" font-size="10">{}</text>"#,
            number(LEFT + (bin as f64 + 0.5) * width),
            number(BOTTOM + 29.0),
            escape(&label)
        )?;
    }
    text.push_str("</g>\n");
    Ok(())
}

/// Tick step and axis top for a largest count, the step being 1, 2 or 5 times
/// a power of ten, chosen so that at most five steps reach the top.
fn ticks(most: usize) -> (usize, usize) {
    let most = most.max(1);
    let mut power = 1;
    loop {
        for factor in [1, 2, 5] {
            let step = factor * power;
            if step * 5 >= most {
                return (step, most.div_ceil(step) * step);
            }
        }
        power *= 10;
    }
}

/// A coordinate with at most one decimal, "40" rather than "40.0".
fn number(value: f64) -> String {
    let rounded = (value * 10.0).round() / 10.0 + 0.0;
    rounded.to_string()
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn total(values: &[f64]) -> Histogram {
        Histogram::new("total ratio", &TOTAL_EDGES, values).unwrap()
    }

    /// Histogram with bins below 1, 1 to 2, 2 to 3 and 3 and above.
    fn small(values: &[f64]) -> Histogram {
        Histogram::new("test ratio", &[1.0, 2.0, 3.0], values).unwrap()
    }

    fn fails(edges: &[f64], values: &[f64], expected: &str) {
        let error = Histogram::new("total ratio", edges, values).unwrap_err().to_string();
        assert!(error.contains(expected), "expected '{expected}' in: {error}");
    }

    /// Bin and states cells of the markdown table rows, headings and rule left out.
    fn table_rows(text: &str) -> Vec<(String, usize)> {
        text.lines()
            .filter(|line| line.starts_with('|'))
            .skip(2)
            .map(|line| {
                let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
                (cells[0].to_string(), cells[1].parse().unwrap())
            })
            .collect()
    }

    // ------------------------------------------------------------------
    // Counting
    // ------------------------------------------------------------------

    #[test]
    fn values_on_edges_count_in_the_bin_above() {
        let histogram = total(&[0.94, 0.95 - 1e-12, 0.95, 0.96, 0.9725, 0.9999999, 1.0, 1.02]);
        assert_eq!(histogram.counts, [2, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 2]);
        assert_eq!(histogram.total(), 8);
    }

    #[test]
    fn labels_print_edges_shortest() {
        let labels = total(&[0.97]).labels();
        assert_eq!(labels.len(), 12);
        assert_eq!(labels[0], "below 0.95");
        assert_eq!(labels[1], "0.95 to 0.955");
        assert_eq!(labels[10], "0.995 to 1");
        assert_eq!(labels[11], "1 and above");
    }

    #[test]
    fn fullest_takes_the_larger_bin_in_either_order() {
        assert_eq!(small(&[1.5, 1.5, 1.5, 2.5]).fullest(), 1);
        assert_eq!(small(&[1.5, 2.5, 2.5, 2.5]).fullest(), 2);
    }

    #[test]
    fn fullest_takes_the_lower_of_tied_bins() {
        assert_eq!(small(&[0.5, 2.5, 2.5, 3.5, 3.5]).fullest(), 2);
        assert_eq!(small(&[3.5, 3.5, 2.5, 2.5, 0.5]).fullest(), 2);
    }

    #[test]
    fn missing_or_garbled_input_fails() {
        fails(&TOTAL_EDGES, &[], "total ratio histogram has no states");
        fails(&TOTAL_EDGES, &[0.97, f64::NAN], "total ratio histogram value 1 is NaN");
        fails(&TOTAL_EDGES, &[0.97, 0.98, f64::INFINITY], "value 2 is inf, not a finite number");
        fails(&[0.95], &[0.97], "total ratio histogram has 1 edges, fewer than two");
        fails(&[], &[0.97], "has 0 edges, fewer than two");
        fails(&[0.95, 0.96, 0.96], &[0.97], "edge 2 is 0.96 after 0.96");
        fails(&[0.95, 0.97, 0.96], &[0.97], "not strictly increasing, edge 2 is 0.96 after 0.97");
        fails(&[0.95, f64::NAN], &[0.97], "edge 1 is NaN, not a finite number");
    }

    // ------------------------------------------------------------------
    // Markdown
    // ------------------------------------------------------------------

    #[test]
    fn markdown_table_matches_counts() {
        let histogram = total(&[0.94, 0.951, 0.952, 0.96, 0.961, 0.962, 0.99, 1.0]);
        let text = histogram.markdown();
        let rows = table_rows(&text);
        let labels: Vec<String> = rows.iter().map(|row| row.0.clone()).collect();
        let counts: Vec<usize> = rows.iter().map(|row| row.1).collect();
        assert_eq!(labels, histogram.labels());
        assert_eq!(counts, histogram.counts);
        assert_eq!(counts.iter().sum::<usize>(), histogram.total());
        assert!(text.ends_with("The fullest bin is 0.96 to 0.965, with 3 of 8 states.\n"), "{text}");
    }

    #[test]
    fn markdown_states_equal_steps() {
        let text = total(&[0.97]).markdown();
        assert!(
            text.starts_with(
                "The total ratio is counted in bins of 0.005 from 0.95 to 1, with one bin below \
                 and one above. A value on an edge counts in the bin that starts at it.\n\n| bin "
            ),
            "{text}"
        );
        let text = Histogram::new("channel ratio", &CHANNEL_EDGES, &[0.5]).unwrap().markdown();
        assert!(text.starts_with("The channel ratio is counted in bins of 0.05 from 0.25 to 0.7,"), "{text}");
    }

    #[test]
    fn markdown_lists_unequal_edges() {
        let text = Histogram::new("channel ratio", &[0.25, 0.3, 0.4, 0.7], &[0.5]).unwrap().markdown();
        assert!(text.starts_with("The channel ratio is counted in bins with edges at 0.25, 0.3, 0.4 and 0.7,"), "{text}");
    }

    #[test]
    fn step_tolerance_limits() {
        assert_eq!(spacing(&[1.0, 2.0, 3.0 + 1e-12]), "bins of 1 from 1 to 3.000000000001");
        assert_eq!(spacing(&[1.0, 2.0, 3.0 + 1e-8]), "bins with edges at 1, 2 and 3.00000001");
    }

    #[test]
    fn markdown_names_a_tie() {
        let text = small(&[0.5, 2.5, 2.5, 3.5, 3.5]).markdown();
        assert!(
            text.ends_with("The fullest bin is 2 to 3, with 2 of 5 states, the lowest of 2 bins at that count.\n"),
            "{text}"
        );
    }

    // ------------------------------------------------------------------
    // Drawing
    // ------------------------------------------------------------------

    #[test]
    fn tick_steps_are_round() {
        assert_eq!(ticks(1), (1, 1));
        assert_eq!(ticks(5), (1, 5));
        assert_eq!(ticks(6), (2, 6));
        assert_eq!(ticks(11), (5, 15));
        assert_eq!(ticks(25), (5, 25));
        assert_eq!(ticks(26), (10, 30));
        assert_eq!(ticks(500), (100, 500));
        assert_eq!(ticks(501), (200, 600));
    }

    #[test]
    fn numbers_keep_one_decimal() {
        assert_eq!(number(53.333), "53.3");
        assert_eq!(number(40.0), "40");
        assert_eq!(number(-0.01), "0");
        assert_eq!(number(196.25), "196.3");
    }

    #[test]
    fn svg_escapes_text() {
        let histogram = small(&[1.5]);
        let text = svg(&[&histogram], "a < b & c").unwrap();
        assert!(text.contains("<title>a &lt; b &amp; c</title>"), "{text}");
        assert!(text.contains(">&lt; 1</text>"), "{text}");
        assert!(text.contains(">≥ 3</text>"), "{text}");
    }

    #[test]
    fn svg_without_histograms_fails() {
        let error = svg(&[], "leakage").unwrap_err().to_string();
        assert!(error.contains("drawing \"leakage\" has no histograms"), "{error}");
    }

    #[test]
    fn svg_of_mismatched_counts_fails() {
        let mut histogram = small(&[1.5]);
        histogram.counts.pop();
        let error = svg(&[&histogram], "leakage").unwrap_err().to_string();
        assert!(error.contains("test ratio histogram has 3 counts for 3 edges, not 4"), "{error}");
    }
}
