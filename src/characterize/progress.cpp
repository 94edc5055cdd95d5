#include "characterize/progress.h"

#include <stdexcept>

namespace uvix::characterize {

Progress::Progress(std::ostream& out, std::string what, long total) : out_(out), what_(std::move(what)), total_(total) {
  if (total < 0) throw std::invalid_argument("progress of " + what_ + ": a count of points below zero");
}

void Progress::next_worker() {
  runs_base_ = runs_;
  cached_base_ = cached_;
}

void Progress::point(long runs, long cached) {
  if (done_ == total_) throw std::logic_error("progress of " + what_ + ": more points than the " + std::to_string(total_) + " planned");
  ++done_;
  runs_ = runs_base_ + runs;
  cached_ = cached_base_ + cached;

  long tenths = done_ * 10 / total_;
  if (tenths <= tenths_shown_) return;
  tenths_shown_ = tenths;
  ++lines_;
  out_ << "uvix: " << what_ << ": " << done_ << " of " << total_ << " points, " << runs_ << " ngspice runs, " << cached_
       << " from the cache" << std::endl;
}

}  // namespace uvix::characterize
