// The text histogram of the reports: buckets, edges, the outside counts.
#include <gtest/gtest.h>

#include "cli/report.h"

using uvix::cli::histogram;

namespace {
// The count printed on the line that starts a bucket at `from`.
int count_at(const std::string& h, const std::string& label) {
  auto at = h.find(label);
  if (at == std::string::npos) return -1;
  auto bar = h.find('|', at);
  return std::stoi(h.substr(bar + 1));
}
}  // namespace

TEST(Histogram, EdgesBelongToTheUpperBucketAndOutsideIsCounted) {
  std::string h = histogram({0.0, 0.05, 0.1, 0.2999, 0.3, -0.01}, 0.0, 0.3, 3, "");
  EXPECT_EQ(count_at(h, "     0 to    0.1"), 2);  // 0 and 0.05
  EXPECT_EQ(count_at(h, "   0.1 to    0.2"), 1);  // 0.1 starts the second bucket
  EXPECT_EQ(count_at(h, "   0.2 to    0.3"), 1);  // 0.2999
  EXPECT_EQ(count_at(h, "below"), 1);
  EXPECT_EQ(count_at(h, "at or above"), 1);       // 0.3 itself
}

TEST(Histogram, OrderDoesNotMatter) {
  EXPECT_EQ(histogram({0.25, 0.05}, 0.0, 0.3, 3, ""), histogram({0.05, 0.25}, 0.0, 0.3, 3, ""));
}

TEST(Histogram, NoRangeFails) {
  EXPECT_THROW(histogram({1.0}, 1.0, 1.0, 3, ""), std::runtime_error);
  EXPECT_THROW(histogram({1.0}, 0.0, 1.0, 0, ""), std::runtime_error);
}

TEST(Histogram, CountsBehindTextAndPictureAreOne) {
  auto n = uvix::cli::bucket_counts({0.0, 0.1, 0.3, -0.1, 0.2999}, 0.0, 0.3, 3);
  ASSERT_EQ(n.size(), 5u);
  EXPECT_EQ(n, (std::vector<int>{1, 1, 1, 1, 1}));  // below, three buckets, at or above
}
