// Liberty syntax

use std::borrow::Cow;
use std::io::Read;
use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::take_while1;
use nom::character::complete::char;
use nom::combinator::{cut, map};
use nom::error::{ErrorKind, ParseError};
use nom::sequence::preceded;
use nom::IResult;

use crate::limits::MAX_NESTING;

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub value: AttrValue,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub enum AttrValue {
    Simple(String),
    Complex(Vec<String>),
}

impl AttrValue {
    pub fn as_simple(&self) -> Option<&str> {
        match self {
            AttrValue::Simple(text) => Some(text),
            AttrValue::Complex(_) => None,
        }
    }

    pub fn as_complex(&self) -> Option<&[String]> {
        match self {
            AttrValue::Simple(_) => None,
            AttrValue::Complex(items) => Some(items),
        }
    }
}

impl Group {
    pub fn attr(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attr| attr.name == name)
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes
            .iter()
            .filter(|attr| attr.name == name)
            .find_map(|attr| attr.value.as_simple())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attributes
            .iter()
            .filter(|attr| attr.name == name)
            .find_map(|attr| attr.value.as_complex())
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// first argument (`cell ("x")`)
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }
}

#[derive(Debug, thiserror::Error)]
pub enum LibertyError {
    #[error("{}: cannot read the file: {source}", file.display())]
    Read {
        file: PathBuf,
        source: std::io::Error,
    },

    #[error("{}:{line}: unbalanced braces: group `{kind}` opened here is never closed", file.display())]
    Unclosed {
        file: PathBuf,
        line: usize,
        kind: String,
    },

    #[error("{}:{line}: unbalanced braces: {detail}", file.display())]
    ExtraBrace {
        file: PathBuf,
        line: usize,
        detail: String,
    },

    #[error("{}:{line}: syntax error: {message}", file.display())]
    Syntax {
        file: PathBuf,
        line: usize,
        message: String,
    },

    #[error("{}:{line}: the top group is `{kind}`, expected `library`", file.display())]
    NotLibrary {
        file: PathBuf,
        line: usize,
        kind: String,
    },

    #[error("{}:{line}: {group} has no `{attribute}`", file.display())]
    MissingAttribute {
        file: PathBuf,
        line: usize,
        group: String,
        attribute: String,
    },

    #[error("{}:{line}: unknown unit `{text}` in `{attribute}`", file.display())]
    UnknownUnit {
        file: PathBuf,
        line: usize,
        attribute: String,
        text: String,
    },

    #[error("{}:{line}: `{attribute}` is not a number: `{text}`", file.display())]
    BadNumber {
        file: PathBuf,
        line: usize,
        attribute: String,
        text: String,
    },

    #[error("{}:{line}: {message}", file.display())]
    BadValue {
        file: PathBuf,
        line: usize,
        message: String,
    },

    #[error("{}:{line}: `{attribute}` of {owner} does not parse: {message}", file.display())]
    BadExpression {
        file: PathBuf,
        line: usize,
        attribute: String,
        owner: String,
        message: String,
    },
}

impl LibertyError {
    pub fn file(&self) -> &Path {
        match self {
            LibertyError::Read { file, .. }
            | LibertyError::Unclosed { file, .. }
            | LibertyError::ExtraBrace { file, .. }
            | LibertyError::Syntax { file, .. }
            | LibertyError::NotLibrary { file, .. }
            | LibertyError::MissingAttribute { file, .. }
            | LibertyError::UnknownUnit { file, .. }
            | LibertyError::BadNumber { file, .. }
            | LibertyError::BadValue { file, .. }
            | LibertyError::BadExpression { file, .. } => file,
        }
    }

    /// 1-based, None only when unreadable
    pub fn line(&self) -> Option<usize> {
        match self {
            LibertyError::Read { .. } => None,
            LibertyError::Unclosed { line, .. }
            | LibertyError::ExtraBrace { line, .. }
            | LibertyError::Syntax { line, .. }
            | LibertyError::NotLibrary { line, .. }
            | LibertyError::MissingAttribute { line, .. }
            | LibertyError::UnknownUnit { line, .. }
            | LibertyError::BadNumber { line, .. }
            | LibertyError::BadValue { line, .. }
            | LibertyError::BadExpression { line, .. } => Some(*line),
        }
    }
}

pub fn read_file(path: &Path) -> Result<Group, LibertyError> {
    let unreadable = |source| LibertyError::Read {
        file: path.to_path_buf(),
        source,
    };
    let mut bytes = std::fs::read(path).map_err(unreadable)?;

    // gzipped libraries (ASAP7 family)
    if path.extension().is_some_and(|ext| ext == "gz") {
        let mut plain = Vec::new();
        flate2::read::MultiGzDecoder::new(bytes.as_slice())
            .read_to_end(&mut plain)
            .map_err(unreadable)?;
        bytes = plain;
    }

    // Stray non-ASCII bytes in comments are common enough that we replace them instead of rejecting the file.
    let text = match String::from_utf8(bytes) {
        Ok(text) => text,
        Err(err) => String::from_utf8_lossy(err.as_bytes()).into_owned(),
    };
    parse_str(&text, path)
}

pub fn parse_str(text: &str, file: &Path) -> Result<Group, LibertyError> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    let mut lines = LineCounter::new(text);
    let syntax = |line: usize, message: String| LibertyError::Syntax {
        file: file.to_path_buf(),
        line,
        message,
    };

    // Nesting is kept on an explicit stack, so hostile input cannot overflow the call stack.
    let mut open: Vec<Group> = Vec::new();
    let mut library: Option<(Group, usize)> = None;
    let mut rest = text;

    loop {
        rest = match trivia(rest) {
            Ok((after, ())) => after,
            Err(err) => {
                let (at, message) = describe(err);
                return Err(syntax(lines.line_of(offset_in(text, at)), message));
            }
        };
        if rest.is_empty() {
            break;
        }
        let line = lines.line_of(offset_in(text, rest));

        // A stray `}`, or one further up that closed the library too early.
        if let Some((top, closed_at)) = &library {
            let (line, detail) = if rest.starts_with('}') {
                (line, "`}` closes no open group".to_string())
            } else {
                let detail = format!(
                    "this `}}` closes group `{}` opened at line {}, but the file goes on at line {line}",
                    top.kind, top.line
                );
                (*closed_at, detail)
            };
            return Err(LibertyError::ExtraBrace {
                file: file.to_path_buf(),
                line,
                detail,
            });
        }

        let (after, statement) = match statement(rest) {
            Ok(parsed) => parsed,
            Err(err) => {
                let (at, message) = describe(err);
                return Err(syntax(lines.line_of(offset_in(text, at)), message));
            }
        };
        rest = after;

        match statement {
            Statement::Close => {
                let Some(group) = open.pop() else {
                    return Err(LibertyError::ExtraBrace {
                        file: file.to_path_buf(),
                        line,
                        detail: "`}` closes no open group".to_string(),
                    });
                };
                match open.last_mut() {
                    Some(parent) => parent.groups.push(group),
                    None => library = Some((group, line)),
                }
            }
            Statement::Open(kind, args) => {
                if open.len() >= MAX_NESTING {
                    let message = format!("groups nest deeper than {MAX_NESTING} levels");
                    return Err(syntax(line, message));
                }
                if open.is_empty() && kind != "library" {
                    return Err(LibertyError::NotLibrary {
                        file: file.to_path_buf(),
                        line,
                        kind: kind.to_string(),
                    });
                }
                open.push(Group {
                    kind: kind.to_string(),
                    args: args.into_iter().map(Cow::into_owned).collect(),
                    attributes: Vec::new(),
                    groups: Vec::new(),
                    line,
                });
            }
            Statement::Simple(name, value) => {
                let value = AttrValue::Simple(value.into_owned());
                attach(&mut open, name, value, line).map_err(|message| syntax(line, message))?;
            }
            Statement::Complex(name, items) => {
                let value = AttrValue::Complex(items.into_iter().map(Cow::into_owned).collect());
                attach(&mut open, name, value, line).map_err(|message| syntax(line, message))?;
            }
        }
    }

    // unclosed groups
    if let Some(group) = open.last() {
        return Err(LibertyError::Unclosed {
            file: file.to_path_buf(),
            line: group.line,
            kind: group.kind.clone(),
        });
    }
    match library {
        Some((group, _)) => Ok(group),
        None => Err(syntax(1, "the file holds no `library` group".to_string())),
    }
}

fn attach(open: &mut [Group], name: &str, value: AttrValue, line: usize) -> Result<(), String> {
    match open.last_mut() {
        Some(group) => {
            group.attributes.push(Attribute {
                name: name.to_string(),
                value,
                line,
            });
            Ok(())
        }
        None => Err(format!(
            "attribute `{name}` stands outside the `library` group"
        )),
    }
}

fn offset_in(text: &str, at: &str) -> usize {
    (at.as_ptr() as usize)
        .saturating_sub(text.as_ptr() as usize)
        .min(text.len())
}

/// Lookups mostly move forward, so we count newlines from the previous answer.
struct LineCounter<'a> {
    text: &'a str,
    offset: usize,
    line: usize,
}

impl<'a> LineCounter<'a> {
    fn new(text: &'a str) -> Self {
        LineCounter {
            text,
            offset: 0,
            line: 1,
        }
    }

    fn line_of(&mut self, offset: usize) -> usize {
        let offset = offset.min(self.text.len());
        if offset < self.offset {
            self.offset = 0;
            self.line = 1;
        }
        let span = &self.text.as_bytes()[self.offset..offset];
        self.line += span.iter().filter(|&&byte| byte == b'\n').count();
        self.offset = offset;
        self.line
    }
}

// Liberty grammar

type Res<'a, T> = IResult<&'a str, T, Fault<'a>>;

#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Fault {
            at: input,
            message: String::new(),
        }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

fn fail<'a, T>(at: &'a str, message: String) -> Res<'a, T> {
    Err(nom::Err::Failure(Fault { at, message }))
}

fn describe(err: nom::Err<Fault<'_>>) -> (&str, String) {
    match err {
        nom::Err::Error(fault) | nom::Err::Failure(fault) if !fault.message.is_empty() => {
            (fault.at, fault.message)
        }
        nom::Err::Error(fault) | nom::Err::Failure(fault) => {
            let message = format!(
                "expected an attribute or a group, found {}",
                snippet(fault.at)
            );
            (fault.at, message)
        }
        nom::Err::Incomplete(_) => ("", "unexpected end of file".to_string()),
    }
}

fn snippet(at: &str) -> String {
    let word: String = at
        .chars()
        .take_while(|c| !c.is_whitespace())
        .take(24)
        .collect();
    if word.is_empty() {
        "the end of the file".to_string()
    } else {
        format!("`{word}`")
    }
}

#[derive(Debug)]
enum Statement<'a> {
    Close,
    Open(&'a str, Vec<Cow<'a, str>>),
    Simple(&'a str, Cow<'a, str>),
    Complex(&'a str, Vec<Cow<'a, str>>),
}

fn statement(input: &str) -> Res<'_, Statement<'_>> {
    alt((map(char('}'), |_| Statement::Close), named))(input)
}

fn named(input: &str) -> Res<'_, Statement<'_>> {
    let (rest, name) = keyword(input)?;
    let (rest, ()) = trivia(rest)?;
    let parsed = alt((
        preceded(char(':'), cut(|i| simple_tail(i, name))),
        preceded(char('('), cut(|i| paren_tail(i, name))),
    ))(rest);
    match parsed {
        Err(nom::Err::Error(_)) => fail(
            rest,
            format!(
                "expected `:` or `(` after `{name}`, found {}",
                snippet(rest)
            ),
        ),
        other => other,
    }
}

fn keyword(input: &str) -> Res<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn simple_tail<'a>(input: &'a str, name: &'a str) -> Res<'a, Statement<'a>> {
    let (rest, ()) = trivia(input)?;
    let (rest, value) = if rest.starts_with('"') {
        quoted(rest)?
    } else {
        bare_value(rest, name)?
    };
    let (rest, ()) = terminator(rest, name)?;
    Ok((rest, Statement::Simple(name, value)))
}

fn paren_tail<'a>(input: &'a str, name: &'a str) -> Res<'a, Statement<'a>> {
    let mut items = Vec::new();
    let mut rest = input;
    loop {
        rest = trivia(rest)?.0;
        match rest.as_bytes().first() {
            None => {
                return fail(
                    input,
                    format!("the argument list of `{name}` is never closed"),
                )
            }
            Some(b')') => {
                rest = &rest[1..];
                break;
            }
            Some(b',') => rest = &rest[1..],
            Some(b'"') => {
                let (after, item) = quoted(rest)?;
                items.push(item);
                rest = after;
            }
            Some(_) => {
                let (after, item) = bare_item(rest);
                if item.is_empty() {
                    return fail(
                        rest,
                        format!("unexpected {} in the arguments of `{name}`", snippet(rest)),
                    );
                }
                items.push(Cow::Borrowed(item));
                rest = after;
            }
        }
    }

    // `{` opens a group, possibly on the next line. Otherwise this was a complex attribute whose `;`
    // may be left out at the end of a line.
    let (rest, ()) = inline_trivia(rest)?;
    match rest.as_bytes().first() {
        Some(b'{') => Ok((&rest[1..], Statement::Open(name, items))),
        Some(b';') => Ok((&rest[1..], Statement::Complex(name, items))),
        Some(b'\n') => {
            let (after, ()) = trivia(rest)?;
            match after.strip_prefix('{') {
                Some(inside) => Ok((inside, Statement::Open(name, items))),
                None => Ok((after, Statement::Complex(name, items))),
            }
        }
        None | Some(b'}') => Ok((rest, Statement::Complex(name, items))),
        Some(_) => fail(
            rest,
            format!(
                "expected `;` or `{{` after `{name} (...)`, found {}",
                snippet(rest)
            ),
        ),
    }
}

/// `;` or end of line
fn terminator<'a>(input: &'a str, name: &str) -> Res<'a, ()> {
    let (rest, ()) = inline_trivia(input)?;
    match rest.as_bytes().first() {
        Some(b';') => Ok((&rest[1..], ())),
        None | Some(b'\n') | Some(b'}') => Ok((rest, ())),
        Some(_) => fail(
            rest,
            format!(
                "expected `;` after the value of `{name}`, found {}",
                snippet(rest)
            ),
        ),
    }
}

fn quoted(input: &str) -> Res<'_, Cow<'_, str>> {
    let body = &input[1..];
    let Some(end) = body.find('"') else {
        return fail(input, "a quoted string is never closed".to_string());
    };
    if !body[..end].contains('\\') {
        return Ok((&body[end + 1..], Cow::Borrowed(&body[..end])));
    }

    // A backslash before a newline joins the lines, and any other escape is kept as written.
    let mut text = String::new();
    let mut rest = body;
    loop {
        let Some(stop) = rest.find(['"', '\\']) else {
            return fail(input, "a quoted string is never closed".to_string());
        };
        text.push_str(&rest[..stop]);
        if rest.as_bytes()[stop] == b'"' {
            return Ok((&rest[stop + 1..], Cow::Owned(text)));
        }
        let after = &rest[stop..];
        if let Some(joined) = continuation(after) {
            rest = joined;
        } else {
            let width = after[1..].chars().next().map_or(0, char::len_utf8);
            text.push_str(&after[..1 + width]);
            rest = &after[1 + width..];
        }
    }
}

/// until `;` or line end
fn bare_value<'a>(input: &'a str, name: &str) -> Res<'a, Cow<'a, str>> {
    let mut end = 0;
    let bytes = input.as_bytes();
    let mut joined: Option<String> = None;
    let mut start = 0;
    while end < bytes.len() {
        match bytes[end] {
            b';' | b'\n' | b'{' | b'}' | b'"' => break,
            b'/' if matches!(bytes.get(end + 1), Some(b'*') | Some(b'/')) => break,
            b'\\' => match continuation(&input[end..]) {
                Some(after) => {
                    let text = joined.get_or_insert_with(String::new);
                    text.push_str(&input[start..end]);
                    text.push(' ');
                    end = input.len() - after.len();
                    start = end;
                }
                None => end += 1,
            },
            _ => end += 1,
        }
    }
    let value = match joined {
        Some(mut text) => {
            text.push_str(&input[start..end]);
            Cow::Owned(text.trim().to_string())
        }
        None => Cow::Borrowed(input[..end].trim()),
    };
    if value.is_empty() {
        return fail(input, format!("`{name}` has no value"));
    }
    Ok((&input[end..], value))
}

fn bare_item(input: &str) -> (&str, &str) {
    let end = input
        .find(|c: char| {
            c.is_whitespace() || matches!(c, ',' | '(' | ')' | '"' | ';' | '{' | '}' | '\\')
        })
        .unwrap_or(input.len());
    (&input[end..], &input[..end])
}

/// backslash, blanks, newline
fn continuation(input: &str) -> Option<&str> {
    let after = input.strip_prefix('\\')?;
    let after = after.trim_start_matches([' ', '\t', '\r']);
    after.strip_prefix('\n')
}

/// whitespace, comments, continuations
fn trivia(input: &str) -> Res<'_, ()> {
    skip(input, true)
}

/// stops at a newline
fn inline_trivia(input: &str) -> Res<'_, ()> {
    skip(input, false)
}

fn skip(mut input: &str, newlines: bool) -> Res<'_, ()> {
    loop {
        let blank = input.trim_start_matches(|c: char| {
            c == ' ' || c == '\t' || c == '\r' || c == '\x0c' || (newlines && c == '\n')
        });
        if let Some(comment) = blank.strip_prefix("/*") {
            match comment.find("*/") {
                Some(end) => input = &comment[end + 2..],
                None => return fail(blank, "a comment is never closed".to_string()),
            }
        } else if let Some(comment) = blank.strip_prefix("//") {
            input = &comment[comment.find('\n').unwrap_or(comment.len())..];
        } else if let Some(after) = continuation(blank) {
            input = after;
        } else {
            return Ok((blank, ()));
        }
    }
}
