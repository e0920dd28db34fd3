// Decoder input vectors and ranking

use std::collections::BTreeMap;

use anyhow::{bail, Result};
use rand::seq::index::sample;
use rand::SeedableRng;
use rand_chacha::ChaCha8Rng;

/// bit 0 is A[0], bit 4 is EN
pub const INPUTS: [&str; 5] = ["A[0]", "A[1]", "A[2]", "A[3]", "EN"];
pub const COUNT: u32 = 1 << INPUTS.len();
pub const ALL_ZERO: u32 = 0;
pub const ALL_ONE: u32 = COUNT - 1;

pub const SEED: u64 = 12;
pub const DRAWN: usize = 23;

pub fn every() -> Vec<u32> {
    (0..COUNT).collect()
}

pub fn values(vector: u32) -> BTreeMap<String, bool> {
    INPUTS.iter().enumerate().map(|(bit, name)| (name.to_string(), vector >> bit & 1 == 1)).collect()
}

/// `EN=1 A=0110`, A[3] first as the paper writes it
pub fn label(vector: u32) -> String {
    format!("EN={} A={:04b}", vector >> 4 & 1, vector & 0xf)
}

/// All-zero, all-one, then 23 of the other 30 drawn without repeats. ChaCha8 is used directly
/// because StdRng may change its algorithm between rand releases.
pub fn ranking_set() -> Vec<u32> {
    let mut generator = ChaCha8Rng::seed_from_u64(SEED);
    let others: Vec<u32> = (0..COUNT).filter(|vector| *vector != ALL_ZERO && *vector != ALL_ONE).collect();
    let mut set = vec![ALL_ZERO, ALL_ONE];
    set.extend(sample(&mut generator, others.len(), DRAWN).into_iter().map(|index| others[index]));
    set
}

/// Least first. Equal values keep the order given, and a value that is not a number is refused.
pub fn rank(values: &[(u32, f64)]) -> Result<Vec<(u32, f64)>> {
    if let Some((vector, value)) = values.iter().find(|(_, value)| !value.is_finite()) {
        bail!("vector {} has leakage {value}, which cannot be ranked", label(*vector));
    }
    let mut ranked = values.to_vec();
    ranked.sort_by(|left, right| left.1.total_cmp(&right.1));
    Ok(ranked)
}

/// below the mean of the others, in percent
pub fn below_mean_pct(values: &[(u32, f64)], vector: u32) -> Result<f64> {
    let Some((_, own)) = values.iter().find(|(name, _)| *name == vector) else {
        bail!("vector {} is not in the set", label(vector));
    };
    let others: Vec<f64> = values.iter().filter(|(name, _)| *name != vector).map(|(_, value)| *value).collect();
    if others.is_empty() {
        bail!("no other vector to compare {} with", label(vector));
    }
    let mean = others.iter().sum::<f64>() / others.len() as f64;
    Ok((mean - own) / mean * 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn labels_and_values() {
        assert_eq!(label(0b1_0110), "EN=1 A=0110");
        let bits = values(0b1_0001);
        assert!(bits["A[0]"] && bits["EN"] && !bits["A[3]"]);
        assert_eq!(bits.len(), 5);
    }

    #[test]
    fn below_mean() {
        let set = [(0, 1.0), (1, 2.0), (2, 4.0)];
        assert!((below_mean_pct(&set, 0).unwrap() - 66.666_666).abs() < 1e-4);
        assert!(below_mean_pct(&set, 7).is_err());
    }
}
