use pemrf_post::line;

#[test]
fn six_significant_digits_in_ngspice_form() {
    let cases = [
        (10.0, "pout_dbm = 1.00000e+01"),
        (-33.979400087, "h2_dbc = -3.39794e+01"),
        (0.0123456789, "dev_db = 1.23457e-02"),
        (2.9999996, "vds_peak_v = 3.00000e+00"),
        (0.0, "von_pct = 0.00000e+00"),
    ];
    for (value, expected) in cases {
        let name = expected.split(" = ").next().unwrap();
        assert_eq!(line(name, value), expected);
    }
}
