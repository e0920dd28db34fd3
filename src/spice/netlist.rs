use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, thiserror::Error)]
pub enum NetlistError {
    #[error("{file}: cannot read netlist: {source}")]
    Read { file: PathBuf, source: std::io::Error },
    #[error("{file}:{line}: {message}")]
    Format { file: PathBuf, line: usize, message: String },
    #[error("{file}: no subcircuit `{name}`")]
    NoCell { file: PathBuf, name: String },
    #[error("{file}:{line}: subcircuit `{name}` instantiates itself through {path}")]
    Cycle { file: PathBuf, line: usize, name: String, path: String },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub file: PathBuf,
    pub line: usize,
}

#[derive(Debug, Clone, Default)]
pub struct Netlist {
    pub file: PathBuf,
    pub subckts: BTreeMap<String, Subckt>,
}

impl Netlist {
    pub fn read(file: &Path) -> Result<Netlist, NetlistError> {
        let text = std::fs::read_to_string(file).map_err(|source| NetlistError::Read { file: file.to_path_buf(), source })?;
        Netlist::parse(&text, file)
    }

    pub fn parse(text: &str, file: &Path) -> Result<Netlist, NetlistError> {
        let error = |line: usize, message: String| NetlistError::Format { file: file.to_path_buf(), line, message };

        // join continuation lines
        let mut logical: Vec<(usize, String)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = raw.trim_end();
            if let Some(rest) = line.trim_start().strip_prefix('+') {
                match logical.last_mut() {
                    Some((_, previous)) => {
                        previous.push(' ');
                        previous.push_str(rest.trim());
                    }
                    None => return Err(error(index + 1, "continuation line with nothing to continue".into())),
                }
            } else {
                logical.push((index + 1, line.to_string()));
            }
        }

        let mut subckts = BTreeMap::new();
        let mut open: Option<Subckt> = None;
        for (number, line) in logical {
            let line = line.split(" $ ").next().unwrap_or("").trim();
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            let keyword = words[0].to_ascii_lowercase();
            match keyword.as_str() {
                ".subckt" => {
                    if let Some(previous) = &open {
                        return Err(error(number, format!(".subckt inside `{}`, opened at line {}", previous.name, previous.line)));
                    }
                    if words.len() < 2 {
                        return Err(error(number, ".subckt without a name".into()));
                    }
                    let ports = words[2..].iter().take_while(|word| !word.contains('=')).map(|w| w.to_string()).collect();
                    open = Some(Subckt {
                        name: words[1].to_string(),
                        ports,
                        devices: Vec::new(),
                        file: file.to_path_buf(),
                        line: number,
                    });
                }
                ".ends" => match open.take() {
                    Some(subckt) => {
                        subckts.insert(subckt.name.clone(), subckt);
                    }
                    None => return Err(error(number, ".ends without .subckt".into())),
                },
                _ if keyword.starts_with('.') => {
                    if open.is_some() {
                        return Err(error(number, format!("`{}` inside a subcircuit is not read", words[0])));
                    }
                }
                _ => {
                    let Some(subckt) = open.as_mut() else {
                        return Err(error(number, format!("device `{}` outside any subcircuit", words[0])));
                    };
                    subckt.devices.push(parse_device(&words).map_err(|message| error(number, message))?);
                }
            }
        }
        if let Some(subckt) = open {
            return Err(error(subckt.line, format!("subcircuit `{}` has no .ends", subckt.name)));
        }
        Ok(Netlist { file: file.to_path_buf(), subckts })
    }

    pub fn cell(&self, name: &str) -> Result<&Subckt, NetlistError> {
        self.subckts.get(name).ok_or_else(|| NetlistError::NoCell { file: self.file.clone(), name: name.into() })
    }

    /// Every subcircuit it instantiates at any depth, each once and before its first user. X devices
    /// naming no subcircuit here belong to the models.
    pub fn closure(&self, name: &str) -> Result<Vec<&Subckt>, NetlistError> {
        let mut order = Vec::new();
        self.visit(self.cell(name)?, &mut Vec::new(), &mut order)?;
        Ok(order)
    }

    fn visit<'a>(&'a self, subckt: &'a Subckt, path: &mut Vec<String>, order: &mut Vec<&'a Subckt>) -> Result<(), NetlistError> {
        if order.iter().any(|done| done.name == subckt.name) {
            return Ok(());
        }
        if path.contains(&subckt.name) {
            path.push(subckt.name.clone());
            return Err(NetlistError::Cycle {
                file: subckt.file.clone(),
                line: subckt.line,
                name: subckt.name.clone(),
                path: path.join(" > "),
            });
        }
        path.push(subckt.name.clone());
        for device in &subckt.devices {
            if device.name.to_ascii_lowercase().starts_with('x') {
                if let Some(inner) = self.subckts.get(&device.model) {
                    self.visit(inner, path, order)?;
                }
            }
        }
        path.pop();
        order.push(subckt);
        Ok(())
    }
}

/// `870000u`, `1.2meg`, None for an expression
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let end = lower
        .char_indices()
        .find(|&(index, c)| {
            !(c.is_ascii_digit() || c == '.' || c == '+' || c == '-' || (c == 'e' && lower[index + 1..].starts_with(|n: char| n.is_ascii_digit() || n == '+' || n == '-')))
        })
        .map(|(index, _)| index)
        .unwrap_or(lower.len());
    let mantissa: f64 = lower[..end].parse().ok()?;
    let suffix = &lower[end..];
    let factor = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            Some(_) => return None,
        }
    };
    Some(mantissa * factor)
}

fn parse_device(words: &[&str]) -> Result<Device, String> {
    let positional: Vec<&str> = words.iter().take_while(|word| !word.contains('=')).copied().collect();
    let params = words[positional.len()..]
        .iter()
        .map(|word| {
            word.split_once('=')
                .map(|(key, value)| (key.to_string(), value.to_string()))
                .ok_or_else(|| format!("`{word}` among parameters of `{}`", words[0]))
        })
        .collect::<Result<Vec<_>, _>>()?;
    let kind = words[0].chars().next().unwrap_or(' ').to_ascii_lowercase();
    if !matches!(kind, 'x' | 'm') {
        return Err(format!("device `{}`: only X and M devices are read", words[0]));
    }
    if positional.len() < 3 {
        return Err(format!("device `{}` has no nodes", words[0]));
    }
    Ok(Device {
        name: positional[0].to_string(),
        nodes: positional[1..positional.len() - 1].iter().map(|n| n.to_string()).collect(),
        model: positional[positional.len() - 1].to_string(),
        params,
    })
}

impl Subckt {
    /// neither ports nor global ground
    pub fn internal_nodes(&self) -> Vec<String> {
        let mut nodes: Vec<String> = Vec::new();
        for device in &self.devices {
            for node in &device.nodes {
                if !self.ports.contains(node) && node != "0" && !nodes.contains(node) {
                    nodes.push(node.clone());
                }
            }
        }
        nodes
    }

    pub fn render(&self) -> String {
        let mut out = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for device in &self.devices {
            out.push_str(&device.name);
            for node in &device.nodes {
                out.push(' ');
                out.push_str(node);
            }
            out.push(' ');
            out.push_str(&device.model);
            for (key, value) in &device.params {
                out.push_str(&format!(" {key}={value}"));
            }
            out.push('\n');
        }
        out.push_str(&format!(".ends {}\n", self.name));
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_suffixes() {
        assert_eq!(spice_number("4.347e+11"), Some(4.347e11));
        assert_eq!(spice_number("2"), Some(2.0));
        assert!((spice_number("870000u").unwrap() - 0.87).abs() < 1e-12);
        assert!((spice_number("1.2meg").unwrap() - 1.2e6).abs() < 1e-6);
        assert!((spice_number("0.4347p").unwrap() - 0.4347e-12).abs() < 1e-24);
        assert!((spice_number("3.5e-2m").unwrap() - 3.5e-5).abs() < 1e-18);
        assert_eq!(spice_number("{w*l}"), None);
        assert_eq!(spice_number("0.43x7"), None);
        assert_eq!(spice_number(""), None);
    }

    #[test]
    fn closure_puts_each_subcircuit_once_before_its_users() {
        let text = ".subckt top A\nX1 A m mid\nX2 m n mid\nX3 n leaf\nX4 n 0 nfet\n.ends\n\
                    .subckt mid A B\nX1 A leaf\n.ends\n.subckt leaf A\n.ends\n";
        let netlist = Netlist::parse(text, Path::new("tree.spice")).unwrap();
        let order: Vec<&str> = netlist.closure("top").unwrap().iter().map(|s| s.name.as_str()).collect();
        assert_eq!(order, ["leaf", "mid", "top"]);
        assert!(matches!(netlist.closure("none"), Err(NetlistError::NoCell { .. })));
    }
}
