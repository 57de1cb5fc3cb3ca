use std::ops::Range;

use anyhow::{anyhow, bail, Result};

// TREE

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
    /// Bytes from the group's name to its closing brace.
    pub span: Range<usize>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<String>,
    pub complex: bool,
    pub line: usize,
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }

    /// First simple attribute of that name.
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes
            .iter()
            .find(|attribute| !attribute.complex && attribute.name == name)
            .and_then(|attribute| attribute.values.first())
            .map(String::as_str)
    }

    /// First complex attribute of that name.
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attributes
            .iter()
            .find(|attribute| attribute.complex && attribute.name == name)
            .map(|attribute| attribute.values.as_slice())
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn child(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|group| group.kind == kind && group.name() == Some(name))
    }

    pub fn required(&self, name: &str) -> Result<&str> {
        self.simple(name).ok_or_else(|| {
            anyhow!(
                "line {}: {} {} has no attribute {}",
                self.line,
                self.kind,
                self.name().unwrap_or(""),
                name
            )
        })
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let text = self.required(name)?;
        text.trim().parse::<f64>().map_err(|_| {
            anyhow!(
                "line {}: {} {}: {} is not a number: {:?}",
                self.line,
                self.kind,
                self.name().unwrap_or(""),
                name,
                text
            )
        })
    }
}

/// Numbers of an index or values string, separated by commas or blanks.
pub fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(|c: char| c == ',' || c.is_whitespace())
        .filter(|field| !field.is_empty())
        .map(|field| {
            field
                .parse::<f64>()
                .map_err(|_| anyhow!("not a number: {:?} in {:?}", field, text))
        })
        .collect()
}

// PARSER

/// Reads every top-level group of a Liberty text.
pub fn parse(text: &str) -> Result<Vec<Group>> {
    let mut parser = Parser {
        text: text.as_bytes(),
        source: text,
        position: 0,
        line: 1,
    };
    let mut groups = Vec::new();
    loop {
        parser.skip_blank()?;
        if parser.at_end() {
            break;
        }
        match parser.statement()? {
            Statement::Group(group) => groups.push(group),
            Statement::Attribute(attribute) => bail!(
                "line {}: attribute {} outside any group",
                attribute.line,
                attribute.name
            ),
        }
    }
    Ok(groups)
}

/// Reads a text that holds exactly one library group.
pub fn parse_library(text: &str) -> Result<Group> {
    let mut groups = parse(text)?;
    if groups.len() != 1 || groups[0].kind != "library" {
        bail!(
            "expected one library group, found {}",
            groups
                .iter()
                .map(|group| group.kind.as_str())
                .collect::<Vec<_>>()
                .join(", ")
        );
    }
    Ok(groups.remove(0))
}

enum Statement {
    Group(Group),
    Attribute(Attribute),
}

struct Parser<'a> {
    text: &'a [u8],
    source: &'a str,
    position: usize,
    line: usize,
}

fn is_separator(byte: u8) -> bool {
    byte.is_ascii_whitespace()
        || matches!(
            byte,
            b'(' | b')' | b'{' | b'}' | b';' | b':' | b',' | b'"' | b'\\'
        )
}

impl<'a> Parser<'a> {
    fn at_end(&self) -> bool {
        self.position >= self.text.len()
    }

    fn peek(&self) -> Option<u8> {
        self.text.get(self.position).copied()
    }

    fn error<T>(&self, message: &str) -> Result<T> {
        bail!("line {}: {}", self.line, message)
    }

    fn advance(&mut self) {
        if self.text[self.position] == b'\n' {
            self.line += 1;
        }
        self.position += 1;
    }

    // Whitespace, comments and line continuations; newlines included.
    fn skip_blank(&mut self) -> Result<()> {
        while let Some(byte) = self.peek() {
            match byte {
                b' ' | b'\t' | b'\r' | b'\n' | 0x0c => self.advance(),
                b'\\' => self.continuation()?,
                b'/' if self.text.get(self.position + 1) == Some(&b'*') => self.comment()?,
                _ => break,
            }
        }
        Ok(())
    }

    // Whitespace, comments and continuations on the current line only.
    fn skip_inline(&mut self) -> Result<()> {
        while let Some(byte) = self.peek() {
            match byte {
                b' ' | b'\t' | b'\r' | 0x0c => self.advance(),
                b'\\' => self.continuation()?,
                b'/' if self.text.get(self.position + 1) == Some(&b'*') => self.comment()?,
                _ => break,
            }
        }
        Ok(())
    }

    fn continuation(&mut self) -> Result<()> {
        let start = self.line;
        self.advance();
        while let Some(byte) = self.peek() {
            match byte {
                b' ' | b'\t' | b'\r' => self.advance(),
                b'\n' => {
                    self.advance();
                    return Ok(());
                }
                _ => break,
            }
        }
        bail!("line {}: backslash not at the end of a line", start)
    }

    fn comment(&mut self) -> Result<()> {
        let start = self.line;
        self.advance();
        self.advance();
        while !self.at_end() {
            if self.text[self.position] == b'*' && self.text.get(self.position + 1) == Some(&b'/') {
                self.advance();
                self.advance();
                return Ok(());
            }
            self.advance();
        }
        bail!("line {}: comment not closed", start)
    }

    fn expect(&mut self, byte: u8) -> Result<()> {
        if self.peek() == Some(byte) {
            self.advance();
            Ok(())
        } else {
            self.error(&format!(
                "expected '{}', found {}",
                byte as char,
                self.describe()
            ))
        }
    }

    fn describe(&self) -> String {
        match self.peek() {
            None => "end of file".to_string(),
            Some(_) => {
                let rest = &self.source[self.position..];
                let shown: String = rest.chars().take(20).take_while(|c| *c != '\n').collect();
                format!("{:?}", shown)
            }
        }
    }

    fn word(&mut self) -> Result<String> {
        let start = self.position;
        while let Some(byte) = self.peek() {
            if is_separator(byte) {
                break;
            }
            self.advance();
        }
        if start == self.position {
            return self.error(&format!("expected a name, found {}", self.describe()));
        }
        Ok(self.source[start..self.position].to_string())
    }

    fn quoted(&mut self) -> Result<String> {
        let start = self.line;
        self.expect(b'"')?;
        let mut value = String::new();
        let mut run = self.position;
        while let Some(byte) = self.peek() {
            match byte {
                b'"' => {
                    value.push_str(&self.source[run..self.position]);
                    self.advance();
                    return Ok(value);
                }
                // A backslash before a newline inside a string joins the lines.
                b'\\' => {
                    value.push_str(&self.source[run..self.position]);
                    self.advance();
                    match self.peek() {
                        Some(b'\n') => self.advance(),
                        Some(b'\r') if self.text.get(self.position + 1) == Some(&b'\n') => {
                            self.advance();
                            self.advance();
                        }
                        Some(_) => {
                            value.push('\\');
                        }
                        None => break,
                    }
                    run = self.position;
                }
                _ => self.advance(),
            }
        }
        bail!("line {}: string not closed", start)
    }

    fn token(&mut self) -> Result<String> {
        if self.peek() == Some(b'"') {
            self.quoted()
        } else {
            self.word()
        }
    }

    fn statement(&mut self) -> Result<Statement> {
        let start = self.position;
        let line = self.line;
        let name = self.word()?;
        self.skip_inline()?;
        match self.peek() {
            Some(b':') => {
                self.advance();
                let value = self.simple_value()?;
                Ok(Statement::Attribute(Attribute {
                    name,
                    values: vec![value],
                    complex: false,
                    line,
                }))
            }
            Some(b'(') => {
                self.advance();
                let args = self.arguments()?;
                self.skip_blank()?;
                if self.peek() == Some(b'{') {
                    self.advance();
                    let (attributes, groups) = self.body()?;
                    Ok(Statement::Group(Group {
                        kind: name,
                        args,
                        attributes,
                        groups,
                        line,
                        span: start..self.position,
                    }))
                } else {
                    if self.peek() == Some(b';') {
                        self.advance();
                    }
                    Ok(Statement::Attribute(Attribute {
                        name,
                        values: args,
                        complex: true,
                        line,
                    }))
                }
            }
            _ => self.error(&format!(
                "expected ':' or '(' after {}, found {}",
                name,
                self.describe()
            )),
        }
    }

    // After ':': one quoted string, or bare text up to ';', '}' or the end of the line;
    // brackets, quotes and commas in bare text are errors.
    fn simple_value(&mut self) -> Result<String> {
        self.skip_inline()?;
        let value = if self.peek() == Some(b'"') {
            self.quoted()?
        } else {
            let start = self.position;
            while let Some(byte) = self.peek() {
                if matches!(byte, b';' | b'\n' | b'}' | b'{' | b'(' | b')' | b'"' | b',') {
                    break;
                }
                if byte == b'/' && self.text.get(self.position + 1) == Some(&b'*') {
                    break;
                }
                self.advance();
            }
            let value = self.source[start..self.position].trim().to_string();
            if value.is_empty() {
                return self.error("attribute has no value");
            }
            value
        };
        self.skip_inline()?;
        match self.peek() {
            Some(b';') => self.advance(),
            Some(b'\n') | Some(b'}') | None => {}
            _ => {
                return self.error(&format!(
                    "expected ';' after a value, found {}",
                    self.describe()
                ))
            }
        }
        Ok(value)
    }

    // After '(': tokens separated by commas up to ')'.
    fn arguments(&mut self) -> Result<Vec<String>> {
        let mut args = Vec::new();
        loop {
            self.skip_blank()?;
            match self.peek() {
                Some(b')') => {
                    self.advance();
                    return Ok(args);
                }
                Some(b',') if !args.is_empty() => {
                    self.advance();
                    self.skip_blank()?;
                    args.push(self.token()?);
                }
                Some(b',') => return self.error("argument list starts with ','"),
                None => return self.error("argument list not closed"),
                Some(_) if args.is_empty() => args.push(self.token()?),
                Some(_) => {
                    return self.error(&format!("expected ',' or ')', found {}", self.describe()))
                }
            }
        }
    }

    fn body(&mut self) -> Result<(Vec<Attribute>, Vec<Group>)> {
        let open = self.line;
        let mut attributes = Vec::new();
        let mut groups = Vec::new();
        loop {
            self.skip_blank()?;
            match self.peek() {
                None => bail!("line {}: group not closed", open),
                Some(b'}') => {
                    self.advance();
                    return Ok((attributes, groups));
                }
                Some(b';') => self.advance(),
                Some(_) => match self.statement()? {
                    Statement::Group(group) => groups.push(group),
                    Statement::Attribute(attribute) => attributes.push(attribute),
                },
            }
        }
    }
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = format!(
            "{}/tests/cases/liberty/{}",
            env!("CARGO_MANIFEST_DIR"),
            name
        );
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {}", path, error))
    }

    fn error_line(text: &str) -> String {
        parse(text).unwrap_err().to_string()
    }

    #[test]
    fn quoted_style() {
        let library = parse_library(&case("quoted.lib")).unwrap();
        assert_eq!(library.name(), Some("quoted_lib"));
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(
            library.complex("capacitive_load_unit").unwrap(),
            ["1.0000000000", "pf"]
        );
        assert_eq!(
            library.complex("define").unwrap(),
            ["def_sim_opt", "library", "string"]
        );
        let cell = library.child("cell", "quoted_cell").unwrap();
        let pin = cell.child("pin", "Q").unwrap();
        let timing = pin.children("timing").next().unwrap();
        assert_eq!(timing.simple("timing_type"), Some("rising_edge"));
        let table = timing.child("cell_rise", "del_2_2").unwrap();
        assert_eq!(
            numbers(table.complex("index_1").unwrap()[0].as_str()).unwrap(),
            [0.01, 0.5]
        );
        assert_eq!(table.complex("values").unwrap().len(), 2);
        assert_eq!(
            numbers(&table.complex("values").unwrap()[1]).unwrap(),
            [3.0, 4.0]
        );
    }

    #[test]
    fn bare_style() {
        let library = parse_library(&case("bare.lib")).unwrap();
        assert_eq!(library.name(), Some("bare_lib"));
        assert_eq!(library.simple("delay_model"), Some("table_lookup"));
        assert_eq!(
            library.complex("capacitive_load_unit").unwrap(),
            ["1", "pf"]
        );
        assert_eq!(
            library.number("slew_upper_threshold_pct_rise").unwrap(),
            80.0
        );
        let cell = library.child("cell", "bare_cell").unwrap();
        assert_eq!(cell.number("area").unwrap(), 54.432);
        let storage = cell.child("ff", "IQ").unwrap();
        assert_eq!(storage.args, ["IQ", "IQN"]);
        let pin = cell.child("pin", "RESET_B").unwrap();
        let timing = pin.children("timing").next().unwrap();
        assert_eq!(timing.simple("timing_type"), Some("recovery_rising"));
        assert_eq!(timing.simple("when"), Some("D & !Q"));
        let table = timing.child("rise_constraint", "CONSTRAINT_2x2").unwrap();
        assert_eq!(
            numbers(&table.complex("values").unwrap()[0]).unwrap(),
            [1.0, 2.0, 3.0, 4.0]
        );
    }

    #[test]
    fn spans_cover_groups() {
        let text = case("bare.lib");
        let library = parse_library(&text).unwrap();
        let cell = library.child("cell", "bare_cell").unwrap();
        let slice = &text[cell.span.clone()];
        assert!(slice.starts_with("cell (bare_cell)"));
        assert!(slice.ends_with('}'));
        assert_eq!(&text[library.span.clone()].trim_end(), &text.trim_end());
    }

    #[test]
    fn garbled_inputs_fail_with_line() {
        assert_eq!(
            error_line(&case("unclosed_group.lib")),
            "line 2: group not closed"
        );
        assert!(error_line(&case("missing_colon.lib")).starts_with("line 3: expected ':' or '('"));
        assert_eq!(
            error_line("library (a) {\n  x : \"open ;\n}\n"),
            "line 2: string not closed"
        );
        assert_eq!(
            error_line("library (a) {\n/* open\n}\n"),
            "line 2: comment not closed"
        );
        assert!(error_line("library (a) {\n  b : 1 2 ) ;\n}").starts_with("line 2:"));
        assert!(error_line("library (a, {\n}").starts_with("line 1:"));
        assert!(
            error_line("library (a) {\n  x (1 2);\n}").starts_with("line 2: expected ',' or ')'")
        );
        assert!(error_line("library (a) {\n  x : \\ y;\n}").starts_with("line 2: backslash"));
        assert!(error_line("time_unit : 1ns;").starts_with("line 1: attribute time_unit"));
        assert!(
            error_line("library (a) {\n  x : ;\n}").starts_with("line 2: attribute has no value")
        );
        assert!(parse_library("cell (a) { }").is_err());
        assert!(parse_library("library (a) { }\nlibrary (b) { }").is_err());
        assert!(parse_library("").is_err());
    }

    #[test]
    fn numbers_reject_garble() {
        assert_eq!(numbers("1, 2.5,3e-3").unwrap(), [1.0, 2.5, 0.003]);
        assert!(numbers("1, x").is_err());
        assert!(numbers("").unwrap().is_empty());
    }
}
