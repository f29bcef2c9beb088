use anyhow::{Context, Result};
use minijinja::Environment;
use std::path::{Path, PathBuf};

/// Deck templates, read from the templates folder at run time so that a
/// changed template changes the rendered deck and so the cache key.
pub struct Decks {
    env: Environment<'static>,
    pub dir: PathBuf,
}

impl Decks {
    pub fn load(dir: &Path) -> Result<Decks> {
        let mut env = Environment::new();
        env.set_keep_trailing_newline(true);
        env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
        for name in ["arc.sp", "capacitance.sp"] {
            let path = dir.join(name);
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("cannot read deck template {}", path.display()))?;
            env.add_template_owned(name.to_string(), text)
                .with_context(|| format!("deck template {} is garbled", path.display()))?;
        }
        Ok(Decks { env, dir: dir.to_path_buf() })
    }

    pub fn render<S: serde::Serialize>(&self, name: &str, context: S) -> Result<String> {
        let template = self.env.get_template(name)?;
        template
            .render(context)
            .with_context(|| format!("cannot render deck template {name}"))
    }
}

/// Numbers in a deck: enough digits that a rendered point never rounds.
pub fn number(x: f64) -> String {
    format!("{x:.6e}")
}
