use anyhow::{Context, Result};
use minijinja::Environment;
use std::path::{Path, PathBuf};

/// Deck templates, read from the templates folder at run time so that a
/// changed template changes the rendered deck and so the cache key.
pub struct Decks {
    env: Environment<'static>,
    pub dir: PathBuf,
    /// File name and SHA-256 of each template
    pub hashes: Vec<(String, String)>,
}

impl Decks {
    pub fn load(dir: &Path) -> Result<Decks> {
        let mut env = Environment::new();
        env.set_keep_trailing_newline(true);
        env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
        let listing = std::fs::read_dir(dir).with_context(|| format!("cannot read the deck templates in {}", dir.display()))?;
        let mut names = Vec::new();
        for entry in listing {
            let name = entry?.file_name().to_string_lossy().into_owned();
            if name.ends_with(".sp") {
                names.push(name);
            }
        }
        if names.is_empty() {
            anyhow::bail!("no deck template (*.sp) in {}", dir.display());
        }
        names.sort();
        let mut hashes = Vec::new();
        for name in names {
            let path = dir.join(&name);
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("cannot read deck template {}", path.display()))?;
            hashes.push((name.clone(), crate::run::cache::hash_text(text.as_bytes())));
            env.add_template_owned(name.clone(), text)
                .with_context(|| format!("deck template {} is garbled", path.display()))?;
        }
        Ok(Decks { env, dir: dir.to_path_buf(), hashes })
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
