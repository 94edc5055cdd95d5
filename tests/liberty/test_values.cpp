// Values, numbers and tables.
#include <gtest/gtest.h>

#include <cstdlib>

#include "liberty/ast.h"

using namespace uvix::liberty;

namespace {
double read_back(const std::string& t) { return std::strtod(t.c_str(), nullptr); }
}  // namespace

TEST(LibertyValue, NumShortestRoundTrip) {
  EXPECT_EQ(Value::num(0.1).text, "0.1");
  EXPECT_EQ(Value::num(1e-15).text, "1e-15");
  EXPECT_EQ(Value::num(0.0123).text, "0.0123");
  EXPECT_EQ(Value::num(1.8).text, "1.8");
  EXPECT_EQ(Value::num(25.0).text, "25");
  EXPECT_EQ(Value::num(-0.0020153).text, "-0.0020153");
  EXPECT_EQ(Value::num(0.0).text, "0");
  for (double x : {0.1, 1e-15, 0.1 + 0.2, 1.0 / 3.0, 2.0 / 3.0 * 1e-12, 123456789.123456789, -7.25e-7, 5e-324,
                   1.7976931348623157e308, 0.0023020000}) {
    Value v = Value::num(x);
    EXPECT_TRUE(v.is_number);
    EXPECT_FALSE(v.quoted);
    EXPECT_EQ(v.number, x);
    EXPECT_EQ(read_back(v.text), x) << v.text;
  }
}

TEST(LibertyValue, TextKeptOnRead) {
  Document d = parse_string("library(l) { capacitance : 0.0023020000; x : 1e-05; y : 1ns; z : \"0.5\"; }");
  const Value& c = d.library().find("capacitance")->args[0];
  EXPECT_EQ(c.text, "0.0023020000");
  EXPECT_TRUE(c.is_number);
  EXPECT_EQ(c.number, 0.002302);
  EXPECT_EQ(write(d).find("capacitance : 0.0023020000;") != std::string::npos, true);
  EXPECT_TRUE(d.library().find("x")->args[0].is_number);
  EXPECT_FALSE(d.library().find("y")->args[0].is_number);
  EXPECT_FALSE(d.library().find("z")->args[0].is_number);
  EXPECT_DOUBLE_EQ(d.library().attr_number("z"), 0.5);
}

TEST(LibertyValue, BareAndString) {
  Value b = Value::bare("-0.0020153000");
  EXPECT_TRUE(b.is_number);
  EXPECT_EQ(b.number, -0.0020153);
  EXPECT_FALSE(Value::bare("inf").is_number);
  EXPECT_FALSE(Value::bare("1pf").is_number);
  EXPECT_TRUE(Value::bare("+2").is_number);
  Value s = Value::string("1.0");
  EXPECT_TRUE(s.quoted);
  EXPECT_FALSE(s.is_number);
}

TEST(LibertyValue, Tables) {
  Node t = table_attr("values", {{0.1, 0.2}, {1e-15, -3}});
  ASSERT_EQ(t.args.size(), 2u);
  EXPECT_EQ(t.kind, Node::Kind::Complex);
  EXPECT_EQ(t.args[0].text, "0.1, 0.2");
  EXPECT_TRUE(t.args[0].quoted);
  EXPECT_EQ(table_rows(t), (std::vector<std::vector<double>>{{0.1, 0.2}, {1e-15, -3}}));
  Node i = index_attr("index_1", {0.01, 0.5});
  EXPECT_EQ(i.args.size(), 1u);
  EXPECT_EQ(table_list(i), (std::vector<double>{0.01, 0.5}));
  Node bad = Node::complex("values", {Value::string("1, x")});
  EXPECT_THROW(table_rows(bad), SemanticError);
}

TEST(LibertyValue, Builders) {
  Document d;
  Node& lib = d.top.emplace_back(Node::group("library", {Value::string("nokit_built")}));
  lib.add(Node::simple("nom_voltage", Value::num(1.8)));
  Node& cell = lib.add(Node::group("cell", {Value::string("c")}));
  cell.add(Node::simple("area", Value::num(3.7536)));
  cell.add(Node::group("leakage_power", {})).add(Node::simple("when", Value::string("!A")));
  Document back = parse_string(write(d));
  EXPECT_TRUE(compare(d, back).empty());
  EXPECT_EQ(back.library().find_group("cell", "c")->attr_number("area"), 3.7536);
  EXPECT_EQ(back.library().find_group("cell", "c")->find("leakage_power")->attr_text("when"), "!A");
  Document none;
  EXPECT_THROW(none.library(), SemanticError);
}
