// The reference's Ceff form: its fit, its limits, and the model file built from records.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "model/reference.h"
#include "paths.h"

using namespace uvix::model;
using nlohmann::json;

namespace {

// SI units. The records in tests/cases/model hold points of these same sets.
const Coefficients kRise{4e-7, 1e15, 4e6, 1e-3};
const Coefficients kFall{3e-7, 2e15, 3e6, 2e-3};

constexpr double kSlewNominal = 1.2e-9;
constexpr double kLoadNominal1 = 3e-15;

struct Cell {
  std::string name;
  double drive_strength, ceff_nominal;
};

const std::vector<Cell> kCells = {{"sky130_fd_sc_hd__inv_1", 1.0, 0.6e-15}, {"sky130_fd_sc_hd__clkinv_8", 7.5, 5e-15}};
const std::vector<double> kSlews = {1e-11, 5e-11, 2e-10, 6e-10, 1.5e-9};
const std::vector<double> kLoads1 = {5e-16, 3e-15, 1.2e-14, 5e-14, 1.4e-13};  // times DS

Sample point(const Cell& cell, bool output_rise, double slew, double load) {
  Sample s;
  s.cell = cell.name;
  s.event = output_rise ? "A:fall" : "A:rise";
  s.output_rise = output_rise;
  s.slew = slew;
  s.load = load;
  s.drive_strength = cell.drive_strength;
  s.ceff_nominal = cell.ceff_nominal;
  s.slew_nominal = kSlewNominal;
  s.load_nominal = cell.drive_strength * kLoadNominal1;
  s.ceff = predict(output_rise ? kRise : kFall, s);
  return s;
}

std::vector<Sample> synthetic(const std::vector<Cell>& cells, const std::vector<double>& slews,
                              const std::vector<double>& loads_1) {
  std::vector<Sample> samples;
  for (bool rise : {true, false})
    for (const Cell& cell : cells)
      for (double slew : slews)
        for (double load : loads_1) samples.push_back(point(cell, rise, slew, load * cell.drive_strength));
  return samples;
}

void expect_coefficients(const Coefficients& got, const Coefficients& want, double relative) {
  EXPECT_NEAR(got.m_slew, want.m_slew, relative * std::abs(want.m_slew));
  EXPECT_NEAR(got.k1, want.k1, relative * std::abs(want.k1));
  EXPECT_NEAR(got.k2, want.k2, relative * std::abs(want.k2));
  EXPECT_NEAR(got.k0, want.k0, relative * std::abs(want.k0));
}

// The message of the FitError that fitting throws, or "" when it fits
std::string fit_failure(const std::vector<Sample>& samples) {
  try {
    fit_reference(samples);
  } catch (const FitError& e) {
    return e.what();
  }
  return "";
}

std::string model_failure(const std::vector<json>& measures, const std::vector<json>& nominals,
                          const std::string& ds_choice = "output_edge") {
  try {
    reference_model(measures, nominals, ds_choice);
  } catch (const ModelError& e) {
    return e.what();
  }
  return "";
}

json case_file(const std::string& name) { return read_json(std::string(UVIX_CASES) + "/model/" + name); }

struct Records {
  std::vector<json> measures{case_file("measure_inv_1.json"), case_file("measure_clkinv_8.json")};
  std::vector<json> nominals{case_file("nominal_inv_1.json"), case_file("nominal_clkinv_8.json")};
};

}  // namespace

// Fit

TEST(ModelFit, RecoversKnownCoefficients) {
  ReferenceFit fit = fit_reference(synthetic(kCells, kSlews, kLoads1));
  expect_coefficients(fit.rise.coefficients, kRise, 1e-9);
  expect_coefficients(fit.fall.coefficients, kFall, 1e-9);
  EXPECT_EQ(fit.rise.samples, 50u);
  EXPECT_EQ(fit.fall.samples, 50u);
  EXPECT_LT(fit.rise.residual_rms, 1e-27);
  EXPECT_LT(fit.fall.residual_rms, 1e-27);
}

// Three slews are the fewest that separate K1, K2 and K0.
TEST(ModelFit, ThreeSlewsFitTwoDoNot) {
  ReferenceFit fit = fit_reference(synthetic(kCells, {5e-11, 6e-10, 1.5e-9}, kLoads1));
  expect_coefficients(fit.rise.coefficients, kRise, 1e-9);

  std::string message = fit_failure(synthetic(kCells, {5e-11, 1.5e-9}, kLoads1));
  EXPECT_NE(message.find("rising output"), std::string::npos) << message;
  EXPECT_NE(message.find("rank 3 of 4"), std::string::npos) << message;
  EXPECT_NE(message.find("two slews only"), std::string::npos) << message;
}

TEST(ModelFit, OneSlewIsRankDeficient) {
  std::string message = fit_failure(synthetic(kCells, {6e-10}, kLoads1));
  EXPECT_NE(message.find("rising output"), std::string::npos) << message;
  EXPECT_NE(message.find("one slew only (0.6 ns)"), std::string::npos) << message;
}

// One cell at one load: DS * (s - s_nom) then lies in the span of s * (L - L_nom) and (L - L_nom).
TEST(ModelFit, OneLoadIsRankDeficientTwoAreNot) {
  std::vector<Cell> one = {kCells[0]};
  std::string message = fit_failure(synthetic(one, kSlews, {1.2e-14}));
  EXPECT_NE(message.find("one load only"), std::string::npos) << message;

  ReferenceFit fit = fit_reference(synthetic(one, kSlews, {5e-16, 1.2e-14}));
  expect_coefficients(fit.fall.coefficients, kFall, 1e-9);
}

TEST(ModelFit, EveryLoadAtItsNominalLoad) {
  std::string message = fit_failure(synthetic(kCells, kSlews, {kLoadNominal1}));
  EXPECT_NE(message.find("rank 1 of 4"), std::string::npos) << message;
  EXPECT_NE(message.find("nominal load"), std::string::npos) << message;
}

// Four well-placed samples fit exactly; three are one short of the unknowns.
TEST(ModelFit, FourSamplesFitThreeDoNot) {
  const Cell& cell = kCells[1];
  std::vector<Sample> four = {point(cell, false, 5e-11, 1e-14), point(cell, false, 6e-10, 1e-14),
                              point(cell, false, 1.5e-9, 1e-14), point(cell, false, 5e-11, 1e-13)};
  EdgeFit fit = fit_edge(four, false);
  expect_coefficients(fit.coefficients, kFall, 1e-9);
  EXPECT_EQ(fit.samples, 4u);

  four.pop_back();
  try {
    fit_edge(four, false);
    FAIL() << "three samples fitted";
  } catch (const FitError& e) {
    EXPECT_STREQ(e.what(), "reference fit, falling output: 3 samples for 4 unknowns");
  }
}

TEST(ModelFit, BothEdgesAreNeeded) {
  std::vector<Sample> rise_only;
  for (const Sample& s : synthetic(kCells, kSlews, kLoads1))
    if (s.output_rise) rise_only.push_back(s);
  EXPECT_NO_THROW(fit_edge(rise_only, true));
  EXPECT_EQ(fit_failure(rise_only), "reference fit, falling output: 0 samples for 4 unknowns");
}

TEST(ModelFit, NotFiniteOrNoDriveThrows) {
  std::vector<Sample> samples = synthetic(kCells, kSlews, kLoads1);
  samples[7].ceff = NAN;
  EXPECT_NE(fit_failure(samples).find("not finite"), std::string::npos);

  samples = synthetic(kCells, kSlews, kLoads1);
  samples[7].drive_strength = 0;
  EXPECT_NE(fit_failure(samples).find("drive strength 0"), std::string::npos);
}

// Prediction

// DS = 2, s = 0.5 ns, s_nom = 1.2 ns, L = 10 fF, L_nom = 6 fF, Ceff_nom = 3 fF,
// M_slew = 1 fF/ns, K1 = 0.02 /ns^2, K2 = 0.05 /ns, K0 = 0.1:
//   slew term  2 * 1 * (0.5 - 1.2)                    = -1.4 fF
//   load term  (0.02 * 0.25 + 0.05 * 0.5 + 0.1) * 4  = 0.13 * 4 = 0.52 fF
//   Ceff_xc    3 - 1.4 - 0.52                         = 1.08 fF
TEST(ModelPredict, HandCalculation) {
  Coefficients c{1e-15 / 1e-9, 0.02 / 1e-18, 0.05 / 1e-9, 0.1};
  Sample p;
  p.drive_strength = 2;
  p.slew = 0.5e-9;
  p.slew_nominal = 1.2e-9;
  p.load = 10e-15;
  p.load_nominal = 6e-15;
  p.ceff_nominal = 3e-15;
  EXPECT_NEAR(predict(c, p), 1.08e-15, 1e-27);

  // At the nominal point the form gives Ceff_nom back
  p.slew = p.slew_nominal;
  p.load = p.load_nominal;
  EXPECT_DOUBLE_EQ(predict(c, p), 3e-15);
}

TEST(ModelPredict, TakesThePointsOwnEdge) {
  ReferenceFit fit;
  fit.rise.coefficients = kRise;
  fit.fall.coefficients = kFall;
  Sample rise = point(kCells[1], true, 2e-10, 4e-14), fall = point(kCells[1], false, 2e-10, 4e-14);
  EXPECT_DOUBLE_EQ(predict(fit, rise), predict(kRise, rise));
  EXPECT_DOUBLE_EQ(predict(fit, fall), predict(kFall, fall));
  EXPECT_NE(predict(kRise, rise), predict(kFall, rise));
}

// Records

TEST(ModelRecords, FitGivesTheCoefficientsBack) {
  Records r;
  json model = reference_model(r.measures, r.nominals);
  ReferenceFit fit = read_reference_model(model);
  expect_coefficients(fit.rise.coefficients, kRise, 1e-9);
  expect_coefficients(fit.fall.coefficients, kFall, 1e-9);

  EXPECT_EQ(model["form"], kReferenceForm);
  EXPECT_EQ(model["corner"], "tt_025C_1v80");
  EXPECT_EQ(model["s_nom"], 1.2e-9);
  EXPECT_EQ(model["l_nom_1"], 3e-15);
  EXPECT_EQ(model["ds_choice"], "output_edge");
  EXPECT_EQ(model["units"]["k1"], "1/s^2");
  EXPECT_EQ(model["edges"]["rise"]["samples"], 18);
  EXPECT_EQ(model["edges"]["fall"]["samples"], 18);
  EXPECT_LT(model["edges"]["fall"]["residual_rms"].get<double>(), 1e-27);

  const json& inverter = model["fitted_on"][1];
  EXPECT_EQ(inverter["cell"], "sky130_fd_sc_hd__clkinv_8");
  EXPECT_EQ(inverter["events"][0], json({{"id", "A:rise"}, {"output_rise", false}, {"points", 9}}));
  EXPECT_EQ(inverter["slew"], json({5e-11, 1.5e-9}));
  EXPECT_EQ(inverter["load"], json({1.5e-14, 2.25e-13}));
  // Output fall has DS 9.2, output rise 7.5
  EXPECT_DOUBLE_EQ(inverter["load_over_ds"][0].get<double>(), 1.5e-14 / 9.2);
  EXPECT_DOUBLE_EQ(inverter["load_over_ds"][1].get<double>(), 2.25e-13 / 7.5);

  EXPECT_EQ(model["never_saw"][0],
            "cross-current data of every cell but sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__clkinv_8");
  EXPECT_EQ(model["never_saw"].back(), "every corner but tt_025C_1v80");
  const json& nominal = model["nominal"]["sky130_fd_sc_hd__clkinv_8"]["A:rise"];
  EXPECT_EQ(nominal["ds"], 9.2);
  EXPECT_EQ(nominal["ceff_nom"], 3.8e-15);
  EXPECT_DOUBLE_EQ(nominal["l_nom"].get<double>(), 9.2 * 3e-15);
}

TEST(ModelRecords, NominalOnlyCellIsNamedAsUnseen) {
  Records r;
  json other = r.nominals[1];
  other["cell"] = "sky130_fd_sc_hd__nor3_1";
  r.nominals.push_back(other);
  json model = reference_model(r.measures, r.nominals);
  EXPECT_TRUE(model["nominal"].contains("sky130_fd_sc_hd__nor3_1"));
  EXPECT_EQ(model["fitted_on"].size(), 2u);
  bool named = false;
  for (const json& line : model["never_saw"])
    named = named || line.get<std::string>().find("sky130_fd_sc_hd__nor3_1") != std::string::npos;
  EXPECT_TRUE(named) << model["never_saw"].dump();
}

TEST(ModelRecords, DsChoiceIsTaken) {
  Records r;
  json model = reference_model(r.measures, r.nominals, "weaker_network");
  EXPECT_EQ(model["ds_choice"], "weaker_network");
  EXPECT_EQ(model["nominal"]["sky130_fd_sc_hd__clkinv_8"]["A:rise"]["ds"], 7.5);

  EXPECT_NE(model_failure(r.measures, r.nominals, "fastest_network").find("ds has no \"fastest_network\""),
            std::string::npos);
}

TEST(ModelRecords, ModelFileReadsBack) {
  Records r;
  json model = reference_model(r.measures, r.nominals);
  ReferenceFit fit = read_reference_model(json::parse(model.dump()));
  EXPECT_EQ(fit.rise.coefficients.k2, model["edges"]["rise"]["k2"].get<double>());
  EXPECT_EQ(fit.fall.samples, 18u);

  json missing = model;
  missing["edges"]["rise"].erase("k1");
  EXPECT_THROW(read_reference_model(missing), ModelError);
  missing = model;
  missing["edges"].erase("fall");
  EXPECT_THROW(read_reference_model(missing), ModelError);
  json garbled = model;
  garbled["edges"]["fall"]["k0"] = "0.002";
  EXPECT_THROW(read_reference_model(garbled), ModelError);
  json other = model;
  other["form"] = "Ceff_xc(s, L) = Ceff_nom";
  EXPECT_THROW(read_reference_model(other), ModelError);
  other = model;
  other["units"]["m_slew"] = "fF/ns";
  EXPECT_THROW(read_reference_model(other), ModelError);
}

// A point read through the model file carries the nominal values that the file holds for its event.
TEST(ModelRecords, ModelPointTakesItsEventsNominalValues) {
  Records r;
  json model = json::parse(reference_model(r.measures, r.nominals).dump());
  const auto& [cell, events] = *model["nominal"].items().begin();
  const auto& [event, n] = *events.items().begin();
  bool rise = n["output_rise"];
  Sample s = model_point(model, cell, event, rise, 3e-10, 7e-15);
  EXPECT_EQ(s.cell, cell);
  EXPECT_EQ(s.event, event);
  EXPECT_EQ(s.slew, 3e-10);
  EXPECT_EQ(s.load, 7e-15);
  EXPECT_EQ(s.drive_strength, n["ds"].get<double>());
  EXPECT_EQ(s.load_nominal, n["l_nom"].get<double>());
  EXPECT_EQ(s.ceff_nominal, n["ceff_nom"].get<double>());
  EXPECT_EQ(s.slew_nominal, model["s_nom"].get<double>());

  EXPECT_THROW(model_point(model, cell, event, !rise, 3e-10, 7e-15), ModelError);
  EXPECT_THROW(model_point(model, "nokit_inv", event, rise, 3e-10, 7e-15), ModelError);
  EXPECT_THROW(model_point(model, cell, "Z:rise", rise, 3e-10, 7e-15), ModelError);
  json garbled = model;
  garbled["nominal"][cell][event]["ds"] = "2";
  EXPECT_THROW(model_point(garbled, cell, event, rise, 3e-10, 7e-15), ModelError);
  garbled = model;
  garbled["nominal"][cell][event]["ds"] = 0.0;
  EXPECT_THROW(model_point(garbled, cell, event, rise, 3e-10, 7e-15), ModelError);
  garbled = model;
  garbled.erase("s_nom");
  EXPECT_THROW(model_point(garbled, cell, event, rise, 3e-10, 7e-15), ModelError);
}

// The plan is one for the library, so even the last bit of s_nom must agree.
TEST(ModelRecords, PlansMustAgree) {
  Records r;
  r.nominals[1]["plan"]["s_nom"] = std::nextafter(1.2e-9, 1.0);
  EXPECT_NE(model_failure(r.measures, r.nominals).find("s_nom differs between records"), std::string::npos);

  Records l;
  l.nominals[1]["plan"]["l_nom_1"] = 3.5e-15;
  EXPECT_NE(model_failure(l.measures, l.nominals).find("l_nom_1 differs"), std::string::npos);

  Records v;
  v.measures[0]["vdd"] = 1.62;
  EXPECT_NE(model_failure(v.measures, v.nominals).find("vdd differs"), std::string::npos);
}

TEST(ModelRecords, EveryEventNeedsItsNominalPair) {
  Records r;
  r.nominals[0]["events"].erase(1);
  EXPECT_NE(model_failure(r.measures, r.nominals).find("event A:fall has no event of that id"), std::string::npos);

  Records missing;
  missing.nominals.pop_back();
  EXPECT_NE(model_failure(missing.measures, missing.nominals).find("clkinv_8 measurement record has no nominal"),
            std::string::npos);

  Records swapped;
  swapped.nominals[0]["events"][0]["output_rise"] = true;
  EXPECT_NE(model_failure(swapped.measures, swapped.nominals).find("other output edge"), std::string::npos);
}

TEST(ModelRecords, NullPointThrows) {
  Records r;
  r.measures[1]["events"][0]["points"][2][1] = nullptr;
  EXPECT_NE(model_failure(r.measures, r.nominals).find("point [2][1] is null"), std::string::npos);
}

TEST(ModelRecords, GarbledRecordsThrow) {
  Records short_row;
  short_row.measures[0]["events"][1]["points"][1].erase(2);
  EXPECT_NE(model_failure(short_row.measures, short_row.nominals).find("row 1 does not hold"), std::string::npos);

  Records no_charge;
  no_charge.measures[0]["events"][0]["points"][0][0].erase("q_xc");
  EXPECT_NE(model_failure(no_charge.measures, no_charge.nominals).find("has no \"q_xc\""), std::string::npos);

  Records text_charge;
  text_charge.measures[0]["events"][0]["points"][0][0]["q_xc"] = "1e-15";
  EXPECT_NE(model_failure(text_charge.measures, text_charge.nominals).find("\"q_xc\" is not a number"),
            std::string::npos);

  Records twice;
  twice.measures.push_back(twice.measures[0]);
  EXPECT_NE(model_failure(twice.measures, twice.nominals).find("two measurement records"), std::string::npos);

  EXPECT_THROW(case_file("garbled.json"), ModelError);
  EXPECT_THROW(case_file("absent.json"), ModelError);
}

// The fit must never see another cell's cross-current data.
TEST(ModelRecords, OnlyTheInvertersAreFitted) {
  Records r;
  r.measures[1]["cell"] = "sky130_fd_sc_hd__nor3_1";
  r.nominals[1]["cell"] = "sky130_fd_sc_hd__nor3_1";
  EXPECT_NE(model_failure(r.measures, r.nominals).find("takes only"), std::string::npos);
}
