// Liberty boolean expressions: shipped functions and states, precedence, faults

use std::collections::{BTreeSet, HashMap};
use std::path::Path;

use acleak::liberty::expr::{parse_expr, Expr};
use acleak::liberty::view::{CellView, Library};

mod common;

fn var(name: &str) -> Box<Expr> {
    Box::new(Expr::Var(name.to_string()))
}

fn not(inner: Box<Expr>) -> Box<Expr> {
    Box::new(Expr::Not(inner))
}

fn and(left: Box<Expr>, right: Box<Expr>) -> Box<Expr> {
    Box::new(Expr::And(left, right))
}

fn or(left: Box<Expr>, right: Box<Expr>) -> Box<Expr> {
    Box::new(Expr::Or(left, right))
}

fn xor(left: Box<Expr>, right: Box<Expr>) -> Box<Expr> {
    Box::new(Expr::Xor(left, right))
}

fn parsed(text: &str) -> Expr {
    parse_expr(text).unwrap_or_else(|err| panic!("{err}"))
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

// Shipped libraries

/// Parses one expression of a cell and checks that it evaluates over every
/// assignment of its own variables and survives printing.
fn check(path: &Path, line: usize, text: &str) -> Expr {
    let expr = parse_expr(text).unwrap_or_else(|err| panic!("{}:{line}: {err}", path.display()));
    let order: Vec<String> = expr.vars().into_iter().collect();
    let table = expr
        .truth_table(&order)
        .unwrap_or_else(|err| panic!("{}:{line}: {err}", path.display()));
    assert_eq!(table.len(), 1 << order.len());

    let printed = expr.to_liberty();
    assert_eq!(
        parse_expr(&printed).as_ref(),
        Ok(&expr),
        "{}:{line}: `{text}` printed as `{printed}`",
        path.display()
    );
    expr
}

/// Checked expressions of one library, by text; most recur in many cells.
type Seen = HashMap<String, Expr>;

fn check_once(seen: &mut Seen, path: &Path, line: usize, text: &str) -> Expr {
    if let Some(expr) = seen.get(text) {
        return expr.clone();
    }
    let expr = check(path, line, text);
    seen.insert(text.to_string(), expr.clone());
    expr
}

/// Returns the number of `when` and `function` expressions read.
fn check_cell(seen: &mut Seen, path: &Path, cell: &CellView) -> (usize, usize) {
    let pins: BTreeSet<String> = cell.pins.iter().map(|pin| pin.name.clone()).collect();
    for state in &cell.leakage {
        if let Some(when) = &state.when {
            let expr = check_once(seen, path, state.line, when);
            let strangers: Vec<String> = expr
                .vars()
                .into_iter()
                .filter(|name| !pins.contains(name))
                .collect();
            assert!(
                strangers.is_empty(),
                "{}:{}: `{when}` names {strangers:?}, which are not pins of {}",
                path.display(),
                state.line,
                cell.name
            );
        }
    }

    let mut functions = 0;
    for pin in &cell.pins {
        for text in [&pin.function, &pin.three_state].into_iter().flatten() {
            check_once(seen, path, pin.line, text);
            functions += 1;
        }
    }
    if let Some(ff) = &cell.ff {
        for text in [&ff.clocked_on, &ff.next_state, &ff.clear, &ff.preset]
            .into_iter()
            .flatten()
        {
            check_once(seen, path, cell.line, text);
        }
    }
    let states = cell
        .leakage
        .iter()
        .filter(|state| state.when.is_some())
        .count();
    (states, functions)
}

fn check_library(path: &Path) {
    let library = Library::read(path).unwrap_or_else(|err| panic!("{err}"));
    let mut seen = Seen::new();
    let (states, functions) = library
        .cells
        .iter()
        .map(|cell| check_cell(&mut seen, path, cell))
        .fold((0, 0), |sum, count| (sum.0 + count.0, sum.1 + count.1));
    assert!(
        states > 0 && functions > 0,
        "{}: {states} states, {functions} functions",
        path.display()
    );
}

#[test]
fn every_shipped_expression_parses_and_evaluates() {
    let mut files = common::sky130_libraries();
    files.extend(common::sg13g2_libraries());
    common::each_in_parallel(&files, check_library);
}

// Precedence, from loosest to tightest: `+` `|`, `&` `*`, `^`, juxtaposition, `!` `'`

#[test]
fn precedence_follows_opensta() {
    assert_eq!(parsed("A^B&C"), *and(xor(var("A"), var("B")), var("C")));
    assert_eq!(parsed("A&B^C"), *and(var("A"), xor(var("B"), var("C"))));
    assert_eq!(parsed("A+B&C"), *or(var("A"), and(var("B"), var("C"))));
    assert_eq!(parsed("A*B|C"), *or(and(var("A"), var("B")), var("C")));
    assert_eq!(parsed("A|B^C"), *or(var("A"), xor(var("B"), var("C"))));
    assert_eq!(parsed("!A^B"), *xor(not(var("A")), var("B")));
    assert_eq!(parsed("!(A^B)"), *not(xor(var("A"), var("B"))));
    assert_eq!(parsed("A'B"), *and(not(var("A")), var("B")));
    assert_eq!(parsed("A B^C"), *xor(and(var("A"), var("B")), var("C")));
    assert_eq!(parsed("A^B C"), *xor(var("A"), and(var("B"), var("C"))));
    assert_eq!(parsed("A&B&C"), *and(and(var("A"), var("B")), var("C")));
    assert_eq!(parsed("(TE')"), *not(var("TE")));
    assert_eq!(parsed("CLK * int_GATE"), *and(var("CLK"), var("int_GATE")));
    assert_eq!(
        parsed("D[3] & 1 | 0"),
        *or(
            and(var("D[3]"), Box::new(Expr::Const(true))),
            Box::new(Expr::Const(false))
        )
    );
}

#[test]
fn evaluation_and_tables() {
    // A^B&C is (A^B)&C: true only for C with A and B apart
    let table = parsed("A^B&C")
        .truth_table(&names(&["A", "B", "C"]))
        .expect("table");
    let expected: Vec<bool> = (0..8).map(|row| row == 0b101 || row == 0b110).collect();
    assert_eq!(table, expected);

    // bit 0 is the first name of the order
    assert_eq!(
        parsed("A&!B").truth_table(&names(&["A", "B"])),
        Ok(vec![false, true, false, false])
    );
    assert_eq!(
        parsed("A&!B").truth_table(&names(&["B", "A"])),
        Ok(vec![false, false, true, false])
    );

    let expr = parsed("A&B");
    let only_a = |name: &str| (name == "A").then_some(true);
    let err = expr.eval(&only_a).expect_err("B has no value");
    assert!(err.contains("`B`"), "{err}");
    assert!(expr.truth_table(&names(&["A"])).is_err());
    assert!(expr.truth_table(&names(&["A", "B", "A"])).is_err());

    let wide: Vec<String> = (0..25).map(|index| format!("X{index}")).collect();
    assert!(
        parsed("X0").truth_table(&wide).is_err(),
        "25 variables are past the limit"
    );

    assert_eq!(
        parsed("!(A1*A2)+B1'|A1").vars(),
        names(&["A1", "A2", "B1"]).into_iter().collect()
    );
}

#[test]
fn printing_reads_back() {
    let trees = [
        and(var("A"), and(var("B"), var("C"))),
        or(var("A"), or(var("B"), var("C"))),
        xor(and(var("A"), var("B")), var("C")),
        and(xor(var("A"), var("B")), or(var("C"), var("D"))),
        not(not(var("A"))),
        not(or(var("A"), Box::new(Expr::Const(false)))),
        xor(var("A"), xor(var("B"), not(var("C")))),
    ];
    for tree in trees {
        let text = tree.to_liberty();
        assert_eq!(parsed(&text), *tree, "`{text}`");
    }
    assert_eq!(
        and(var("A"), and(var("B"), var("C"))).to_liberty(),
        "A&(B&C)"
    );
    assert_eq!(parsed("(!A) | (!B) | (!C)").to_liberty(), "!A|!B|!C");
    assert_eq!(parsed("!((A1*A2)+B1)").to_liberty(), "!(A1&A2|B1)");
}

#[test]
fn malformed_expressions_fail_with_a_position() {
    let cases = [
        ("", 0, "empty"),
        ("   ", 3, "empty"),
        ("(A&B", 4, "`)`"),
        ("A&B)", 3, "`)`"),
        ("A&", 2, "operand"),
        ("A&&B", 2, "operand"),
        ("!", 1, "operand"),
        ("A $ B", 2, "`$`"),
        ("A[x]", 1, "bus index"),
        ("10", 0, "`10`"),
    ];
    for (text, position, words) in cases {
        let err = parse_expr(text).expect_err(text);
        assert_eq!(err.position, position, "`{text}`: {err}");
        assert!(err.message.contains(words), "`{text}`: {err}");
        assert_eq!(err.text, text);
    }
}

#[test]
fn nesting_limit() {
    let at_limit = format!("{}A", "!".repeat(255));
    assert!(parse_expr(&at_limit).is_ok());
    let past_limit = format!("{}A", "!".repeat(256));
    assert!(parse_expr(&past_limit)
        .expect_err("257 levels")
        .message
        .contains("too deeply"));

    let parentheses = format!("{}A{}", "(".repeat(100_000), ")".repeat(100_000));
    assert!(parse_expr(&parentheses).is_err());
    let chain = vec!["A"; 1000].join("&");
    assert!(parse_expr(&chain).is_err());
}
