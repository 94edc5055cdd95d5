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
