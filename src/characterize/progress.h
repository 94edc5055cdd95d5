// Progress of a worker's points on stderr, at most once each tenth of them.
#pragma once

#include <ostream>
#include <string>

namespace uvix::characterize {

class Progress {
 public:
  // what: e.g. "sky130_fd_sc_hd__inv_1 tt_025C_1v80"; total: the points to come, 0 or more
  Progress(std::ostream& out, std::string what, long total);

  // A worker counts its runs from zero; the next one's add to the last one's.
  void next_worker();
  // One point done; runs and cached are the current worker's counts so far
  void point(long runs, long cached);

  long done() const { return done_; }
  long lines() const { return lines_; }

 private:
  std::ostream& out_;
  std::string what_;
  long total_, done_ = 0, tenths_shown_ = 0, lines_ = 0;
  long runs_base_ = 0, cached_base_ = 0, runs_ = 0, cached_ = 0;
};

}  // namespace uvix::characterize
