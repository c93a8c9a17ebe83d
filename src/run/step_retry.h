// Retry by count with a perturbed max step. ngspice sometimes stops a
// transient early with "Timestep too small", and then each later INTEG
// measure integrates only up to the stop without any failure message (a
// `.control` deck may even exit 0). Such a job is built again with every max
// step scaled by kStepScale^attempt (0.97, then 0.97^2: off whatever grid
// the first step fell on) and run again, at most kStepRetries times. A job
// that still stops early is returned as it is, and its reader rejects it.
#pragma once

#include <functional>
#include <vector>

#include "run/job_pool.h"

namespace tockchar::run {

inline constexpr int kStepRetries = 2;
inline constexpr double kStepScale = 0.97;

using Rebuild = std::function<Job(double step_scale)>;

// Runs `jobs` on `pool` (on_done as JobPool::run_all, for the first attempts
// only: reruns are reported through `reruns`), then reruns each job
// whose log shows a stopped transient and that has a rebuild (an empty
// Rebuild: none), up to kStepRetries times. `reruns` (when given) receives
// each rerun's job and result, for the run's counts.
std::vector<JobResult> run_with_step_retries(JobPool& pool, const std::vector<Job>& jobs, const std::vector<Rebuild>& rebuild,
                                             const JobPool::DoneCallback& on_done = nullptr,
                                             std::vector<std::pair<Job, JobResult>>* reruns = nullptr);

}  // namespace tockchar::run
