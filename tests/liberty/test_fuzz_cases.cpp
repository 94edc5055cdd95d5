// Inputs that once broke the round trip or ran it off the stack, each the smallest that shows it.
#include <gtest/gtest.h>

#include <string>

#include "liberty/ast.h"
#include "test_util.h"

using namespace uvix::liberty;

namespace {

// Read, written and read again: no difference, and the same text when written again.
void expect_round_trip(const std::string& text) {
  Document doc = parse_string(text, "case");
  std::string once = write(doc);
  Document back = parse_string(once, "written");
  EXPECT_EQ(dump(compare(doc, back)), "");
  EXPECT_EQ(write(back), once);
}

}  // namespace

// A NaN taken for a number never equals itself, so the file differed from its own copy.
TEST(LibertyFuzzCases, SignedNanIsAName) {
  EXPECT_FALSE(Value::bare("-nan").is_number);
  EXPECT_FALSE(Value::bare("-inf").is_number);
  EXPECT_FALSE(Value::bare("+nan").is_number);
  EXPECT_TRUE(Value::bare("-.5").is_number);
  expect_round_trip("library (x) {\n    a : -nan;\n    b(\"1, -nan\");\n}\n");
}

// Deep nesting ran the recursive compare off the stack, so the reader refuses it at the brace.
TEST(LibertyFuzzCases, NestingDepthIsBounded) {
  auto nested = [](int groups) {
    std::string t = "library(x){";
    for (int i = 0; i < groups; ++i) t += "g(){";
    return t + std::string(groups + 1, '}');
  };
  expect_round_trip(nested(99));
  try {
    parse_string(nested(100), "case");
    FAIL() << "101 levels read without error";
  } catch (const ParseError& e) {
    EXPECT_EQ(e.loc.line, 1) << e.what_line();
    EXPECT_EQ(e.loc.column, 411) << e.what_line();
  }
}

// Repeated names were told apart by appending #0, #1 to the key, which a real name can equal.
TEST(LibertyFuzzCases, OccurrenceNeverMeetsAName) {
  const std::string text = "library (x) { x : 1; x : 2; x#0 : 3; }";
  expect_round_trip(text);
  Document a = parse_string(text, "a");
  Document b = parse_string("library (x) { x : 1; x : 2; x#0 : 4; }", "b");
  auto diffs = compare(a, b);
  ASSERT_EQ(diffs.size(), 1u) << dump(diffs);
  EXPECT_EQ(diffs[0].what, "a=3 b=4");
}
