// Mapped gate-level netlist

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::expr::{parse_expr, Expr};
use crate::liberty::view::{CellView, Library};

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// pin to net
    pub pins: BTreeMap<String, String>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mapped {
    pub file: PathBuf,
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

/// `input [3:0] A;` gives A[0] to A[3]
fn port_bits(words: &[&str]) -> Option<Vec<String>> {
    let (range, name) = match words {
        [name] => (None, *name),
        [range, name] => (Some(*range), *name),
        _ => return None,
    };
    let name = name.trim_end_matches(';');
    let Some(range) = range else {
        return Some(vec![name.to_string()]);
    };
    let inner = range.strip_prefix('[')?.strip_suffix(']')?;
    let (high, low) = inner.split_once(':')?;
    let (high, low): (usize, usize) = (high.parse().ok()?, low.parse().ok()?);
    let (first, last) = (low.min(high), low.max(high));
    Some((first..=last).map(|bit| format!("{name}[{bit}]")).collect())
}

fn connection(text: &str) -> Option<(String, String)> {
    let inner = text.trim().trim_end_matches(',').strip_prefix('.')?;
    let (pin, rest) = inner.split_once('(')?;
    let net = rest.strip_suffix(')')?.trim();
    if pin.is_empty() || net.is_empty() {
        return None;
    }
    Some((pin.trim().to_string(), net.to_string()))
}

impl Mapped {
    pub fn read(file: &Path) -> Result<Mapped> {
        let text = std::fs::read_to_string(file).with_context(|| format!("{}: cannot read the mapped netlist", file.display()))?;
        Mapped::parse(&text, file)
    }

    /// as Yosys writes it with `-noattr -noexpr`
    pub fn parse(text: &str, file: &Path) -> Result<Mapped> {
        let fail = |line: usize, message: String| anyhow!("{}:{line}: {message}", file.display());
        let mut module = None;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        let mut instances: Vec<Instance> = Vec::new();
        let mut open: Option<Instance> = None;
        let mut ended = false;
        let mut comment = false;

        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let mut line = raw.trim();
            if comment {
                match line.find("*/") {
                    Some(end) => {
                        comment = false;
                        line = line[end + 2..].trim();
                    }
                    None => continue,
                }
            }
            if let Some(rest) = line.strip_prefix("/*") {
                match rest.find("*/") {
                    Some(end) => line = rest[end + 2..].trim(),
                    None => {
                        comment = true;
                        continue;
                    }
                }
            }
            if line.is_empty() || line.starts_with("//") {
                continue;
            }
            if ended {
                return Err(fail(number, format!("text after endmodule: {raw}")));
            }

            // inside an instance
            if let Some(instance) = open.as_mut() {
                if line == ");" {
                    instances.push(open.take().unwrap_or_else(|| unreachable!()));
                    continue;
                }
                let (pin, net) = connection(line).ok_or_else(|| fail(number, format!("unparsed pin connection: {raw}")))?;
                if instance.pins.insert(pin.clone(), net).is_some() {
                    return Err(fail(number, format!("pin {pin} of {} connected twice", instance.name)));
                }
                continue;
            }

            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["module", rest @ ..] => {
                    let name = rest.first().and_then(|word| word.split('(').next()).unwrap_or("");
                    if name.is_empty() || module.is_some() {
                        return Err(fail(number, format!("expected one module: {raw}")));
                    }
                    module = Some(name.to_string());
                }
                ["endmodule"] => ended = true,
                ["input", rest @ ..] | ["output", rest @ ..] => {
                    let bits = port_bits(rest).ok_or_else(|| fail(number, format!("unparsed port: {raw}")))?;
                    if words[0] == "input" {
                        inputs.extend(bits);
                    } else {
                        outputs.extend(bits);
                    }
                }
                ["wire", ..] => {}
                [cell, name, "("] => {
                    open = Some(Instance {
                        name: name.to_string(),
                        cell: cell.to_string(),
                        pins: BTreeMap::new(),
                        line: number,
                    });
                }
                _ => return Err(fail(number, format!("unparsed netlist line: {raw}"))),
            }
        }

        // unclosed instance
        if let Some(instance) = open {
            return Err(fail(instance.line, format!("instance {} is not closed", instance.name)));
        }
        let module = module.ok_or_else(|| anyhow!("{}: no module", file.display()))?;
        if !ended {
            bail!("{}: module {module} has no endmodule", file.display());
        }
        if instances.is_empty() {
            bail!("{}: module {module} holds no instance", file.display());
        }
        Ok(Mapped {
            file: file.to_path_buf(),
            module,
            inputs,
            outputs,
            instances,
        })
    }

    /// each once, in name order
    pub fn cells(&self) -> Vec<String> {
        let names: BTreeSet<&str> = self.instances.iter().map(|instance| instance.cell.as_str()).collect();
        names.into_iter().map(str::to_string).collect()
    }

    /// in name order
    pub fn nets(&self) -> Vec<String> {
        let mut nets: BTreeSet<&str> = self.inputs.iter().chain(&self.outputs).map(String::as_str).collect();
        for instance in &self.instances {
            nets.extend(instance.pins.values().map(String::as_str));
        }
        nets.into_iter().map(str::to_string).collect()
    }
}

// cells for the evaluation

struct CellLogic<'a> {
    view: &'a CellView,
    inputs: Vec<String>,
    functions: Vec<(String, Expr)>,
    states: Vec<(Expr, f64, String)>,
}

/// read from one library
pub struct Logic<'a> {
    library: &'a Library,
    cells: BTreeMap<String, CellLogic<'a>>,
}

impl<'a> Logic<'a> {
    pub fn new(mapped: &Mapped, library: &'a Library) -> Result<Logic<'a>> {
        let unit = library.header.leakage_power_unit.watts;
        let mut cells = BTreeMap::new();
        for instance in &mapped.instances {
            if cells.contains_key(&instance.cell) {
                continue;
            }
            let view = library.cell(&instance.cell).ok_or_else(|| {
                anyhow!(
                    "{}:{}: cell {} of instance {} is missing from the library {}",
                    mapped.file.display(),
                    instance.line,
                    instance.cell,
                    instance.name,
                    library.file.display()
                )
            })?;
            let where_ = |line: usize| format!("{}:{line}: cell {}", library.file.display(), view.name);
            let inputs = view.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect();
            let mut functions = Vec::new();
            for pin in view.pins.iter().filter(|pin| pin.direction == "output") {
                let text = pin.function.as_deref().ok_or_else(|| anyhow!("{}: output {} has no function", where_(pin.line), pin.name))?;
                let expr = parse_expr(text).map_err(|err| anyhow!("{}: function of {}: {err}", where_(pin.line), pin.name))?;
                functions.push((pin.name.clone(), expr));
            }
            if functions.is_empty() {
                bail!("{}: no output with a function", where_(view.line));
            }
            let mut states = Vec::new();
            for group in &view.leakage {
                let text = group.when.as_deref().ok_or_else(|| anyhow!("{}: leakage_power without when", where_(group.line)))?;
                let expr = parse_expr(text).map_err(|err| anyhow!("{}: when: {err}", where_(group.line)))?;
                states.push((expr, group.value * unit, text.to_string()));
            }
            if states.is_empty() {
                bail!("{}: no leakage_power group", where_(view.line));
            }
            cells.insert(instance.cell.clone(), CellLogic { view, inputs, functions, states });
        }
        Ok(Logic { library, cells })
    }

    /// An input without a value, or an instance fed by a net that nothing drives, is an error naming
    /// that net.
    pub fn evaluate(&self, mapped: &Mapped, vector: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let mut values = BTreeMap::new();
        for input in &mapped.inputs {
            let value = vector.get(input).ok_or_else(|| anyhow!("{}: the vector leaves input {input} undriven", mapped.file.display()))?;
            values.insert(input.clone(), *value);
        }
        for name in vector.keys() {
            if !mapped.inputs.contains(name) {
                bail!("{}: the vector sets {name}, which is not an input of {}", mapped.file.display(), mapped.module);
            }
        }

        // net drivers
        let mut driven: BTreeMap<&str, &Instance> = BTreeMap::new();
        for instance in &mapped.instances {
            let logic = &self.cells[&instance.cell];
            for (pin, _) in &logic.functions {
                let net = instance.pins.get(pin).ok_or_else(|| {
                    anyhow!("{}:{}: output {pin} of {} is not connected", mapped.file.display(), instance.line, instance.name)
                })?;
                if values.contains_key(net) || driven.insert(net, instance).is_some() {
                    bail!("{}:{}: net {net} has more than one driver", mapped.file.display(), instance.line);
                }
            }
        }

        let mut pending: Vec<&Instance> = mapped.instances.iter().collect();
        while !pending.is_empty() {
            let before = pending.len();
            let mut waiting = Vec::new();
            for instance in pending {
                let logic = &self.cells[&instance.cell];
                let pins = self.input_values(mapped, instance, logic, &values)?;
                let Some(pins) = pins else {
                    waiting.push(instance);
                    continue;
                };
                for (pin, expr) in &logic.functions {
                    let value = expr
                        .eval(&|name| pins.get(name).copied())
                        .map_err(|err| anyhow!("{}: function of {}: {err}", self.library.file.display(), pin))?;
                    values.insert(instance.pins[pin].clone(), value);
                }
            }
            if waiting.len() == before {
                let instance = waiting[0];
                let logic = &self.cells[&instance.cell];
                let (pin, net) = logic
                    .inputs
                    .iter()
                    .filter_map(|pin| instance.pins.get(pin).map(|net| (pin, net)))
                    .find(|(_, net)| !values.contains_key(*net))
                    .unwrap_or_else(|| unreachable!());
                let cause = if driven.contains_key(net.as_str()) { "sits on a loop" } else { "has no driver" };
                bail!(
                    "{}:{}: net {net} at pin {pin} of {} is undriven for this vector: it {cause}",
                    mapped.file.display(),
                    instance.line,
                    instance.name
                );
            }
            pending = waiting;
        }
        for output in &mapped.outputs {
            if !values.contains_key(output) {
                bail!("{}: output {output} is undriven", mapped.file.display());
            }
        }
        Ok(values)
    }

    fn input_values(
        &self,
        mapped: &Mapped,
        instance: &Instance,
        logic: &CellLogic,
        values: &BTreeMap<String, bool>,
    ) -> Result<Option<BTreeMap<String, bool>>> {
        let mut pins = BTreeMap::new();
        for pin in &logic.inputs {
            let net = instance.pins.get(pin).ok_or_else(|| {
                anyhow!("{}:{}: input {pin} of {} is not connected", mapped.file.display(), instance.line, instance.name)
            })?;
            match values.get(net) {
                Some(value) => {
                    pins.insert(pin.clone(), *value);
                }
                None => return Ok(None),
            }
        }
        Ok(Some(pins))
    }

    /// in watts, with its `when`
    pub fn states(&self, mapped: &Mapped, values: &BTreeMap<String, bool>) -> Result<Vec<(String, String, f64)>> {
        let mut out = Vec::new();
        for instance in &mapped.instances {
            let logic = &self.cells[&instance.cell];
            let pins = self
                .input_values(mapped, instance, logic, values)?
                .ok_or_else(|| anyhow!("{}: {} has an input without a value", mapped.file.display(), instance.name))?;
            let mut hits = Vec::new();
            for (expr, watts, when) in &logic.states {
                let hit = expr.eval(&|name| pins.get(name).copied()).map_err(|err| anyhow!("{}: {}: when `{when}`: {err}", self.library.file.display(), logic.view.name))?;
                if hit {
                    hits.push((when.clone(), *watts));
                }
            }
            match hits.as_slice() {
                [(when, watts)] => out.push((instance.name.clone(), when.clone(), *watts)),
                _ => bail!(
                    "{}: cell {}: {} leakage groups hold for instance {} (exactly one must)",
                    self.library.file.display(),
                    logic.view.name,
                    hits.len(),
                    instance.name
                ),
            }
        }
        Ok(out)
    }

    /// sum of every instance's state
    pub fn table_sum(&self, mapped: &Mapped, values: &BTreeMap<String, bool>) -> Result<f64> {
        Ok(self.states(mapped, values)?.iter().map(|(_, _, watts)| watts).sum())
    }

    pub fn view(&self, cell: &str) -> Option<&CellView> {
        self.cells.get(cell).map(|logic| logic.view)
    }

    pub fn output_pins(&self, cell: &str) -> Vec<String> {
        self.cells.get(cell).map(|logic| logic.functions.iter().map(|(pin, _)| pin.clone()).collect()).unwrap_or_default()
    }

    pub fn input_pins(&self, cell: &str) -> Vec<String> {
        self.cells.get(cell).map(|logic| logic.inputs.clone()).unwrap_or_default()
    }
}
