// ----------------------------------------------------------------------
// expr.rs     Boolean expressions of when and function strings
// ----------------------------------------------------------------------

use std::collections::BTreeSet;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

// ----------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Xor,
    Or,
    Open,
    Close,
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']')
}

/// Tokens with their columns, counted from 1.
fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let mut found = Vec::new();
    let mut chars = text.chars().enumerate().peekable();
    while let Some((index, c)) = chars.next() {
        let column = index + 1;
        let token = match c {
            _ if c.is_whitespace() => continue,
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '&' | '*' => Token::And,
            '^' => Token::Xor,
            '|' | '+' => Token::Or,
            '(' => Token::Open,
            ')' => Token::Close,
            _ if is_name_char(c) => {
                let mut name = c.to_string();
                while let Some((_, next)) = chars.next_if(|(_, next)| is_name_char(*next)) {
                    name.push(next);
                }
                Token::Name(name)
            }
            _ => return Err(format!("unknown character '{c}' at column {column} of \"{text}\"")),
        };
        found.push((token, column));
    }
    Ok(found)
}

// ----------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------

struct Reader<'a> {
    text: &'a str,
    tokens: Vec<(Token, usize)>,
    position: usize,
}

impl Reader<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position).map(|(token, _)| token)
    }

    fn where_next(&self) -> String {
        match self.tokens.get(self.position) {
            Some((_, column)) => format!("at column {column} of \"{}\"", self.text),
            None => format!("at the end of \"{}\"", self.text),
        }
    }

    fn accept(&mut self, token: &Token) -> bool {
        if self.peek() == Some(token) {
            self.position += 1;
            true
        } else {
            false
        }
    }

    fn starts_operand(&self) -> bool {
        matches!(self.peek(), Some(Token::Name(_) | Token::Not | Token::Open))
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.accept(&Token::Or) {
            let right = self.and()?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    /// Two operands side by side are an AND.
    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        loop {
            if !self.accept(&Token::And) && !self.starts_operand() {
                return Ok(left);
            }
            let right = self.xor()?;
            left = Expr::And(Box::new(left), Box::new(right));
        }
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.accept(&Token::Xor) {
            let right = self.unary()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        if self.accept(&Token::Not) {
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.accept(&Token::Postfix) {
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expr, String> {
        let place = self.where_next();
        let Some((token, _)) = self.tokens.get(self.position).cloned() else {
            return Err(format!("operand expected {place}"));
        };
        self.position += 1;
        match token {
            Token::Open => {
                let inner = self.or()?;
                if !self.accept(&Token::Close) {
                    return Err(format!("')' expected {}", self.where_next()));
                }
                Ok(inner)
            }
            Token::Name(name) => match name.as_str() {
                "0" => Ok(Expr::Const(false)),
                "1" => Ok(Expr::Const(true)),
                _ if name.starts_with(|c: char| c.is_ascii_digit()) => {
                    Err(format!("'{name}' {place} is neither a pin name nor 0 or 1"))
                }
                _ => Ok(Expr::Var(name)),
            },
            _ => Err(format!("operand expected {place}")),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr, String> {
    let tokens = tokens(text)?;
    if tokens.is_empty() {
        return Err("empty Boolean expression".to_string());
    }
    let mut reader = Reader { text, tokens, position: 0 };
    let expr = reader.or()?;
    if reader.position < reader.tokens.len() {
        return Err(format!("unexpected text {}", reader.where_next()));
    }
    Ok(expr)
}

// ----------------------------------------------------------------------
// Evaluation and printing
// ----------------------------------------------------------------------

impl Expr {
    /// Value under an assignment; None when a variable has no value.
    pub fn eval(&self, value: &dyn Fn(&str) -> Option<bool>) -> Option<bool> {
        Some(match self {
            Expr::Const(constant) => *constant,
            Expr::Var(name) => value(name)?,
            Expr::Not(inner) => !inner.eval(value)?,
            Expr::And(left, right) => left.eval(value)? & right.eval(value)?,
            Expr::Xor(left, right) => left.eval(value)? ^ right.eval(value)?,
            Expr::Or(left, right) => left.eval(value)? | right.eval(value)?,
        })
    }

    pub fn variables(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                names.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::And(left, right) | Expr::Xor(left, right) | Expr::Or(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }

    fn precedence(&self) -> u8 {
        match self {
            Expr::Or(..) => 1,
            Expr::And(..) => 2,
            Expr::Xor(..) => 3,
            Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => 4,
        }
    }

    pub fn to_liberty(&self) -> String {
        match self {
            Expr::Const(constant) => if *constant { "1" } else { "0" }.to_string(),
            Expr::Var(name) => name.clone(),
            Expr::Not(inner) => format!("!{}", inner.operand(4, false)),
            Expr::And(left, right) => {
                format!("{}&{}", left.operand(2, false), right.operand(2, true))
            }
            Expr::Xor(left, right) => {
                format!("{}^{}", left.operand(3, false), right.operand(3, true))
            }
            Expr::Or(left, right) => {
                format!("{}|{}", left.operand(1, false), right.operand(1, true))
            }
        }
    }

    /// Parenthesised where the parent binds tighter, or on the right at equal level.
    fn operand(&self, parent: u8, right: bool) -> String {
        let own = self.precedence();
        if own < parent || (right && own == parent && own < 4) {
            format!("({})", self.to_liberty())
        } else {
            self.to_liberty()
        }
    }
}

/// Equal truth tables over the union of both variable sets.
pub fn equivalent(a: &Expr, b: &Expr) -> bool {
    let mut names = a.variables();
    names.extend(b.variables());
    let names: Vec<String> = names.into_iter().collect();
    let count = names.len();
    (0..1u64 << count).all(|vector| {
        let value = |name: &str| {
            let index = names.iter().position(|known| known == name)?;
            Some((vector >> index) & 1 == 1)
        };
        a.eval(&value) == b.eval(&value)
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn var(name: &str) -> Box<Expr> {
        Box::new(Expr::Var(name.to_string()))
    }

    fn same(a: &str, b: &str) -> bool {
        equivalent(&parse(a).unwrap(), &parse(b).unwrap())
    }

    #[test]
    fn precedence_inversion_xor_and_or() {
        assert_eq!(
            parse("A|B&C").unwrap(),
            Expr::Or(var("A"), Box::new(Expr::And(var("B"), var("C"))))
        );
        assert_eq!(
            parse("A&B^C").unwrap(),
            Expr::And(var("A"), Box::new(Expr::Xor(var("B"), var("C"))))
        );
        assert_eq!(parse("!A^B").unwrap(), Expr::Xor(Box::new(Expr::Not(var("A"))), var("B")));
        assert_eq!(
            parse("A+B*C").unwrap(),
            Expr::Or(var("A"), Box::new(Expr::And(var("B"), var("C"))))
        );
        assert_eq!(
            parse("A|B|C").unwrap(),
            Expr::Or(Box::new(Expr::Or(var("A"), var("B"))), var("C"))
        );
        assert_eq!(
            parse("(A|B)&C").unwrap(),
            Expr::And(Box::new(Expr::Or(var("A"), var("B"))), var("C"))
        );
    }

    #[test]
    fn postfix_and_space_operators() {
        assert_eq!(parse("A'").unwrap(), Expr::Not(var("A")));
        assert_eq!(parse("(A&B)'").unwrap(), Expr::Not(Box::new(Expr::And(var("A"), var("B")))));
        assert_eq!(parse("A B").unwrap(), Expr::And(var("A"), var("B")));
        assert_eq!(parse("A !B").unwrap(), Expr::And(var("A"), Box::new(Expr::Not(var("B")))));
        assert_eq!(
            parse("A B | C").unwrap(),
            Expr::Or(Box::new(Expr::And(var("A"), var("B"))), var("C"))
        );
        assert_eq!(parse("D[0] & Q_N").unwrap(), Expr::And(var("D[0]"), var("Q_N")));
        assert_eq!(
            parse("1 & !0").unwrap(),
            Expr::And(
                Box::new(Expr::Const(true)),
                Box::new(Expr::Not(Box::new(Expr::Const(false))))
            )
        );
    }

    #[test]
    fn garbled_text_fails() {
        for (text, expected) in [
            ("", "empty"),
            ("   ", "empty"),
            ("(A&B", "')' expected"),
            ("A&B)", "unexpected text at column 4"),
            ("A&", "operand expected at the end"),
            ("&A", "operand expected at column 1"),
            ("A|", "operand expected"),
            ("!", "operand expected"),
            ("A#B", "unknown character '#' at column 2"),
            ("A&()", "operand expected"),
            ("2&A", "neither a pin name"),
        ] {
            let error = parse(text).expect_err(text);
            assert!(error.contains(expected), "{text}: {error}");
        }
    }

    #[test]
    fn eval_and_variables() {
        let expr = parse("RESET_B&(CLK^D)'").unwrap();
        let names: Vec<String> = expr.variables().into_iter().collect();
        assert_eq!(names, ["CLK", "D", "RESET_B"]);
        let high = |name: &str| Some(name != "D");
        assert_eq!(expr.eval(&high), Some(false));
        let all = |_: &str| Some(true);
        assert_eq!(expr.eval(&all), Some(true));
        let partial = |name: &str| (name == "RESET_B").then_some(true);
        assert_eq!(expr.eval(&partial), None);
    }

    #[test]
    fn equivalence_by_meaning() {
        assert!(same("RESET_B&CLK&!D&Q", "Q & !D & CLK & RESET_B"));
        assert!(same("RESET_B&CLK&!D&Q", "CLK*RESET_B*D'*Q"));
        assert!(same("RESET_B&CLK&!D&Q", "CLK RESET_B !D Q"));
        assert!(!same("RESET_B&CLK&!D&Q", "RESET_B&CLK&D&Q"));
        assert!(!same("RESET_B&CLK&D&Q", "RESET_B&CLK&!D&Q"));
        assert!(same("!(A|B)", "!A&!B"));
        assert!(same("A^B", "(A&!B)|(!A&B)"));
        assert!(!same("A", "A&B"));
        assert!(same("A|!A", "1"));
    }

    #[test]
    fn printing_reads_back() {
        for text in [
            "A|B&C",
            "(A|B)&C",
            "!(A&B)",
            "A^(B^C)",
            "(A^B)^C",
            "A&(B&C)",
            "!!A",
            "(A|B)'",
            "1&!0",
            "A|(B|C)&D",
        ] {
            let expr = parse(text).unwrap();
            let printed = expr.to_liberty();
            let again = parse(&printed).unwrap();
            assert_eq!(again, expr, "{text} printed as {printed}");
        }
        assert_eq!(parse("A B' + C").unwrap().to_liberty(), "A&!B|C");
    }
}
