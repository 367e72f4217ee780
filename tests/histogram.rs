// ----------------------------------------------------------------------
// histogram.rs  Leakage ratio drawing read back as XML
// ----------------------------------------------------------------------

use alder_leak::report::histogram::{svg, Histogram, CHANNEL_EDGES, TOTAL_EDGES};
use roxmltree::{Document, Node};

const SVG_NAMESPACE: &str = "http://www.w3.org/2000/svg";

fn histograms() -> (Histogram, Histogram) {
    let total = Histogram::new("total ratio", &TOTAL_EDGES, &[0.94, 0.95, 0.96, 0.961, 0.99, 1.0, 1.1]).unwrap();
    let channel = Histogram::new("channel ratio", &CHANNEL_EDGES, &[0.2, 0.25, 0.31, 0.32, 0.33, 0.7]).unwrap();
    (total, channel)
}

fn has_class(node: &Node, class: &str) -> bool {
    node.attribute("class") == Some(class)
}

/// Descendants of `node` with tag `tag` and class `class`, in document order.
fn classed<'a, 'input>(node: Node<'a, 'input>, tag: &str, class: &str) -> Vec<Node<'a, 'input>> {
    node.descendants().filter(|child| child.has_tag_name(tag) && has_class(child, class)).collect()
}

#[test]
fn drawing_parses_with_one_bar_per_bin() {
    let (total, channel) = histograms();
    let text = svg(&[&total, &channel], "Leakage ratios, WPE over nominal").unwrap();
    let document = Document::parse(&text).unwrap_or_else(|error| panic!("{error}\n{text}"));

    let root = document.root_element();
    assert_eq!(root.tag_name().name(), "svg");
    assert_eq!(root.tag_name().namespace(), Some(SVG_NAMESPACE));
    assert_eq!(root.attribute("font-family"), Some("sans-serif"));

    let panels = classed(root, "g", "histogram");
    assert_eq!(panels.len(), 2);
    for (panel, histogram) in panels.iter().zip([&total, &channel]) {
        let names: Vec<&str> = classed(*panel, "text", "name").iter().filter_map(|node| node.text()).collect();
        assert_eq!(names, [histogram.name.as_str()]);

        let bars = classed(*panel, "rect", "bar");
        assert_eq!(bars.len(), histogram.counts.len(), "{}", histogram.name);

        let counts: Vec<usize> =
            classed(*panel, "text", "count").iter().map(|node| node.text().unwrap().parse().unwrap()).collect();
        assert_eq!(counts, histogram.counts, "{}", histogram.name);

        let axes = classed(*panel, "line", "axis");
        assert_eq!(axes.len(), 2, "{}", histogram.name);
    }
}

#[test]
fn empty_bins_get_flat_bars() {
    let (total, _) = histograms();
    let text = svg(&[&total], "total").unwrap();
    let document = Document::parse(&text).unwrap();

    let heights: Vec<f64> = classed(document.root_element(), "rect", "bar")
        .iter()
        .map(|bar| bar.attribute("height").unwrap().parse().unwrap())
        .collect();
    for (height, count) in heights.iter().zip(&total.counts) {
        assert_eq!(*height == 0.0, *count == 0, "height {height} for count {count}");
    }
}

#[test]
fn open_bins_and_edges_are_labelled() {
    let (total, _) = histograms();
    let text = svg(&[&total], "total").unwrap();
    let document = Document::parse(&text).unwrap();
    let root = document.root_element();

    let edges: Vec<&str> = classed(root, "text", "edge").iter().filter_map(|node| node.text()).collect();
    let expected: Vec<String> = TOTAL_EDGES.iter().map(f64::to_string).collect();
    assert_eq!(edges, expected);

    let open: Vec<&str> = classed(root, "text", "open").iter().filter_map(|node| node.text()).collect();
    assert_eq!(open, ["< 0.95", "≥ 1"]);
}

#[test]
fn coordinates_have_at_most_one_decimal() {
    let (total, channel) = histograms();
    let text = svg(&[&total, &channel], "ratios").unwrap();
    let document = Document::parse(&text).unwrap();

    for node in document.descendants().filter(|node| node.is_element()) {
        for attribute in node.attributes() {
            if let Ok(value) = attribute.value().parse::<f64>() {
                let decimals = attribute.value().split('.').nth(1).map_or(0, str::len);
                assert!(decimals <= 1, "{}={value} on {:?}", attribute.name(), node.tag_name());
            }
        }
    }
}
