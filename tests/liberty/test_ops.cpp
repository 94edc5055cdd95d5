// Edit by path, subset, merge, scale and the round trip, on the operation test case.
#include <gtest/gtest.h>

#include <cmath>

#include "liberty/ops.h"
#include "test_util.h"

using namespace uvix::liberty;

namespace {

Document ops_input() { return parse_file(test_case("ops/in.lib")); }

const Node& inv_y(const Document& d) {
  return *d.library().find_group("cell", "nokit_inv_1")->find_group("pin", "Y");
}

std::string entry(const Node& table_group, size_t row, size_t col) {
  const Node* v = table_group.find("values");
  std::string text = v->args.at(row).text;
  std::vector<std::string> items;
  std::string cur;
  for (char c : text + ",") {
    if (c == ',') {
      items.push_back(cur);
      cur.clear();
    } else if (c != ' ') {
      cur += c;
    }
  }
  return items.at(col);
}

}  // namespace

TEST(LibertyPath, NamesKeysAndOccurrences) {
  Document d = ops_input();
  Node& lib = d.library();
  EXPECT_EQ(find_path(lib, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise").name, "cell_rise");
  EXPECT_EQ(find_path(lib, "cell(nokit_nand2_1)/pin(Y)/timing[related_pin=B]/cell_fall/values").args.size(), 2u);
  EXPECT_EQ(find_path(lib, "cell(nokit_nand2_1)/pin(Y)/timing#1/related_pin").args[0].text, "B");
  EXPECT_EQ(find_path(lib, "voltage_map(VGND)").args[1].text, "0.0000000000");
  EXPECT_EQ(find_path(lib, "lu_table_template(del_2_3)/variable_1").args[0].text, "input_net_transition");
  // Two timing groups: ambiguous without a key or #N.
  EXPECT_THROW(find_path(lib, "cell(nokit_nand2_1)/pin(Y)/timing"), OpError);
  EXPECT_THROW(find_path(lib, "cell(nokit_nand2_1)/pin(Y)/timing#2"), OpError);
  EXPECT_THROW(find_path(lib, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=B]"), OpError);
  EXPECT_THROW(find_path(lib, "cell(nokit_inv_1)/area/x"), OpError);  // through an attribute
  for (const char* bad : {"", "cell(nokit_inv_1", "cell(nokit_inv_1)/pin[x]", "cell(x)[1]/area", "/area", "area#x"})
    EXPECT_THROW(find_path(lib, bad), OpError) << bad;
}

TEST(LibertyEdit, OneTableEntryAndNothingElse) {
  Document d = ops_input();
  std::string said = edit_set(d, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[1][2]", "0.099");
  EXPECT_EQ(said, "set cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[1][2]: 0.0730000000 -> 0.099");
  const Node* rise = inv_y(d).find("timing")->find("cell_rise");
  EXPECT_EQ(rise->find("values")->args[1].text, "0.0310000000, 0.0520000000, 0.099");
  EXPECT_EQ(rise->find("values")->args[0].text, "0.0210000000, 0.0420000000, 0.0630000000");
  // A one-row table takes one index; a two-row table needs two.
  edit_set(d, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[1]", "0.6");
  EXPECT_EQ(rise->find("index_1")->args[0].text, "0.0100000000, 0.6");
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[1]", "1"), OpError);
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[0][3]", "1"), OpError);
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[0][0]", "fast"), OpError);
}

TEST(LibertyEdit, ValuesReadByTheGrammar) {
  Document d = ops_input();
  edit_set(d, "cell(nokit_inv_1)/pin(Y)/function", "\"(!A) & B\"");
  EXPECT_EQ(inv_y(d).attr_text("function"), "(!A) & B");
  EXPECT_TRUE(inv_y(d).find("function")->args[0].quoted);
  edit_set(d, "cell(nokit_inv_1)/pin(A)/rise_capacitance_range", "(0.001, 0.002)");
  EXPECT_EQ(d.library().find_group("cell", "nokit_inv_1")->find_group("pin", "A")->find("rise_capacitance_range")->args[1].text,
            "0.002");
  // A value must read as one statement of the attribute's own kind.
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/area", "1; dont_use : true"), OpError);
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/area", "(1, 2)"), OpError);
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/pin(A)/rise_capacitance_range", "0.5"), OpError);
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/area", "\"open"), ParseError);
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/pin(Y)", "1"), OpError);  // a group
}

TEST(LibertyEdit, MissingPathsFail) {
  Document d = ops_input();
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_9)/area", "1"), OpError);
  EXPECT_THROW(edit_delete(d, "cell(nokit_inv_1)/pin(A)/max_transition"), OpError);
  EXPECT_THROW(edit_delete(d, "cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[0][0]"), OpError);
  // A new attribute is added only below an existing group.
  EXPECT_EQ(edit_set(d, "cell(nokit_inv_1)/dont_touch", "true"), "added cell(nokit_inv_1)/dont_touch = true");
  EXPECT_THROW(edit_set(d, "cell(nokit_inv_1)/pin(Q)/dont_touch", "true"), OpError);
  EXPECT_EQ(edit_delete(d, "cell(nokit_inv_1)/dont_touch"), "deleted attribute cell(nokit_inv_1)/dont_touch");
  EXPECT_EQ(edit_delete(d, "cell(nokit_inv_2)"), "deleted group cell(nokit_inv_2)");
  EXPECT_EQ(d.library().groups("cell").size(), 2u);
}

TEST(LibertySubset, PatternsHeaderAndCells) {
  Document d = ops_input();
  auto kept = subset(d, {{"nokit_nand2_1", "nokit_inv_?"}, false, false});
  EXPECT_EQ(kept, (std::vector<std::string>{"nokit_inv_1", "nokit_inv_2", "nokit_nand2_1"}));

  Document h = ops_input();
  EXPECT_TRUE(subset(h, {{}, true, false}).empty());
  EXPECT_TRUE(h.library().groups("cell").empty());
  EXPECT_NE(h.library().find("lu_table_template"), nullptr);

  Document c = ops_input();
  subset(c, {{"nokit_inv_2"}, false, true});
  ASSERT_EQ(c.library().children.size(), 1u);
  EXPECT_EQ(c.library().children[0].group_name(), "nokit_inv_2");

  Document m = ops_input();
  EXPECT_THROW(subset(m, {{"nokit_inv_1", "nokit_xor2_1"}, false, false}), OpError);
  EXPECT_THROW(subset(m, {{}, false, false}), OpError);
  EXPECT_THROW(subset(m, {{"nokit_inv_1"}, true, false}), OpError);
}

TEST(LibertyMerge, DuplicatesAndHeaders) {
  Document header = ops_input();
  subset(header, {{}, true, false});
  Document inv = ops_input();
  subset(inv, {{"nokit_inv_*"}, false, false});
  inv.file = "inv.lib";
  Document nand = ops_input();
  subset(nand, {{"nokit_nand2_1"}, false, false});
  nand.file = "nand.lib";

  std::vector<std::string> log;
  Document all = merge(header, {&inv, &nand}, &log);
  EXPECT_EQ(log, (std::vector<std::string>{"nokit_inv_1 from inv.lib", "nokit_inv_2 from inv.lib",
                                           "nokit_nand2_1 from nand.lib"}));
  EXPECT_TRUE(compare(all, ops_input()).empty());

  // A duplicate is an error in either order of the files.
  try {
    merge(header, {&nand, &inv, &nand});
    FAIL() << "duplicate merged";
  } catch (const OpError& e) {
    EXPECT_EQ(std::string(e.what()), "nand.lib: cell nokit_nand2_1 is already merged from nand.lib");
  }
  Document inv1 = ops_input();
  subset(inv1, {{"nokit_inv_1"}, false, false});
  inv1.file = "inv1.lib";
  EXPECT_THROW(merge(header, {&inv1, &inv}), OpError);
  EXPECT_THROW(merge(header, {&inv, &inv1}), OpError);

  EXPECT_THROW(merge(inv, {&nand}), OpError);  // a header with cells
  edit_set(nand, "nom_voltage", "1.9");
  EXPECT_THROW(merge(header, {&inv, &nand}), OpError);
}

TEST(LibertyScale, CapacitanceUnitByHand) {
  Document d = ops_input();
  auto counts = scale_unit(d, "capacitive_load_unit", "1ff");
  EXPECT_EQ(counts.at(0).what, "capacitive_load_unit 1pf -> 1ff, numbers times 1e3");
  const Node& y = inv_y(d);
  // Hand check: -0.0020153 pJ at rise_power[1][0] is -2.0153 fJ; energy follows the capacitance unit.
  EXPECT_EQ(entry(*y.find("internal_power")->find("rise_power"), 1, 0), "-2.0153000");
  EXPECT_EQ(entry(*y.find("timing")->find("cell_rise"), 1, 0), "0.0310000000");  // time is unchanged
  EXPECT_EQ(y.find("timing")->find("cell_rise")->find("index_2")->args[0].text, "0.5000000, 5.0000000, 50.0000000");
  EXPECT_EQ(y.find("timing")->find("cell_rise")->find("index_1")->args[0].text, "0.0100000000, 0.5000000000");
  EXPECT_EQ(y.attr_text("max_capacitance"), "72.0000000");
  EXPECT_EQ(d.library().find_group("cell", "nokit_inv_1")->attr_text("cell_leakage_power"), "0.0016590000");
  EXPECT_EQ(d.library().find_group("wire_load", "Tiny")->attr_text("capacitance"), "1.42e-2");
  const Node* unit = d.library().find("capacitive_load_unit");
  EXPECT_EQ(unit->args[0].text, "1");
  EXPECT_EQ(unit->args[1].text, "ff");
  EXPECT_TRUE(unit->args[1].quoted);
}

TEST(LibertyScale, TimeAndLeakageUnits) {
  Document d = ops_input();
  scale_unit(d, "time_unit", "1ps");
  const Node& y = inv_y(d);
  EXPECT_EQ(entry(*y.find("timing")->find("cell_rise"), 0, 0), "21.0000000");
  EXPECT_EQ(y.find("timing")->find("cell_rise")->find("index_1")->args[0].text, "10.0000000, 500.0000000");
  EXPECT_EQ(y.find("internal_power")->find("rise_power")->find("index_1")->args[0].text, "10.0000000, 500.0000000");
  EXPECT_EQ(entry(*y.find("internal_power")->find("rise_power"), 0, 0), "0.0011000000");
  EXPECT_EQ(y.attr_text("max_transition"), "1500.0000000");
  EXPECT_EQ(d.library().attr_text("time_unit"), "1ps");

  Document l = ops_input();
  scale_unit(l, "leakage_power_unit", "100pW");
  const Node* inv = l.library().find_group("cell", "nokit_inv_1");
  // 0.001659 nW is 1.659 pW, 0.01659 in units of 100 pW.
  EXPECT_EQ(inv->attr_text("cell_leakage_power"), "0.016590000");
  EXPECT_EQ(inv->groups("leakage_power")[0]->attr_text("value"), "0.012300000");
}

TEST(LibertyScale, UnitLimits) {
  // capacitive_load_unit's number is 1, 10 or 100.
  for (const char* ok : {"1ff", "10ff", "100ff", "1pf", "1FF"}) {
    Document d = ops_input();
    EXPECT_NO_THROW(scale_unit(d, "capacitive_load_unit", ok)) << ok;
  }
  for (const char* bad : {"1000ff", "1xf", "ff1", "1f", "", "1nf2"}) {
    Document d = ops_input();
    EXPECT_THROW(scale_unit(d, "capacitive_load_unit", bad), OpError) << bad;
  }
  Document ten = ops_input();
  scale_unit(ten, "capacitive_load_unit", "10ff");
  EXPECT_EQ(ten.library().find_group("cell", "nokit_inv_2")->find_group("pin", "A")->attr_text("capacitance"),
            "0.45000000");
  Document v = ops_input();
  EXPECT_THROW(scale_unit(v, "voltage_unit", "1mV"), OpError);
}

TEST(LibertyScale, NumbersOfUnknownUnitFail) {
  Document d = ops_input();
  edit_set(d, "cell(nokit_inv_1)/pin(A)/nokit_charge", "0.5");
  EXPECT_THROW(scale_unit(d, "capacitive_load_unit", "1ff"), OpError);

  // define'd as a string: left alone, whatever it looks like.
  Document s = ops_input();
  edit_set(s, "cell(nokit_nand2_1)/pin(Y)/timing[related_pin=A]/sim_opt", "5");
  EXPECT_NO_THROW(scale_unit(s, "time_unit", "1ps"));
  EXPECT_EQ(find_path(s.library(), "cell(nokit_nand2_1)/pin(Y)/timing[related_pin=A]/sim_opt").args[0].text, "5");

  Document t = parse_string(
      "library(l) { time_unit : 1ns; cell(c) { pin(Y) { timing() { cell_rise() { index_1(\"1\"); values(\"1\"); } } } } }");
  EXPECT_THROW(scale_unit(t, "time_unit", "1ps"), OpError);  // no template, so no variable_1

  Document g = parse_string(
      "library(l) { capacitive_load_unit(1, pf); cell(c) { pin(Y) { nokit_table(\"scalar\") { values(\"1\"); } } } }");
  EXPECT_THROW(scale_unit(g, "capacitive_load_unit", "1ff"), OpError);
  Document m = parse_string(
      "library(l) { capacitive_load_unit(1, pf); cell(c) { pin(Y) { timing() { cell_rise(nokit_t) { "
      "index_1(\"1\"); values(\"1\"); } } } } }");
  EXPECT_THROW(scale_unit(m, "capacitive_load_unit", "1ff"), OpError);  // no such template

  Document e = parse_file(test_case("constructs.lib"));
  EXPECT_THROW(scale_unit(e, "capacitive_load_unit", "1ff"), OpError);  // max_capacitance : VDD * 0.5
}

TEST(LibertyScale, FactorOnNamedTablesAndAttributes) {
  Document d = ops_input();
  auto counts = scale_factor(d, 0.5, {"rise_power"}, {"cell_leakage_power"});
  ASSERT_EQ(counts.size(), 2u);
  EXPECT_EQ(counts[0].what, "values of rise_power");
  EXPECT_EQ(counts[0].numbers, 6);
  EXPECT_EQ(counts[1].numbers, 3);
  EXPECT_EQ(entry(*inv_y(d).find("internal_power")->find("rise_power"), 1, 0), "-0.00100765");
  EXPECT_EQ(entry(*inv_y(d).find("internal_power")->find("fall_power"), 1, 0), "0.0031000000");
  EXPECT_EQ(inv_y(d).find("internal_power")->find("rise_power")->find("index_2")->args[0].text,
            "0.0005000000, 0.0050000000, 0.0500000000");

  Document n = ops_input();
  EXPECT_THROW(scale_factor(n, 2, {"cell_degradation"}, {}), OpError);
  EXPECT_THROW(scale_factor(n, 2, {}, {"nokit_area"}), OpError);
  EXPECT_THROW(scale_factor(n, 2, {}, {"function"}), OpError);  // not a number
  EXPECT_THROW(scale_factor(n, 2, {}, {}), OpError);
  EXPECT_THROW(scale_factor(n, std::nan(""), {"rise_power"}, {}), OpError);
}

TEST(LibertyRoundTrip, CasesReadBackUnchanged) {
  std::string written = ::testing::TempDir() + "uvix_roundtrip_case.lib";
  for (const char* name : {"ops/in.lib", "constructs.lib"}) {
    auto r = roundtrip_file(test_case(name), written);
    EXPECT_TRUE(r.diffs.empty()) << name << "\n" << dump(r.diffs);
    EXPECT_GT(r.counts.groups, 10) << name;
    EXPECT_GT(r.counts.table_entries, 20) << name;
    EXPECT_GT(r.bytes, 1000) << name;
  }
  EXPECT_THROW(roundtrip_file(test_case("truncated.lib"), written), ParseError);
  EXPECT_THROW(roundtrip_file(test_case("nokit_missing.lib"), written), ParseError);
  EXPECT_THROW(roundtrip_file(test_case("ops/in.lib"), "/nonexistent_dir/x.lib"), std::runtime_error);
}
