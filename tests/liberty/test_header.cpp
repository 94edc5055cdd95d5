// Header facts: read from the header, never assumed; the process comes from the corner's name.
#include <gtest/gtest.h>

#include "liberty/ast.h"
#include "liberty/header.h"

using namespace uvix::liberty;

namespace {
const char* kHeader = R"(library ("nokit__ss_n40C_1v60") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5;
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : -40;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.6);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : -40.0;
    nom_voltage : 1.6;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 80.0;
}
)";
}  // namespace

TEST(HeaderFacts, ReadFromTheHeaderProcessFromTheName) {
  Document d = parse_string(kHeader, "header.lib");
  HeaderFacts h = read_header(d.library(), "ss_n40C_1v60");
  EXPECT_EQ(h.process, "ss");  // the header says process 1.0 for every corner
  EXPECT_DOUBLE_EQ(h.thresholds.lower_fall, 30);
  EXPECT_DOUBLE_EQ(h.thresholds.upper_fall, 70);
  EXPECT_DOUBLE_EQ(h.thresholds.lower_rise, 20);
  EXPECT_DOUBLE_EQ(h.voltage_of("VPWR"), 1.6);
  EXPECT_DOUBLE_EQ(h.cap_scale, 1e-12);
  EXPECT_DOUBLE_EQ(h.time_scale, 1e-9);
  EXPECT_NEAR(h.energy_scale(), 1e-12, 1e-27);  // pF * V^2 = pJ
  ASSERT_EQ(h.operating_conditions.size(), 1u);
  EXPECT_DOUBLE_EQ(h.operating_conditions[0].temperature, -40);
  HeaderFacts back = header_from_json(to_json(h));
  EXPECT_EQ(to_json(back), to_json(h));
}

TEST(HeaderFacts, ACornerWithNoProcessFails) {
  Document d = parse_string(kHeader, "header.lib");
  EXPECT_THROW(read_header(d.library(), "nokit_n40C_1v60"), SemanticError);
}

TEST(HeaderFacts, AMissingThresholdFails) {
  std::string t = kHeader;
  auto at = t.find("    slew_lower_threshold_pct_rise : 20.0;\n");
  t.erase(at, std::string("    slew_lower_threshold_pct_rise : 20.0;\n").size());
  Document d = parse_string(t, "header.lib");
  EXPECT_THROW(read_header(d.library(), "ss_n40C_1v60"), SemanticError);
}

TEST(HeaderFacts, Units) {
  EXPECT_DOUBLE_EQ(unit_scale("1ns", "s"), 1e-9);
  EXPECT_DOUBLE_EQ(unit_scale("1kohm", "ohm"), 1e3);
  EXPECT_DOUBLE_EQ(unit_scale("10ps", "s"), 1e-11);
  EXPECT_THROW(unit_scale("1nW", "s"), SemanticError);
  EXPECT_THROW(unit_scale("1xs", "s"), SemanticError);
}

namespace {
// The header with one attribute's line replaced.
Document with(const std::string& line, const std::string& replacement) {
  std::string t = kHeader;
  auto at = t.find(line);
  EXPECT_NE(at, std::string::npos) << line;
  t.replace(at, line.size(), replacement);
  return parse_string(t, "header.lib");
}

std::string refusal(const Document& d, const std::string& corner) {
  try {
    read_header(d.library(), corner);
  } catch (const SemanticError& e) {
    return e.what();
  }
  return "";
}
}  // namespace

TEST(HeaderFacts, AnotherCornerIsRefusedNamingBoth) {
  Document d = parse_string(kHeader, "header.lib");
  for (const char* corner : {"ss_100C_1v60", "nokit_025C_1v80"}) {
    std::string why = refusal(d, corner);
    EXPECT_NE(why.find(std::string("corner ") + corner + " is not library nokit__ss_n40C_1v60's"), std::string::npos)
        << why;
    EXPECT_NE(why.find("ss_n40C_1v60 (process 1, 1.6 V, -40 C)"), std::string::npos) << why;
  }
}

TEST(HeaderFacts, TheConditionsMustBeTheNamesAndTheNominalOnes) {
  const std::string voltage = "        voltage : 1.6;\n", temperature = "        temperature : -40;\n";
  const std::string nominal = "    nom_voltage : 1.6;\n";
  // just inside the rule, and just past it
  EXPECT_EQ(refusal(with(voltage, "        voltage : 1.6000000001;\n"), "ss_n40C_1v60"), "");
  EXPECT_NE(refusal(with(voltage, "        voltage : 1.60001;\n"), "ss_n40C_1v60"), "");
  EXPECT_EQ(refusal(with(temperature, "        temperature : -40.00000001;\n"), "ss_n40C_1v60"), "");
  EXPECT_NE(refusal(with(temperature, "        temperature : -39.999;\n"), "ss_n40C_1v60"), "");
  EXPECT_EQ(refusal(with(nominal, "    nom_voltage : 1.6000000001;\n"), "ss_n40C_1v60"), "");
  EXPECT_NE(refusal(with(nominal, "    nom_voltage : 1.60001;\n"), "ss_n40C_1v60"), "");
  EXPECT_NE(refusal(with("    nom_process : 1.0;\n", "    nom_process : 1.1;\n"), "ss_n40C_1v60"), "");
  std::string why = refusal(with(voltage, "        voltage : 1.8;\n"), "ss_n40C_1v60");
  EXPECT_NE(why.find("corner ss_n40C_1v60 names 1.60 V and -40 C"), std::string::npos) << why;
  EXPECT_NE(why.find("ss_n40C_1v60 (process 1, 1.8 V, -40 C)"), std::string::npos) << why;
}

TEST(HeaderFacts, TheDefaultConditionsMustBeDefinedAndBeTheCorner) {
  const std::string line = "    default_operating_conditions : \"ss_n40C_1v60\";\n";
  std::string why = refusal(with(line, "    default_operating_conditions : \"nokit_025C_1v80\";\n"), "ss_n40C_1v60");
  EXPECT_NE(why.find("nokit_025C_1v80, which it does not define"), std::string::npos) << why;
  why = refusal(with(line, "    default_operating_conditions : \"nokit_025C_1v80\";\n"), "nokit_025C_1v80");
  EXPECT_NE(why.find("corner nokit_025C_1v80 is not library"), std::string::npos) << why;
}

TEST(HeaderFacts, AHeaderRecordOfAnotherCornerIsRefused) {
  Document d = parse_string(kHeader, "header.lib");
  auto j = to_json(read_header(d.library(), "ss_n40C_1v60"));
  EXPECT_NO_THROW(header_from_json(j));
  auto other = j;
  other["corner"] = "ss_100C_1v60";
  EXPECT_THROW(header_from_json(other), SemanticError);
  other = j;
  other["corner"] = "nokit_025C_1v80";
  EXPECT_THROW(header_from_json(other), SemanticError);
  other = j;
  other["process"] = "tt";
  EXPECT_THROW(header_from_json(other), SemanticError);
  other = j;
  other["nom_temperature"] = 25;
  EXPECT_THROW(header_from_json(other), SemanticError);
}
