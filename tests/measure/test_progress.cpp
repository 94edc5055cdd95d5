// Progress lines: at most one a tenth of the points, counts carried across workers.
#include <gtest/gtest.h>

#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterize/progress.h"

using uvix::characterize::Progress;

namespace {

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) out.push_back(line);
  return out;
}

}  // namespace

TEST(Progress, OneLineEachTenth) {
  std::ostringstream out;
  Progress p(out, "inv_1 tt_025C_1v80", 144);
  for (long k = 1; k <= 144; ++k) p.point(k, 0);
  auto lines = lines_of(out.str());
  ASSERT_EQ(lines.size(), 10u);
  EXPECT_EQ(lines[0], "uvix: inv_1 tt_025C_1v80: 15 of 144 points, 15 ngspice runs, 0 from the cache");
  EXPECT_EQ(lines[9], "uvix: inv_1 tt_025C_1v80: 144 of 144 points, 144 ngspice runs, 0 from the cache");
}

// Just past a tenth prints, just short of it does not
TEST(Progress, TenthBoundary) {
  std::ostringstream out;
  Progress p(out, "c", 20);
  p.point(1, 0);
  EXPECT_EQ(p.lines(), 0);
  p.point(2, 0);
  EXPECT_EQ(p.lines(), 1);
  p.point(3, 0);
  EXPECT_EQ(p.lines(), 1);
}

// Fewer points than ten: one line a point, never more
TEST(Progress, FewPoints) {
  std::ostringstream out;
  Progress p(out, "c", 3);
  for (long k = 1; k <= 3; ++k) p.point(0, k);
  auto lines = lines_of(out.str());
  ASSERT_EQ(lines.size(), 3u);
  EXPECT_EQ(lines[2], "uvix: c: 3 of 3 points, 0 ngspice runs, 3 from the cache");
}

// A second worker's counts start from zero and add to the first one's
TEST(Progress, WorkersAdd) {
  std::ostringstream out;
  Progress p(out, "c", 2);
  p.point(5, 1);
  p.next_worker();
  p.point(2, 3);
  auto lines = lines_of(out.str());
  ASSERT_EQ(lines.size(), 2u);
  EXPECT_EQ(lines[1], "uvix: c: 2 of 2 points, 7 ngspice runs, 4 from the cache");
}

TEST(Progress, RefusesWrongCounts) {
  std::ostringstream out;
  EXPECT_THROW(Progress(out, "c", -1), std::invalid_argument);
  Progress none(out, "c", 0);
  EXPECT_THROW(none.point(1, 0), std::logic_error);
  Progress one(out, "c", 1);
  one.point(1, 0);
  EXPECT_THROW(one.point(2, 0), std::logic_error);
  EXPECT_EQ(one.done(), 1);
}
