//! Rule values in nm (areas in nm2), each under its name in the kit's KLayout deck or Magic's tech file.

use super::Nm;

pub struct Rule {
    pub name: &'static str,
    pub value: Nm,
    pub bounds: &'static str,
}

const fn rule(name: &'static str, value: Nm, bounds: &'static str) -> Rule {
    Rule { name, value, bounds }
}

pub const RULES: &[Rule] = &[
    // Diffusion, tap and wells
    rule("difftap.3", 270, "diffusion or tap to diffusion or tap"),
    rule("diff/tap.15b", 370, "MV n diffusion to p tap"),
    rule("diff/tap.17", 330, "n-well enclosure of MV p diffusion"),
    rule("diff/tap.19", 330, "n-well enclosure of MV n tap"),
    rule("diff/tap.20", 430, "MV p tap to an n-well"),
    rule("nwell.8", 2000, "HV n-well to any other n-well"),
    rule("diff/tap.22", 185, "hvi enclosure of diffusion, tap and n-well (0.18 in the rule tables, 0.185 as Magic writes it)"),
    rule("hvntm.3", 185, "hvntm enclosure of n diffusion"),
    rule("nsd/psd.5a", 125, "nsdm or psdm enclosure of diffusion and tap"),
    // Poly
    rule("poly.2", 210, "poly to poly"),
    rule("poly.8", 130, "poly extension past diffusion (gate end cap)"),
    rule("poly.5", 55, "poly to tap"),
    // Contacts
    rule("licon.1", 170, "licon size"),
    rule("licon.2", 170, "licon to licon"),
    rule("licon.5a", 40, "diffusion enclosure of licon"),
    rule("licon.5c", 60, "diffusion enclosure of licon, one direction"),
    rule("licon.8", 50, "poly enclosure of licon"),
    rule("licon.8a", 80, "poly enclosure of licon, one direction"),
    rule("licon.11", 55, "licon on diffusion to gate"),
    rule("licon.14", 190, "licon on poly to diffusion or tap"),
    rule("licon.9+psdm.5a", 235, "licon on poly to p diffusion or p tap"),
    rule("licon.4", 90, "licon on diffusion or tap to npc"),
    rule("licon.15", 100, "npc enclosure of licon on poly"),
    rule("li.1", 170, "li width"),
    rule("li.3", 170, "li to li"),
    rule("li.5", 80, "li enclosure of licon, one direction"),
    rule("ct.1", 170, "mcon size"),
    rule("ct.2", 190, "mcon to mcon"),
    // Metal 1 and via
    rule("m1.1", 140, "met1 width"),
    rule("m1.2", 140, "met1 to met1"),
    rule("m1.3ab", 280, "met1 to met1 wider than 3 um"),
    rule("m1.4", 30, "met1 enclosure of mcon"),
    rule("m1.5", 60, "met1 enclosure of mcon, one direction"),
    rule("m1.6", 83_000, "met1 area"),
    rule("via.1a", 150, "via size"),
    rule("via.2", 170, "via to via"),
    rule("via.4a", 55, "met1 enclosure of via"),
    rule("via.5a", 85, "met1 enclosure of via, one direction"),
    // Metal 2 and via2
    rule("m2.1", 140, "met2 width"),
    rule("m2.2", 140, "met2 to met2"),
    rule("m2.3ab", 280, "met2 to met2 wider than 3 um"),
    rule("m2.4", 55, "met2 enclosure of via"),
    rule("m2.5", 85, "met2 enclosure of via, one direction"),
    rule("m2.6", 67_600, "met2 area"),
    rule("via2.1a", 200, "via2 size"),
    rule("via2.2", 200, "via2 to via2"),
    rule("via2.4", 40, "met2 enclosure of via2"),
    rule("via2.5", 85, "met2 enclosure of via2, one direction"),
    // Metal 3, MiM and via3
    rule("m3.1", 300, "met3 width"),
    rule("m3.2", 300, "met3 to met3"),
    rule("m3.4", 65, "met3 enclosure of via2"),
    rule("m3.6", 240_000, "met3 area"),
    rule("via3.1", 200, "via3 size"),
    rule("via3.2", 200, "via3 to via3"),
    rule("via3.4", 60, "met3 enclosure of via3"),
    rule("via3.5", 90, "met3 enclosure of via3, one direction"),
    rule("m4.1", 300, "met4 width"),
    rule("m4.2", 300, "met4 to met4"),
    rule("m4.3", 65, "met4 enclosure of via3"),
    rule("capm.1", 1000, "capm width"),
    rule("capm.2b", 1200, "bottom plate to other met3"),
    rule("capm.3", 140, "met3 enclosure of capm"),
    rule("capm.4", 140, "capm enclosure of via3"),
    rule("capm.5", 140, "capm to via3 outside it"),
    rule("capm.11", 1340, "capm to any met3 but its own plate, as Magic checks it (the KLayout deck asks 0.5 um)"),
    // High-resistance poly
    rule("licon.1b", 190, "width of the contact slot on a resistor head"),
    rule("licon.1c", 2000, "length of the contact slot on a resistor head"),
    rule("licon.2c", 520, "slot to slot across a head (0.51 um in the rule tables, 0.52 um as Magic writes it)"),
    rule("licon.1c+li.5", 2160, "resistor head past the body as Magic reads it, 0.08 um of it inside the marker"),
    rule("rpm.1a", 1270, "rpm width"),
    rule("rpm.3", 200, "rpm enclosure of resistor poly"),
    rule("rpm.4", 110, "psdm enclosure of resistor poly"),
    rule("rpm.5", 95, "npc enclosure of resistor poly"),
    rule("poly.9", 480, "resistor poly to diffusion, tap or unrelated poly"),
];

/// Value of a rule by its name. An unknown name is a fault in a generator, found by any test that draws.
pub fn value(name: &str) -> Nm {
    match RULES.iter().find(|r| r.name == name) {
        Some(r) => r.value,
        None => panic!("no rule {name} in the rule table"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_are_unique() {
        for (i, a) in RULES.iter().enumerate() {
            assert!(RULES[i + 1..].iter().all(|b| b.name != a.name), "rule {} is in the table twice", a.name);
            assert!(a.value > 0 && !a.bounds.is_empty());
        }
    }

    #[test]
    #[should_panic(expected = "no rule nokit.1")]
    fn unknown_rule_is_a_fault() {
        value("nokit.1");
    }
}
