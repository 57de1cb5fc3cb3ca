use std::fmt;
use std::str::FromStr;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

pub const LIBRARY_TEMP_MIN: f64 = -40.0;
pub const LIBRARY_TEMP_MAX: f64 = 125.0;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum KitName {
    Sky130,
    Sg13g2,
}

impl KitName {
    pub fn as_str(&self) -> &'static str {
        match self {
            KitName::Sky130 => "sky130",
            KitName::Sg13g2 => "sg13g2",
        }
    }

    fn processes(&self) -> &'static [&'static str] {
        match self {
            KitName::Sky130 => &["tt", "ss", "ff"],
            KitName::Sg13g2 => &["typ", "slow", "fast"],
        }
    }
}

impl FromStr for KitName {
    type Err = anyhow::Error;

    fn from_str(name: &str) -> Result<KitName> {
        match name {
            "sky130" => Ok(KitName::Sky130),
            "sg13g2" | "ihp-sg13g2" => Ok(KitName::Sg13g2),
            _ => bail!(
                "unknown kit '{}': the known kits are sky130 and sg13g2",
                name
            ),
        }
    }
}

impl fmt::Display for KitName {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.as_str())
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub kit: KitName,
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

// PARSE

pub fn parse(kit: KitName, name: &str) -> Result<Corner> {
    let fields: Vec<&str> = name.split('_').collect();
    let (process, vdd, temp) = match (kit, fields.as_slice()) {
        (KitName::Sky130, [process, temp, vdd]) => (
            *process,
            parse_volts(vdd, 'v', ""),
            parse_temperature(temp, 'n', 2),
        ),
        (KitName::Sg13g2, [process, vdd, temp]) => (
            *process,
            parse_volts(vdd, 'p', "V"),
            parse_temperature(temp, 'm', 1),
        ),
        _ => bail!("{}", style_error(kit, name)),
    };
    let vdd = vdd.with_context(|| style_error(kit, name))?;
    let temp = temp.with_context(|| style_error(kit, name))?;

    if !kit.processes().contains(&process) {
        bail!(
            "corner {} names process '{}', {} has {}",
            name,
            process,
            kit,
            kit.processes().join(", ")
        );
    }

    Ok(Corner {
        kit,
        name: name.to_string(),
        process: process.to_string(),
        vdd,
        temp,
    })
}

pub fn explicit(kit: KitName, process: &str, vdd: f64, temp: f64) -> Result<Corner> {
    if !kit.processes().contains(&process) {
        bail!(
            "process '{}' is not one of {} ({})",
            process,
            kit,
            kit.processes().join(", ")
        );
    }
    let hundredths = whole(vdd * 100.0).filter(|&h| h > 0).ok_or_else(|| {
        anyhow!(
            "supply {} V must be positive with at most two decimals",
            vdd
        )
    })?;
    let degrees =
        whole(temp).ok_or_else(|| anyhow!("temperature {} C must be a whole number", temp))?;

    let volts = format!("{}", hundredths / 100);
    let decimals = format!("{:02}", hundredths % 100);
    let name = match kit {
        KitName::Sky130 => {
            let temperature = if degrees < 0 {
                format!("n{:02}", -degrees)
            } else {
                format!("{:03}", degrees)
            };
            format!("{}_{}C_{}v{}", process, temperature, volts, decimals)
        }
        KitName::Sg13g2 => {
            let temperature = if degrees < 0 {
                format!("m{}", -degrees)
            } else {
                format!("{}", degrees)
            };
            format!("{}_{}p{}V_{}C", process, volts, decimals, temperature)
        }
    };
    parse(kit, &name)
}

// RANGE

pub fn check_library_range(c: &Corner) -> Result<()> {
    if !(LIBRARY_TEMP_MIN..=LIBRARY_TEMP_MAX).contains(&c.temp) {
        bail!(
            "corner {} is at {} C: no Liberty is written outside -40 to 125 C",
            c.name,
            c.temp
        );
    }
    Ok(())
}

// A study may go past the library range only when forced, and then its report carries this
// note.
pub fn study_note(c: &Corner, force: bool) -> Result<Option<String>> {
    if !c.temp.is_finite() {
        bail!("corner {} has no usable temperature ({})", c.name, c.temp);
    }
    if check_library_range(c).is_ok() {
        return Ok(None);
    }
    if !force {
        bail!(
            "corner {} is at {} C, outside -40 to 125 C where the device models are fitted; \
             a study there must be forced",
            c.name,
            c.temp
        );
    }
    Ok(Some(format!("device models are extrapolated at {} C", c.temp)))
}

// FIELDS

fn style_error(kit: KitName, name: &str) -> String {
    let example = match kit {
        KitName::Sky130 => "ss_125C_1v62 or ff_n40C_1v95",
        KitName::Sg13g2 => "slow_1p08V_m40C or typ_1p20V_25C",
    };
    format!(
        "corner name '{}' is not in the {} style (for example {})",
        name, kit, example
    )
}

fn whole(x: f64) -> Option<i64> {
    let rounded = x.round();
    (x.is_finite() && (x - rounded).abs() < 1e-6 && rounded.abs() < 1e6).then_some(rounded as i64)
}

fn all_digits(text: &str) -> bool {
    !text.is_empty() && text.bytes().all(|b| b.is_ascii_digit())
}

// "1v62" on sky130, "1p08V" on sg13g2
fn parse_volts(field: &str, point: char, unit: &str) -> Result<f64> {
    let bad = || anyhow!("supply field '{}' is not like 1{}80{}", field, point, unit);
    let body = field.strip_suffix(unit).ok_or_else(bad)?;
    let (volts, decimals) = body.split_once(point).ok_or_else(bad)?;
    if !all_digits(volts) || decimals.len() != 2 || !all_digits(decimals) {
        return Err(bad());
    }
    let hundredths: i64 = format!("{}{}", volts, decimals)
        .parse()
        .map_err(|_| bad())?;
    if hundredths == 0 {
        bail!("supply field '{}' is zero", field);
    }
    Ok(hundredths as f64 / 100.0)
}

// "025C", "n40C" on sky130 (two or three digits), "25C", "m40C" on sg13g2 (no leading zero)
fn parse_temperature(field: &str, minus: char, least_digits: usize) -> Result<f64> {
    let bad = || anyhow!("temperature field '{}' is not in the kit's style", field);
    let body = field.strip_suffix('C').ok_or_else(bad)?;
    let (negative, digits) = match body.strip_prefix(minus) {
        Some(rest) => (true, rest),
        None => (false, body),
    };
    if !all_digits(digits) || digits.len() < least_digits || digits.len() > 3 {
        return Err(bad());
    }
    if least_digits == 1 && digits.len() > 1 && digits.starts_with('0') {
        return Err(bad());
    }
    let degrees: f64 = digits.parse().map_err(|_| bad())?;
    if negative && degrees == 0.0 {
        return Err(bad());
    }
    Ok(if negative { -degrees } else { degrees })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sky(name: &str) -> Result<Corner> {
        parse(KitName::Sky130, name)
    }

    fn ihp(name: &str) -> Result<Corner> {
        parse(KitName::Sg13g2, name)
    }

    fn at(temp: f64) -> Corner {
        Corner {
            kit: KitName::Sky130,
            name: "study".to_string(),
            process: "tt".to_string(),
            vdd: 1.8,
            temp,
        }
    }

    #[test]
    fn kit_names() {
        assert_eq!("sky130".parse::<KitName>().unwrap(), KitName::Sky130);
        assert_eq!("sg13g2".parse::<KitName>().unwrap(), KitName::Sg13g2);
        assert_eq!("ihp-sg13g2".parse::<KitName>().unwrap(), KitName::Sg13g2);
        assert_eq!(KitName::Sky130.as_str(), "sky130");
        assert_eq!(KitName::Sg13g2.as_str(), "sg13g2");

        let error = "nokit".parse::<KitName>().unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
        assert!(
            error.contains("sky130") && error.contains("sg13g2"),
            "{error}"
        );
        assert!("".parse::<KitName>().is_err());
        assert!("Sky130".parse::<KitName>().is_err());
    }

    #[test]
    fn sky130_corner_table() {
        let table = [
            ("tt_025C_1v80", "tt", 1.80, 25.0),
            ("ss_100C_1v60", "ss", 1.60, 100.0),
            ("ff_n40C_1v95", "ff", 1.95, -40.0),
            ("ss_125C_1v62", "ss", 1.62, 125.0),
            ("ss_n40C_1v62", "ss", 1.62, -40.0),
            ("tt_085C_1v80", "tt", 1.80, 85.0),
            ("ff_125C_1v98", "ff", 1.98, 125.0),
        ];
        for (name, process, vdd, temp) in table {
            let corner = sky(name).unwrap();
            assert_eq!(corner.kit, KitName::Sky130);
            assert_eq!(corner.name, name);
            assert_eq!(corner.process, process);
            assert!((corner.vdd - vdd).abs() < 1e-12, "{name}");
            assert_eq!(corner.temp, temp, "{name}");
            check_library_range(&corner).unwrap();

            let built = explicit(KitName::Sky130, process, vdd, temp).unwrap();
            assert_eq!(built, corner);
        }
    }

    #[test]
    fn sg13g2_corner_table() {
        let table = [
            ("typ_1p20V_25C", "typ", 1.20, 25.0),
            ("slow_1p08V_125C", "slow", 1.08, 125.0),
            ("fast_1p32V_m40C", "fast", 1.32, -40.0),
            ("slow_1p08V_m40C", "slow", 1.08, -40.0),
            ("typ_1p20V_85C", "typ", 1.20, 85.0),
            ("fast_1p32V_125C", "fast", 1.32, 125.0),
        ];
        for (name, process, vdd, temp) in table {
            let corner = ihp(name).unwrap();
            assert_eq!(corner.kit, KitName::Sg13g2);
            assert_eq!(corner.name, name);
            assert_eq!(corner.process, process);
            assert!((corner.vdd - vdd).abs() < 1e-12, "{name}");
            assert_eq!(corner.temp, temp, "{name}");
            check_library_range(&corner).unwrap();

            let built = explicit(KitName::Sg13g2, process, vdd, temp).unwrap();
            assert_eq!(built, corner);
        }
    }

    #[test]
    fn two_digit_sky130_temperature() {
        let corner = sky("tt_25C_1v80").unwrap();
        assert_eq!(corner.temp, 25.0);
        assert_eq!(
            explicit(KitName::Sky130, "tt", 1.8, 25.0).unwrap().name,
            "tt_025C_1v80"
        );
        assert_eq!(
            explicit(KitName::Sky130, "ss", 1.28, -5.0).unwrap().name,
            "ss_n05C_1v28"
        );
        assert_eq!(
            explicit(KitName::Sg13g2, "slow", 1.5, -5.0).unwrap().name,
            "slow_1p50V_m5C"
        );
    }

    #[test]
    fn garbled_names_fail() {
        let sky130 = [
            "",
            "tt",
            "tt_025C",
            "tt_025C_1v80_extra",
            "typ_025C_1v80",
            "TT_025C_1v80",
            "tt_1v80_025C",
            "tt_025_1v80",
            "tt_m40C_1v80",
            "tt_-40C_1v80",
            "tt_5C_1v80",
            "tt_1250C_1v80",
            "tt_n0C_1v80",
            "tt_n00C_1v80",
            "tt_025C_1v8",
            "tt_025C_1p80V",
            "tt_025C_1.80",
            "tt_025C_0v00",
            "tt_025C_v80",
            "tt_02xC_1v80",
            "typ_1p20V_25C",
        ];
        for name in sky130 {
            assert!(sky(name).is_err(), "sky130 accepted '{name}'");
        }

        let sg13g2 = [
            "",
            "typ",
            "typ_1p20V",
            "tt_1p20V_25C",
            "typ_25C_1p20V",
            "typ_1p20_25C",
            "typ_1v20V_25C",
            "typ_1p2V_25C",
            "typ_1p20V_025C",
            "typ_1p20V_n40C",
            "typ_1p20V_25",
            "typ_1p20V_m0C",
            "typ_1p20V_1250C",
            "tt_025C_1v80",
        ];
        for name in sg13g2 {
            assert!(ihp(name).is_err(), "sg13g2 accepted '{name}'");
        }
    }

    #[test]
    fn explicit_refuses_bad_fields() {
        assert!(explicit(KitName::Sky130, "typ", 1.8, 25.0).is_err());
        assert!(explicit(KitName::Sg13g2, "tt", 1.2, 25.0).is_err());
        assert!(explicit(KitName::Sky130, "tt", 1.805, 25.0).is_err());
        assert!(explicit(KitName::Sky130, "tt", 0.0, 25.0).is_err());
        assert!(explicit(KitName::Sky130, "tt", -1.8, 25.0).is_err());
        assert!(explicit(KitName::Sky130, "tt", 1.8, 25.5).is_err());
        assert!(explicit(KitName::Sky130, "tt", f64::NAN, 25.0).is_err());
        assert!(explicit(KitName::Sg13g2, "typ", 1.2, f64::INFINITY).is_err());
    }

    #[test]
    fn library_range_limits() {
        assert!(check_library_range(&at(-40.0)).is_ok());
        assert!(check_library_range(&at(125.0)).is_ok());

        for temp in [-40.1, 125.1, -41.0, 126.0, f64::NAN] {
            let error = check_library_range(&at(temp)).unwrap_err().to_string();
            assert!(error.contains("-40 to 125 C"), "{error}");
        }

        let hot = explicit(KitName::Sky130, "ss", 1.62, 126.0).unwrap();
        assert_eq!(hot.name, "ss_126C_1v62");
        assert!(check_library_range(&hot).is_err());
        let cold = explicit(KitName::Sg13g2, "slow", 1.08, -41.0).unwrap();
        assert_eq!(cold.name, "slow_1p08V_m41C");
        assert!(check_library_range(&cold).is_err());
    }


    #[test]
    fn study_past_range_only_with_force() {
        for temp in [-40.0, 125.0, 25.0] {
            assert_eq!(study_note(&at(temp), false).unwrap(), None);
            assert_eq!(study_note(&at(temp), true).unwrap(), None);
        }
        for temp in [-41.0, 126.0, -40.1, 125.1] {
            assert!(study_note(&at(temp), false).is_err(), "{temp}");
        }
        assert_eq!(study_note(&at(-41.0), true).unwrap().as_deref(), Some("device models are extrapolated at -41 C"));
        assert_eq!(study_note(&at(126.0), true).unwrap().as_deref(), Some("device models are extrapolated at 126 C"));
        assert!(study_note(&at(f64::NAN), true).is_err());
    }
}
