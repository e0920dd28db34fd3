use std::collections::BTreeSet;

/// `care` marks the literals present, `value` their polarity
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
struct Implicant {
    care: u32,
    value: u32,
}

impl Implicant {
    fn covers(&self, minterm: u32) -> bool {
        minterm & self.care == self.value
    }
}

/// `table[i]` is the output for input bits `i`, bit 0 = `inputs[0]`. Prime implicants by
/// Quine-McCluskey, then essential primes and a smallest-first cover of what remains.
pub fn minimise(inputs: &[String], table: &[bool]) -> String {
    let width = inputs.len() as u32;
    let full = if width == 0 { 0 } else { (1u32 << width) - 1 };
    let ones: Vec<u32> = (0..table.len() as u32).filter(|&i| table[i as usize]).collect();
    if ones.is_empty() {
        return "0".into();
    }
    if ones.len() == table.len() {
        return "1".into();
    }

    // prime implicants
    let mut current: BTreeSet<Implicant> = ones.iter().map(|&m| Implicant { care: full, value: m }).collect();
    let mut primes: BTreeSet<Implicant> = BTreeSet::new();
    while !current.is_empty() {
        let mut merged_from = BTreeSet::new();
        let mut next = BTreeSet::new();
        let list: Vec<Implicant> = current.iter().copied().collect();
        for (i, a) in list.iter().enumerate() {
            for b in &list[i + 1..] {
                if a.care != b.care {
                    continue;
                }
                let diff = a.value ^ b.value;
                if diff.count_ones() == 1 {
                    next.insert(Implicant { care: a.care & !diff, value: a.value & !diff });
                    merged_from.insert(*a);
                    merged_from.insert(*b);
                }
            }
        }
        for implicant in &list {
            if !merged_from.contains(implicant) {
                primes.insert(*implicant);
            }
        }
        current = next;
    }

    // essential primes, then cover
    let mut uncovered: BTreeSet<u32> = ones.iter().copied().collect();
    let mut chosen: Vec<Implicant> = Vec::new();
    for &minterm in &ones {
        let covering: Vec<&Implicant> = primes.iter().filter(|p| p.covers(minterm)).collect();
        if covering.len() == 1 && !chosen.contains(covering[0]) {
            chosen.push(*covering[0]);
        }
    }
    for implicant in &chosen {
        uncovered.retain(|&m| !implicant.covers(m));
    }
    while !uncovered.is_empty() {
        let best = primes
            .iter()
            .filter(|p| !chosen.contains(p))
            .max_by_key(|p| (uncovered.iter().filter(|&&m| p.covers(m)).count(), std::cmp::Reverse(p.care.count_ones()), std::cmp::Reverse(**p)))
            .copied()
            .expect("primes cover every minterm");
        uncovered.retain(|&m| !best.covers(m));
        chosen.push(best);
    }

    // sum of products
    chosen.sort_by_key(|p| (p.care.count_ones(), std::cmp::Reverse(p.value), p.care));
    let terms: Vec<String> = chosen
        .iter()
        .map(|p| {
            let literals: Vec<String> = (0..width)
                .filter(|bit| p.care >> bit & 1 == 1)
                .map(|bit| {
                    let name = &inputs[bit as usize];
                    if p.value >> bit & 1 == 1 { name.clone() } else { format!("!{name}") }
                })
                .collect();
            literals.join("&")
        })
        .collect();
    if terms.len() == 1 {
        terms[0].clone()
    } else {
        terms.iter().map(|t| if t.contains('&') { format!("({t})") } else { t.clone() }).collect::<Vec<_>>().join(" | ")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn table(width: usize, f: impl Fn(&[bool]) -> bool) -> Vec<bool> {
        (0..1usize << width).map(|i| f(&(0..width).map(|b| i >> b & 1 == 1).collect::<Vec<_>>())).collect()
    }

    #[test]
    fn nand3() {
        let t = table(3, |v| !(v[0] && v[1] && v[2]));
        assert_eq!(minimise(&names(&["A", "B", "C"]), &t), "!A | !B | !C");
    }

    #[test]
    fn constants_and_inverter() {
        assert_eq!(minimise(&names(&["A"]), &[true, false]), "!A");
        assert_eq!(minimise(&names(&["A"]), &[false, false]), "0");
        assert_eq!(minimise(&names(&["A"]), &[true, true]), "1");
    }

    #[test]
    fn a221oi_has_four_terms() {
        let t = table(5, |v| !((v[0] && v[1]) || (v[2] && v[3]) || v[4]));
        let sop = minimise(&names(&["A1", "A2", "B1", "B2", "C1"]), &t);
        assert_eq!(sop.matches('|').count(), 3, "{sop}");
        for (i, expected) in t.iter().enumerate() {
            let v: Vec<bool> = (0..5).map(|b| i >> b & 1 == 1).collect();
            let value = sop.split(" | ").any(|term| {
                term.trim_matches(|c| c == '(' || c == ')').split('&').all(|lit| {
                    let (neg, name) = lit.strip_prefix('!').map(|n| (true, n)).unwrap_or((false, lit));
                    let index = ["A1", "A2", "B1", "B2", "C1"].iter().position(|p| *p == name).unwrap();
                    v[index] != neg
                })
            });
            assert_eq!(value, *expected, "state {i} of {sop}");
        }
    }

    #[test]
    fn mux_needs_no_consensus_term() {
        // Y = !((A0&!S) | (A1&S))
        let t = table(3, |v| !((v[0] && !v[2]) || (v[1] && v[2])));
        assert_eq!(minimise(&names(&["A0", "A1", "S"]), &t).matches('|').count(), 1);
    }
}
