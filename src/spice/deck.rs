use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use serde::{Deserialize, Serialize};

/// Fixed for every leakage run, only gmin moves on its ladder.
pub const ABSTOL: f64 = 1e-15;
pub const RELTOL: f64 = 1e-4;

pub fn options(gmin: f64) -> String {
    format!("gmin={gmin:e} abstol={ABSTOL:e} reltol={RELTOL:e}")
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SourceSpec {
    pub port: String,
    pub voltage: f64,
    pub input: bool,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Instance {
    pub index: usize,
    pub cell: String,
    pub ports: Vec<String>,
    pub sources: Vec<SourceSpec>,
    /// flop nets with `.nodeset` parameters
    #[serde(default)]
    pub nodesets: Vec<String>,
    /// fixed `.nodeset` ports (bus holder)
    #[serde(default)]
    pub pin_nodesets: Vec<(String, f64)>,
}

impl Instance {
    pub fn node(&self, port: &str) -> String {
        format!("c{}_{}", self.index, port.to_ascii_lowercase())
    }

    pub fn source(&self, port: &str) -> String {
        format!("v_c{}_{}", self.index, port.to_ascii_lowercase())
    }

    pub fn param(&self, port: &str) -> String {
        format!("c{}_{}", self.index, port.to_ascii_lowercase())
    }

    /// as ngspice names it (`x_c0.a_1108_47#`)
    pub fn internal(&self, node: &str) -> String {
        format!("x_c{}.{}", self.index, node.to_ascii_lowercase())
    }

    pub fn nodeset_param(&self, position: usize) -> String {
        format!("c{}_node{position}", self.index)
    }

    fn render(&self, out: &mut String) {
        let _ = writeln!(out, "* cell {}: {}", self.index, self.cell);
        let params: Vec<String> = self.sources.iter().map(|s| format!("{}={}", self.param(&s.port), s.voltage)).collect();
        if !params.is_empty() {
            let _ = writeln!(out, ".param {}", params.join(" "));
        }
        for source in &self.sources {
            let param = self.param(&source.port);
            if source.input {
                let _ = writeln!(
                    out,
                    "{} {} 0 dc {{{param}}} pwl(0 {{{param}}} 1 {{{param}}})",
                    self.source(&source.port),
                    self.node(&source.port)
                );
            } else {
                let _ = writeln!(out, "{} {} 0 dc {{{param}}}", self.source(&source.port), self.node(&source.port));
            }
        }
        let nodes: Vec<String> = self.ports.iter().map(|p| self.node(p)).collect();
        let _ = writeln!(out, "x_c{} {} {}", self.index, nodes.join(" "), self.cell);

        // stored-state guesses, set by alterparam
        if !self.nodesets.is_empty() {
            let params: Vec<String> = (0..self.nodesets.len()).map(|k| format!("{}=0", self.nodeset_param(k))).collect();
            let _ = writeln!(out, ".param {}", params.join(" "));
            for (position, node) in self.nodesets.iter().enumerate() {
                let _ = writeln!(out, ".nodeset v({})={{{}}}", self.internal(node), self.nodeset_param(position));
            }
        }
        for (port, volts) in &self.pin_nodesets {
            let _ = writeln!(out, ".nodeset v({})={volts}", self.node(port));
        }
    }
}

pub struct DeckInput<'a> {
    pub kit: &'a str,
    pub corner: &'a str,
    pub model_lines: &'a [String],
    pub temperature: f64,
    pub gmin: f64,
    pub subckts: &'a [String],
    pub instances: &'a [Instance],
}

/// A `{name}` field the template lacks is an error.
pub fn render(template: &str, input: &DeckInput) -> Result<Vec<String>, String> {
    let mut instances = String::new();
    for instance in input.instances {
        instance.render(&mut instances);
    }
    let mut models = String::new();
    for line in input.model_lines {
        models.push_str(line);
        models.push('\n');
    }
    let mut fields = BTreeMap::new();
    fields.insert("kit", input.kit.to_string());
    fields.insert("corner", input.corner.to_string());
    fields.insert("count", input.instances.len().to_string());
    fields.insert("models", models.trim_end().to_string());
    fields.insert("temperature", format!("{}", input.temperature));
    fields.insert("options", options(input.gmin));
    fields.insert("subckts", input.subckts.join("\n").trim_end().to_string());
    fields.insert("instances", instances.trim_end().to_string());
    let text = fill(template, &fields)?;
    Ok(text.lines().map(str::to_string).collect())
}

pub fn fill(template: &str, fields: &BTreeMap<&str, String>) -> Result<String, String> {
    let mut out = String::new();
    let mut rest = template;
    let mut used = Vec::new();
    while let Some(start) = rest.find('{') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let end = after.find('}').ok_or("unclosed { in deck template")?;
        let name = &after[..end];
        let value = fields.get(name).ok_or_else(|| format!("deck template field {{{name}}} is unknown"))?;
        out.push_str(value);
        used.push(name.to_string());
        rest = &after[end + 1..];
    }
    out.push_str(rest);
    for name in fields.keys() {
        if !used.iter().any(|u| u == name) {
            return Err(format!("deck template has no {{{name}}} field"));
        }
    }
    Ok(out)
}

pub fn read_template(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|err| format!("{}: cannot read deck template: {err}", path.display()))
}
