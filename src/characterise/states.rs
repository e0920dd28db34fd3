use std::collections::BTreeMap;

/// bit i of the index drives `inputs[i]`
pub fn assignment(inputs: &[String], index: usize) -> BTreeMap<String, bool> {
    inputs.iter().enumerate().map(|(bit, name)| (name.clone(), index >> bit & 1 == 1)).collect()
}

pub fn count(inputs: &[String]) -> usize {
    1usize << inputs.len()
}

/// `A&!B&C`, empty without inputs
pub fn when(inputs: &[String], index: usize) -> String {
    inputs
        .iter()
        .enumerate()
        .map(|(bit, name)| if index >> bit & 1 == 1 { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    #[test]
    fn every_state_once() {
        let inputs = pins(&["A", "B", "C"]);
        let whens: Vec<String> = (0..count(&inputs)).map(|i| when(&inputs, i)).collect();
        assert_eq!(whens.len(), 8);
        assert_eq!(whens[0], "!A&!B&!C");
        assert_eq!(whens[5], "A&!B&C");
        let mut unique = whens.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), 8);
        assert!(assignment(&inputs, 6)["B"]);
        assert!(!assignment(&inputs, 6)["A"]);
    }

    #[test]
    fn no_input_is_one_state_without_condition() {
        assert_eq!(count(&[]), 1);
        assert_eq!(when(&[], 0), "");
        assert!(assignment(&[], 0).is_empty());
    }
}
