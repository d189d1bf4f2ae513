//! The little JSON that signoff's report.json needs: values, no writer.

use anyhow::{anyhow, bail, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Json {
    Null,
    Bool(bool),
    Number(f64),
    Text(String),
    List(Vec<Json>),
    Object(Vec<(String, Json)>),
}

impl Json {
    pub fn parse(text: &str) -> Result<Json> {
        let mut parser = Parser { bytes: text.as_bytes(), at: 0 };
        let value = parser.value(0)?;
        parser.space();
        if parser.at < parser.bytes.len() {
            bail!("{} after the end of the value", parser.place());
        }
        Ok(value)
    }

    pub fn get(&self, key: &str) -> Option<&Json> {
        match self {
            Json::Object(members) => members.iter().find(|(name, _)| name == key).map(|(_, value)| value),
            _ => None,
        }
    }

    pub fn as_str(&self) -> Option<&str> {
        match self {
            Json::Text(text) => Some(text),
            _ => None,
        }
    }

    pub fn as_f64(&self) -> Option<f64> {
        match self {
            Json::Number(value) => Some(*value),
            _ => None,
        }
    }

    pub fn members(&self) -> Option<&[(String, Json)]> {
        match self {
            Json::Object(members) => Some(members),
            _ => None,
        }
    }

    pub fn items(&self) -> Option<&[Json]> {
        match self {
            Json::List(items) => Some(items),
            _ => None,
        }
    }
}

/// Deeper nesting than any report holds is refused rather than run off the stack.
const MAX_DEPTH: usize = 64;

struct Parser<'a> {
    bytes: &'a [u8],
    at: usize,
}

impl Parser<'_> {
    fn place(&self) -> String {
        let before = &self.bytes[..self.at.min(self.bytes.len())];
        let line = before.iter().filter(|&&b| b == b'\n').count() + 1;
        let column = before.iter().rev().take_while(|&&b| b != b'\n').count() + 1;
        format!("line {line} column {column}")
    }

    fn space(&mut self) {
        while self.at < self.bytes.len() && matches!(self.bytes[self.at], b' ' | b'\t' | b'\n' | b'\r') {
            self.at += 1;
        }
    }

    fn expect(&mut self, byte: u8) -> Result<()> {
        self.space();
        if self.bytes.get(self.at) != Some(&byte) {
            bail!("{}: expected '{}'", self.place(), byte as char);
        }
        self.at += 1;
        Ok(())
    }

    fn value(&mut self, depth: usize) -> Result<Json> {
        if depth > MAX_DEPTH {
            bail!("{}: nested deeper than {MAX_DEPTH}", self.place());
        }
        self.space();
        let Some(&first) = self.bytes.get(self.at) else { bail!("{}: the text ends where a value should be", self.place()) };
        match first {
            b'{' => {
                self.at += 1;
                let mut members = Vec::new();
                self.space();
                if self.bytes.get(self.at) == Some(&b'}') {
                    self.at += 1;
                    return Ok(Json::Object(members));
                }
                loop {
                    self.space();
                    let key = self.text()?;
                    self.expect(b':')?;
                    let value = self.value(depth + 1)?;
                    members.push((key, value));
                    self.space();
                    match self.bytes.get(self.at) {
                        Some(b',') => self.at += 1,
                        Some(b'}') => {
                            self.at += 1;
                            return Ok(Json::Object(members));
                        }
                        _ => bail!("{}: expected ',' or '}}' in an object", self.place()),
                    }
                }
            }
            b'[' => {
                self.at += 1;
                let mut items = Vec::new();
                self.space();
                if self.bytes.get(self.at) == Some(&b']') {
                    self.at += 1;
                    return Ok(Json::List(items));
                }
                loop {
                    items.push(self.value(depth + 1)?);
                    self.space();
                    match self.bytes.get(self.at) {
                        Some(b',') => self.at += 1,
                        Some(b']') => {
                            self.at += 1;
                            return Ok(Json::List(items));
                        }
                        _ => bail!("{}: expected ',' or ']' in a list", self.place()),
                    }
                }
            }
            b'"' => Ok(Json::Text(self.text()?)),
            b't' => self.word("true", Json::Bool(true)),
            b'f' => self.word("false", Json::Bool(false)),
            b'n' => self.word("null", Json::Null),
            b'-' | b'0'..=b'9' => self.number(),
            _ => bail!("{}: unexpected '{}'", self.place(), first as char),
        }
    }

    fn word(&mut self, word: &str, value: Json) -> Result<Json> {
        if self.bytes[self.at..].starts_with(word.as_bytes()) {
            self.at += word.len();
            Ok(value)
        } else {
            bail!("{}: not a value", self.place())
        }
    }

    fn number(&mut self) -> Result<Json> {
        let start = self.at;
        while self.at < self.bytes.len() && matches!(self.bytes[self.at], b'-' | b'+' | b'.' | b'e' | b'E' | b'0'..=b'9') {
            self.at += 1;
        }
        let text = std::str::from_utf8(&self.bytes[start..self.at]).expect("ASCII digits");
        let value: f64 = text.parse().map_err(|_| anyhow!("{}: '{text}' is not a number", self.place()))?;
        Ok(Json::Number(value))
    }

    fn text(&mut self) -> Result<String> {
        if self.bytes.get(self.at) != Some(&b'"') {
            bail!("{}: expected a string", self.place());
        }
        self.at += 1;
        let mut out: Vec<u8> = Vec::new();
        loop {
            let Some(&byte) = self.bytes.get(self.at) else { bail!("{}: the text ends inside a string", self.place()) };
            self.at += 1;
            match byte {
                b'"' => break,
                b'\\' => {
                    let Some(&escape) = self.bytes.get(self.at) else { bail!("{}: the text ends inside a string", self.place()) };
                    self.at += 1;
                    match escape {
                        b'"' | b'\\' | b'/' => out.push(escape),
                        b'b' => out.push(8),
                        b'f' => out.push(12),
                        b'n' => out.push(b'\n'),
                        b'r' => out.push(b'\r'),
                        b't' => out.push(b'\t'),
                        b'u' => {
                            let mut code = self.hex()?;
                            if (0xD800..0xDC00).contains(&code) && self.bytes[self.at..].starts_with(b"\\u") {
                                self.at += 2;
                                let low = self.hex()?;
                                code = 0x10000 + ((code - 0xD800) << 10) + (low.wrapping_sub(0xDC00) & 0x3FF);
                            }
                            let character = char::from_u32(code).ok_or_else(|| anyhow!("{}: bad \\u escape", self.place()))?;
                            out.extend_from_slice(character.to_string().as_bytes());
                        }
                        _ => bail!("{}: unknown escape '\\{}'", self.place(), escape as char),
                    }
                }
                0..=0x1F => bail!("{}: a control character inside a string", self.place()),
                _ => out.push(byte),
            }
        }
        String::from_utf8(out).map_err(|_| anyhow!("{}: a string that is not UTF-8", self.place()))
    }

    fn hex(&mut self) -> Result<u32> {
        let digits = self.bytes.get(self.at..self.at + 4).ok_or_else(|| anyhow!("{}: short \\u escape", self.place()))?;
        let text = std::str::from_utf8(digits).map_err(|_| anyhow!("{}: bad \\u escape", self.place()))?;
        let code = u32::from_str_radix(text, 16).map_err(|_| anyhow!("{}: bad \\u escape", self.place()))?;
        self.at += 4;
        Ok(code)
    }
}

#[cfg(test)]
mod tests {
    use super::Json;

    #[test]
    fn reads_a_report_shape() {
        let value = Json::parse(r#"{"verdict": "FAIL", "not_run": [], "figures": {"tia.area_um2": 50476.3, "x": -1.5e-3}, "ok": true, "none": null, "s": "a\"b\u00e9"}"#).unwrap();
        assert_eq!(value.get("verdict").and_then(Json::as_str), Some("FAIL"));
        assert_eq!(value.get("not_run").and_then(Json::items).map(<[Json]>::len), Some(0));
        assert_eq!(value.get("figures").and_then(|f| f.get("x")).and_then(Json::as_f64), Some(-1.5e-3));
        assert_eq!(value.get("s").and_then(Json::as_str), Some("a\"b\u{e9}"));
    }

    #[test]
    fn garbled_text_fails() {
        for text in ["", "{", r#"{"a": }"#, r#"{"a": 1,}"#, r#"{"a" 1}"#, "[1 2]", r#"{"a": 1} x"#, r#""open"#, "nul", "1.2.3", r#"{"a": "b"#] {
            assert!(Json::parse(text).is_err(), "{text:?} parsed");
        }
    }
}
