// Reading the hand-written test cases: every construct, and the ways a file can be bad.
#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>

#include "liberty/ast.h"
#include "test_util.h"

using namespace uvix::liberty;

namespace {

// Expects parse_file to throw at exactly line:col.
void expect_error_at(const std::string& name, int line, int col) {
  try {
    parse_file(test_case(name));
    FAIL() << name << " parsed without error";
  } catch (const ParseError& e) {
    EXPECT_EQ(e.loc.file, test_case(name));
    EXPECT_EQ(e.loc.line, line) << e.what_line();
    EXPECT_EQ(e.loc.column, col) << e.what_line();
  }
}

void expect_string_error_at(const std::string& text, int line, int col) {
  try {
    parse_string(text);
    FAIL() << "parsed without error: " << text;
  } catch (const ParseError& e) {
    EXPECT_EQ(e.loc.line, line) << e.what_line();
    EXPECT_EQ(e.loc.column, col) << e.what_line();
  }
}

}  // namespace

TEST(LibertyParse, Constructs) {
  Document d = parse_file(test_case("constructs.lib"));
  const Node& lib = d.library();
  EXPECT_EQ(lib.group_name(), "nokit_constructs_tt");
  EXPECT_EQ(lib.loc.line, 2);
  EXPECT_EQ(lib.loc.column, 1);

  const Node* def = lib.find("define");
  ASSERT_NE(def, nullptr);
  EXPECT_EQ(def->kind, Node::Kind::Complex);
  ASSERT_EQ(def->args.size(), 3u);
  EXPECT_EQ(def->args[2].text, "string");
  EXPECT_FALSE(def->args[2].quoted);
  const Node* dg = lib.find("define_group");
  ASSERT_NE(dg, nullptr);
  EXPECT_EQ(dg->args.size(), 2u);

  EXPECT_EQ(lib.attr_text("delay_model"), "table_lookup");
  EXPECT_EQ(lib.attr_text("bus_naming_style"), "%s[%d]");
  EXPECT_EQ(lib.attr_text("voltage_unit"), "1V");
  EXPECT_FALSE(lib.find("voltage_unit")->args[0].is_number);
  EXPECT_EQ(lib.attr_text("current_unit"), "1mA");  // semicolon missing before the newline
  EXPECT_DOUBLE_EQ(lib.attr_number("default_max_transition"), 1e-05);
  EXPECT_DOUBLE_EQ(lib.attr_number("nom_voltage"), 1.5);
  EXPECT_DOUBLE_EQ(lib.attr_number("nom_temperature"), -12.5);
  EXPECT_EQ(lib.attr_text("default_wire_load_mode"), "top");
  EXPECT_THROW(lib.attr_number("delay_model"), SemanticError);
  EXPECT_THROW(lib.attr_number("no_such_attribute"), SemanticError);
  EXPECT_EQ(lib.attr_text("comment"), "a \"quoted\" word, a back\\slash and a continued string");

  const Node* clu = lib.find("capacitive_load_unit");
  ASSERT_NE(clu, nullptr);
  ASSERT_EQ(clu->args.size(), 2u);
  EXPECT_TRUE(clu->args[0].is_number);
  EXPECT_EQ(clu->args[0].text, "1.0000000000");
  EXPECT_EQ(clu->args[1].text, "pf");
  EXPECT_TRUE(clu->args[1].quoted);

  const Node* op = lib.find_group("operating_conditions", "nokit_op");
  ASSERT_NE(op, nullptr);
  EXPECT_EQ(op->attr_text("tree_type"), "balanced_tree");
  EXPECT_EQ(lib.find_group("wire_load", "Tiny")->groups("x").size(), 0u);
  const Node* ext = lib.find_group("g_extra", "x");
  ASSERT_NE(ext, nullptr);
  EXPECT_EQ(ext->attr_text("note"), "user group");  // semicolon missing before '}'

  const Node* cell = lib.find_group("cell", "nokit_nand2_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->groups("leakage_power").size(), 2u);
  EXPECT_EQ(cell->groups("leakage_power")[1]->attr_text("when"), "!A&!B");
  EXPECT_EQ(cell->groups("pg_pin").size(), 2u);
  EXPECT_EQ(cell->find("cell_leakage_power")->args[0].text, "0.0023020000");
  const Node* y = cell->find_group("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->attr_text("function"), "!(A&B)");
  EXPECT_EQ(y->attr_text("power_down_function"), "(!VPWR + VGND)");
  EXPECT_EQ(y->attr_text("max_capacitance"), "VDD * 0.5");
  EXPECT_EQ(y->groups("timing").size(), 2u);
  const Node* rise = y->groups("timing")[0]->find("cell_rise");
  ASSERT_NE(rise, nullptr);
  EXPECT_EQ(rise->group_name(), "del_2_3");
  auto rows = table_rows(*rise->find("values"));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[1], (std::vector<double>{0.031, 0.052, 0.073}));  // continuation inside the string
  EXPECT_EQ(table_list(*rise->find("index_2")), (std::vector<double>{0.0005, 0.005, 0.05}));
  EXPECT_EQ(y->groups("timing")[1]->find("cell_rise")->group_name(), "scalar");
  EXPECT_FALSE(y->groups("timing")[1]->find("cell_rise")->args[0].quoted);
  const Node* ip = y->find("internal_power");
  ASSERT_NE(ip, nullptr);
  EXPECT_EQ(table_rows(*ip->find("rise_power")->find("values"))[1][0], -0.0020153);
}

TEST(LibertyParse, SequentialAndNoiseConstructs) {
  Document d = parse_file(test_case("constructs.lib"));
  const Node& lib = d.library();
  EXPECT_EQ(lib.find_group("lu_table_template", "ccsn_pnlh")->attr_text("variable_4"), "time");
  EXPECT_EQ(lib.find_group("input_voltage", "GENERAL")->attr_number("vih"), 1.05);
  const Node* cell = lib.find_group("cell", "nokit_dfrtp_1");
  ASSERT_NE(cell, nullptr);
  const Node* ff = cell->find("ff");
  ASSERT_NE(ff, nullptr);
  ASSERT_EQ(ff->args.size(), 2u);
  EXPECT_EQ(ff->args[1].text, "IQ_N");
  const Node* st = cell->find("statetable");
  ASSERT_EQ(st->args.size(), 2u);
  EXPECT_EQ(st->args[0].text, "CLK GATE");
  EXPECT_EQ(st->attr_text("table"), "L L : - : L,L H : - : H,H - : - : N");
  const Node* stage = cell->find_group("pin", "CLK")->find("ccsn_first_stage");
  ASSERT_NE(stage, nullptr);
  auto dc = table_rows(*stage->find("dc_current")->find("values"));
  ASSERT_EQ(dc.size(), 3u);
  EXPECT_EQ(dc[0][0], 1.25);
  EXPECT_EQ(stage->find("output_voltage_fall")->groups("vector").size(), 2u);
  const Node* pn = stage->find("propagated_noise_high")->find("vector");
  EXPECT_EQ(table_list(*pn->find("index_4")), (std::vector<double>{0.45, 0.55, 0.71}));
  EXPECT_EQ(cell->find("test_cell")->find_group("pin", "D")->attr_text("signal_type"), "test_scan_in");
}

TEST(LibertyParse, ConstructsRoundTrip) {
  Document a = parse_file(test_case("constructs.lib"));
  std::string text = write(a);
  Document b = parse_string(text, "written");
  CompareCounts c;
  auto diffs = compare(a, b, &c);
  EXPECT_TRUE(diffs.empty()) << dump(diffs);
  EXPECT_GT(c.groups, 10);
  EXPECT_GT(c.attributes, 40);
  EXPECT_GT(c.table_entries, 20);
  // Written twice, the text is stable.
  EXPECT_EQ(write(b), text);
}

TEST(LibertyParse, GarbledStrayBrace) { expect_error_at("garbled_brace.lib", 7, 1); }
TEST(LibertyParse, GarbledEmptyValue) { expect_error_at("garbled_attr.lib", 3, 16); }
TEST(LibertyParse, TruncatedInGroup) { expect_error_at("truncated.lib", 6, 1); }
TEST(LibertyParse, TruncatedInString) { expect_error_at("truncated_string.lib", 5, 25); }
TEST(LibertyParse, EmptyFile) { expect_error_at("empty.lib", 1, 1); }

// Garbled numbers and NUL bytes (design review T5)
TEST(LibertyParse, GarbledTableEntry) { expect_error_at("garbled_entry.lib", 10, 38); }
TEST(LibertyParse, GarbledNulInBareToken) { expect_error_at("garbled_nul.lib", 5, 15); }

TEST(LibertyParse, GarbledEntriesAtTheirPosition) {
  using namespace std::string_literals;
  const std::string head = "library (x) {\n  cell (y) {\n";
  expect_string_error_at(head + "    values (\"1, 2, -A.09\");\n  }\n}\n", 3, 20);
  expect_string_error_at(head + "    index_1 (\"1\", \"x\");\n  }\n}\n", 3, 20);
  expect_string_error_at(head + "    index_12 (1, 0.5.5);\n  }\n}\n", 3, 18);
  expect_string_error_at(head + "    values (\"1, \\\n  2, nan\");\n  }\n}\n", 4, 6);
  expect_string_error_at(head + "    values (\"1,\n 2,\n inf\");\n  }\n}\n", 5, 2);
  expect_string_error_at(head + "    values (\"1, +-2\");\n  }\n}\n", 3, 17);
  expect_string_error_at(head + "    values (\"\\\"1, 2\");\n  }\n}\n", 3, 14);
  expect_string_error_at(head + "    values (\"1\\0, 2\");\n  }\n}\n", 3, 14);
  expect_string_error_at(head + "    values (\"1\", \"2\0\");\n  }\n}\n"s, 3, 20);
  expect_string_error_at(head + "    area : 1\0;\n  }\n}\n"s, 3, 13);
  expect_string_error_at(head + "    pin (A\0) { }\n  }\n}\n"s, 3, 11);
}

// Just inside the rule: every form of number reads, names outside values and index_N are text,
// and a NUL byte inside a comment is the comment's.
TEST(LibertyParse, EntriesInsideTheRule) {
  using namespace std::string_literals;
  Document d = parse_file(test_case("entries_inside_rule.lib"));
  const Node* rise = d.library().find_group("cell", "x")->find_group("pin", "Y")->find("timing")->find("cell_rise");
  EXPECT_EQ(table_list(*rise->find("index_1")), (std::vector<double>{-0.5, 1e-3, 2.0, 10.0}));
  EXPECT_EQ(table_list(*rise->find("index_2")), (std::vector<double>{0.001, 0.01}));
  EXPECT_EQ(table_rows(*rise->find("values")), (std::vector<std::vector<double>>{{0.0204, 0.0993}, {0.0412, 0.12}}));

  const std::string head = "library (x) {\n  cell (y) {\n";
  EXPECT_NO_THROW(parse_string(head + "    index_ (\"a\");\n    index_x (\"b\");\n    value (\"c\");\n  }\n}\n"));
  EXPECT_NO_THROW(parse_string(head + "    values : \"a\";\n    nan (values, inf);\n  }\n}\n"));
  EXPECT_NO_THROW(parse_string(head + "    index_1 (\" 1 ,2 \");\n  }\n}\n"));
  EXPECT_NO_THROW(parse_string(head + "    // a NUL \0 in a line comment\n  }\n}\n"s));
}

TEST(LibertyParse, MissingFile) {
  EXPECT_THROW(parse_file(test_case("no_such_file.lib")), ParseError);
}

TEST(LibertyParse, MoreBadText) {
  expect_string_error_at("/* only a comment */\n", 1, 1);
  expect_string_error_at("cell (x) { }\n", 1, 1);                          // no library group
  expect_string_error_at("library (x) {\n  a : 1 b : 2;\n}\n", 2, 11);  // a second colon in one statement
  expect_string_error_at("library (x) {\n  /* open comment\n}\n", 2, 3);
  expect_string_error_at("library (x) {\n  a(1, 2;\n}\n", 2, 9);
  expect_string_error_at("library (x) {\n  a : 1;\n}\n}\n", 4, 1);
  expect_string_error_at("library (x) {\n  \\ a : 1;\n}\n", 2, 3);
  expect_string_error_at("library (x) {\n  cell (y) \n  area : 1;\n}\n", 3, 3);  // group head without its body
}

TEST(LibertyParse, AttributeWithoutSemicolonBeforeBrace) {
  Document d = parse_file(test_case("no_semicolon_before_brace.lib"));
  const Node& lib = d.library();
  const Node* template_group = lib.find_group("lu_table_template", "del_1_2");
  ASSERT_NE(template_group, nullptr);
  const Node* index = template_group->find("index_1");
  ASSERT_NE(index, nullptr);
  EXPECT_EQ(index->kind, Node::Kind::Complex);
  EXPECT_EQ(table_list(*index), (std::vector<double>{0.01, 0.1}));

  const Node* cell = lib.find_group("cell", "nokit_buf_1");
  ASSERT_NE(cell, nullptr);
  const Node* a = cell->find_group("pin", "A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->children.size(), 2u);
  EXPECT_DOUBLE_EQ(a->attr_number("capacitance"), 0.002);
  EXPECT_EQ(cell->find_group("pin", "X")->attr_text("function"), "A");

  const Node* timing = cell->find_group("pin", "X")->find("timing");
  ASSERT_NE(timing, nullptr);
  const Node* rise = timing->find("cell_rise");
  ASSERT_NE(rise, nullptr);
  ASSERT_EQ(rise->children.size(), 2u);
  EXPECT_EQ(rise->children[1].kind, Node::Kind::Complex);
  EXPECT_EQ(table_rows(*rise->find("values")), (std::vector<std::vector<double>>{{1.345, 1.345}}));
  EXPECT_EQ(table_list(*timing->find("cell_fall")->find("values")), (std::vector<double>{1.5, 1.6}));
  EXPECT_EQ(table_list(*timing->find("rise_transition")->find("values")), (std::vector<double>{0.25, 0.5}));
  EXPECT_EQ(table_list(*timing->find("fall_transition")->find("values")), (std::vector<double>{0.2, 0.4}));

  // Written back, every statement has its semicolon.
  std::string text = write(d);
  EXPECT_NE(text.find("values(\"1.345, 1.345\");\n"), std::string::npos) << text;
  EXPECT_NE(text.find("capacitance : 0.002;\n"), std::string::npos) << text;
  Document back = parse_string(text, "written");
  auto diffs = compare(d, back);
  EXPECT_TRUE(diffs.empty()) << dump(diffs);
  EXPECT_EQ(write(back), text);

  // Empty arguments, and a group head without its body, which OpenSTA also reads as an attribute.
  Document more = parse_string("library (x) {\n  g () { foo () }\n  cell (y) \n}\n");
  const Node* foo = more.library().find("g")->find("foo");
  ASSERT_NE(foo, nullptr);
  EXPECT_EQ(foo->kind, Node::Kind::Complex);
  EXPECT_TRUE(foo->args.empty());
  const Node* head = more.library().find("cell");
  ASSERT_NE(head, nullptr);
  EXPECT_EQ(head->kind, Node::Kind::Complex);
  EXPECT_EQ(head->loc.line, 3);
  EXPECT_EQ(head->loc.column, 3);

  // A newline already ends a simple attribute anywhere in a group.
  Document simple = parse_string("library (x) {\n  capacitance : 0.002\n  direction : input;\n}\n");
  EXPECT_DOUBLE_EQ(simple.library().attr_number("capacitance"), 0.002);
  EXPECT_EQ(simple.library().attr_text("direction"), "input");
}

TEST(LibertyParse, MissingSemicolonBetweenStatements) {
  expect_error_at("missing_semicolon.lib", 6, 9);
  expect_string_error_at("library (x) {\n  a (1) b (2) }\n", 2, 9);
  expect_string_error_at("library (x) {\n  a (\"1, 2\") c : 0.002;\n}\n", 2, 14);
  expect_string_error_at("library (x) { }\ndefine (a, b, c)\n", 3, 1);  // no "}" follows at the top
  expect_string_error_at("library (x) {\n  g () {\n    values (\"1\") }\n", 4, 1);
  expect_string_error_at("library (x) {\n  values (\"1\" \n}\n", 3, 1);
  expect_string_error_at("library (x) {\n  values (\"1\") , \n}\n", 2, 16);
  expect_string_error_at("library (x) {\n  area : \n}\n", 3, 1);
}

TEST(LibertyParse, LocationsAndBareTokens) {
  Document d = parse_string("library(l){\n\tpin(D[3:0]) { x : a/b ; }\n  bus_type : D[0:3];\n}\n");
  const Node& lib = d.library();
  const Node* p = lib.find("pin");
  ASSERT_NE(p, nullptr);
  EXPECT_EQ(p->group_name(), "D[3:0]");
  EXPECT_EQ(p->loc.line, 2);
  EXPECT_EQ(p->loc.column, 2);
  EXPECT_EQ(p->attr_text("x"), "a/b");
  EXPECT_EQ(lib.attr_text("bus_type"), "D[0:3]");
}

TEST(LibertyParse, WriterLayout) {
  Document d = parse_string(
      "library(l){ cell(c){ area:1.50; t(1,\"pf\"); g(){ values(\"1, 2\", \"3, 4\"); index_1(\"1, 2\"); } } }");
  EXPECT_EQ(write(d),
            "library (l) {\n"
            "\n"
            "    cell (c) {\n"
            "        area : 1.50;\n"
            "        t(1, \"pf\");\n"
            "        g () {\n"
            "            values(\"1, 2\", \\\n"
            "                \"3, 4\");\n"
            "            index_1(\"1, 2\");\n"
            "        }\n"
            "    }\n"
            "}\n");
}

TEST(LibertyParse, WriteFileByRename) {
  Document d = parse_file(test_case("constructs.lib"));
  std::string path = ::testing::TempDir() + "uvix_liberty_write_file.lib";
  write_file(d, path);
  Document back = parse_file(path);
  EXPECT_TRUE(compare(d, back).empty());
  std::remove(path.c_str());
  EXPECT_THROW(write_file(d, "/nonexistent_dir/x.lib"), std::runtime_error);
}
