// The corner's section of a combined model library, read into its own lines.
#include <gtest/gtest.h>

#include <stdexcept>

#include "paths.h"
#include "spice/models.h"

using namespace uvix::spice;

namespace {
const std::string kLib = std::string(UVIX_CASES) + "/models/nokit.lib.spice";
}

TEST(ModelSection, LinesWithAbsoluteIncludesAndATrailingComment) {
  auto s = corner_section(kLib, "tt");
  ASSERT_EQ(s.size(), 2u);
  EXPECT_EQ(s[0], ".param corner_factor=1");
  EXPECT_EQ(s[1], ".include \"" + std::string(UVIX_CASES) + "/models/nokit_tt.spice\"");
  EXPECT_EQ(models_identity(s), models_identity(corner_section(kLib, "tt")));
}

TEST(ModelSection, AMissingSectionIncludeOrModelFails) {
  EXPECT_THROW(corner_section(kLib, "sf"), std::runtime_error);  // no such section
  EXPECT_THROW(corner_section(kLib, "ss"), std::runtime_error);  // includes a missing file
  EXPECT_THROW(corner_section(kLib, "ff"), std::runtime_error);  // includes no model file
  EXPECT_THROW(corner_section(kLib + ".nokit", "tt"), std::runtime_error);
}
