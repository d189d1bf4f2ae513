use hoyampsizer::units::eng;

#[test]
fn prefixes_and_rounding() {
    assert_eq!(eng(2.5e-12, "F"), "2.5 pF");
    assert_eq!(eng(1e-3, "S"), "1 mS");
    assert_eq!(eng(1.23449e-3, "S"), "1.234 mS");
    assert_eq!(eng(10.934e6, "Hz"), "10.93 MHz");
    assert_eq!(eng(5.69e-9, "A"), "5.69 nA");
    assert_eq!(eng(100e3, "Ohm"), "100 kOhm");
    assert_eq!(eng(999.96e3, "Hz"), "1 MHz");
    assert_eq!(eng(999.94e3, "Hz"), "999.9 kHz");
    assert_eq!(eng(0.9999996e-6, "A"), "1 uA");
    assert_eq!(eng(1.0, "V"), "1 V");
}

#[test]
fn zero_and_negative_values() {
    assert_eq!(eng(0.0, "F"), "0 F");
    assert_eq!(eng(-0.0, "V"), "0 V");
    assert_eq!(eng(-2.5e-12, "F"), "-2.5 pF");
    assert_eq!(eng(-1.5e-3, "V"), "-1.5 mV");
    assert_eq!(eng(-999.96e3, "Hz"), "-1 MHz");
}

#[test]
fn decibels_and_degrees_take_no_prefix() {
    assert_eq!(eng(68.4412, "dB"), "68.44 dB");
    assert_eq!(eng(70.0, "dB"), "70 dB");
    assert_eq!(eng(-3.0102, "dB"), "-3.01 dB");
    assert_eq!(eng(0.004, "deg"), "0 deg");
    assert_eq!(eng(62.346, "deg"), "62.35 deg");
}

#[test]
fn values_past_the_prefixes_and_not_numbers() {
    assert_eq!(eng(f64::NAN, "A"), "nan A");
    assert_eq!(eng(f64::NAN, "dB"), "nan dB");
    assert_eq!(eng(f64::INFINITY, "Hz"), "inf Hz");
    assert_eq!(eng(f64::NEG_INFINITY, "Hz"), "-inf Hz");
    assert_eq!(eng(1.5e-21, "A"), "1.500e-21 A");
    assert_eq!(eng(3e16, "Hz"), "3.000e16 Hz");
    assert_eq!(eng(999.99e12, "Hz"), "1000 THz");
    assert_eq!(eng(2.5e-12, ""), "2.5 p");
}
