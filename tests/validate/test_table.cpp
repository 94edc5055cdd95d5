// Written tables read back and looked up, against bilinear values worked by hand.
#include <gtest/gtest.h>

#include <string>

#include "liberty/ast.h"
#include "paths.h"
#include "validate/table.h"

using namespace uvix;
using validate::BenchError;
using validate::Table;

namespace {

const std::string kCases = std::string(UVIX_CASES) + "/validate/";

const liberty::Node& timing_of(const liberty::Document& doc) {
  const liberty::Node* cell = doc.library().groups("cell").at(0);
  return *cell->find_group("pin", "Y")->find("timing");
}

const liberty::Node& power_of(const liberty::Document& doc) {
  const liberty::Node* cell = doc.library().groups("cell").at(0);
  return *cell->find_group("pin", "Y")->find("internal_power");
}

Table cell_rise_of(const liberty::Document& doc) {
  return validate::read_table(*timing_of(doc).find("cell_rise"), doc.library());
}

// One template and one cell_rise table in a library of their own.
liberty::Document library_with(const std::string& templ, const std::string& table) {
  std::string text = "library (variant) {\n" + templ +
                     "\ncell (c) {\npin (Y) {\ndirection : output;\ntiming () {\nrelated_pin : \"A\";\n" + table +
                     "\n}\n}\n}\n}\n";
  return liberty::parse_string(text, "variant");
}

const char* kTemplate = R"(lu_table_template ("del_3x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("0.01, 0.05, 0.2");
    index_2("0.001, 0.004, 0.016, 0.064");
})";

const char* kValues = R"(values("0.02, 0.035, 0.08, 0.26", "0.03, 0.047, 0.094, 0.276", "0.06, 0.081, 0.132, 0.32");)";

std::string table(const std::string& body, const std::string& templ = "del_3x4") {
  return "cell_rise (\"" + templ + "\") {\n" + body + "\n}";
}

const std::string kOwnIndex = "index_1(\"0.01, 0.05, 0.2\");\nindex_2(\"0.001, 0.004, 0.016, 0.064\");\n";

// The lookups of the 3 x 4 cell_rise table, each worked by hand below.
void expect_cell_rise_lookups(const Table& t) {
  // inner: slew 0.02 is 1/4 of 0.01..0.05, load 0.007 is 1/4 of 0.004..0.016
  // 0.5625*0.035 + 0.1875*0.080 + 0.1875*0.047 + 0.0625*0.094 = 0.049375
  EXPECT_NEAR(t.at(0.02, 0.007), 0.049375, 1e-12);

  // last slew interval: slew 0.11 is 0.4 of 0.05..0.2, load 0.00175 is 1/4 of 0.001..0.004
  // 0.45*0.030 + 0.15*0.047 + 0.30*0.060 + 0.10*0.081 = 0.04665
  EXPECT_NEAR(t.at(0.11, 0.00175), 0.04665, 1e-12);

  // last load interval: slew 0.04 is 3/4 of 0.01..0.05, load 0.04 is 1/2 of 0.016..0.064
  // 0.125*0.080 + 0.125*0.260 + 0.375*0.094 + 0.375*0.276 = 0.18125
  EXPECT_NEAR(t.at(0.04, 0.04), 0.18125, 1e-12);

  // last interval of both: slew 0.17 is 0.8 of 0.05..0.2, load 0.052 is 3/4 of 0.016..0.064
  // 0.05*0.094 + 0.15*0.276 + 0.20*0.132 + 0.60*0.320 = 0.2645
  EXPECT_NEAR(t.at(0.17, 0.052), 0.2645, 1e-12);

  // corners
  EXPECT_NEAR(t.at(0.01, 0.001), 0.02, 1e-12);
  EXPECT_NEAR(t.at(0.01, 0.064), 0.26, 1e-12);
  EXPECT_NEAR(t.at(0.2, 0.001), 0.06, 1e-12);
  EXPECT_NEAR(t.at(0.2, 0.064), 0.32, 1e-12);
}

}  // namespace

TEST(TableRead, IndexAndValuesByInputSlewAndLoad) {
  auto doc = liberty::parse_file(kCases + "table_3x4.lib");
  Table t = cell_rise_of(doc);
  EXPECT_EQ(t.name, "cell_rise");
  EXPECT_EQ(t.slews, (std::vector<double>{0.01, 0.05, 0.2}));
  EXPECT_EQ(t.loads, (std::vector<double>{0.001, 0.004, 0.016, 0.064}));
  ASSERT_EQ(t.values.size(), 3u);
  for (const auto& row : t.values) ASSERT_EQ(row.size(), 4u);
  EXPECT_EQ(t.values[0][3], 0.26);
  EXPECT_EQ(t.values[2][0], 0.06);
  EXPECT_EQ(t.values[1][2], 0.094);
}

TEST(TableLookup, OffGridInBothAxesMatchesHandCalculation) {
  auto doc = liberty::parse_file(kCases + "table_3x4.lib");
  expect_cell_rise_lookups(cell_rise_of(doc));
}

TEST(TableLookup, PowerTableMatchesHandCalculation) {
  auto doc = liberty::parse_file(kCases + "table_3x4.lib");
  Table t = validate::read_table(*power_of(doc).find("rise_power"), doc.library());
  EXPECT_EQ(t.name, "rise_power");

  // 0.5625*0.0052 + 0.1875*0.0055 + 0.1875*0.0051 + 0.0625*0.0056 = 0.0052625
  EXPECT_NEAR(t.at(0.02, 0.007), 0.0052625, 1e-14);

  // 0.05*0.0056 + 0.15*0.0063 + 0.20*0.0054 + 0.60*0.0066 = 0.006265
  EXPECT_NEAR(t.at(0.17, 0.052), 0.006265, 1e-14);

  EXPECT_NEAR(t.at(0.01, 0.001), 0.005, 1e-14);
  EXPECT_NEAR(t.at(0.2, 0.064), 0.0066, 1e-14);
}

TEST(TableRead, LoadFirstTemplateIsTransposed) {
  const char* load_first = R"(lu_table_template ("del_4x3") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1("0.001, 0.004, 0.016, 0.064");
    index_2("0.01, 0.05, 0.2");
})";
  std::string body =
      "index_1(\"0.001, 0.004, 0.016, 0.064\");\nindex_2(\"0.01, 0.05, 0.2\");\n"
      "values(\"0.02, 0.03, 0.06\", \"0.035, 0.047, 0.081\", \"0.08, 0.094, 0.132\", \"0.26, 0.276, 0.32\");";
  auto doc = library_with(load_first, table(body, "del_4x3"));
  Table t = cell_rise_of(doc);
  EXPECT_EQ(t.slews, (std::vector<double>{0.01, 0.05, 0.2}));
  EXPECT_EQ(t.loads, (std::vector<double>{0.001, 0.004, 0.016, 0.064}));
  ASSERT_EQ(t.values.size(), 3u);
  EXPECT_EQ(t.values[0], (std::vector<double>{0.02, 0.035, 0.08, 0.26}));
  EXPECT_EQ(t.values[2], (std::vector<double>{0.06, 0.081, 0.132, 0.32}));
  expect_cell_rise_lookups(t);

  // load-first without its own index
  auto bare = library_with(load_first, table(
      "values(\"0.02, 0.03, 0.06\", \"0.035, 0.047, 0.081\", \"0.08, 0.094, 0.132\", \"0.26, 0.276, 0.32\");",
      "del_4x3"));
  expect_cell_rise_lookups(cell_rise_of(bare));
}

// The writer's power template names the slew input_transition_time.
TEST(TableRead, PowerTemplateInputTransitionTime) {
  const char* power = R"(power_lut_template ("pwr_4x3") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1("0.001, 0.004, 0.016, 0.064");
    index_2("0.01, 0.05, 0.2");
})";
  auto doc = library_with(power, table(
      "values(\"0.02, 0.03, 0.06\", \"0.035, 0.047, 0.081\", \"0.08, 0.094, 0.132\", \"0.26, 0.276, 0.32\");",
      "pwr_4x3"));
  Table t = cell_rise_of(doc);
  EXPECT_EQ(t.slews, (std::vector<double>{0.01, 0.05, 0.2}));
  expect_cell_rise_lookups(t);
}

TEST(TableRead, IndexFromTheTemplateWhenTheTableHasNone) {
  auto doc = library_with(kTemplate, table(kValues));
  Table t = cell_rise_of(doc);
  EXPECT_EQ(t.slews, (std::vector<double>{0.01, 0.05, 0.2}));
  EXPECT_EQ(t.loads, (std::vector<double>{0.001, 0.004, 0.016, 0.064}));
  expect_cell_rise_lookups(t);
}

TEST(TableRead, OwnIndexTakesPrecedenceOverTheTemplate) {
  const char* placeholder = R"(lu_table_template ("del_3x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3");
    index_2("1, 2, 3, 4");
})";
  auto doc = library_with(placeholder, table(kOwnIndex + kValues));
  Table t = cell_rise_of(doc);
  EXPECT_EQ(t.slews, (std::vector<double>{0.01, 0.05, 0.2}));
  EXPECT_EQ(t.loads, (std::vector<double>{0.001, 0.004, 0.016, 0.064}));
  expect_cell_rise_lookups(t);
  EXPECT_FALSE(t.contains(2, 2));
}

TEST(TableLookup, JustOutsideEitherAxisThrows) {
  auto doc = liberty::parse_file(kCases + "table_3x4.lib");
  Table t = cell_rise_of(doc);

  EXPECT_THROW(t.at(0.0099, 0.007), BenchError);
  EXPECT_THROW(t.at(0.2001, 0.007), BenchError);
  EXPECT_THROW(t.at(0.02, 0.00099), BenchError);
  EXPECT_THROW(t.at(0.02, 0.0641), BenchError);
  EXPECT_FALSE(t.contains(0.0099, 0.007));
  EXPECT_FALSE(t.contains(0.2001, 0.007));
  EXPECT_FALSE(t.contains(0.02, 0.00099));
  EXPECT_FALSE(t.contains(0.02, 0.0641));

  EXPECT_TRUE(t.contains(0.01, 0.001));
  EXPECT_TRUE(t.contains(0.01, 0.064));
  EXPECT_TRUE(t.contains(0.2, 0.001));
  EXPECT_TRUE(t.contains(0.2, 0.064));
  EXPECT_TRUE(t.contains(0.02, 0.007));
}

TEST(TableRead, GarbledTableThrows) {
  // The reader refuses each of these faults as text, so the bench meets them in a tree changed in code.
  const std::string good = table(kOwnIndex + kValues);
  auto cell_rise_in = [](liberty::Document& d) -> liberty::Node& {
    return *d.library().find_group("cell", "c")->find_group("pin", "Y")->find("timing")->find("cell_rise");
  };

  // two rows for three slews
  EXPECT_THROW(library_with(kTemplate, table(kOwnIndex + R"(values("0.02, 0.035, 0.08, 0.26", "0.03, 0.047, 0.094, 0.276");)")),
               liberty::ParseError);
  auto rows = library_with(kTemplate, good);
  cell_rise_in(rows).find("values")->args.pop_back();
  EXPECT_THROW(cell_rise_of(rows), BenchError);

  // a row of three loads
  EXPECT_THROW(library_with(kTemplate, table(kOwnIndex + R"(values("0.02, 0.035, 0.08, 0.26", "0.03, 0.047, 0.094", "0.06, 0.081, 0.132, 0.32");)")),
               liberty::ParseError);
  auto row = library_with(kTemplate, good);
  cell_rise_in(row).find("values")->args[1] = liberty::Value::string("0.03, 0.047, 0.094");
  EXPECT_THROW(cell_rise_of(row), BenchError);

  // slews out of order
  EXPECT_THROW(library_with(kTemplate, table("index_1(\"0.01, 0.2, 0.05\");\nindex_2(\"0.001, 0.004, 0.016, 0.064\");\n" +
                                             std::string(kValues))),
               liberty::ParseError);
  auto slews = library_with(kTemplate, good);
  *cell_rise_in(slews).find("index_1") = liberty::index_attr("index_1", {0.01, 0.2, 0.05});
  EXPECT_THROW(cell_rise_of(slews), BenchError);

  // loads repeated
  EXPECT_THROW(library_with(kTemplate, table("index_1(\"0.01, 0.05, 0.2\");\nindex_2(\"0.001, 0.004, 0.004, 0.064\");\n" +
                                             std::string(kValues))),
               liberty::ParseError);
  auto loads = library_with(kTemplate, good);
  *cell_rise_in(loads).find("index_2") = liberty::index_attr("index_2", {0.001, 0.004, 0.004, 0.064});
  EXPECT_THROW(cell_rise_of(loads), BenchError);

  // no such template
  auto missing = library_with(kTemplate, table(kOwnIndex + kValues, "del_9x9"));
  EXPECT_THROW(cell_rise_of(missing), BenchError);

  // no values
  auto empty = library_with(kTemplate, table(kOwnIndex));
  EXPECT_THROW(cell_rise_of(empty), BenchError);
}
