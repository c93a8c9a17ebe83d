#include "run/step_retry.h"

#include <cmath>

#include "measure/measure_parser.h"

namespace tockchar::run {

std::vector<JobResult> run_with_step_retries(JobPool& pool, const std::vector<Job>& jobs, const std::vector<Rebuild>& rebuild,
                                             const JobPool::DoneCallback& on_done,
                                             std::vector<std::pair<Job, JobResult>>* reruns) {
  auto results = on_done ? pool.run_all(jobs, on_done) : pool.run_all(jobs);
  for (int attempt = 1; attempt <= kStepRetries; ++attempt) {
    std::vector<size_t> again;
    for (size_t i = 0; i < results.size(); ++i)
      if (i < rebuild.size() && rebuild[i] && measure::stopped_early(results[i].log)) again.push_back(i);
    if (again.empty()) break;
    std::vector<Job> retry;
    for (size_t i : again) retry.push_back(rebuild[i](std::pow(kStepScale, attempt)));
    const auto rr = pool.run_all(retry);
    for (size_t k = 0; k < again.size(); ++k) {
      if (reruns) reruns->push_back({retry[k], rr[k]});
      results[again[k]] = rr[k];
    }
  }
  return results;
}

}  // namespace tockchar::run
