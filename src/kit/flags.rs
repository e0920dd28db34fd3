//! tunnelling and GIDL switches

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Serialize;

use super::{Family, Kit};
use crate::kit::models::section_lines;
use crate::spice::netlist::spice_number;

/// with the model's default where a card leaves it out
pub fn switches(family: Family) -> &'static [(&'static str, f64)] {
    match family {
        Family::Bsim4 => &[("igcmod", 0.0), ("igbmod", 0.0), ("gidlmod", 0.0)],
        Family::Psp => &[("swigate", 0.0), ("swgidl", 0.0)],
    }
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Switch {
    pub name: String,
    pub value: f64,
    /// false where the default stands
    pub set: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Card {
    pub model: String,
    pub file: PathBuf,
    pub line: usize,
    pub switches: Vec<Switch>,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Flags {
    pub kit: String,
    pub corner: String,
    pub cards: Vec<Card>,
}

impl Flags {
    /// None where any card tunnels
    pub fn gate_off(&self, family: Family) -> Option<String> {
        let gate: &[&str] = match family {
            Family::Bsim4 => &["igcmod", "igbmod"],
            Family::Psp => &["swigate"],
        };
        let off = !self.cards.is_empty()
            && self.cards.iter().all(|card| card.switches.iter().filter(|s| gate.contains(&s.name.as_str())).all(|s| s.value == 0.0));
        off.then(|| format!("every MOS card of {} {} has {} = 0", self.kit, self.corner, gate.join(" = ")))
    }
}

impl Flags {
    /// by lower-case model name
    pub fn by_model(&self) -> Vec<(String, Vec<(String, f64)>)> {
        self.cards
            .iter()
            .map(|card| (card.model.to_ascii_lowercase(), card.switches.iter().map(|s| (s.name.clone(), s.value)).collect()))
            .collect()
    }
}

/// A BSIM4 model before version 4.6 (ngspice's BSIM4v5) has no gidlmod and prints `?????????` for
/// it, so the version is asked for too.
pub fn showmod_switches(family: Family) -> &'static [&'static str] {
    match family {
        Family::Bsim4 => &["igcmod", "igbmod", "gidlmod", "version"],
        Family::Psp => &["swigate", "swgidl"],
    }
}

pub const GIDLMOD_SINCE: f64 = 4.6;

/// from what `showmod DEVICE : NAMES` printed
pub fn showmod_values(printed: &[String], names: &[&str]) -> Result<(String, BTreeMap<String, String>), String> {
    let mut model = None;
    let mut values = BTreeMap::new();
    for line in printed {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["model", name] if model.is_none() => model = Some(name.rsplit(':').next().unwrap_or(name).to_ascii_lowercase()),
            ["device", ..] if model.is_some() => break,
            [name, value] if model.is_some() && names.iter().any(|n| n.eq_ignore_ascii_case(name)) => {
                values.insert(name.to_ascii_lowercase(), value.to_string());
            }
            _ => {}
        }
    }
    let model = model.ok_or("showmod printed no model line")?;
    Ok((model, values))
}

/// must agree exactly
pub fn confirm(device: &str, printed: &[String], family: Family, cards: &[(String, Vec<(String, f64)>)]) -> Result<(), String> {
    let names = showmod_switches(family);
    let (model, shown) = showmod_values(printed, names).map_err(|e| format!("showmod {device}: {e}"))?;
    // showmod cuts long model names short, so every card the printed name begins must agree.
    let candidates: Vec<&(String, Vec<(String, f64)>)> = cards.iter().filter(|(name, _)| name.starts_with(&model)).collect();
    if candidates.is_empty() {
        return Err(format!("showmod {device}: model {model} is not among the cards the flags scan read"));
    }
    let version = shown.get("version").and_then(|text| spice_number(text));
    for (card, text) in candidates {
        for (name, value) in text.iter().filter(|(name, _)| names.contains(&name.as_str())) {
            let printed = shown.get(name).ok_or_else(|| format!("showmod {device}: no {name} for model {model}"))?;

            // older BSIM4 ignores gidlmod
            let older = version.is_some_and(|version| version < GIDLMOD_SINCE);
            if family == Family::Bsim4 && name == "gidlmod" && printed == "?????????" && older {
                continue;
            }
            let read = spice_number(printed).ok_or_else(|| format!("showmod {device}: {name} of model {model} reads `{printed}`"))?;
            if read != *value {
                return Err(format!("showmod {device}: model {model} has {name} = {read}, the card text of {card} gives {value}"));
            }
        }
    }
    Ok(())
}

/// following every include
pub fn scan(kit: &Kit, corner: &str) -> Result<Flags, String> {
    let section = kit.section(corner).map_err(|e| e.to_string())?;
    let lines = section_lines(&kit.model_library, section).map_err(|e| e.to_string())?;
    let mut cards = Vec::new();
    let mut seen = Vec::new();
    scan_lines(kit.devices.family, &lines, &kit.model_library, &mut seen, &mut cards)?;
    if cards.is_empty() {
        return Err(format!("{}: section {section} reaches no MOS card", kit.model_library.display()));
    }
    Ok(Flags { kit: kit.name.clone(), corner: corner.to_string(), cards })
}

fn scan_file(family: Family, file: &Path, seen: &mut Vec<PathBuf>, cards: &mut Vec<Card>) -> Result<(), String> {
    if seen.iter().any(|f| f == file) {
        return Ok(());
    }
    seen.push(file.to_path_buf());
    let text = std::fs::read_to_string(file).map_err(|e| format!("{}: cannot read model file: {e}", file.display()))?;
    let lines: Vec<String> = text.lines().map(String::from).collect();
    scan_lines(family, &lines, file, seen, cards)
}

fn scan_lines(family: Family, lines: &[String], file: &Path, seen: &mut Vec<PathBuf>, cards: &mut Vec<Card>) -> Result<(), String> {
    let folder = file.parent().unwrap_or(Path::new("."));

    // join continuations
    let mut logical: Vec<(usize, String)> = Vec::new();
    for (index, raw) in lines.iter().enumerate() {
        let line = raw.split(['$', ';']).next().unwrap_or("").trim();
        if line.starts_with('*') || line.is_empty() {
            continue;
        }
        match (line.strip_prefix('+'), logical.last_mut()) {
            (Some(rest), Some((_, previous))) => {
                previous.push(' ');
                previous.push_str(rest);
            }
            _ => logical.push((index + 1, line.to_string())),
        }
    }

    for (line, text) in logical {
        let lower = text.to_ascii_lowercase();
        let words: Vec<&str> = text.split_whitespace().collect();
        if lower.starts_with(".include") || lower.starts_with(".inc ") {
            let name = words.get(1).map(|w| w.trim_matches(|c| c == '"' || c == '\'')).unwrap_or("");
            let path = if Path::new(name).is_absolute() { PathBuf::from(name) } else { folder.join(name) };
            scan_file(family, &path, seen, cards)?;
        } else if lower.starts_with(".lib") && words.len() == 3 {
            let name = words[1].trim_matches(|c| c == '"' || c == '\'');
            let path = if Path::new(name).is_absolute() { PathBuf::from(name) } else { folder.join(name) };
            let inner = section_lines(&path, words[2]).map_err(|e| e.to_string())?;
            scan_lines(family, &inner, &path, seen, cards)?;
        } else if lower.starts_with(".model") {
            if let Some(card) = card(family, &text, file, line)? {
                cards.push(card);
            }
        }
    }
    Ok(())
}

/// None where not a MOS card of the family
pub fn card(family: Family, text: &str, file: &Path, line: usize) -> Result<Option<Card>, String> {
    let spaced = text.replace('=', " = ").replace(['(', ')'], " ");
    let words: Vec<&str> = spaced.split_whitespace().collect();
    let (Some(model), Some(kind)) = (words.get(1), words.get(2)) else {
        return Err(format!("{}:{line}: .model without a name and type", file.display()));
    };
    let kind = kind.to_ascii_lowercase();
    let mos = match family {
        Family::Bsim4 => kind == "nmos" || kind == "pmos",
        Family::Psp => kind.starts_with("psp"),
    };
    if !mos {
        return Ok(None);
    }
    let mut values: BTreeMap<String, &str> = BTreeMap::new();
    let mut index = 3;
    while index + 2 < words.len() + 1 {
        if words.get(index + 1) == Some(&"=") {
            if let Some(value) = words.get(index + 2) {
                values.insert(words[index].to_ascii_lowercase(), value);
            }
            index += 3;
        } else {
            index += 1;
        }
    }
    let mut switches_read = Vec::new();
    for (name, default) in switches(family) {
        let switch = match values.get(*name) {
            Some(text) => {
                let value = spice_number(text.trim_matches('\'')).ok_or_else(|| {
                    format!("{}:{line}: card {model}: {name} = {text} is not a number", file.display())
                })?;
                Switch { name: name.to_string(), value, set: true }
            }
            None => Switch { name: name.to_string(), value: *default, set: false },
        };
        switches_read.push(switch);
    }
    Ok(Some(Card { model: model.to_string(), file: file.to_path_buf(), line, switches: switches_read }))
}

/// one row per distinct setting
pub fn report(flags: &Flags, family: Family) -> String {
    let mut rows: BTreeMap<String, Vec<&str>> = BTreeMap::new();
    for card in &flags.cards {
        let key = card
            .switches
            .iter()
            .map(|s| if s.set { format!("{} = {}", s.name, s.value) } else { format!("{} = {} (not set, model default)", s.name, s.value) })
            .collect::<Vec<_>>()
            .join(", ");
        rows.entry(key).or_default().push(&card.model);
    }
    let mut out = format!("# Tunnelling and GIDL switches, {} {}\n\n", flags.kit, flags.corner);
    out.push_str(&format!("{} MOS cards were read from the model section.\n\n", flags.cards.len()));
    match flags.gate_off(family) {
        Some(reason) => out.push_str(&format!("Gate current is off: {reason}, so the gate part of every state is exactly zero.\n\n")),
        None => out.push_str("Gate current is on in at least one card, so the gate part is measured.\n\n"),
    }
    let checked: Vec<&str> = showmod_switches(family).iter().copied().filter(|name| *name != "version").collect();
    let listed = match checked.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
        _ => checked.join(""),
    };
    out.push_str(&format!(
        "The {listed} of each characterised device are checked with `showmod` against this table, and a cell whose model disagrees gets no split."
    ));
    if family == Family::Bsim4 {
        out.push_str(&format!(
            " A BSIM4 model before version {GIDLMOD_SINCE} (ngspice's BSIM4v5) has no gidlmod. Where `showmod` finds none on such a model, \
             the card's gidlmod does not act, and GIDL follows agidl, bgidl, cgidl and egidl alone."
        ));
    }
    out.push_str("\n\n");
    out.push_str("| switches | cards |\n|---|---|\n");
    for (key, models) in rows {
        let shown = if models.len() > 4 { format!("{} and {} more", models[..4].join(", "), models.len() - 4) } else { models.join(", ") };
        out.push_str(&format!("| {key} | {shown} |\n"));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn psp_card_with_and_without_switches() {
        let file = Path::new("cards.lib");
        let card = card(Family::Psp, ".model n psp103va type = 1 swigate = 1.0 level=103", file, 4).unwrap().unwrap();
        assert_eq!(card.switches[0], Switch { name: "swigate".into(), value: 1.0, set: true });
        assert_eq!(card.switches[1], Switch { name: "swgidl".into(), value: 0.0, set: false });
    }

    #[test]
    fn garbled_switch_names_file_and_line() {
        let err = card(Family::Psp, ".model n psp103va swigate = on", Path::new("cards.lib"), 12).unwrap_err();
        assert!(err.contains("cards.lib:12") && err.contains("swigate"), "{err}");
    }

    fn printed(text: &str) -> Vec<String> {
        text.lines().map(String::from).collect()
    }

    const SHOWMOD: &str = " PSP103VA models (A simulator independent device loaded with OSDI)
      model x_c0.xn2:sg13g2_lv_nmos_psp

    swigate                     1
     swgidl                     1

 PSP103VA: A simulator independent device loaded with OSDI
     device    n.x_c0.xn2.nsg13_lv_nmos
      model x_c0.xn2:sg13g2_lv_nmos_psp
    swigate             ?????????";

    #[test]
    fn showmod_agrees_with_the_card_text() {
        let cards = vec![("sg13g2_lv_nmos_psp".to_string(), vec![("swigate".to_string(), 1.0), ("swgidl".to_string(), 1.0)])];
        confirm("n.x_c0.xn2.nsg13_lv_nmos", &printed(SHOWMOD), Family::Psp, &cards).unwrap();
    }

    #[test]
    fn showmod_against_other_text_fails() {
        let device = "n.x_c0.xn2.nsg13_lv_nmos";
        let off = vec![("sg13g2_lv_nmos_psp".to_string(), vec![("swigate".to_string(), 0.0), ("swgidl".to_string(), 1.0)])];
        let err = confirm(device, &printed(SHOWMOD), Family::Psp, &off).unwrap_err();
        assert!(err.contains("swigate = 1, the card text of sg13g2_lv_nmos_psp gives 0"), "{err}");

        // cut name reaching two cards
        let cut = printed(&SHOWMOD.replace(":sg13g2_lv_nmos_psp", ":sg13g2_lv_nm"));
        let two = vec![
            ("sg13g2_lv_nmos_psp".to_string(), vec![("swigate".to_string(), 1.0)]),
            ("sg13g2_lv_nmos_rf".to_string(), vec![("swigate".to_string(), 0.0)]),
        ];
        let err = confirm(device, &cut, Family::Psp, &two).unwrap_err();
        assert!(err.contains("sg13g2_lv_nmos_rf gives 0"), "{err}");
        confirm(device, &cut, Family::Psp, &two[..1]).unwrap();

        let other = vec![("sg13g2_lv_pmos_psp".to_string(), vec![("swigate".to_string(), 1.0)])];
        let err = confirm(device, &printed(SHOWMOD), Family::Psp, &other).unwrap_err();
        assert!(err.contains("sg13g2_lv_nmos_psp is not among the cards"), "{err}");

        let garbled = printed(&SHOWMOD.replace("swigate                     1", "swigate  ?????????"));
        let on = vec![("sg13g2_lv_nmos_psp".to_string(), vec![("swigate".to_string(), 1.0)])];
        let err = confirm(device, &garbled, Family::Psp, &on).unwrap_err();
        assert!(err.contains("reads `?????????`"), "{err}");

        let err = confirm(device, &printed("no such device"), Family::Psp, &on).unwrap_err();
        assert!(err.contains("no model line"), "{err}");
    }

    #[test]
    fn bsim4_gidlmod_absent_from_an_older_model() {
        let shown = printed("      model x_c0.x0:phighvt_model\n    igcmod                     0\n    igbmod                     0\n   gidlmod             ?????????\n   version                   4.5");
        let cards = vec![
            ("phighvt_model.1".to_string(), vec![("igcmod".to_string(), 0.0), ("igbmod".to_string(), 0.0), ("gidlmod".to_string(), 0.0)]),
            ("phighvt_model.2".to_string(), vec![("igcmod".to_string(), 0.0), ("igbmod".to_string(), 0.0), ("gidlmod".to_string(), 0.0)]),
        ];
        confirm("m.x_c0.x0.msky130_fd_pr__pfet_01v8_hvt", &shown, Family::Bsim4, &cards).unwrap();
        let mut on = cards.clone();
        on[1].1[0].1 = 1.0;
        let err = confirm("m.x_c0.x0.msky130_fd_pr__pfet_01v8_hvt", &shown, Family::Bsim4, &on).unwrap_err();
        assert!(err.contains("igcmod = 0, the card text of phighvt_model.2 gives 1"), "{err}");

        // gidlmod from 4.6 on
        for newer in ["   version                   4.6", "   version                   4.8"] {
            let shown = printed(&format!("      model x_c0.x0:phighvt_model\n    igcmod                     0\n    igbmod                     0\n   gidlmod             ?????????\n{newer}"));
            let err = confirm("m.x_c0.x0.msky130_fd_pr__pfet_01v8_hvt", &shown, Family::Bsim4, &cards).unwrap_err();
            assert!(err.contains("gidlmod of model phighvt_model reads `?????????`"), "{err}");
        }
        let unversioned = printed("      model x_c0.x0:phighvt_model\n    igcmod                     0\n    igbmod                     0\n   gidlmod             ?????????");
        assert!(confirm("m.x_c0.x0.msky130_fd_pr__pfet_01v8_hvt", &unversioned, Family::Bsim4, &cards).is_err());

        // gidlmod must match the card
        let with = printed("      model x_c0.x0:phighvt_model\n    igcmod                     0\n    igbmod                     0\n   gidlmod                     1\n   version                   4.8");
        let err = confirm("m.x_c0.x0.msky130_fd_pr__pfet_01v8_hvt", &with, Family::Bsim4, &cards).unwrap_err();
        assert!(err.contains("gidlmod = 1"), "{err}");
    }

    #[test]
    fn other_cards_are_skipped() {
        assert!(card(Family::Bsim4, ".model d1 d is=1e-14", Path::new("x"), 1).unwrap().is_none());
    }
}
