// Tables against their index: each rule just inside and just past, in the reader and the operations.
#include <gtest/gtest.h>

#include "liberty/ast.h"
#include "liberty/ops.h"
#include "test_util.h"

using namespace uvix::liberty;

namespace {

// Templates on lines 2 to 20; the table group opens on line 22 and its body starts on line 23.
const std::string kHead =
    "library (nokit_tables) {\n"
    "  lu_table_template (del_2_3) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"0.01, 0.5\");\n"
    "    index_2 (\"0.001, 0.01, 0.1\");\n"
    "  }\n"
    "  power_lut_template (del_2_3) {\n"
    "    variable_1 : input_transition_time;\n"
    "    index_1 (\"0.01, 0.1, 0.5, 1.5\");\n"
    "  }\n"
    "  lu_table_template (con_3) {\n"
    "    variable_1 : related_pin_transition;\n"
    "    index_1 (\"0.01, 0.1, 0.5\");\n"
    "  }\n"
    "  lu_table_template (ovrf) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    variable_3 : time;\n"
    "  }\n"
    "  cell (c) {\n";

std::string table(const std::string& group, const std::string& body) {
  return kHead + "    " + group + " {\n" + body + "    }\n  }\n}\n";
}

// "" when the text reads, else "line:col: message".
std::string refusal(const std::string& text) {
  try {
    parse_string(text, "case");
    return "";
  } catch (const ParseError& e) {
    return std::to_string(e.loc.line) + ":" + std::to_string(e.loc.column) + ": " +
           std::string(e.what()).substr(e.what_line().find(": ") + 2);
  }
}

const std::string kIndex = "      index_1 (\"0.01, 0.5\");\n      index_2 (\"0.001, 0.01, 0.1\");\n";

void expect_file_refused(const std::string& name, int line, int column, const std::string& message) {
  try {
    parse_file(test_case("tables/" + name));
    FAIL() << name << " read without error";
  } catch (const ParseError& e) {
    EXPECT_EQ(e.what_line(), test_case("tables/" + name) + ":" + std::to_string(line) + ":" +
                                 std::to_string(column) + ": " + message);
  }
}

}  // namespace

TEST(LibertyTables, RowLengthFollowsTheLastIndex) {
  EXPECT_EQ(refusal(table("cell_rise (del_2_3)", kIndex + "      values (\"1, 2, 3\", \"4, 5, 6\");\n")), "");
  EXPECT_EQ(refusal(table("cell_rise (del_2_3)", kIndex + "      values (\"1, 2, 3\", \"4, 5\");\n")),
            "25:26: values[1] has 2 entries; index_2 has 3");
  EXPECT_EQ(refusal(table("cell_rise (del_2_3)", kIndex + "      values (\"1, 2, 3, 4\", \"4, 5, 6\");\n")),
            "25:15: values[0] has 4 entries; index_2 has 3");
}

TEST(LibertyTables, RowCountFollowsTheOtherIndexes) {
  EXPECT_EQ(refusal(table("cell_rise (del_2_3)", kIndex + "      values (\"1, 2, 3\");\n")),
            "25:7: values has 1 row; index_1 has 2");
  EXPECT_EQ(refusal(table("cell_rise (del_2_3)", kIndex + "      values (\"1, 2, 3\", \"1, 2, 3\", \"1, 2, 3\");\n")),
            "25:7: values has 3 rows; index_1 has 2");

  // Three axes: a row for each pair of index_1 and index_2 points.
  const std::string three = "      index_1 (\"0.01, 0.1\");\n      index_2 (\"0.001\");\n      index_3 (\"1, 2, 3\");\n";
  EXPECT_EQ(refusal(table("vector (ovrf)", three + "      values (\"1, 2, 3\", \"4, 5, 6\");\n")), "");
  EXPECT_EQ(refusal(table("vector (ovrf)", three + "      values (\"1, 2, 3\");\n")),
            "26:7: values has 1 row; index_1 to index_2 make 2");
}

TEST(LibertyTables, IndexRisesStrictly) {
  auto with_index_1 = [](const std::string& list) {
    return table("cell_rise (del_2_3)", "      index_1 (" + list + ");\n      values (\"1, 2, 3\", \"4, 5, 6\");\n");
  };
  EXPECT_EQ(refusal(with_index_1("\"0.01, 0.010001\"")), "");
  EXPECT_EQ(refusal(with_index_1("\"0.01, 0.01\"")),
            "23:16: index_1 does not rise strictly: index_1[1] = 0.01 follows index_1[0] = 0.01");
  EXPECT_EQ(refusal(with_index_1("\"0.5, 0.01\"")),
            "23:16: index_1 does not rise strictly: index_1[1] = 0.01 follows index_1[0] = 0.5");
  // An index of several lists is one index, as OpenSTA joins them.
  EXPECT_EQ(refusal(with_index_1("\"0.01\", \"0.5\"")), "");
  EXPECT_EQ(refusal(with_index_1("\"0.01\", \"1e-2\"")),
            "23:24: index_1 does not rise strictly: index_1[1] = 1e-2 follows index_1[0] = 0.01");
  EXPECT_EQ(refusal(with_index_1("\"\"")), "23:16: index_1 has no entry");

  // In a template, and in a group that is no table.
  std::string bad_template = kHead + "  }\n}\n";
  bad_template.replace(bad_template.find("0.001, 0.01, 0.1"), 16, "0.001, 0.1, 0.01");
  EXPECT_EQ(refusal(bad_template), "6:14: index_2 does not rise strictly: index_2[2] = 0.01 follows index_2[1] = 0.1");
  EXPECT_EQ(refusal(kHead + "    index_1 (\"2, 1\");\n  }\n}\n"),
            "22:14: index_1 does not rise strictly: index_1[1] = 1 follows index_1[0] = 2");
}

TEST(LibertyTables, TemplateGivesTheIndex) {
  EXPECT_EQ(refusal(table("cell_fall (del_2_3)", "      values (\"1, 2, 3\", \"4, 5, 6\");\n")), "");
  EXPECT_EQ(refusal(table("cell_fall (del_2_3)", "      values (\"1, 2, 3\", \"4, 5\");\n")),
            "23:26: values[1] has 2 entries; index_2 of template del_2_3 has 3");
  EXPECT_EQ(refusal(table("cell_fall (del_2_3)", "      values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n")),
            "23:7: values has 3 rows; index_1 of template del_2_3 has 2");

  // The table's own index_2 stands for the template's.
  const std::string own_2 = "      index_2 (\"0.001, 0.01, 0.1, 1\");\n";
  EXPECT_EQ(refusal(table("cell_fall (del_2_3)", own_2 + "      values (\"1, 2, 3, 4\", \"5, 6, 7, 8\");\n")), "");
  EXPECT_EQ(refusal(table("cell_fall (del_2_3)", own_2 + "      values (\"1, 2, 3\", \"4, 5, 6\");\n")),
            "24:15: values[0] has 3 entries; index_2 has 4");

  // An axis with an index nowhere, and an index beyond the template's variables.
  EXPECT_EQ(refusal(table("vector (ovrf)", "      index_1 (\"0.01\");\n      index_2 (\"0.001\");\n"
                                           "      values (\"1, 2, 3\");\n")),
            "22:5: no index_3 for variable_3 of template ovrf, in the table or the template");
  EXPECT_EQ(refusal(table("cell_fall (del_2_3)", "      index_3 (\"1, 2\");\n      values (\"1, 2, 3\", \"4, 5, 6\");\n")),
            "23:16: index_3 in a table of template del_2_3, which has 2 variables");
  EXPECT_EQ(refusal(table("cell_rise (del_2_3)", kIndex + "      index_1 (\"0.01, 0.5\");\n"
                                                          "      values (\"1, 2, 3\", \"4, 5, 6\");\n")),
            "25:16: index_1 is given twice");

  // A power table takes the power template of the same name: one axis of four points.
  EXPECT_EQ(refusal(table("rise_power (del_2_3)", "      values (\"1, 2, 3, 4\");\n")), "");
  EXPECT_EQ(refusal(table("cell_rise (del_2_3)", "      values (\"1, 2, 3, 4\");\n")),
            "23:7: values has 1 row; index_1 of template del_2_3 has 2");
}

TEST(LibertyTables, ScalarAndOneAxis) {
  EXPECT_EQ(refusal(table("cell_rise (scalar)", "      values (\"0.05\");\n")), "");
  EXPECT_EQ(refusal(table("cell_rise (scalar)", "      values (0);\n")), "");
  EXPECT_EQ(refusal(table("cell_rise (scalar)", "      values (\"0.05, 0.06\");\n")),
            "23:15: values has 2 entries; a table of template scalar holds one number");
  EXPECT_EQ(refusal(table("cell_rise (scalar)", "      values (\"0.05\", \"0.06\");\n")),
            "23:7: values has 2 rows; a table of template scalar has one");
  EXPECT_EQ(refusal(table("cell_rise (scalar)", "      index_1 (\"1\");\n      values (\"0.05\");\n")),
            "23:16: index_1 in a table of template scalar, which has 0 variables");

  EXPECT_EQ(refusal(table("rise_constraint (con_3)", "      values (\"1, 2, 3\");\n")), "");
  EXPECT_EQ(refusal(table("rise_constraint (con_3)", "      values (\"1, 2\");\n")),
            "23:15: values has 2 entries; index_1 of template con_3 has 3");
  EXPECT_EQ(refusal(table("rise_constraint (con_3)", "      values (\"1, 2, 3\", \"1, 2, 3\");\n")),
            "23:7: values has 2 rows; a table of one variable has one");
  EXPECT_EQ(refusal(table("rise_constraint (con_3)", "      index_1 (\"0.1, 0.2\");\n      values (\"1, 2\");\n")), "");
}

// A template the library lacks (a file cut to its cells) leaves the axes unknown.
TEST(LibertyTables, UnknownTemplateHoldsRowsAlike) {
  EXPECT_EQ(refusal(table("cell_rise (nokit_missing)", "      index_1 (\"1\");\n      values (\"1, 2\", \"3, 4\");\n")), "");
  EXPECT_EQ(refusal(table("cell_rise (nokit_missing)", "      values (\"1, 2\", \"3\");\n")),
            "23:23: values[1] has 1 entry; values[0] has 2");
  EXPECT_EQ(refusal(table("cell_rise ()", "      values (\"1, 2\", \"\");\n")), "23:23: values[1] has no entry");
  EXPECT_EQ(refusal(table("cell_rise (nokit_missing)", "      values ();\n")), "23:7: values has no row");
  EXPECT_EQ(refusal(table("cell_rise (nokit_missing)", "      index_2 (\"1, 1\");\n      values (\"1, 2\");\n")),
            "23:16: index_2 does not rise strictly: index_2[1] = 1 follows index_2[0] = 1");
}

// The reader and table_rows split a list by one rule: at every run of commas and blanks.
TEST(LibertyTables, OneEntryRuleForReaderAndAccessor) {
  for (const std::string list : {"1, 2, 3", "1 2 3", " 1 ,2 ,3 ", "1,2,3,", "1,,2, 3", "1\t2\n3", ",1 2,3"}) {
    Document d = parse_string(table("rise_constraint (con_3)", "      values (\"" + list + "\");\n"), "case");
    const Node& values = *d.library().find("cell")->find("rise_constraint")->find("values");
    EXPECT_EQ(table_rows(values), (std::vector<std::vector<double>>{{1, 2, 3}})) << list;
    EXPECT_EQ(table_rows(Node::complex("values", {Value::string(list)})), table_rows(values)) << list;
  }
  for (const std::string list : {"1, 2, x", "1; 2, 3", "1, 2 - 3", "1, 2,3;"}) {
    EXPECT_NE(refusal(table("rise_constraint (con_3)", "      values (\"" + list + "\");\n")), "") << list;
    EXPECT_THROW(table_rows(Node::complex("values", {Value::string(list)})), SemanticError) << list;
  }
  EXPECT_EQ(refusal(table("rise_constraint (con_3)", "      values (\"1, 2, 3 4\");\n")),
            "23:15: values has 4 entries; index_1 of template con_3 has 3");
}

TEST(LibertyTables, CaseFiles) {
  Document d = parse_file(test_case("tables/inside_rule.lib"));
  Document back = parse_string(write(d), "written");
  EXPECT_EQ(dump(compare(d, back)), "");

  expect_file_refused("short_row.lib", 28, 25, "values[1] has 2 entries; index_2 has 3");
  expect_file_refused("missing_row.lib", 27, 21, "values has 1 row; index_1 has 2");
  expect_file_refused("short_index.lib", 27, 28, "values[0] has 3 entries; index_2 has 2");
  expect_file_refused("unsorted_index.lib", 25, 29,
                      "index_1 does not rise strictly: index_1[1] = 0.01 follows index_1[0] = 0.01");
  expect_file_refused("template_row.lib", 32, 25, "values[1] has 2 entries; index_2 of template del_2_3 has 3");
  EXPECT_THROW(parse_file(test_case("tables/no_such_file.lib")), ParseError);
}

TEST(LibertyTables, EditsHeldToTheRules) {
  const std::string rise = "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise";
  auto input = [] { return parse_file(test_case("ops/in.lib")); };

  Document short_index = input();
  EXPECT_THROW(edit_set(short_index, rise + "/index_2", "(\"0.0005, 0.005\")"), OpError);
  Document same_length = input();
  EXPECT_NO_THROW(edit_set(same_length, rise + "/index_2", "(\"0.0005, 0.005, 0.06\")"));

  Document unsorted = input();
  EXPECT_THROW(edit_set(unsorted, rise + "/index_1[1]", "0.01"), OpError);
  Document sorted = input();
  EXPECT_NO_THROW(edit_set(sorted, rise + "/index_1[1]", "0.0100001"));

  // A value is read as a file is, so rows of two lengths are refused before they reach the table.
  Document short_row = input();
  EXPECT_THROW(edit_set(short_row, rise + "/values", "(\"1, 2, 3\", \"4, 5\")"), ParseError);
  Document short_rows = input();
  EXPECT_THROW(edit_set(short_rows, rise + "/values", "(\"1, 2\", \"4, 5\")"), OpError);
  Document added = input();
  EXPECT_THROW(edit_set(added, rise + "/index_3", "(\"1, 2\")"), OpError);

  // Without its own index_2 the table takes the template's, of the same length.
  Document own_dropped = input();
  EXPECT_NO_THROW(edit_delete(own_dropped, rise + "/index_2"));
  Document variable_dropped = input();
  EXPECT_THROW(edit_delete(variable_dropped, "lu_table_template(del_2_3)/variable_2"), OpError);
  try {
    Document d = input();
    edit_set(d, rise + "/values[1][2]", "0.07");
    edit_set(d, rise + "/index_2", "(\"0.0005, 0.005\")");
    FAIL() << "a short index_2 was set";
  } catch (const OpError& e) {
    EXPECT_EQ(std::string(e.what()), "set " + rise + "/index_2 leaves a bad table: " + test_case("ops/in.lib") +
                                         ":74:28: values[0] has 3 entries; index_2 has 2");
  }
}

// Operations split rows by the reader's rule: a row of blank-separated numbers stays two numbers.
TEST(LibertyTables, OperationsOnBlankSeparatedRows) {
  const std::string text = table("rise_power (del_2_3)", "      values (\"1 2\t3 4\");\n");
  Document d = parse_string(text, "case");
  auto counts = scale_factor(d, 2.0, {"rise_power"}, {});
  ASSERT_EQ(counts.size(), 1u);
  EXPECT_EQ(counts[0].numbers, 4);
  const std::string path = "cell(c)/rise_power/values";
  EXPECT_EQ(find_path(d.library(), path).args[0].text, "2, 4, 6, 8");

  Document e = parse_string(text, "case");
  EXPECT_EQ(edit_set(e, path + "[2]", "3.5"), "set " + path + "[2]: 3 -> 3.5");
  EXPECT_EQ(find_path(e.library(), path).args[0].text, "1, 2, 3.5, 4");

  Document commas = parse_string(table("rise_power (del_2_3)", "      values (\"1, 2, 3, 4\");\n"), "commas");
  EXPECT_EQ(dump(compare(parse_string(text, "case"), commas)), "");
}
