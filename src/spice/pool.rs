//! A pool of workers, each with its own run folder, taking jobs in a fixed order.

use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};

pub struct Pool {
    root: PathBuf,
    label: String,
    workers: usize,
    progress: bool,
    started: Instant,
}

impl Pool {
    /// Worker folders are `ROOT/LABEL-1`, `ROOT/LABEL-2` and so on.
    pub fn new(root: &Path, label: &str, workers: usize) -> Pool {
        Pool { root: root.to_path_buf(), label: label.to_string(), workers: workers.max(1), progress: true, started: Instant::now() }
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

        // A line at every tenth of the jobs with the time since the pool was made, above the bar
        // on a terminal and alone in a log, where the bar is not drawn.
        let terminal = std::io::stderr().is_terminal();
        let elapsed = || format!("{:.0} s", self.started.elapsed().as_secs_f64());
        if self.progress && !jobs.is_empty() {
            eprintln!("hoy {}: {} jobs, {workers} at a time, {}", self.label, jobs.len(), elapsed());
        }
        let tenth = jobs.len().div_ceil(10).max(1);
        let finished = AtomicUsize::new(0);
        let bar = if self.progress && terminal { ProgressBar::new(jobs.len() as u64) } else { ProgressBar::hidden() };
        bar.set_style(
            ProgressStyle::with_template("{prefix} [{bar:40}] {pos}/{len} jobs, {elapsed} gone, {eta} left  {msg}")
                .expect("progress template")
                .progress_chars("=> "),
        );
        bar.set_prefix(self.label.clone());

        let results = in_order(jobs, workers, |worker, job| {
            bar.set_message(describe(job));
            let result = work(&folders[worker], job).with_context(|| describe(job));
            bar.inc(1);
            let count = finished.fetch_add(1, Ordering::SeqCst) + 1;
            if self.progress && (count.is_multiple_of(tenth) || count == jobs.len()) {
                let line = format!("hoy {}: {count} of {} jobs ({} %), {}", self.label, jobs.len(), count * 100 / jobs.len(), elapsed());
                if terminal {
                    bar.println(line);
                } else {
                    eprintln!("{line}");
                }
            }
            result
        });
        bar.finish_and_clear();
        results
    }
}

/// Runs `work` on every item on `workers` threads, handing the items out in list order, and
/// returns the results in that order. `work` is told which thread runs it (0 to workers - 1).
/// After a failure no new item starts, and the error of the first failed item in list order is
/// returned.
pub fn in_order<J, T, F>(items: &[J], workers: usize, work: F) -> Result<Vec<T>>
where
    J: Sync,
    T: Send,
    F: Fn(usize, &J) -> Result<T> + Sync,
{
    let next = AtomicUsize::new(0);
    let stop = AtomicBool::new(false);
    let slots: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for worker in 0..workers.clamp(1, items.len().max(1)) {
            let (next, stop, slots, work) = (&next, &stop, &slots, &work);
            scope.spawn(move || {
                while !stop.load(Ordering::SeqCst) {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(item) = items.get(index) else { break };
                    let result = work(worker, item);
                    if result.is_err() {
                        stop.store(true, Ordering::SeqCst);
                    }
                    slots.lock().expect("result slots")[index] = Some(result);
                }
            });
        }
    });

    let mut done = Vec::with_capacity(items.len());
    let mut skipped = 0;
    for slot in slots.into_inner().expect("result slots") {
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
