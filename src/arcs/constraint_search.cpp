#include "arcs/constraint_search.h"

#include <algorithm>
#include <cmath>

namespace tockchar::arcs {

namespace {
std::string ps(double s) {
  char b[64];
  std::snprintf(b, sizeof b, "%.4f ps", s * 1e12);
  return b;
}
}  // namespace

ConstraintSearch::ConstraintSearch(std::string name, double guess, double step, double tolerance, std::optional<double> floor)
    : name_(std::move(name)), step_(step), tolerance_(tolerance), floor_(floor) {
  if (!(step > 0) || !(tolerance > 0) || !std::isfinite(guess))
    throw SearchError(name_ + ": the first guess must be finite and the step and tolerance positive");
  next_ = floor_ ? std::max(*floor_, guess) : guess;
}

double ConstraintSearch::next() const {
  if (done_) throw SearchError(name_ + ": the search is done; no probe is asked for");
  return next_;
}

double ConstraintSearch::value() const {
  if (!done_) throw SearchError(name_ + ": the search is not done after " + std::to_string(probes_) + " probes");
  return hi_;
}

void ConstraintSearch::record(const ProbeOutcome& o) {
  if (done_) throw SearchError(name_ + ": a probe was recorded after the search was done");
  ++probes_;
  const double x = next_;
  // A failing probe's margin guides the secant only when it is negative: a
  // probe whose output arrived in time and then flipped back fails with a
  // positive margin, which says nothing about where the criterion is met.
  std::optional<double> m = o.margin;
  if (!o.pass && m && *m >= 0) m.reset();
  if (o.pass && m && *m < 0) throw SearchError(name_ + ": a probe at " + ps(x) + " passed with a negative margin");
  if (o.pass) {
    if (have_fail_ && x <= lo_)
      throw SearchError(name_ + ": the probe at " + ps(x) + " passed below a failing one at " + ps(lo_) +
                        " (the constraint is not monotone there)");
    if (!have_pass_ || x < hi_) {
      hi_ = x;
      hi_margin_ = m;
      hi_weight_ = 1;
      ++kept_lo_;
      kept_hi_ = 0;
    }
    have_pass_ = true;
  } else {
    if (have_pass_ && x >= hi_)
      throw SearchError(name_ + ": the probe at " + ps(x) + " failed above a passing one at " + ps(hi_) +
                        " (the constraint is not monotone there)");
    if (!have_fail_ || x > lo_) {
      lo_ = x;
      lo_margin_ = m;
      lo_weight_ = 1;
      ++kept_hi_;
      kept_lo_ = 0;
    }
    have_fail_ = true;
  }
  // A pass at the floor: nothing less may be tried, so the floor is the value.
  if (o.pass && floor_ && x <= *floor_) {
    hi_ = *floor_;
    lo_ = *floor_;
    done_ = true;
    return;
  }
  if (probes_ >= kMaxProbes && !(have_pass_ && have_fail_ && hi_ - lo_ <= tolerance_))
    throw SearchError(name_ + ": not narrowed to " + ps(tolerance_) + " within " + std::to_string(kMaxProbes) + " probes (lo " +
                      (have_fail_ ? ps(lo_) : "none") + ", hi " + (have_pass_ ? ps(hi_) : "none") + ")");
  choose_next();
}

void ConstraintSearch::choose_next() {
  // Phase 1: bracket, stepping outward from the side that is missing.
  if (!(have_pass_ && have_fail_)) {
    if (++bracket_steps_ > kMaxBracketSteps)
      throw SearchError(name_ + ": no bracket within " + std::to_string(kMaxBracketSteps) + " steps (" +
                        (have_pass_ ? "every probe passed, down to " + ps(hi_) : "every probe failed, up to " + ps(lo_)) + ")");
    const double s = step_ * std::pow(2.0, bracket_steps_ - 1);
    if (have_pass_) {
      next_ = hi_ - s;
      if (floor_ && next_ < *floor_) next_ = *floor_;
      if (floor_ && hi_ <= *floor_) throw SearchError(name_ + ": internal: a pass at the floor was not taken");
    } else {
      next_ = lo_ + s;
    }
    return;
  }
  // Phase 2: narrow. Invariant: the probe at lo_ failed, the probe at hi_
  // passed, lo_ < hi_.
  const double w = hi_ - lo_;
  if (!(w > 0)) throw SearchError(name_ + ": internal: the bracket is empty");
  if (w <= tolerance_) {
    done_ = true;
    return;
  }
  // Illinois: an end kept by the last two probes has its margin halved, so
  // the secant root moves toward it.
  if (kept_hi_ >= 2) hi_weight_ *= 0.5;
  if (kept_lo_ >= 2) lo_weight_ *= 0.5;
  double x = 0.5 * (lo_ + hi_);
  const bool halving = width_two_ago_ > 0 && w > 0.5 * width_two_ago_;
  if (lo_margin_ && hi_margin_ && !halving) {
    const double ml = *lo_margin_ * lo_weight_, mh = *hi_margin_ * hi_weight_;
    if (ml < 0 && mh > 0) x = lo_ + w * (-ml) / (mh - ml);
  }
  // Never closer to an end than half the tolerance: every probe shrinks the
  // bracket, and a root next to an end is straddled at once.
  x = std::clamp(x, lo_ + 0.5 * tolerance_, hi_ - 0.5 * tolerance_);
  width_two_ago_ = width_one_ago_;
  width_one_ago_ = w;
  next_ = x;
}

}  // namespace tockchar::arcs
