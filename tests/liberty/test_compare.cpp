// Semantic compare: each kind of change found at its path, from either side.
#include <gtest/gtest.h>

#include <map>

#include "liberty/ast.h"
#include "test_util.h"

using namespace uvix::liberty;

namespace {

const std::string kTable = "cell(c1)/pin(Y)/timing[related_pin=A]/cell_rise";

// path -> what, for compare(a, b); swapped is compare(b, a).
std::map<std::string, std::string> expected(bool swapped) {
  auto ab = [&](const std::string& a, const std::string& b) {
    return swapped ? "a=" + b + " b=" + a : "a=" + a + " b=" + b;
  };
  std::string in_b = swapped ? "missing in a" : "missing in b";
  std::string in_a = swapped ? "missing in b" : "missing in a";
  return {
      {"nom_voltage", ab("1.5", "1.6")},
      {"cell(c1)/cell_footprint", ab("c1", "c1x")},
      {"cell(c1)/pin(A)/capacitance", in_b},
      {"cell(c3)", in_b},
      {kTable + "/index_2", swapped ? "length a=4 b=3" : "length a=3 b=4"},
      {kTable + "/values[1][2]", ab("6", "6.5")},
      {kTable + "/values[2]", "row " + in_a},
  };
}

void check(const Document& a, const Document& b, bool swapped) {
  CompareCounts c;
  auto diffs = compare(a, b, &c);
  std::map<std::string, std::string> got;
  for (const auto& d : diffs) EXPECT_TRUE(got.emplace(d.path, d.what).second) << "twice: " << d.path;
  EXPECT_EQ(got, expected(swapped)) << dump(diffs);
  // library, c1, c2, two leakage_power, pin A, pin Y, timing, cell_rise: the moved c2 and the swapped
  // leakage_power groups are matched, not reported.
  EXPECT_EQ(c.groups, 9);
  EXPECT_EQ(c.table_entries, 2 + 3 + 6);
  EXPECT_GT(c.attributes, 10);
}

}  // namespace

TEST(LibertyCompare, EachKindAToB) {
  check(parse_file(test_case("cmp_a.lib")), parse_file(test_case("cmp_b.lib")), false);
}

TEST(LibertyCompare, EachKindBToA) {
  check(parse_file(test_case("cmp_b.lib")), parse_file(test_case("cmp_a.lib")), true);
}

TEST(LibertyCompare, SameFileNoDifference) {
  Document a = parse_file(test_case("cmp_a.lib"));
  CompareCounts c;
  EXPECT_TRUE(compare(a, a, &c).empty());
  EXPECT_EQ(c.groups, 10);
}

TEST(LibertyCompare, Tolerance) {
  Document a = parse_string("library(l) { x : 1.0; values(\"1, 2\", \"3, 4\"); }");
  Document b = parse_string("library(l) { x : 1.0000001; values(\"1, 2\", \"3, 4.0000004\"); }");
  EXPECT_EQ(compare(a, b).size(), 2u);
  EXPECT_TRUE(compare(a, b, nullptr, 1e-6).empty());
  auto d = compare(a, b);
  EXPECT_EQ(d[0].path, "x");
  EXPECT_EQ(d[1].path, "values[1][1]");
}

// A string of numbers under a tolerance: word by word, each number just inside or just past it, in both
// orders; a word that is not a number, or a missing word, is a difference whatever the tolerance.
TEST(LibertyCompare, ToleranceInAStringOfNumbers) {
  auto lib = [](const std::string& s) { return parse_string("library(l) { u : \"" + s + "\"; }"); };
  Document a = lib("Y rise drives 1.0 -2.0");
  Document inside = lib("Y rise drives 1.0000009 -2.0000019");
  Document past = lib("Y rise drives 1.0000011 -2.0");
  for (bool swap : {false, true}) {
    auto cmp = [&](const Document& x, const Document& y, double t) { return swap ? compare(y, x, nullptr, t) : compare(x, y, nullptr, t); };
    EXPECT_EQ(cmp(a, inside, 0).size(), 1u);
    EXPECT_TRUE(cmp(a, inside, 1e-6).empty());
    EXPECT_EQ(cmp(a, past, 1e-6).size(), 1u);
    EXPECT_EQ(cmp(a, lib("Y fall drives 1.0 -2.0"), 1e-6).size(), 1u);
    EXPECT_EQ(cmp(a, lib("Y rise drives 1.0"), 1e-6).size(), 1u);
    EXPECT_EQ(cmp(a, lib("Y rise drives 1.0 -2.0x"), 1e-6).size(), 1u);
  }
}

TEST(LibertyCompare, UnnamedGroupKeys) {
  // Two timing arcs from A differ only in timing_type, so the key takes it in as well.
  Document a = parse_string(
      "library(l) { cell(c) {\n"
      "  leakage_power() { when : \"!A\"; value : 1; }\n"
      "  leakage_power() { when : \"A\"; value : 2; }\n"
      "  pin(Q) {\n"
      "    timing() { related_pin : A; timing_type : setup_rising; x : 1; }\n"
      "    timing() { related_pin : A; timing_type : hold_rising; x : 1; }\n"
      "    timing() { related_pin : B; x : 1; }\n"
      "    timing() { related_pin : B; x : 1; }\n"
      "  }\n"
      "  voltage_map(VPWR, 1.8);\n"
      "  voltage_map(VGND, 0);\n"
      "} }\n");
  Document b = parse_string(
      "library(l) { cell(c) {\n"
      "  leakage_power() { when : \"A\"; value : 2; }\n"
      "  leakage_power() { when : \"!A\"; value : 3; }\n"
      "  voltage_map(VGND, 0);\n"
      "  voltage_map(VPWR, 1.9);\n"
      "  pin(Q) {\n"
      "    timing() { related_pin : A; timing_type : hold_rising; x : 2; }\n"
      "    timing() { related_pin : A; timing_type : setup_rising; x : 1; }\n"
      "    timing() { related_pin : B; x : 1; }\n"
      "    timing() { related_pin : B; x : 3; }\n"
      "  }\n"
      "} }\n");
  auto d = compare(a, b);
  std::map<std::string, std::string> got;
  for (const auto& x : d) got[x.path] = x.what;
  std::map<std::string, std::string> want = {
      {"cell(c)/leakage_power[when=!A]/value", "a=1 b=3"},
      {"cell(c)/pin(Q)/timing[related_pin=A,timing_type=hold_rising]/x", "a=1 b=2"},
      {"cell(c)/pin(Q)/timing[related_pin=B]#1/x", "a=1 b=3"},
      {"cell(c)/voltage_map(VPWR)[1]", "a=1.8 b=1.9"},
  };
  EXPECT_EQ(got, want) << dump(d);
}

TEST(LibertyCompare, LibraryNameAndKinds) {
  // A simple x and a complex x are different statements: each side's is missing on the other.
  Document a = parse_string("library(one) { x : 1; g(x) { } }");
  Document b = parse_string("library(two) { x(1); g(y) { } }");
  auto d = compare(a, b);
  std::vector<std::pair<std::string, std::string>> got;
  for (const auto& x : d) got.emplace_back(x.path, x.what);
  std::vector<std::pair<std::string, std::string>> want = {
      {"library", "names a=(one) b=(two)"}, {"x", "missing in b"}, {"g(x)", "missing in b"},
      {"x", "missing in a"},                {"g(y)", "missing in a"},
  };
  EXPECT_EQ(got, want) << dump(d);
}
