//! A MOS subcircuit of the kit, cut down to the model bins that one finger size can fall in.

use anyhow::{anyhow, bail, Result};

/// ngspice counts a size within 1e-9 m of a bin limit as inside the bin, and where two bins hold
/// it, the card order decides (ngspice-45 takes the later one). We keep every card within twice
/// that, in file order, so ngspice picks the same card from the cut as from the whole subcircuit.
const SLACK_M: f64 = 2e-9;

/// The kit's `.option scale=1.0u`: instance sizes are in um, bin limits in m.
const SCALE_M: f64 = 1e-6;

const LIMITS: [&str; 4] = ["lmin", "lmax", "wmin", "wmax"];

#[derive(Debug)]
pub struct Subcircuit {
    name: String,
    blocks: Vec<Block>,
}

#[derive(Debug)]
enum Block {
    Text(String),
    Card(Card),
}

#[derive(Debug)]
struct Card {
    text: String,
    length_m: (f64, f64),
    width_m: (f64, f64),
}

impl Subcircuit {
    /// The lines from `.subckt NAME` to its `.ends`, as they stand in `text`. A model card runs on
    /// over its `+` lines and any comment or blank lines between them.
    pub fn find(text: &str, name: &str) -> Result<Subcircuit> {
        let lines: Vec<&str> = text.lines().collect();
        let starts: Vec<usize> = (0..lines.len()).filter(|&k| directive(lines[k], ".subckt") && second_word_is(lines[k], name)).collect();
        let start = match starts.as_slice() {
            [] => bail!("no subcircuit {name}"),
            [start] => *start,
            _ => bail!("subcircuit {name} is defined {} times", starts.len()),
        };

        let mut blocks = vec![Block::Text(lines[start].to_string())];
        let mut card: Option<Vec<&str>> = None;
        for (offset, &line) in lines[start + 1..].iter().enumerate() {
            let number = start + offset + 2;
            let word = line.trim_start();
            let continues = word.is_empty() || word.starts_with('+') || word.starts_with('*');
            if let (Some(open), true) = (card.as_mut(), continues) {
                open.push(line);
                continue;
            }
            if let Some(open) = card.take() {
                blocks.push(Block::Card(Card::read(&open).map_err(|e| anyhow!("{name}: {e:#}"))?));
            }

            if directive(line, ".subckt") {
                bail!("{name}: line {number} opens another subcircuit before .ends");
            }
            if directive(line, ".model") {
                card = Some(vec![line]);
                continue;
            }
            blocks.push(Block::Text(line.to_string()));
            if directive(line, ".ends") {
                return Ok(Subcircuit { name: name.to_string(), blocks });
            }
        }
        bail!("subcircuit {name} has no .ends")
    }

    /// The subcircuit with only the cards whose bin can hold a finger of `w_um` by `l_um`.
    pub fn for_size(&self, w_um: f64, l_um: f64) -> Result<String> {
        let (length, width) = (l_um * SCALE_M, w_um * SCALE_M);
        let holds = |(low, high): (f64, f64), size: f64| size >= low - SLACK_M && size <= high + SLACK_M;
        let mut text = String::new();
        let mut cards = 0;
        for block in &self.blocks {
            match block {
                Block::Text(line) => text.push_str(line),
                Block::Card(card) if holds(card.length_m, length) && holds(card.width_m, width) => {
                    cards += 1;
                    text.push_str(&card.text);
                }
                Block::Card(_) => continue,
            }
            text.push('\n');
        }
        if cards == 0 {
            bail!("no bin of {} holds W = {w_um} um, L = {l_um} um", self.name);
        }
        Ok(text)
    }
}

impl Card {
    fn read(lines: &[&str]) -> Result<Card> {
        let name = lines[0].split_whitespace().nth(1).unwrap_or("(unnamed)");
        let mut words = String::new();
        for line in lines.iter().filter(|l| !l.trim_start().starts_with('*')) {
            words.push_str(line.trim_start().trim_start_matches('+'));
            words.push(' ');
        }
        let words = words.replace('=', " = ").replace(['(', ')'], " ");
        let words: Vec<&str> = words.split_whitespace().collect();
        let limit = |key: &str| -> Result<f64> {
            let found = words.windows(3).find(|w| w[0].eq_ignore_ascii_case(key) && w[1] == "=");
            let text = found.map(|w| w[2]).ok_or_else(|| anyhow!("model {name} has no {key}"))?;
            text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| anyhow!("model {name}: cannot read {key} = {text}"))
        };
        let [lmin, lmax, wmin, wmax] = LIMITS.map(limit);
        Ok(Card { text: lines.join("\n"), length_m: (lmin?, lmax?), width_m: (wmin?, wmax?) })
    }
}

fn directive(line: &str, name: &str) -> bool {
    line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(name))
}

fn second_word_is(line: &str, name: &str) -> bool {
    line.split_whitespace().nth(1).is_some_and(|word| word.eq_ignore_ascii_case(name))
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: &str = "\
* two devices
.subckt other d g s b
Mother d g s b omodel l = {l} w = {w}
.model omodel.1 nmos
+ lmin = 1e-6 lmax = 2e-6 wmin = 1e-6 wmax = 2e-6
.ends other

.subckt  dev  d g s b  mult=1
.param  l = 1 w = 1
Mdev  d g s b dmodel l = {l} w = {w}
* + mulu0 = 1
+ delvto = {0.01/l}

.model dmodel.1 nmos
+ level = 54 lmin = 2E-6 lmax = 8E-6 wmin = 5E-6
+ wmax = 1.01E-3 version = 4.5
* a comment inside the card
+ vth0 = 0.7

.model dmodel.2 nmos
+ level = 54 lmin=5E-7 lmax=2E-6 wmin=5E-6 wmax=1.01E-3
+ vth0 = 0.8

.model dmodel.3 nmos (
+ level = 54 lmin = 5E-7 lmax = 8E-6 wmin = 4.2E-7 wmax = 5E-6
+ vth0 = 0.9 )
.ends dev
";

    fn models(text: &str) -> Vec<String> {
        text.lines().filter(|l| l.starts_with(".model")).map(|l| l.split_whitespace().nth(1).unwrap().to_string()).collect()
    }

    #[test]
    fn cut_keeps_the_subcircuits_own_lines_and_the_cards_that_hold_the_size() {
        let dev = Subcircuit::find(KIT, "dev").unwrap();
        let text = dev.for_size(10.0, 4.0).unwrap();
        assert_eq!(models(&text), ["dmodel.1"]);
        assert!(text.starts_with(".subckt  dev  d g s b  mult=1\n.param  l = 1 w = 1\nMdev"), "{text}");
        assert!(text.contains("* + mulu0 = 1\n+ delvto = {0.01/l}\n"), "{text}");
        assert!(text.contains("* a comment inside the card\n+ vth0 = 0.7"), "{text}");
        assert!(text.ends_with(".ends dev\n"), "{text}");
        assert!(!text.contains("omodel"), "{text}");
    }

    #[test]
    fn a_size_on_an_edge_keeps_both_bins_in_file_order() {
        let dev = Subcircuit::find(KIT, "dev").unwrap();
        assert_eq!(models(&dev.for_size(10.0, 2.0).unwrap()), ["dmodel.1", "dmodel.2"]);
        assert_eq!(models(&dev.for_size(5.0, 1.0).unwrap()), ["dmodel.2", "dmodel.3"]);
    }

    /// 1 nm past a limit is still inside for ngspice, 3 nm past is outside for the cut.
    #[test]
    fn a_bin_is_kept_within_the_slack_and_dropped_just_past_each_limit() {
        let dev = Subcircuit::find(KIT, "dev").unwrap();
        let bins = |w_um: f64, l_um: f64| models(&dev.for_size(w_um, l_um).unwrap());
        assert_eq!(bins(10.0, 8.001), ["dmodel.1"]);
        assert!(dev.for_size(10.0, 8.003).is_err());
        assert_eq!(bins(10.0, 1.999), ["dmodel.1", "dmodel.2"]);
        assert_eq!(bins(10.0, 1.997), ["dmodel.2"]);
        assert_eq!(bins(10.0, 2.003), ["dmodel.1"]);
        assert_eq!(bins(4.999, 4.0), ["dmodel.1", "dmodel.3"]);
        assert_eq!(bins(4.997, 4.0), ["dmodel.3"]);
        assert_eq!(bins(5.003, 4.0), ["dmodel.1"]);
        assert_eq!(bins(0.419, 1.0), ["dmodel.3"]);
        assert!(dev.for_size(0.417, 1.0).is_err());
        assert_eq!(bins(1010.001, 4.0), ["dmodel.1"]);
        assert!(dev.for_size(1010.003, 4.0).is_err());
    }

    #[test]
    fn a_size_that_no_bin_holds_fails_naming_it() {
        let dev = Subcircuit::find(KIT, "dev").unwrap();
        let error = dev.for_size(10.0, 0.3).unwrap_err().to_string();
        assert!(error.contains("no bin of dev holds W = 10 um, L = 0.3 um"), "{error}");
    }

    #[test]
    fn missing_unterminated_nested_and_repeated_subcircuits_fail() {
        let fault = |text: &str| Subcircuit::find(text, "dev").unwrap_err().to_string();
        assert!(fault(KIT.replace(".subckt  dev", ".subckt  dew").as_str()).contains("no subcircuit dev"));
        assert!(fault(KIT.replace(".ends dev", "").as_str()).contains("has no .ends"));
        assert!(fault(KIT.replace("Mdev", ".subckt inner a\nMdev").as_str()).contains("opens another subcircuit"));
        assert!(fault(&format!("{KIT}{}", KIT.split_once("\n\n").unwrap().1)).contains("defined 2 times"));
    }

    #[test]
    fn garbled_or_missing_bin_limits_fail_naming_the_card() {
        let fault = |text: String| Subcircuit::find(&text, "dev").unwrap_err().to_string();
        let garbled = fault(KIT.replace("lmin=5E-7", "lmin=5u"));
        assert!(garbled.contains("dev: model dmodel.2: cannot read lmin = 5u"), "{garbled}");
        let missing = fault(KIT.replace("+ wmax = 1.01E-3 version = 4.5", "+ version = 4.5"));
        assert!(missing.contains("dev: model dmodel.1 has no wmax"), "{missing}");
        let commented = fault(KIT.replace("+ wmax = 1.01E-3 version = 4.5", "* + wmax = 1.01E-3 version = 4.5"));
        assert!(commented.contains("model dmodel.1 has no wmax"), "{commented}");
    }
}
