//! A pool of workers, each with its own run folder, taking jobs in a fixed order.

use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{anyhow, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};

pub struct Pool {
    root: PathBuf,
    label: String,
    workers: usize,
    progress: bool,
}

impl Pool {
    /// Worker folders are `ROOT/LABEL-1`, `ROOT/LABEL-2` and so on.
    pub fn new(root: &Path, label: &str, workers: usize) -> Pool {
        Pool { root: root.to_path_buf(), label: label.to_string(), workers: workers.max(1), progress: true }
    }

    pub fn quiet(mut self) -> Pool {
        self.progress = false;
        self
    }

    pub fn workers(&self) -> usize {
        self.workers
    }

    /// Runs `work` on every job and returns the results in the order of `jobs`, whatever order
    /// they finished in. After a failure no new job starts, so the failed run's folder is left as
    /// it was, and the error of the first failed job in list order is returned.
    pub fn run<J, T, F>(&self, jobs: &[J], describe: impl Fn(&J) -> String + Sync, work: F) -> Result<Vec<T>>
    where
        J: Sync,
        T: Send,
        F: Fn(&Path, &J) -> Result<T> + Sync,
    {
        let workers = self.workers.min(jobs.len()).max(1);
        let folders: Vec<PathBuf> = (1..=workers).map(|k| self.root.join(format!("{}-{k}", self.label))).collect();
        for folder in &folders {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        }

        // A log file gets a line at every tenth of the jobs in place of the bar.
        let logged = self.progress && !std::io::stderr().is_terminal();
        let tenth = jobs.len().div_ceil(10).max(1);
        let finished = AtomicUsize::new(0);
        let bar = if self.progress && !logged { ProgressBar::new(jobs.len() as u64) } else { ProgressBar::hidden() };
        bar.set_style(
            ProgressStyle::with_template("{prefix} [{bar:40}] {pos}/{len} jobs, {elapsed} gone, {eta} left  {msg}")
                .expect("progress template")
                .progress_chars("=> "),
        );
        bar.set_prefix(self.label.clone());

        let next = AtomicUsize::new(0);
        let stop = AtomicBool::new(false);
        let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());

        std::thread::scope(|scope| {
            for folder in &folders {
                let (next, stop, results, bar, work, describe, finished, label) =
                    (&next, &stop, &results, &bar, &work, &describe, &finished, &self.label);
                scope.spawn(move || loop {
                    if stop.load(Ordering::SeqCst) {
                        break;
                    }
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(job) = jobs.get(index) else { break };
                    bar.set_message(describe(job));
                    let result = work(folder, job).with_context(|| describe(job));
                    if result.is_err() {
                        stop.store(true, Ordering::SeqCst);
                    }
                    results.lock().expect("result slots")[index] = Some(result);
                    bar.inc(1);
                    let count = finished.fetch_add(1, Ordering::SeqCst) + 1;
                    if logged && (count % tenth == 0 || count == jobs.len()) {
                        eprintln!("{label}: {count} of {} jobs done", jobs.len());
                    }
                });
            }
        });
        bar.finish_and_clear();

        let mut done = Vec::with_capacity(jobs.len());
        let mut skipped = 0;
        for slot in results.into_inner().expect("result slots") {
            match slot {
                Some(Ok(value)) => done.push(value),
                Some(Err(error)) => return Err(error),
                None => skipped += 1,
            }
        }
        if skipped > 0 {
            return Err(anyhow!("{skipped} jobs did not run"));
        }
        Ok(done)
    }
}
