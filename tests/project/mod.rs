// Each test crate uses only some of these
#![allow(dead_code)]

use crate::common::{root, shared_scratch};
use std::path::{Path, PathBuf};

pub fn copy(from: &Path, to: &Path) {
    let status = std::process::Command::new("cp").arg("-a").arg(from).arg(to).status().unwrap();
    assert!(status.success(), "cp -a {} {}", from.display(), to.display());
}

/// Settings of the repository with another cell list
pub fn settings_of(cells: &[&str]) -> String {
    let text = std::fs::read_to_string(root().join("jointdelaywatch.toml")).unwrap();
    let mut value: toml::Table = toml::from_str(&text).unwrap();
    let list = cells.iter().map(|c| toml::Value::String(c.to_string())).collect();
    value.insert("cells".into(), toml::Value::Array(list));
    toml::to_string(&value).unwrap()
}

/// The program run in a project folder
pub fn command(project: &Path, args: &[&str]) -> std::process::Command {
    let mut c = std::process::Command::new(env!("CARGO_BIN_EXE_jointdelaywatch"));
    c.args(args).current_dir(project).stdin(std::process::Stdio::null());
    c
}

pub fn run(project: &Path, args: &[&str]) -> std::process::Output {
    command(project, args).output().unwrap()
}

pub fn stderr(out: &std::process::Output) -> String {
    String::from_utf8_lossy(&out.stderr).into_owned()
}

pub fn digest(path: &Path) -> String {
    jointdelaywatch::run::cache::hash_file(path).unwrap()
}

/// A shared scratch project with the repository's templates, scripts and
/// cell descriptions, settings for one cell, and that cell extracted
pub fn extracted_project(name: &str, cell: &str) -> PathBuf {
    let project = shared_scratch(name);
    for folder in ["templates", "tcl", "cells"] {
        copy(&root().join(folder), &project.join(folder));
    }
    std::fs::write(project.join("jointdelaywatch.toml"), settings_of(&[cell])).unwrap();
    let out = run(&project, &["extract", cell]);
    assert!(out.status.success(), "{}", stderr(&out));
    project
}
