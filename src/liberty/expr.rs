// Liberty boolean expressions

use std::collections::BTreeSet;
use std::fmt;

use crate::limits::{MAX_DEPTH, MAX_TABLE_VARS};

#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq, Eq, thiserror::Error)]
#[error("{message} at offset {position} of `{text}`")]
pub struct ExprError {
    pub text: String,
    /// byte offset into `text`
    pub position: usize,
    pub message: String,
}

pub fn parse_expr(text: &str) -> Result<Expr, ExprError> {
    let tokens = tokenize(text)?;
    let mut parser = Parser {
        text,
        tokens,
        next: 0,
        nesting: 0,
    };
    if parser.tokens.is_empty() {
        return Err(parser.error_at(text.len(), "empty expression"));
    }
    let (expr, _) = parser.or_expr()?;
    if let Some(token) = parser.peek() {
        let position = token.position;
        let message = match token.kind {
            Kind::Close => "`)` without a matching `(`".to_string(),
            _ => format!("unexpected {}", token.kind.describe()),
        };
        return Err(parser.error_at(position, &message));
    }
    Ok(expr)
}

impl Expr {
    pub fn eval(&self, value: &dyn Fn(&str) -> Option<bool>) -> Result<bool, String> {
        match self {
            Expr::Const(bit) => Ok(*bit),
            Expr::Var(name) => value(name).ok_or_else(|| format!("no value for variable `{name}`")),
            Expr::Not(inner) => Ok(!inner.eval(value)?),

            // Both sides are evaluated so that an unknown name is reported whatever the other side holds.
            Expr::And(left, right) => {
                let (left, right) = (left.eval(value)?, right.eval(value)?);
                Ok(left && right)
            }
            Expr::Or(left, right) => {
                let (left, right) = (left.eval(value)?, right.eval(value)?);
                Ok(left || right)
            }
            Expr::Xor(left, right) => Ok(left.eval(value)? ^ right.eval(value)?),
        }
    }

    pub fn vars(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect_vars(&mut names);
        names
    }

    fn collect_vars(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                names.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect_vars(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect_vars(names);
                right.collect_vars(names);
            }
        }
    }

    pub fn to_liberty(&self) -> String {
        let mut text = String::new();
        self.write(&mut text);
        text
    }

    fn level(&self) -> u8 {
        match self {
            Expr::Or(..) => 0,
            Expr::And(..) => 1,
            Expr::Xor(..) => 2,
            Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => 3,
        }
    }

    // Operators are left-associative, so a right operand of the same level keeps its parentheses.
    fn write(&self, text: &mut String) {
        match self {
            Expr::Const(bit) => text.push(if *bit { '1' } else { '0' }),
            Expr::Var(name) => text.push_str(name),
            Expr::Not(inner) => {
                text.push('!');
                inner.write_wrapped(text, inner.level() < 3);
            }
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                let level = self.level();
                let operator = match self {
                    Expr::And(..) => '&',
                    Expr::Or(..) => '|',
                    _ => '^',
                };
                left.write_wrapped(text, left.level() < level);
                text.push(operator);
                right.write_wrapped(text, right.level() <= level);
            }
        }
    }

    fn write_wrapped(&self, text: &mut String, wrap: bool) {
        if wrap {
            text.push('(');
            self.write(text);
            text.push(')');
        } else {
            self.write(text);
        }
    }

    pub fn truth_table(&self, order: &[String]) -> Result<Vec<bool>, String> {
        if order.len() > MAX_TABLE_VARS {
            return Err(format!(
                "a truth table over {} variables is too large (at most {MAX_TABLE_VARS})",
                order.len()
            ));
        }
        for (index, name) in order.iter().enumerate() {
            if order[..index].contains(name) {
                return Err(format!("variable `{name}` appears twice in the order"));
            }
        }
        if let Some(missing) = self.vars().into_iter().find(|name| !order.contains(name)) {
            return Err(format!("variable `{missing}` is not in the order"));
        }

        (0..1usize << order.len())
            .map(|row| {
                let value = |name: &str| {
                    order
                        .iter()
                        .position(|candidate| candidate == name)
                        .map(|bit| row >> bit & 1 == 1)
                };
                self.eval(&value)
            })
            .collect()
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(&self.to_liberty())
    }
}

// expression tokens

#[derive(Debug, Clone, PartialEq)]
enum Kind {
    Name(String),
    Const(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

impl Kind {
    fn describe(&self) -> String {
        match self {
            Kind::Name(name) => format!("name `{name}`"),
            Kind::Const(bit) => format!("constant `{}`", u8::from(*bit)),
            Kind::Not => "`!`".to_string(),
            Kind::Prime => "`'`".to_string(),
            Kind::And => "`&`".to_string(),
            Kind::Or => "`|`".to_string(),
            Kind::Xor => "`^`".to_string(),
            Kind::Open => "`(`".to_string(),
            Kind::Close => "`)`".to_string(),
        }
    }

    fn starts_operand(&self) -> bool {
        matches!(
            self,
            Kind::Name(_) | Kind::Const(_) | Kind::Not | Kind::Open
        )
    }
}

#[derive(Debug, Clone)]
struct Token {
    kind: Kind,
    position: usize,
}

fn tokenize(text: &str) -> Result<Vec<Token>, ExprError> {
    let error = |position: usize, message: String| ExprError {
        text: text.to_string(),
        position,
        message,
    };
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut index = 0;

    while index < bytes.len() {
        let start = index;
        let byte = bytes[index];
        let kind = match byte {
            b' ' | b'\t' | b'\r' | b'\n' => {
                index += 1;
                continue;
            }
            b'!' => Kind::Not,
            b'\'' => Kind::Prime,
            b'&' | b'*' => Kind::And,
            b'+' | b'|' => Kind::Or,
            b'^' => Kind::Xor,
            b'(' => Kind::Open,
            b')' => Kind::Close,
            _ if byte.is_ascii_alphanumeric() || byte == b'_' => {
                while index < bytes.len()
                    && (bytes[index].is_ascii_alphanumeric() || bytes[index] == b'_')
                {
                    index += 1;
                }

                // bus bits such as D[3]
                while bytes.get(index) == Some(&b'[') {
                    let digits = bytes[index + 1..]
                        .iter()
                        .take_while(|b| b.is_ascii_digit())
                        .count();
                    if digits == 0 || bytes.get(index + 1 + digits) != Some(&b']') {
                        return Err(error(
                            index,
                            "a bus index must be digits in `[` `]`".to_string(),
                        ));
                    }
                    index += digits + 2;
                }

                let word = &text[start..index];
                let kind = match word {
                    "0" => Kind::Const(false),
                    "1" => Kind::Const(true),
                    _ if byte.is_ascii_digit() => {
                        return Err(error(start, format!("`{word}` is neither 0, 1 nor a name")));
                    }
                    _ => Kind::Name(word.to_string()),
                };
                tokens.push(Token {
                    kind,
                    position: start,
                });
                continue;
            }
            _ => {
                let found = text[start..].chars().next().unwrap_or(' ');
                return Err(error(start, format!("unexpected character `{found}`")));
            }
        };
        index += 1;
        tokens.push(Token {
            kind,
            position: start,
        });
    }
    Ok(tokens)
}

// Precedence follows OpenSTA, from loosest to tightest: `+` `|`, then `&` `*`, then `^`, then
// juxtaposition, then `!` and `'`. Juxtaposition binding tighter than `^` is OpenSTA's own reading
// (`A B^C` is `(A&B)^C`), where the Liberty manual puts it level with `&`.

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<Token>,
    next: usize,
    nesting: usize,
}

type Parsed = Result<(Expr, usize), ExprError>;

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next)
    }

    fn peek_kind(&self) -> Option<&Kind> {
        self.peek().map(|token| &token.kind)
    }

    fn error_at(&self, position: usize, message: &str) -> ExprError {
        ExprError {
            text: self.text.to_string(),
            position,
            message: message.to_string(),
        }
    }

    fn here(&self) -> usize {
        self.peek().map_or(self.text.len(), |token| token.position)
    }

    fn join(
        &self,
        left: (Expr, usize),
        right: (Expr, usize),
        make: fn(Box<Expr>, Box<Expr>) -> Expr,
    ) -> Parsed {
        let depth = left.1.max(right.1) + 1;
        if depth > MAX_DEPTH {
            return Err(self.error_at(self.here(), "expression nests too deeply"));
        }
        Ok((make(Box::new(left.0), Box::new(right.0)), depth))
    }

    fn or_expr(&mut self) -> Parsed {
        let mut left = self.and_expr()?;
        while self.peek_kind() == Some(&Kind::Or) {
            self.next += 1;
            let right = self.and_expr()?;
            left = self.join(left, right, Expr::Or)?;
        }
        Ok(left)
    }

    fn and_expr(&mut self) -> Parsed {
        let mut left = self.xor_expr()?;
        while self.peek_kind() == Some(&Kind::And) {
            self.next += 1;
            let right = self.xor_expr()?;
            left = self.join(left, right, Expr::And)?;
        }
        Ok(left)
    }

    fn xor_expr(&mut self) -> Parsed {
        let mut left = self.juxtaposed()?;
        while self.peek_kind() == Some(&Kind::Xor) {
            self.next += 1;
            let right = self.juxtaposed()?;
            left = self.join(left, right, Expr::Xor)?;
        }
        Ok(left)
    }

    fn juxtaposed(&mut self) -> Parsed {
        let mut left = self.unary()?;
        while self.peek_kind().is_some_and(Kind::starts_operand) {
            let right = self.unary()?;
            left = self.join(left, right, Expr::And)?;
        }
        Ok(left)
    }

    fn unary(&mut self) -> Parsed {
        if self.peek_kind() == Some(&Kind::Not) {
            self.next += 1;
            self.enter()?;
            let inner = self.unary();
            self.nesting -= 1;
            return self.negate(inner?);
        }

        let mut operand = self.primary()?;
        while self.peek_kind() == Some(&Kind::Prime) {
            self.next += 1;
            operand = self.negate(operand)?;
        }
        Ok(operand)
    }

    fn negate(&self, (inner, depth): (Expr, usize)) -> Parsed {
        if depth + 1 > MAX_DEPTH {
            return Err(self.error_at(self.here(), "expression nests too deeply"));
        }
        Ok((Expr::Not(Box::new(inner)), depth + 1))
    }

    fn enter(&mut self) -> Result<(), ExprError> {
        self.nesting += 1;
        if self.nesting > MAX_DEPTH {
            return Err(self.error_at(self.here(), "expression nests too deeply"));
        }
        Ok(())
    }

    fn primary(&mut self) -> Parsed {
        let Some(token) = self.peek().cloned() else {
            return Err(self.error_at(self.text.len(), "expected an operand at the end"));
        };
        self.next += 1;
        match token.kind {
            Kind::Name(name) => Ok((Expr::Var(name), 1)),
            Kind::Const(bit) => Ok((Expr::Const(bit), 1)),
            Kind::Open => {
                self.enter()?;
                let inner = self.or_expr();
                self.nesting -= 1;
                let inner = inner?;
                if self.peek_kind() != Some(&Kind::Close) {
                    let message =
                        format!("expected `)` to close the `(` at offset {}", token.position);
                    return Err(self.error_at(self.here(), &message));
                }
                self.next += 1;
                Ok(inner)
            }
            other => Err(self.error_at(
                token.position,
                &format!("expected an operand, found {}", other.describe()),
            )),
        }
    }
}
