// The text histogram of the reports, and the unseen-point report.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <tuple>
#include <unistd.h>

#include "cli/report.h"
#include "model/reference.h"
#include "paths.h"
#include "validate/unseen.h"

using uvix::cli::histogram;

namespace {
// The count printed on the line that starts a bucket at `from`.
int count_at(const std::string& h, const std::string& label) {
  auto at = h.find(label);
  if (at == std::string::npos) return -1;
  auto bar = h.find('|', at);
  return std::stoi(h.substr(bar + 1));
}
}  // namespace

TEST(Histogram, EdgesBelongToTheUpperBucketAndOutsideIsCounted) {
  std::string h = histogram({0.0, 0.05, 0.1, 0.2999, 0.3, -0.01}, 0.0, 0.3, 3, "");
  EXPECT_EQ(count_at(h, "     0 to    0.1"), 2);  // 0 and 0.05
  EXPECT_EQ(count_at(h, "   0.1 to    0.2"), 1);  // 0.1 starts the second bucket
  EXPECT_EQ(count_at(h, "   0.2 to    0.3"), 1);  // 0.2999
  EXPECT_EQ(count_at(h, "below"), 1);
  EXPECT_EQ(count_at(h, "at or above"), 1);       // 0.3 itself
}

TEST(Histogram, OrderDoesNotMatter) {
  EXPECT_EQ(histogram({0.25, 0.05}, 0.0, 0.3, 3, ""), histogram({0.05, 0.25}, 0.0, 0.3, 3, ""));
}

TEST(Histogram, NoRangeFails) {
  EXPECT_THROW(histogram({1.0}, 1.0, 1.0, 3, ""), std::runtime_error);
  EXPECT_THROW(histogram({1.0}, 0.0, 1.0, 0, ""), std::runtime_error);
}

TEST(Histogram, CountsBehindTextAndPictureAreOne) {
  auto n = uvix::cli::bucket_counts({0.0, 0.1, 0.3, -0.1, 0.2999}, 0.0, 0.3, 3);
  ASSERT_EQ(n.size(), 5u);
  EXPECT_EQ(n, (std::vector<int>{1, 1, 1, 1, 1}));  // below, three buckets, at or above
}

// The picture's counts: 0.3 itself goes to the open last row, -0.1 to no row.
TEST(Histogram, BucketCsvRowsAndTheOpenLastRow) {
  std::vector<std::pair<std::string, std::vector<double>>> cols = {{"a", {0.0, 0.1, 0.3, -0.1, 0.2999}},
                                                                   {"b", {0.25, 0.05, 0.05}}};
  EXPECT_EQ(uvix::cli::bucket_csv(cols, 0.0, 0.3, 3, false),
            "bucket_from,bucket_to,a,b\n0,0.1,1,2\n0.1,0.2,1,0\n0.2,0.3,1,1\n");
  EXPECT_EQ(uvix::cli::bucket_csv(cols, 0.0, 0.3, 3, true),
            "bucket_from,bucket_to,a,b\n0,0.1,1,2\n0.1,0.2,1,0\n0.2,0.3,1,1\n0.3,inf,1,0\n");
  std::swap(cols[0], cols[1]);
  EXPECT_EQ(uvix::cli::bucket_csv(cols, 0.0, 0.3, 3, false),
            "bucket_from,bucket_to,b,a\n0,0.1,2,1\n0.1,0.2,0,1\n0.2,0.3,1,1\n");
  EXPECT_THROW(uvix::cli::bucket_csv(cols, 0.3, 0.3, 3, false), std::runtime_error);
}

namespace {
const std::string kCases = UVIX_CASES;
const std::string kOneMiss = kCases + "/report/unseen-one-miss.csv";

std::string slurp(const std::string& path) {
  std::ifstream f(path);
  std::stringstream s;
  s << f.rdbuf();
  return s.str();
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::stringstream s(text);
  for (std::string line; std::getline(s, line);) out.push_back(line);
  return out;
}

std::string scratch(const std::string& name) {
  auto dir = std::filesystem::path(::testing::TempDir()) / ("uvix_report_" + name);
  std::filesystem::remove_all(dir);
  std::filesystem::create_directories(dir);
  return dir.string();
}

// The report's first table, header to the blank line.
std::string first_table(const std::string& md) {
  auto from = md.find("| cell | output edge | figure |");
  return from == std::string::npos ? "" : md.substr(from, md.find("\n\n", from) - from);
}

std::vector<std::string> cells_of(const std::string& row) {
  std::vector<std::string> out;
  std::stringstream s(row);
  std::string cell;
  std::getline(s, cell, '|');
  while (std::getline(s, cell, '|')) out.push_back(cell.substr(1, cell.size() - 2));
  return out;
}

struct Made {
  std::string md, hist;
};

Made make(const std::string& csv, const std::string& dir) {
  Made m{dir + "/unseen-points.md", dir + "/unseen-histogram.csv"};
  EXPECT_EQ(uvix::cli::report_unseen({csv}, m.md, m.hist, "tt_025C_1v80", "uvix report-unseen", "abc1234"), 0);
  return m;
}
}  // namespace

TEST(UnseenReport, NamesTheMissAndItsShare) {
  std::string md = slurp(make(kOneMiss, scratch("miss")).md);
  EXPECT_NE(md.find("# Unseen points: written tables against direct ngspice, tt_025C_1v80\n"), std::string::npos);
  EXPECT_NE(md.find("Made by `uvix report-unseen` at commit abc1234."), std::string::npos);
  EXPECT_NE(md.find("The 15 comparisons (8 energy, 4 delay, 3 slew, 0 crowbar) hold one miss."), std::string::npos);
  EXPECT_NE(md.find("One point misses:"), std::string::npos);
  EXPECT_NE(md.find("| sky130_fd_sc_hd__nand2_1 | A->Y when B | fall | energy | corner | 1.5 | 0.2 | 45.00 fJ | "
                    "42.00 fJ | 2.10 fJ | 1.429 |"),
            std::string::npos);
  EXPECT_EQ(md.find("No point misses."), std::string::npos);
}

TEST(UnseenReport, WithoutAMissSaysSo) {
  std::string dir = scratch("none");
  std::ofstream csv(dir + "/passing.csv");
  for (const auto& line : lines_of(slurp(kOneMiss)))
    if (line.find(",1.42857") == std::string::npos) csv << line << "\n";
  csv.close();
  std::string md = slurp(make(dir + "/passing.csv", dir).md);
  EXPECT_NE(md.find("No point misses."), std::string::npos);
  EXPECT_NE(md.find("hold no miss."), std::string::npos);
}

TEST(UnseenReport, WorstShareIsTheGreatestInEitherOrder) {
  std::string dir = scratch("order");
  auto lines = lines_of(slurp(kOneMiss));
  std::ofstream reversed(dir + "/reversed.csv");
  reversed << lines.front() << "\n";
  for (size_t i = lines.size() - 1; i > 0; --i) reversed << lines[i] << "\n";
  reversed.close();
  std::string forward = slurp(make(kOneMiss, scratch("forward")).md);
  std::string backward = slurp(make(dir + "/reversed.csv", dir).md);
  ASSERT_FALSE(first_table(forward).empty());
  EXPECT_EQ(first_table(forward), first_table(backward));
  EXPECT_EQ(forward.substr(0, forward.find("The CSV behind")), backward.substr(0, backward.find("The CSV behind")));

  // Greatest share of each (cell, edge, figure) from the CSV itself
  std::map<std::tuple<std::string, std::string, std::string>, double> greatest;
  for (const auto& c : uvix::validate::read_csv(kOneMiss)) {
    double& g = greatest[{c.cell, c.edge, uvix::validate::figure_name(c.figure)}];
    g = std::max(g, c.share());
  }
  size_t rows = 0;
  for (const auto& line : lines_of(first_table(forward))) {
    if (line.rfind("| cell ", 0) == 0 || line.rfind("|---", 0) == 0) continue;
    auto cells = cells_of(line);
    ASSERT_EQ(cells.size(), 8u) << line;
    ++rows;
    char want[32];
    std::snprintf(want, sizeof want, "%.3f", greatest.at({cells[0], cells[1], cells[2]}));
    EXPECT_EQ(cells[5], want) << line;
    EXPECT_LE(std::stod(cells[7]), std::stod(cells[5])) << line;
  }
  EXPECT_EQ(rows, greatest.size());
  EXPECT_NE(forward.find("| sky130_fd_sc_hd__nand2_1 | fall | energy | 3 | 1 | 1.429 | A->Y when B, corner at 1.5 ns, "
                         "0.2 pF: 45.00 against 42.00 fJ | 0.500 |"),
            std::string::npos);
}

TEST(UnseenReport, HistogramCountsAddUpToThePoints) {
  Made m = make(kOneMiss, scratch("hist"));
  auto rows = lines_of(slurp(m.hist));
  ASSERT_EQ(rows.size(), 17u);  // header, 15 buckets, 1.5 and over
  EXPECT_EQ(rows.front(), "bucket_from,bucket_to,energy,delay,slew");
  EXPECT_EQ(rows[15], "1.4,1.5,1,0,0");  // the miss
  EXPECT_EQ(rows[16], "1.5,inf,0,0,0");
  int energy = 0, delay = 0, slew = 0;
  for (size_t i = 1; i < rows.size(); ++i) {
    int e = 0, d = 0, s = 0;
    ASSERT_EQ(std::sscanf(rows[i].c_str(), "%*[^,],%*[^,],%d,%d,%d", &e, &d, &s), 3) << rows[i];
    energy += e, delay += d, slew += s;
  }
  EXPECT_EQ(energy, 8);
  EXPECT_EQ(delay, 4);
  EXPECT_EQ(slew, 3);

  // The text's counts, a fenced block a figure
  std::string md = slurp(m.md);
  std::vector<int> sums;
  bool inside = false;
  for (const auto& line : lines_of(md)) {
    if (line == "```") {
      inside = !inside;
      if (inside) sums.push_back(0);
    } else if (inside) {
      sums.back() += std::stoi(line.substr(line.find('|') + 1));
    }
  }
  EXPECT_EQ(sums, (std::vector<int>{8, 4, 3}));
}

TEST(UnseenReport, MissingOrGarbledCsvThrows) {
  std::string dir = scratch("bad");
  using uvix::validate::BenchError;
  EXPECT_THROW(
      uvix::cli::report_unseen({kCases + "/report/no-such.csv"}, dir + "/a.md", dir + "/a.hist", "tt", "c", "x"),
      BenchError);
  EXPECT_THROW(uvix::cli::report_unseen({kOneMiss, kCases + "/report/unseen-garbled.csv"}, dir + "/b.md",
                                        dir + "/b.hist", "tt", "c", "x"),
               BenchError);
  EXPECT_FALSE(std::filesystem::exists(dir + "/a.md"));
  EXPECT_FALSE(std::filesystem::exists(dir + "/b.md"));
  EXPECT_FALSE(std::filesystem::exists(dir + "/b.hist"));
}

// ---- Kit timing report

namespace {

const std::string kSigns = kCases + "/report/reference-signs.csv";
const std::string kSignRuns = kCases + "/report/kit-runs-signs.csv";

std::string kit_report(const std::string& reference, const std::vector<std::string>& runs, const std::string& dir) {
  std::string md = dir + "/kit-timing.md";
  EXPECT_EQ(uvix::cli::report_kit_timing(reference, runs, md, dir + "/kit-timing-histogram.csv", "make report", "abc1234"),
            0);
  return slurp(md);
}

}  // namespace

// cell_rise errors +30, -10, +5, +20 and -40%: signed median +5%, median of |error| 20%; cell_fall +10
// and -20%: the middle two give -5% and 15%; all seven: +5% and 20%.
TEST(KitTimingReport, SignedMedianByHand) {
  std::string md = kit_report(kSigns, {kSignRuns}, scratch("kit-signs"));
  EXPECT_NE(md.find("Made by `make report` at commit abc1234"), std::string::npos);
  EXPECT_NE(md.find("| nokit_inv | cell_rise | 5 | 20.00% | +5.0% | -40.0% | +30.0% |"), std::string::npos) << md;
  EXPECT_NE(md.find("| nokit_inv | cell_fall | 2 | 15.00% | -5.0% | -20.0% | +10.0% |"), std::string::npos) << md;
  EXPECT_NE(md.find("| all cells | all tables | 7 | 20.00% | +5.0% | -40.0% | +30.0% |"), std::string::npos) << md;
  // Kit netlist +25% and +15% against the kit's table, the extraction +0.8% and +0.43% over it
  EXPECT_NE(md.find("| nokit_inv | cell_rise | 20.00% | +20.0% (+15.0% to +25.0%) | +0.6% (+0.4% to +0.8%) | "
                    "+15.0% (+15.0% to +15.0%) | +0.4% (+0.4% to +0.4%) |"),
            std::string::npos)
      << md;
}

// The same rows in the other order give the same report.
TEST(KitTimingReport, RowOrderDoesNotMatter) {
  std::string dir = scratch("kit-order");
  auto rows = lines_of(slurp(kSigns));
  std::ofstream reversed(dir + "/reversed.csv");
  reversed << rows.front() << "\n";
  for (size_t k = rows.size(); k-- > 1;) reversed << rows[k] << "\n";
  reversed.close();
  std::string a = kit_report(kSigns, {kSignRuns}, scratch("kit-order-a"));
  std::string b = kit_report(dir + "/reversed.csv", {kSignRuns}, dir);
  auto body = [](const std::string& md) { return md.substr(md.find("| cell | table |")); };
  EXPECT_EQ(body(a).substr(0, body(a).find("The picture")), body(b).substr(0, body(b).find("The picture")));
}

// The report is written where it says or not at all: an output that cannot be written fails.
TEST(KitTimingReport, AnOutputThatCannotBeWrittenFails) {
  std::string dir = scratch("kit-unwritable");
  std::ofstream(dir + "/file") << "x";
  EXPECT_ANY_THROW(
      uvix::cli::report_kit_timing(kSigns, {kSignRuns}, dir + "/md", dir + "/file/hist.csv", "make report", "abc1234"));
  EXPECT_ANY_THROW(
      uvix::cli::report_kit_timing(kSigns, {kSignRuns}, dir + "/file/md", dir + "/hist.csv", "make report", "abc1234"));
  // A folder in the report's place: the stream alone would fail without a word.
  std::filesystem::create_directories(dir + "/folder.md");
  EXPECT_ANY_THROW(
      uvix::cli::report_kit_timing(kSigns, {kSignRuns}, dir + "/folder.md", dir + "/hist.csv", "make report", "abc1234"));
}

TEST(KitTimingReport, MissingOrGarbledInputFails) {
  std::string dir = scratch("kit-bad");
  using uvix::validate::BenchError;
  EXPECT_THROW(uvix::cli::report_kit_timing(kCases + "/report/no-such.csv", {kSignRuns}, dir + "/a.md", dir + "/a.csv",
                                            "c", "x"),
               BenchError);
  EXPECT_THROW(uvix::cli::report_kit_timing(kCases + "/report/reference-garbled.csv", {kSignRuns}, dir + "/b.md",
                                            dir + "/b.csv", "c", "x"),
               BenchError);
  EXPECT_THROW(uvix::cli::report_kit_timing(kSigns, {kCases + "/report/unseen-garbled.csv"}, dir + "/c.md",
                                            dir + "/c.csv", "c", "x"),
               BenchError);
  // A table over 10% with no run of the kit's netlist has no measured reason.
  std::ofstream only_fall(dir + "/fall-only.csv");
  for (const auto& line : lines_of(slurp(kSignRuns)))
    if (line.find("cell_rise") == std::string::npos) only_fall << line << "\n";
  only_fall.close();
  EXPECT_THROW(uvix::cli::report_kit_timing(kSigns, {dir + "/fall-only.csv"}, dir + "/d.md", dir + "/d.csv", "c", "x"),
               std::runtime_error);
  for (const char* name : {"a.md", "b.md", "c.md", "d.md"}) EXPECT_FALSE(std::filesystem::exists(dir + "/" + name));
}

namespace {
// A model whose rising-output coefficients are all zero, so it predicts Ceff_nom = 1 fF, 3.24 fJ of
// crowbar at 1.8 V; the falling output's set is worked by hand below.
std::string test_model(const std::string& dir) {
  std::vector<nlohmann::json> measures, nominals;
  for (const char* c : {"inv_1", "clkinv_8"}) {
    measures.push_back(uvix::model::read_json(kCases + "/model/measure_" + c + ".json"));
    nominals.push_back(uvix::model::read_json(kCases + "/model/nominal_" + c + ".json"));
  }
  nlohmann::json m = uvix::model::reference_model(measures, nominals);
  for (const char* k : {"m_slew", "k1", "k2", "k0"}) m["edges"]["rise"][k] = 0.0;
  m["edges"]["fall"]["m_slew"] = 1e-6;  // 1 fF/ns
  m["edges"]["fall"]["k1"] = 0.0;
  m["edges"]["fall"]["k2"] = 0.0;
  m["edges"]["fall"]["k0"] = 0.1;
  auto& inv = m["nominal"]["sky130_fd_sc_hd__inv_1"];
  inv["A:fall"]["ceff_nom"] = 1e-15;
  inv["A:rise"]["ds"] = 2.0;
  inv["A:rise"]["l_nom"] = 6e-15;
  inv["A:rise"]["ceff_nom"] = 5e-15;
  std::filesystem::create_directories(dir);
  std::ofstream(dir + "/model.json") << m.dump(1);
  return dir + "/model.json";
}
}  // namespace

TEST(ModelReport, BaselineAgainstDirectRunsJustInsideAndPastTheBar) {
  std::string dir = std::filesystem::temp_directory_path() / ("uvix-model-report-" + std::to_string(getpid()));
  std::string model = test_model(dir);
  ASSERT_EQ(uvix::cli::report_model(model, {kCases + "/report/model-runs.csv"}, {kCases + "/report/model-measure.json"},
                                    dir + "/r.md", dir + "/r.csv", dir + "/h.csv", "test", "none"),
            0);
  std::string csv = slurp(dir + "/r.csv");
  // Rising output: 3.24 fJ modelled against 1.25 and 1.23 fJ simulated, 1.99 and 2.01 fJ off a 2 fJ allowance.
  EXPECT_NE(csv.find("unseen,sky130_fd_sc_hd__inv_1,A:fall,rise,drawn,0.5,0.004,0.694444,1.8,1.25,3.24,10,0.995,0.995"),
            std::string::npos) << csv;
  EXPECT_NE(csv.find("unseen,sky130_fd_sc_hd__inv_1,A:fall,rise,drawn,0.5,0.004,0.683333,1.8,1.23,3.24,10,1.005,1.005"),
            std::string::npos) << csv;
  // Falling output by hand: DS * M_slew * (s - s_nom) = 2 * 1 fF/ns * (0.2 - 1.2) ns = -2 fF, and
  // K0 * (L - L_nom) = 0.1 * (13 - 6) fF = 0.7 fF, so Ceff = 5 - 2 - 0.7 = 2.3 fF and Q = 4.14 fC.
  EXPECT_NE(csv.find("unseen,sky130_fd_sc_hd__inv_1,A:rise,fall,corner,0.2,0.013,4.14,4.14,"), std::string::npos) << csv;
  std::string md = slurp(dir + "/r.md");
  EXPECT_NE(md.find("| unseen | sky130_fd_sc_hd__inv_1 | rise | 2 | 1 | "), std::string::npos) << md;
  EXPECT_NE(md.find("| unseen | sky130_fd_sc_hd__inv_1 | fall | 1 | 0 | 0.00 | 0 | 0.00 | 1.000 (1) |"), std::string::npos)
      << md;
  std::filesystem::remove_all(dir);
}

TEST(ModelReport, MissingOrGarbledInputFails) {
  std::string dir = std::filesystem::temp_directory_path() / ("uvix-model-report-bad-" + std::to_string(getpid()));
  std::string model = test_model(dir);
  auto run = [&](const std::string& m, const std::string& runs) {
    return uvix::cli::report_model(m, {runs}, {kCases + "/report/model-measure.json"}, dir + "/r.md", dir + "/r.csv",
                                   dir + "/h.csv", "test", "none");
  };
  EXPECT_THROW(run(dir + "/none.json", kCases + "/report/model-runs.csv"), std::runtime_error);
  EXPECT_THROW(run(model, kCases + "/report/unseen-garbled.csv"), std::runtime_error);
  EXPECT_THROW(run(model, dir + "/none.csv"), std::runtime_error);
  EXPECT_THROW(run(kCases + "/model/garbled.json", kCases + "/report/model-runs.csv"), std::runtime_error);
  // A run of a cell the model holds no nominal values of
  std::ofstream(dir + "/other.csv") << "cell,event,arc,when,edge,kind,slew,load,vdd,q_xc,q_xc_window,q_m,q_state,energy\n"
                                       "sky130_fd_sc_hd__nor3_1,A:rise,A->Y,,fall,drawn,1e-10,1e-15,1.8,1e-16,0,0,0,1e-15\n";
  EXPECT_THROW(run(model, dir + "/other.csv"), std::runtime_error);
  std::filesystem::remove_all(dir);
}

TEST(ModelReport, TrainingPointWithoutEnergyFails) {
  std::string dir = std::filesystem::temp_directory_path() / ("uvix-model-report-energy-" + std::to_string(getpid()));
  std::string model = test_model(dir);
  // The model's own case records carry Q_xc and no energy.
  EXPECT_ANY_THROW(uvix::cli::report_model(model, {kCases + "/report/model-runs.csv"},
                                           {kCases + "/model/measure_inv_1.json"}, dir + "/r.md", dir + "/r.csv",
                                           dir + "/h.csv", "test", "none"));
  std::filesystem::remove_all(dir);
}

// ---- The model of record beside the baseline

namespace {

// The baseline of test_model with the hand-made record: flat shapes, so inv_1's rising output models
// Q_xc = 2 fC and Q_m = 1 fC (E = 19.8 fJ), its falling output 1 fC and 0.5 fC.
std::string record_model(const std::string& dir) {
  nlohmann::json m = uvix::model::read_json(test_model(dir));
  m["record"] = uvix::model::read_json(kCases + "/report/record.json");
  std::ofstream(dir + "/record-model.json") << m.dump(1);
  return dir + "/record-model.json";
}

struct RecordInputs {
  std::string model, runs = kCases + "/report/record-runs.csv", measure = kCases + "/report/record-measure.json",
                     ratio = kCases + "/report/record-ratio.csv", unseen = kCases + "/report/record-unseen.csv";
};

std::string record_report(const RecordInputs& in, const std::string& dir) {
  EXPECT_EQ(uvix::cli::report_model_record(in.model, {in.runs}, {in.measure}, {in.ratio}, {in.unseen}, dir + "/r.md",
                                           dir + "/r.csv", dir + "/h.csv", "make report", "abc1234"),
            0);
  return slurp(dir + "/r.md");
}

std::string reversed(const std::string& path, const std::string& to) {
  auto lines = lines_of(slurp(path));
  std::ofstream out(to);
  out << lines.front() << "\n";
  for (size_t k = lines.size() - 1; k > 0; --k) out << lines[k] << "\n";
  return to;
}

}  // namespace

// Rising output: 3.6 fJ of crowbar modelled against 1.61 and 1.59 fJ simulated, 1.99 and 2.01 fJ off
// a 2 fJ allowance; the total is off by the same.
TEST(RecordReport, NamesTheMissJustPastTheBar) {
  std::string dir = scratch("record-miss");
  RecordInputs in;
  in.model = record_model(dir);
  std::string md = record_report(in, dir);
  EXPECT_NE(md.find("Made by `make report` at commit abc1234."), std::string::npos);
  EXPECT_NE(md.find("| unseen | sky130_fd_sc_hd__inv_1 | rise | 2 | 1 (1.005) | 0 (0.000) | 1 (1.005) |"),
            std::string::npos) << md;
  EXPECT_NE(md.find("| unseen | sky130_fd_sc_hd__inv_1 | fall | 1 | 0 (0.000) | 0 (0.000) | 0 (0.000) |"),
            std::string::npos) << md;
  EXPECT_NE(md.find("At the 3 unseen points the model of record holds 2 misses:"), std::string::npos) << md;
  EXPECT_NE(md.find("| sky130_fd_sc_hd__inv_1 | A:fall | rise | drawn | 0.6 | 5 | crowbar | 3.600 | 1.590 | 1.005 |"),
            std::string::npos) << md;
  EXPECT_NE(md.find("| sky130_fd_sc_hd__inv_1 | A:fall | rise | drawn | 0.6 | 5 | total | 19.800 | 17.790 | 1.005 |"),
            std::string::npos) << md;
  EXPECT_EQ(md.find("| drawn | 0.5 | 4 |"), std::string::npos) << md;  // 0.995 passes
  EXPECT_NE(md.find("The 4 gates hold one miss: crowbar sky130_fd_sc_hd__inv_1 A->Y rise (ratio 1.31 is outside "
                    "0.8 to 1.25). Not applicable: miller sky130_fd_sc_hd__inv_1 A->Y fall."),
            std::string::npos) << md;
  EXPECT_NE(md.find("The 3 crowbar comparisons hold one miss: sky130_fd_sc_hd__inv_1 A->Y rise drawn at 0.6 ns, "
                    "0.005 pF (share 1.005)."),
            std::string::npos) << md;
  EXPECT_NE(md.find("The nominal runs asked for a load shift past the bound at sky130_fd_sc_hd__inv_1 A:rise stage "
                    "Y (crowbar, ln lambda -2.000)"),
            std::string::npos) << md;
  std::filesystem::remove_all(dir);
}

// Scores and shares worked by hand from the case files
TEST(RecordReport, ChoiceAndGridSharesByHand) {
  std::string dir = scratch("record-hand");
  RecordInputs in;
  in.model = record_model(dir);
  std::string md = record_report(in, dir);
  // A candidate's score is its greatest p90: 12% over 10%, 15% over 9%.
  EXPECT_NE(md.find("| u0 w0 t0, offset 1 fF | output_edge | 12.0% | 30.0% | crowbar |"), std::string::npos) << md;
  EXPECT_NE(md.find("| u0 w0 t0, offset 3 fF | output_edge | 15.0% | 25.0% | Miller |"), std::string::npos) << md;
  // Q_state 1, one stage 2, Miller 5, DS 1
  EXPECT_NE(md.find("| sky130_fd_sc_hd__inv_1 | A:fall | rise | 1 | 9 | 2 | 1 | 10.0000 |"), std::string::npos) << md;
  // Crowbar shares 2/13, 2/10, 2/5 and 0: median 17.7%, greatest 40%; Miller 1/13, 1/10, 1/5 and 1/11.
  EXPECT_NE(md.find("| sky130_fd_sc_hd__inv_1 | rise | 4 | 17.7% | 40.0% | 9.5% | 20.0% |"), std::string::npos) << md;
  EXPECT_NE(md.find("| sky130_fd_sc_hd__inv_1 | fall | 4 | 40.0% | 40.0% | 20.0% | 20.0% |"), std::string::npos) << md;
  EXPECT_NE(md.find("Crowbar share, output rise, every cell: 1 grid points carry no crowbar beyond leakage"),
            std::string::npos) << md;
  auto share = lines_of(slurp(dir + "/h-share.csv"));
  ASSERT_EQ(share.size(), 8u);
  EXPECT_EQ(share[0], "bucket_from,bucket_to,rise,fall");
  EXPECT_EQ(share[2], "0.1,0.2,1,0");  // 2/13
  EXPECT_EQ(share[5], "0.4,0.5,1,4");  // 2/5, and every falling point
  std::filesystem::remove_all(dir);
}

TEST(RecordReport, WorstIsTheGreatestInEitherOrder) {
  std::string dir = scratch("record-order");
  RecordInputs forward;
  forward.model = record_model(dir);
  RecordInputs backward = forward;
  backward.runs = reversed(forward.runs, dir + "/runs.csv");
  backward.ratio = reversed(forward.ratio, dir + "/ratio.csv");
  backward.unseen = reversed(forward.unseen, dir + "/unseen.csv");
  nlohmann::json m = uvix::model::read_json(forward.model);
  auto& scores = m["record"]["choice"]["scores"];
  std::reverse(scores.begin(), scores.end());
  backward.model = dir + "/reversed-model.json";
  std::ofstream(backward.model) << m.dump(1);

  std::string a = record_report(forward, scratch("record-order-a"));
  std::string b = record_report(backward, scratch("record-order-b"));
  auto body = [](const std::string& md) { return md.substr(0, md.find("The CSV behind")); };
  EXPECT_EQ(body(a), body(b));
  EXPECT_NE(a.find("| sky130_fd_sc_hd__inv_1 | rise | 2 | 1 | 1.005 | A->Y, drawn at 0.6 ns, 0.005 pF: 3.600 against "
                   "1.590 fJ |"),
            std::string::npos) << a;
  EXPECT_NE(a.find("| u0 w0 t0, offset 1 fF | output_edge | 12.0% |"), std::string::npos) << a;
  std::filesystem::remove_all(dir);
}

TEST(RecordReport, MissingOrGarbledInputFails) {
  std::string dir = scratch("record-bad");
  RecordInputs good;
  good.model = record_model(dir);
  auto fails = [&](const RecordInputs& in) {
    EXPECT_ANY_THROW(uvix::cli::report_model_record(in.model, {in.runs}, {in.measure}, {in.ratio}, {in.unseen},
                                                    dir + "/r.md", dir + "/r.csv", dir + "/h.csv", "c", "x"));
  };
  RecordInputs in = good;
  in.ratio = dir + "/none.csv";
  fails(in);
  in = good;
  in.ratio = kCases + "/report/unseen-garbled.csv";
  fails(in);
  in = good;
  in.unseen = kCases + "/report/record-ratio.csv";
  fails(in);
  in = good;
  in.unseen = kCases + "/report/unseen-one-miss.csv";  // no crowbar figure
  fails(in);
  in = good;
  in.runs = kCases + "/report/unseen-garbled.csv";
  fails(in);
  in = good;
  in.measure = kCases + "/report/model-measure.json";  // no q_m or q_state
  fails(in);
  in = good;
  in.model = test_model(dir);  // the baseline alone
  fails(in);

  nlohmann::json m = uvix::model::read_json(good.model);
  m["record"]["cells"]["sky130_fd_sc_hd__inv_1"][0].erase("q_state");
  std::ofstream(dir + "/garbled.json") << m.dump(1);
  in = good;
  in.model = dir + "/garbled.json";
  fails(in);
  m = uvix::model::read_json(good.model);
  m["record"]["choice"]["scores"][0]["form"] = "u0 w0, offset 1 fF";
  std::ofstream(dir + "/garbled-form.json") << m.dump(1);
  in.model = dir + "/garbled-form.json";
  fails(in);

  for (const char* name : {"r.md", "r.csv", "h.csv", "h-share.csv"})
    EXPECT_FALSE(std::filesystem::exists(dir + "/" + name)) << name;
  std::filesystem::remove_all(dir);
}
