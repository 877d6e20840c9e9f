use std::fs;
use std::path::Path;

use pemrf_sizing::article::{TABLE1, TABLE1_DUTIES};
use pemrf_sizing::networks::{Design, Feed, Network};
use pemrf_sizing::SimpleSwitch;

const KEYS: [&str; 3] = ["l_type", "l_type_filter", "parallel_filter"];

fn network(index: usize) -> Network {
    match index {
        0 => Network::LType,
        1 => Network::LTypeFilter {
            q: 1e6,
            feed: Feed::Choke,
        },
        _ => Network::ParallelFilter { q: 1e6 },
    }
}

fn pending_row(key: &str) -> Option<String> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/pending");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.lines()
        .find(|line| line.split_whitespace().next() == Some(key))
        .map(str::to_string)
}

/// An entry that the solver does not reproduce to the printed rounding must stand on
/// signoff/pending as a miss with both values, and an entry that it reproduces must not.
fn entry(network_index: usize, duty_index: usize, parameter: &str) {
    let duty = TABLE1_DUTIES[duty_index];
    let design = Design {
        frequency: 1e9,
        load: 1.0,
        supply: 1.0,
    };
    let sized = network(network_index)
        .size(&design, &SimpleSwitch::ideal(duty, 0.0))
        .unwrap();
    let (name, c, l) = TABLE1[network_index];
    let (printed, computed) = match parameter {
        "c" => (c[duty_index], sized.free[0]),
        _ => (l[duty_index], sized.free[1]),
    };
    let key = format!("miss:table1:{}:{duty:.0}:{parameter}", KEYS[network_index]);
    let printed_text = format!("{printed:.2}");
    let computed_text = format!("{computed:.2}");
    match pending_row(&key) {
        None => assert_eq!(
            computed_text, printed_text,
            "{name} at {duty} degrees: {parameter} = {computed:.4} does not round to the \
             printed {printed_text}, and {key} is not on signoff/pending"
        ),
        Some(row) => {
            assert_ne!(
                computed_text, printed_text,
                "{key} is on signoff/pending, but {parameter} = {computed:.4} rounds to the \
                 printed value"
            );
            assert!(
                row.contains(&format!("printed {printed_text}"))
                    && row.contains(&format!("computed {computed:.4}")),
                "{key} must give 'printed {printed_text}' and 'computed {computed:.4}': {row}"
            );
        }
    }
}

macro_rules! entries {
    ($($test:ident: $network:expr, $duty:expr, $parameter:expr;)*) => {
        $(
            #[test]
            fn $test() {
                entry($network, $duty, $parameter);
            }
        )*
    };
}

entries! {
    l_type_120_c: 0, 0, "c";
    l_type_150_c: 0, 1, "c";
    l_type_180_c: 0, 2, "c";
    l_type_210_c: 0, 3, "c";
    l_type_240_c: 0, 4, "c";
    l_type_120_l: 0, 0, "l";
    l_type_150_l: 0, 1, "l";
    l_type_180_l: 0, 2, "l";
    l_type_210_l: 0, 3, "l";
    l_type_240_l: 0, 4, "l";
    l_type_filter_120_c: 1, 0, "c";
    l_type_filter_150_c: 1, 1, "c";
    l_type_filter_180_c: 1, 2, "c";
    l_type_filter_210_c: 1, 3, "c";
    l_type_filter_240_c: 1, 4, "c";
    l_type_filter_120_l: 1, 0, "l";
    l_type_filter_150_l: 1, 1, "l";
    l_type_filter_180_l: 1, 2, "l";
    l_type_filter_210_l: 1, 3, "l";
    l_type_filter_240_l: 1, 4, "l";
    parallel_filter_120_c: 2, 0, "c";
    parallel_filter_150_c: 2, 1, "c";
    parallel_filter_180_c: 2, 2, "c";
    parallel_filter_210_c: 2, 3, "c";
    parallel_filter_240_c: 2, 4, "c";
    parallel_filter_120_l: 2, 0, "l";
    parallel_filter_150_l: 2, 1, "l";
    parallel_filter_180_l: 2, 2, "l";
    parallel_filter_210_l: 2, 3, "l";
    parallel_filter_240_l: 2, 4, "l";
}
