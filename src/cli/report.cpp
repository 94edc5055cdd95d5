#include "cli/report.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "cli/tool.h"
#include "model/record.h"
#include "model/reference.h"
#include "validate/kit_timing.h"
#include "validate/unseen.h"

namespace uvix::cli {

using nlohmann::json;

std::vector<int> bucket_counts(const std::vector<double>& xs, double lo, double hi, int buckets) {
  if (buckets < 1 || !(hi > lo)) throw std::runtime_error("histogram needs buckets and a range");
  std::vector<int> n(buckets + 2, 0);  // below, buckets, above
  for (double x : xs) {
    if (x < lo) ++n[0];
    else if (x >= hi) ++n[buckets + 1];
    else ++n[1 + std::min(buckets - 1, int((x - lo) / (hi - lo) * buckets))];
  }
  return n;
}

std::string histogram(const std::vector<double>& xs, double lo, double hi, int buckets, const std::string& unit) {
  std::vector<int> n = bucket_counts(xs, lo, hi, buckets);
  std::ostringstream o;
  char b[96];
  auto bar = [](int k) { return std::string(std::min(k, 60), '#'); };
  if (n[0]) {
    std::snprintf(b, sizeof b, "      below %6.3g %s | %4d ", lo, unit.c_str(), n[0]);
    o << b << bar(n[0]) << "\n";
  }
  for (int i = 0; i < buckets; ++i) {
    double a = lo + (hi - lo) * i / buckets, z = lo + (hi - lo) * (i + 1) / buckets;
    std::snprintf(b, sizeof b, "%6.3g to %6.3g %s | %4d ", a, z, unit.c_str(), n[i + 1]);
    o << b << bar(n[i + 1]) << "\n";
  }
  if (n[buckets + 1]) {
    std::snprintf(b, sizeof b, "   at or above %6.3g %s | %4d ", hi, unit.c_str(), n[buckets + 1]);
    o << b << bar(n[buckets + 1]) << "\n";
  }
  return o.str();
}

std::string bucket_csv(const std::vector<std::pair<std::string, std::vector<double>>>& columns, double lo, double hi,
                       int buckets, bool open_last) {
  std::ostringstream o;
  o << "bucket_from,bucket_to";
  std::vector<std::vector<int>> counts;
  for (const auto& [name, xs] : columns) {
    o << "," << name;
    counts.push_back(bucket_counts(xs, lo, hi, buckets));
  }
  o << "\n";
  for (int i = 0; i < buckets + (open_last ? 1 : 0); ++i) {
    o << lo + (hi - lo) * i / buckets << ",";
    if (i < buckets) o << lo + (hi - lo) * (i + 1) / buckets;
    else o << "inf";
    for (const auto& n : counts) o << "," << n[i + 1];
    o << "\n";
  }
  return o.str();
}

int report_xc(const std::string& csv, const std::string& md, const std::vector<std::string>& measures,
              const std::string& command, const std::string& commit) {
  if (measures.empty()) throw UsageError("report-xc wants measurement records");
  std::ostringstream c, m;
  c << "cell,corner,event,output_edge,slew_ns,load_pf,q_xc_fc,e_xc_fj,e_event_fj,e_cycle_fj,share_of_cycle\n";
  m << "# Crowbar share of internal energy: inverters at tt_025C_1v80\n\n"
    << "Made by `" << command << "` at commit " << commit << ".\n\n"
    << "Each table point of each cell has a rising and a falling output event. Crowbar energy of an edge is "
       "VDD * Q_xc, with Q_xc separated from the channel currents (Measurement method, section Separating the "
       "cross current). The share of an edge is its crowbar energy over the cycle's internal energy, rise_power "
       "plus fall_power at the same slew and load (Measurement method, section Energy of each edge), "
       "so the two edges' shares add up to the cycle's crowbar share. The CSV behind this table is "
       "build/reports/xc-inverters.csv, the picture build/reports/xc-inverters.png.\n\n";
  m << "| cell | edge | points | crowbar energy fJ (least / median / greatest) | share of cycle (least / median / greatest) |\n"
    << "|---|---|---|---|---|\n";
  std::map<std::string, std::vector<double>> shares;
  std::map<std::string, int> none;
  const double kNoCrowbar = 1e-18;
  const double kLo = 0.0, kHi = 0.3;  // the share's histogram: 12 buckets of 2.5%
  const int kBuckets = 12;
  for (const auto& path : measures) {
    std::ifstream f(path);
    if (!f) throw UsageError("cannot read " + path);
    json j = json::parse(f);
    double vdd = j.at("vdd");
    const auto& ev = j.at("events");
    // Pair rise and fall events of the same input and side state.
    for (const auto& e : ev) {
      const json* other = nullptr;
      for (const auto& o : ev)
        if (o.at("input") == e.at("input") && o.at("when") == e.at("when") && o.at("output_rise") != e.at("output_rise"))
          other = &o;
      if (!other) throw UsageError(path + ": event " + e.at("id").get<std::string>() + " has no opposite edge");
      std::string edge = e.at("output_rise").get<bool>() ? "rise" : "fall";
      std::vector<double> ex, sh;
      for (size_t i = 0; i < e.at("points").size(); ++i)
        for (size_t k = 0; k < e.at("points")[i].size(); ++k) {
          const json& p = e["points"][i][k];
          const json& q = (*other)["points"][i][k];
          if (p.is_null() || q.is_null()) throw UsageError(path + ": a point is missing");
          double exc = vdd * p.at("q_xc").get<double>();
          double cyc = p.at("energy").get<double>() + q.at("energy").get<double>();
          if (!(cyc > 0)) throw UsageError(path + ": cycle internal energy not positive");
          double share = exc / cyc;
          char line[256];
          std::snprintf(line, sizeof line, "%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g\n",
                        j.at("cell").get<std::string>().c_str(), j.at("corner").get<std::string>().c_str(),
                        e.at("id").get<std::string>().c_str(), edge.c_str(), p.at("slew").get<double>() * 1e9,
                        p.at("load").get<double>() * 1e12, p.at("q_xc").get<double>() * 1e15, exc * 1e15,
                        p.at("energy").get<double>() * 1e15, cyc * 1e15, share);
          c << line;
          ex.push_back(exc * 1e15);
          sh.push_back(share);
          // Under 0.001 fC the crowbar is leakage-level residue: counted apart, not as a share.
          if (std::fabs(p.at("q_xc").get<double>()) < kNoCrowbar) ++none[edge];
          else shares[edge].push_back(share);
        }
      auto stats = [](std::vector<double> v) {
        std::sort(v.begin(), v.end());
        char b[96];
        std::snprintf(b, sizeof b, "%.3g / %.3g / %.3g", v.front(), v[v.size() / 2], v.back());
        return std::string(b);
      };
      m << "| " << j.at("cell").get<std::string>() << " | " << edge << " (" << e.at("id").get<std::string>() << ") | "
        << ex.size() << " | " << stats(ex) << " | " << stats(sh) << " |\n";
    }
  }
  for (const auto& [edge, v] : shares) {
    m << "\nShare of the cycle's internal energy, output " << edge << ", every point of both cells: "
      << none[edge] << " points carry no crowbar beyond leakage (Q_xc under 0.001 fC); the other " << v.size()
      << ":\n\n```\n"
      << histogram(v, kLo, kHi, kBuckets, "") << "```\n";
  }
  // The histogram's own counts, for the picture, so that text and picture agree.
  write_text(csv + ".hist", bucket_csv({{"rise", shares["rise"]}, {"fall", shares["fall"]}}, kLo, kHi, kBuckets, false));
  write_text(csv, c.str());
  write_text(md, m.str());
  return 0;
}

namespace {

using validate::Comparison;
using validate::Figure;

const Figure kFigures[] = {Figure::Energy, Figure::Delay, Figure::Slew};

const char* unit_of(Figure f) { return validate::is_energy(f) ? "fJ" : "ps"; }
double shown(Figure f, double si) { return si * (validate::is_energy(f) ? 1e15 : 1e12); }

std::string arc_of(const Comparison& c) { return c.when.empty() ? c.arc : c.arc + " when " + c.when; }

// Greater share first. Equal shares go by the point itself, so the order of the CSV lines never
// shows in the report.
bool worse(const Comparison& a, const Comparison& b) {
  double sa = a.share(), sb = b.share();
  if (sa != sb) return sa > sb;
  int fa = static_cast<int>(a.figure), fb = static_cast<int>(b.figure);
  return std::tie(a.cell, a.arc, a.when, a.edge, fa, a.kind, a.slew, a.load, a.table, a.simulated) <
         std::tie(b.cell, b.arc, b.when, b.edge, fb, b.kind, b.slew, b.load, b.table, b.simulated);
}

std::string fixed(double x, int digits) {
  char b[64];
  std::snprintf(b, sizeof b, "%.*f", digits, x);
  return b;
}

std::string figures4(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.4g", x);
  return b;
}

std::string listed(const std::vector<std::string>& names) {
  std::string s;
  for (size_t i = 0; i < names.size(); ++i) {
    if (i) s += i + 1 == names.size() ? " and " : ", ";
    s += names[i];
  }
  return s;
}

}  // namespace

int report_unseen(const std::vector<std::string>& csvs, const std::string& md, const std::string& hist,
                  const std::string& corners, const std::string& command, const std::string& commit) {
  if (csvs.empty()) throw UsageError("report-unseen wants the bench's CSVs");
  std::vector<Comparison> all;
  for (const auto& path : csvs) {
    auto got = validate::read_csv(path);
    all.insert(all.end(), got.begin(), got.end());
  }

  // Rows by cell, output edge (rise first) and figure
  std::map<std::tuple<std::string, int, int>, std::vector<const Comparison*>> rows;
  for (const auto& c : all) rows[{c.cell, c.edge == "rise" ? 0 : 1, static_cast<int>(c.figure)}].push_back(&c);

  const double kLo = 0.0, kHi = 1.5;  // share: 15 buckets of 0.1, the bar at 1
  const int kBuckets = 15;
  validate::Bar bar;
  std::string picture = std::filesystem::path(hist).replace_extension(".png").string();

  std::ostringstream m;
  m << "# Unseen points: written tables against direct ngspice, " << corners << "\n\n"
    << "Made by `" << command << "` at commit " << commit << ".\n\n"
    << "Each arc, side state and output edge of a cell is run at points that lie off every index grid of "
       "the cell's written tables, drawn log-uniform on both axes with a fixed seed. Two of them lie in the last "
       "slew interval and two in the last load interval, and the four corners of the table are added. Each point "
       "is one direct ngspice run at the convergence test's settings (Measurement method, section Step control), "
       "compared with the table read back from the written library and interpolated there. A figure is allowed "
       << bar.energy_pct << "% of the simulated value or " << bar.energy_fj << " fJ for energy, " << bar.timing_pct
       << "% or " << bar.timing_ps << " ps for delay and slew, whichever is larger. The share is the table's "
       "error over that allowance, so a share over 1 is a miss. These are the figures that signoff's "
       "unseen-point rows judge. The crowbar figure is the model of record's VDD * Q_xc, read from the attributes "
       "beside each internal_power group, against the direct run's, on the energy bar.\n\n";

  // Table of rows
  m << "| cell | output edge | figure | points | misses | worst share | worst point | median share |\n"
    << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& [key, row] : rows) {
    const Comparison* w = row.front();
    int misses = 0;
    std::vector<double> shares;
    std::set<std::string> arcs;
    for (const Comparison* c : row) {
      if (worse(*c, *w)) w = c;
      if (c->miss()) ++misses;
      shares.push_back(c->share());
      arcs.insert(arc_of(*c));
    }
    Figure f = w->figure;
    std::string point = (arcs.size() > 1 ? arc_of(*w) + ", " : "") + w->kind + " at " + figures4(w->slew) + " ns, " +
                        figures4(w->load) + " pF: " + fixed(shown(f, w->table), 2) + " against " +
                        fixed(shown(f, w->simulated), 2) + " " + unit_of(f);
    m << "| " << w->cell << " | " << w->edge << " | " << validate::figure_name(f) << " | " << row.size() << " | "
      << misses << " | " << fixed(w->share(), 3) << " | " << point << " | " << fixed(validate::median(shares), 3) << " |\n";
  }

  std::vector<const Comparison*> missed;
  std::map<Figure, std::vector<double>> shares;
  for (const auto& c : all) {
    shares[c.figure].push_back(c.share());
    if (c.miss()) missed.push_back(&c);
  }
  std::sort(missed.begin(), missed.end(), [](const Comparison* a, const Comparison* b) { return worse(*a, *b); });
  m << "\nThe " << all.size() << " comparisons (" << shares[Figure::Energy].size() << " energy, "
    << shares[Figure::Delay].size() << " delay, " << shares[Figure::Slew].size() << " slew, "
    << shares[Figure::Crowbar].size() << " crowbar) hold "
    << (missed.empty() ? std::string("no miss")
        : missed.size() == 1 ? std::string("one miss")
                             : std::to_string(missed.size()) + " misses")
    << ". The histograms give each figure's share over every cell and edge, and a point past 1 is a miss.\n";

  // Histograms, a figure each
  for (Figure f : kFigures) {
    std::string name = validate::figure_name(f);
    name[0] = static_cast<char>(std::toupper(name[0]));
    m << "\n" << name << ", " << shares[f].size() << " points:\n\n```\n"
      << histogram(shares[f], kLo, kHi, kBuckets, "") << "```\n";
  }

  if (missed.empty()) {
    m << "\nNo point misses.\n";
  } else {
    if (missed.size() == 1) m << "\nOne point misses:\n\n";
    else m << "\n" << missed.size() << " points miss, the worst first:\n\n";
    m << "| cell | arc | output edge | figure | kind | slew ns | load pF | table | simulated | allowed | share |\n"
      << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Comparison* c : missed) {
      std::string unit = std::string(" ") + unit_of(c->figure);
      m << "| " << c->cell << " | " << arc_of(*c) << " | " << c->edge << " | " << validate::figure_name(c->figure)
        << " | " << c->kind << " | " << figures4(c->slew) << " | " << figures4(c->load) << " | "
        << fixed(shown(c->figure, c->table), 2) << unit << " | " << fixed(shown(c->figure, c->simulated), 2) << unit
        << " | " << fixed(shown(c->figure, c->allowed), 2) << unit << " | " << fixed(c->share(), 3) << " |\n";
    }
  }

  m << "\nThe CSV" << (csvs.size() > 1 ? "s" : "") << " behind this report " << (csvs.size() > 1 ? "are " : "is ")
    << listed(csvs) << ", the picture " << picture << ".\n";

  // The histogram's own counts, for the picture. The last row holds 1.5 and over.
  write_text(hist, bucket_csv({{"energy", shares[Figure::Energy]}, {"delay", shares[Figure::Delay]},
                               {"slew", shares[Figure::Slew]}},
                              kLo, kHi, kBuckets, true));
  write_text(md, m.str());
  return 0;
}

namespace {

std::string pct(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%+.1f%%", x);
  return b;
}

std::string pct_abs(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.2f%%", x);
  return b;
}

std::string spread(const std::vector<double>& xs) {
  return pct(validate::median(xs)) + " (" + pct(*std::min_element(xs.begin(), xs.end())) + " to " +
         pct(*std::max_element(xs.begin(), xs.end())) + ")";
}

}  // namespace

int report_kit_timing(const std::string& reference, const std::vector<std::string>& kit_runs, const std::string& md,
                      const std::string& hist, const std::string& command, const std::string& commit) {
  auto entries = validate::read_reference_csv(reference);
  std::vector<validate::KitRun> runs;
  for (const auto& path : kit_runs) {
    auto got = validate::read_kit_runs_csv(path);
    runs.insert(runs.end(), got.begin(), got.end());
  }
  const double kOver = 10;                       // a table's median |error| past this gets the kit netlist's runs
  const double kLo = -50, kHi = 50;              // signed error: 20 buckets of 5%
  const int kBuckets = 20;
  std::string picture = std::filesystem::path(hist).replace_extension(".png").string();

  std::map<std::pair<std::string, std::string>, std::vector<double>> tables;
  std::vector<double> signed_all, abs_all;
  for (const auto& e : entries) {
    double x = e.error_pct();
    tables[{e.cell, e.table}].push_back(x);
    signed_all.push_back(x);
    abs_all.push_back(std::fabs(x));
  }

  std::ostringstream m;
  m << "# Kit timing: UVIX's delays and slews against the kit's tables\n\n"
    << "Made by `" << command << "` at commit " << commit << ", from " << reference << ".\n\n"
    << "signoff's reference check compares the delay and slew tables of the written library with the kit's "
       "tables of the same cell and arc, entry by entry, and judges the median of |error| over all of them (at "
       "most 10% for extracted netlists). The error is UVIX's value less the kit's, over the kit's, so a "
       "positive error is a slower or longer edge than the kit's. The same "
    << entries.size()
    << " entries are split here by cell and table, signed, because the pooled median can pass while one "
       "table lies far off. The bar stays signoff's.\n\n";
  m << "| cell | table | entries | median of abs error | signed median | least | greatest |\n"
    << "|---|---|---|---|---|---|---|\n";
  std::vector<std::pair<std::string, std::string>> over;
  for (const auto& [key, xs] : tables) {
    std::vector<double> a;
    for (double x : xs) a.push_back(std::fabs(x));
    double mid = validate::median(a);
    if (mid > kOver) over.push_back(key);
    m << "| " << key.first << " | " << key.second << " | " << xs.size() << " | " << pct_abs(mid) << " | "
      << pct(validate::median(xs)) << " | " << pct(*std::min_element(xs.begin(), xs.end())) << " | "
      << pct(*std::max_element(xs.begin(), xs.end())) << " |\n";
  }
  m << "| all cells | all tables | " << entries.size() << " | " << pct_abs(validate::median(abs_all)) << " | "
    << pct(validate::median(signed_all)) << " | " << pct(*std::min_element(signed_all.begin(), signed_all.end()))
    << " | " << pct(*std::max_element(signed_all.begin(), signed_all.end())) << " |\n\n"
    << "The last row's median of |error| is the figure that signoff judges. Signed error of every entry:\n\n```\n"
    << histogram(signed_all, kLo, kHi, kBuckets, "%") << "```\n";

  m << "\n## The kit's own netlist\n\n";
  if (over.empty()) {
    m << "No table's median of |error| is over " << kOver << "%.\n";
  } else {
    m << "For each table whose median of |error| is over " << kOver
      << "%, the kit's own netlist of the cell (sky130_fd_sc_hd.spice, without parasitics) runs through the "
         "same fixture, models and step control as the extracted netlist, at the first, middle and last of the "
         "kit's own index_1 and index_2 points (`uvix kit-runs`). The extracted netlist runs at the same points. "
         "Where the kit's netlist lies as far from the kit's table as the extracted one, the difference lies "
         "between the kit's tables and the models on this machine, not in the extraction or the method.\n\n"
      << "| cell | table | median of abs error (signoff's entries) | kit netlist against kit table: median (least to "
         "greatest) | extracted against kit netlist | at the largest load: kit netlist against kit table | at the "
         "largest load: extracted against kit netlist |\n|---|---|---|---|---|---|---|\n";
    std::set<std::string> cells;
    for (const auto& key : over) {
      std::vector<double> kit_vs_table, own_vs_kit, a;
      double largest = 0;
      for (const auto& r : runs)
        if (r.cell == key.first && r.table == key.second) {
          kit_vs_table.push_back((r.kit_netlist_ps - r.kit_ps) / std::fabs(r.kit_ps) * 100);
          own_vs_kit.push_back((r.extracted_ps - r.kit_netlist_ps) / std::fabs(r.kit_netlist_ps) * 100);
          largest = std::max(largest, r.load_pf);
        }
      if (kit_vs_table.empty())
        throw std::runtime_error(key.first + " " + key.second + " is over " + pct_abs(kOver) +
                                 " and the kit runs hold no point of it");
      std::vector<double> kit_at_largest, own_at_largest;
      for (const auto& r : runs)
        if (r.cell == key.first && r.table == key.second && r.load_pf == largest) {
          kit_at_largest.push_back((r.kit_netlist_ps - r.kit_ps) / std::fabs(r.kit_ps) * 100);
          own_at_largest.push_back((r.extracted_ps - r.kit_netlist_ps) / std::fabs(r.kit_netlist_ps) * 100);
        }
      for (double x : tables[key]) a.push_back(std::fabs(x));
      m << "| " << key.first << " | " << key.second << " | " << pct_abs(validate::median(a)) << " | "
        << spread(kit_vs_table) << " | " << spread(own_vs_kit) << " | " << spread(kit_at_largest) << " | "
        << spread(own_at_largest) << " |\n";
      cells.insert(key.first);
    }
    m << "\nEvery run of those cells, every table:\n\n"
      << "| cell | arc | table | slew ns | load pF | kit table ps | kit netlist ps | extracted ps | kit netlist against "
         "kit table | extracted against kit netlist |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& r : runs) {
      if (!cells.count(r.cell)) continue;
      m << "| " << r.cell << " | " << r.arc << " | " << r.table << " | " << figures4(r.slew_ns) << " | "
        << figures4(r.load_pf) << " | " << fixed(r.kit_ps, 1) << " | " << fixed(r.kit_netlist_ps, 1) << " | "
        << fixed(r.extracted_ps, 1) << " | " << pct((r.kit_netlist_ps - r.kit_ps) / std::fabs(r.kit_ps) * 100)
        << " | " << pct((r.extracted_ps - r.kit_netlist_ps) / std::fabs(r.kit_netlist_ps) * 100) << " |\n";
    }
  }
  m << "\nThe picture of the histogram is " << picture << ", and the kit runs are " << listed(kit_runs) << ".\n";

  write_text(hist, bucket_csv({{"entries", signed_all}}, kLo, kHi, kBuckets, false));
  write_text(md, m.str());
  return 0;
}

namespace {

// One point of the baseline against its direct run: crowbar energy, and internal energy with the
// modelled crowbar in place of the measured one.
struct ModelPoint {
  std::string set, cell, event, edge, kind;
  double slew = 0, load = 0, vdd = 0;  // SI
  double q_xc = 0, q_model = 0, energy = 0;
  double error() const { return vdd * (q_model - q_xc); }
  double share_xc(const validate::Bar& bar) const {
    return std::fabs(error()) / validate::allowance(Figure::Energy, vdd * q_xc, bar);
  }
  double share_total(const validate::Bar& bar) const {
    return std::fabs(error()) / validate::allowance(Figure::Energy, energy, bar);
  }
};

double modelled(const model::ReferenceFit& fit, const json& model, const std::string& cell, const std::string& event,
                bool output_rise, double slew, double load) {
  return model::predict(fit, model::model_point(model, cell, event, output_rise, slew, load));
}

}  // namespace

int report_model(const std::string& model_path, const std::vector<std::string>& runs_csvs,
                 const std::vector<std::string>& measures, const std::string& md, const std::string& csv, const std::string& hist, const std::string& command,
                 const std::string& commit) {
  if (runs_csvs.empty()) throw UsageError("report-model wants the bench's runs CSVs");
  if (measures.empty()) throw UsageError("report-model wants the training records");
  json m = model::read_json(model_path);
  model::ReferenceFit fit = model::read_reference_model(m);
  validate::Bar bar;

  std::vector<ModelPoint> points;
  for (const auto& path : runs_csvs)
    for (const auto& r : validate::read_runs_csv(path)) {
      ModelPoint p{"unseen", r.cell, r.event, r.edge, r.kind, r.slew, r.load, r.vdd, r.q_xc, 0, r.energy};
      p.q_model = r.vdd * modelled(fit, m, r.cell, r.event, r.edge == "rise", r.slew, r.load);
      points.push_back(p);
    }
  for (const auto& path : measures) {
    json rec = model::read_json(path);
    double vdd = rec.at("vdd");
    for (const auto& e : rec.at("events"))
      for (const auto& row : e.at("points"))
        for (const auto& q : row) {
          if (q.is_null()) throw UsageError(path + ": a point is missing");
          bool rise = e.at("output_rise");
          ModelPoint p{"grid", rec.at("cell"), e.at("id"), rise ? "rise" : "fall", "table",
                       q.at("slew"), q.at("load"), vdd, q.at("q_xc"), 0, q.at("energy")};
          p.q_model = vdd * modelled(fit, m, p.cell, p.event, rise, p.slew, p.load);
          points.push_back(p);
        }
  }

  std::ostringstream c;
  c << "set,cell,event,edge,kind,slew_ns,load_pf,q_xc_fc,q_model_fc,e_xc_fj,e_model_fj,energy_fj,share_crowbar,share_total\n";
  for (const auto& p : points) {
    char line[400];
    std::snprintf(line, sizeof line, "%s,%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g\n", p.set.c_str(),
                  p.cell.c_str(), p.event.c_str(), p.edge.c_str(), p.kind.c_str(), p.slew * 1e9, p.load * 1e12,
                  p.q_xc * 1e15, p.q_model * 1e15, p.vdd * p.q_xc * 1e15, p.vdd * p.q_model * 1e15, p.energy * 1e15,
                  p.share_xc(bar), p.share_total(bar));
    c << line;
  }

  std::ostringstream o;
  std::vector<std::string> fitted_on;
  for (const auto& f : m.at("fitted_on")) fitted_on.push_back(f.at("cell").get<std::string>());
  o << "# Cross-current model: the reference's form as the baseline, " << m.at("corner").get<std::string>() << "\n\n"
    << "Made by `" << command << "` at commit " << commit << ".\n\n"
    << "The baseline is the reference's form fitted exactly as written, one coefficient set for each output edge, "
       "by least squares on the crowbar charge of "
    << listed(fitted_on) << " over every point of their tables:\n\n"
    << "    " << m.at("form").get<std::string>() << "\n\n"
    << "Ceff_xc is Q_xc / VDD, with Q_xc separated stage by stage (Measurement method, section Stages). DS is "
       "each arc edge's drive strength relative to inv_1, the ratio of the delay slopes of the two drive runs; s_nom = "
    << figures4(m.at("s_nom").get<double>() * 1e9) << " ns and L_nom = DS * " << figures4(m.at("l_nom_1").get<double>() * 1e15)
    << " fF, and Ceff_nom is the crowbar of the cell's own nominal run there (Measurement method, section Nominal "
       "runs). The fit never saw "
    << [&] {
         std::vector<std::string> v;
         for (const auto& x : m.at("never_saw")) v.push_back(x.get<std::string>());
         return listed(v);
       }()
    << ". It is the baseline that the model of record must beat; the written tables stay measured.\n\n";

  o << "| output edge | M_slew fF/ns | K1 1/ns^2 | K2 1/ns | K0 | residual RMS fF | samples |\n"
    << "|---|---|---|---|---|---|---|\n";
  for (const auto& [name, e] : {std::pair<const char*, const model::EdgeFit*>{"rise", &fit.rise}, {"fall", &fit.fall}}) {
    const auto& k = e->coefficients;
    o << "| " << name << " | " << figures4(k.m_slew * 1e6) << " | " << figures4(k.k1 * 1e-18) << " | "
      << figures4(k.k2 * 1e-9) << " | " << figures4(k.k0) << " | " << figures4(e->residual_rms * 1e15) << " | "
      << e->samples << " |\n";
  }

  o << "\nEach cell gives the baseline three numbers an arc edge from its own nominal runs, against the "
       "reference's one nominal value: DS, L_nom (from DS) and Ceff_nom.\n\n"
    << "| cell | event | output edge | DS | L_nom fF | Ceff_nom fF |\n|---|---|---|---|---|---|\n";
  for (const auto& [cell, events] : m.at("nominal").items())
    for (const auto& [event, n] : events.items())
      o << "| " << cell << " | " << event << " | " << (n.at("output_rise").get<bool>() ? "rise" : "fall") << " | "
        << figures4(n.at("ds").get<double>()) << " | " << figures4(n.at("l_nom").get<double>() * 1e15) << " | "
        << figures4(n.at("ceff_nom").get<double>() * 1e15) << " |\n";

  o << "\nA point's crowbar error is VDD times the modelled less the simulated Q_xc. It is judged against "
    << bar.energy_pct << "% of the simulated crowbar energy or " << bar.energy_fj
    << " fJ (crowbar), and against the same share of the event's internal energy with the modelled crowbar in "
       "place of the simulated one (total), whichever is larger; a share over 1 misses. The ratio is the sum of "
       "modelled over the sum of simulated Q_xc over the points whose simulated Q_xc is 0.5 fC or more, with no "
       "floor. The unseen points are the unseen-point bench's own, drawn off every grid with its fixed seed and "
       "run at the convergence test's settings; the grid is the training set itself.\n\n"
    << "| set | cell | output edge | points | crowbar misses | worst crowbar share | total misses | worst total share | ratio (points) |\n"
    << "|---|---|---|---|---|---|---|---|---|\n";
  std::map<std::tuple<int, std::string, int>, std::vector<const ModelPoint*>> rows;
  for (const auto& p : points) rows[{p.set == "unseen" ? 0 : 1, p.cell, p.edge == "rise" ? 0 : 1}].push_back(&p);
  std::map<std::string, std::pair<int, int>> misses;  // edge -> crowbar, total, unseen points only
  for (const auto& [key, row] : rows) {
    int mx = 0, mt = 0, big = 0;
    double wx = 0, wt = 0, sum_model = 0, sum_sim = 0;
    for (const ModelPoint* p : row) {
      double sx = p->share_xc(bar), st = p->share_total(bar);
      mx += sx > 1;
      mt += st > 1;
      wx = std::max(wx, sx);
      wt = std::max(wt, st);
      if (p->q_xc >= 0.5e-15) {
        ++big;
        sum_model += p->q_model;
        sum_sim += p->q_xc;
      }
    }
    const ModelPoint& f = *row.front();
    if (f.set == "unseen") {
      misses[f.edge].first += mx;
      misses[f.edge].second += mt;
    }
    o << "| " << f.set << " | " << f.cell << " | " << f.edge << " | " << row.size() << " | " << mx << " | "
      << fixed(wx, 2) << " | " << mt << " | " << fixed(wt, 2) << " | "
      << (big ? fixed(sum_model / sum_sim, 3) + " (" + std::to_string(big) + ")" : std::string("none over 0.5 fC"))
      << " |\n";
  }

  // Histograms of the unseen points, an edge each
  const double kLo = 0.0, kHi = 3.0;
  const int kBuckets = 15;
  std::map<std::string, std::vector<double>> crowbar, total;
  for (const auto& p : points)
    if (p.set == "unseen") {
      crowbar[p.edge].push_back(p.share_xc(bar));
      total[p.edge].push_back(p.share_total(bar));
    }
  for (const char* edge : {"rise", "fall"}) {
    o << "\nUnseen points, output " << edge << ", both cells: " << misses[edge].first << " of " << crowbar[edge].size()
      << " miss on the crowbar and " << misses[edge].second << " on the total. Share of the allowance, crowbar:\n\n```\n"
      << histogram(crowbar[edge], kLo, kHi, kBuckets, "") << "```\n\nTotal:\n\n```\n"
      << histogram(total[edge], kLo, kHi, kBuckets, "") << "```\n";
  }
  std::string picture = std::filesystem::path(hist).replace_extension(".png").string();
  o << "\nThe CSV behind this report is " << csv << " (both sets, every point), the picture " << picture << ".\n";

  write_text(csv, c.str());
  write_text(md, o.str());
  write_text(hist, bucket_csv({{"rise_crowbar", crowbar["rise"]}, {"rise_total", total["rise"]},
                               {"fall_crowbar", crowbar["fall"]}, {"fall_total", total["fall"]}},
                              kLo, kHi, kBuckets, true));
  return 0;
}

// ---- The model of record beside the baseline

namespace {

using model::Contributor;

const json& member_of(const json& object, const char* key, const std::string& where) {
  if (!object.is_object()) throw UsageError(where + " is not an object");
  auto it = object.find(key);
  if (it == object.end()) throw UsageError(where + " has no \"" + key + "\"");
  return *it;
}

double number_of(const json& object, const char* key, const std::string& where) {
  const json& value = member_of(object, key, where);
  if (!value.is_number() || !std::isfinite(value.get<double>()))
    throw UsageError(where + ": \"" + key + "\" is not a finite number");
  return value.get<double>();
}

std::string text_of(const json& object, const char* key, const std::string& where) {
  const json& value = member_of(object, key, where);
  if (!value.is_string()) throw UsageError(where + ": \"" + key + "\" is not text");
  return value.get<std::string>();
}

// Form::name() read back, e.g. "u3 w3 t4, offset 1 fF"
model::Form form_named(const std::string& name) {
  model::Form f;
  double offset = 0;
  char tail = 0;
  if (std::sscanf(name.c_str(), "u%d w%d t%d, offset %lf fF%c", &f.slew_degree, &f.load_degree, &f.total_degree,
                  &offset, &tail) != 4)
    throw model::ModelError("\"" + name + "\" is not a form's name");
  f.load_offset = offset * 1e-15;
  if (f.name() != name) throw model::ModelError("\"" + name + "\" is not a form's name");
  return f;
}

std::vector<model::CrossScore> scores_of(const json& choice) {
  std::vector<model::CrossScore> out;
  const json& scores = member_of(choice, "scores", "the record's choice");
  if (!scores.is_array() || scores.empty()) throw model::ModelError("the record's choice holds no score");
  for (const json& j : scores) {
    const std::string where = "a score of the record's choice";
    model::CrossScore s;
    std::string c = text_of(j, "contributor", where);
    if (c != "crowbar" && c != "miller") throw model::ModelError(where + ": contributor " + c);
    s.contributor = c == "crowbar" ? Contributor::Crowbar : Contributor::Miller;
    s.form = form_named(text_of(j, "form", where));
    s.ds_choice = text_of(j, "ds_choice", where);
    s.train = text_of(j, "train", where);
    s.test = text_of(j, "test", where);
    s.event = text_of(j, "event", where);
    const json& rise = member_of(j, "output_rise", where);
    if (!rise.is_boolean()) throw model::ModelError(where + ": output_rise is not true or false");
    s.output_rise = rise.get<bool>();
    s.points = static_cast<int>(number_of(j, "points", where));
    s.median = number_of(j, "median", where);
    s.p90 = number_of(j, "p90", where);
    s.worst = number_of(j, "worst", where);
    out.push_back(s);
  }
  return out;
}

// A point against its direct run. Each share is |modelled - simulated| over the energy bar's
// allowance on the simulated figure; the baseline's total is its crowbar error on the event's energy.
struct RecordPoint {
  std::string set, cell, event, edge, kind;
  double slew = 0, load = 0, vdd = 0;                 // SI
  double q_xc = 0, q_m = 0, q_state = 0, energy = 0;  // simulated
  double baseline_xc = 0;                             // C
  model::Charges record;
  double record_energy = 0;  // J
  double baseline_crowbar = 0, baseline_total = 0, crowbar = 0, miller = 0, total = 0;
};

double share_of(double modelled, double simulated, const validate::Bar& bar) {
  return validate::compare(Figure::Energy, modelled, simulated, bar).share();
}

// Both models at every point, each cell's events read once
class Models {
 public:
  explicit Models(const json& model)
      : model_(model), fit_(model::read_reference_model(model)), record_(member_of(model, "record", "the model")),
        shapes_(model::read_shapes(record_)) {}

  const json& record() const { return record_; }
  const json& baseline() const { return model_; }
  const model::ReferenceFit& fit() const { return fit_; }

  const model::EventModel& event(const std::string& cell, const std::string& id, bool output_rise) {
    auto it = events_.find(cell);
    if (it == events_.end()) it = events_.emplace(cell, model::read_events(record_, cell)).first;
    for (const auto& e : it->second)
      if (e.id == id) {
        if (e.output_rise != output_rise) throw model::ModelError(cell + " " + id + " is of the other output edge");
        return e;
      }
    throw model::ModelError("the record holds no event " + id + " of " + cell);
  }

  void judge(RecordPoint& p, const validate::Bar& bar) {
    bool rise = p.edge == "rise";
    const model::EventModel& e = event(p.cell, p.event, rise);
    if (std::fabs(e.vdd - p.vdd) > 1e-9 * e.vdd)
      throw UsageError(p.cell + " " + p.event + ": the run's VDD is not the model's");
    p.baseline_xc = p.vdd * modelled(fit_, model_, p.cell, p.event, rise, p.slew, p.load);
    p.record = model::predict(shapes_, e, p.slew, p.load);
    p.record_energy = model::internal_energy(e, p.record);
    double v = p.vdd;
    p.baseline_crowbar = share_of(v * p.baseline_xc, v * p.q_xc, bar);
    p.baseline_total = std::fabs(v * (p.baseline_xc - p.q_xc)) / validate::allowance(Figure::Energy, p.energy, bar);
    p.crowbar = share_of(v * p.record.q_xc, v * p.q_xc, bar);
    p.miller = share_of(v * p.record.q_m, v * p.q_m, bar);
    p.total = share_of(p.record_energy, p.energy, bar);
  }

 private:
  const json& model_;
  model::ReferenceFit fit_;
  const json& record_;
  model::Shapes shapes_;
  std::map<std::string, std::vector<model::EventModel>> events_;
};

std::string percent(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.1f%%", 100 * x);
  return b;
}

// Misses and the greatest share, e.g. "1 (1.005)"
std::string misses_worst(const std::vector<double>& shares) {
  int misses = 0;
  double worst = 0;
  for (double s : shares) {
    misses += s > 1;
    worst = std::max(worst, s);
  }
  return std::to_string(misses) + " (" + fixed(worst, 3) + ")";
}

std::string counted(size_t n, const std::string& one, const std::string& many) {
  return n == 0 ? "no " + one : n == 1 ? "one " + one : std::to_string(n) + " " + many;
}

std::string edge_rank(const std::string& edge) { return edge == "rise" ? "0" : "1"; }

}  // namespace

std::string share_hist_path(const std::string& hist) {
  std::filesystem::path p(hist);
  return (p.parent_path() / (p.stem().string() + "-share" + p.extension().string())).string();
}

int report_model_record(const std::string& model_path, const std::vector<std::string>& runs_csvs,
                        const std::vector<std::string>& measures, const std::vector<std::string>& ratio_csvs,
                        const std::vector<std::string>& unseen_csvs, const std::string& md, const std::string& csv,
                        const std::string& hist, const std::string& command, const std::string& commit) {
  if (runs_csvs.empty()) throw UsageError("report-model wants the bench's runs CSVs");
  if (measures.empty()) throw UsageError("report-model wants the training records");
  if (ratio_csvs.empty()) throw UsageError("report-model wants the bench's ratio CSVs");
  if (unseen_csvs.empty()) throw UsageError("report-model wants the bench's comparison CSVs");
  json m = model::read_json(model_path);
  Models models(m);
  const json& record = models.record();
  validate::Bar bar;

  // Every input is read before anything is written.
  std::vector<RecordPoint> points;
  for (const auto& path : runs_csvs)
    for (const auto& r : validate::read_runs_csv(path)) {
      RecordPoint p;
      p.set = "unseen";
      p.cell = r.cell;
      p.event = r.event;
      p.edge = r.edge;
      p.kind = r.kind;
      p.slew = r.slew;
      p.load = r.load;
      p.vdd = r.vdd;
      p.q_xc = r.q_xc;
      p.q_m = r.q_m;
      p.q_state = r.q_state;
      p.energy = r.energy;
      models.judge(p, bar);
      points.push_back(p);
    }

  // Grid: both models over the training grid, and each contributor's share of the gross charge
  struct GridShares {
    std::vector<double> crowbar, miller, q_xc;
  };
  std::map<std::pair<std::string, std::string>, GridShares> grid;  // (cell, edge rank)
  for (const auto& path : measures) {
    json rec = model::read_json(path);
    std::string cell = text_of(rec, "cell", path);
    double vdd = number_of(rec, "vdd", path);
    for (const auto& e : member_of(rec, "events", path)) {
      std::string id = text_of(e, "id", path + " event");
      std::string where = path + " " + id;
      const json& rise = member_of(e, "output_rise", where);
      if (!rise.is_boolean()) throw UsageError(where + ": output_rise is not true or false");
      std::string edge = rise.get<bool>() ? "rise" : "fall";
      const json& rows = member_of(e, "points", where);
      if (!rows.is_array() || rows.empty()) throw UsageError(where + " holds no point");
      for (const auto& row : rows)
        for (const auto& q : row) {
          if (q.is_null()) throw UsageError(where + ": a point is missing");
          RecordPoint p;
          p.set = "grid";
          p.cell = cell;
          p.event = id;
          p.edge = edge;
          p.kind = "table";
          p.slew = number_of(q, "slew", where + " point");
          p.load = number_of(q, "load", where + " point");
          p.vdd = vdd;
          p.q_xc = number_of(q, "q_xc", where + " point");
          p.q_m = number_of(q, "q_m", where + " point");
          p.q_state = number_of(q, "q_state", where + " point");
          p.energy = number_of(q, "energy", where + " point");
          models.judge(p, bar);
          points.push_back(p);
          double gross = std::fabs(p.q_state) + std::fabs(p.q_xc) + std::fabs(p.q_m);
          if (!(gross > 0)) throw UsageError(where + ": a point holds no internal charge");
          GridShares& g = grid[{cell, edge_rank(edge)}];
          g.crowbar.push_back(p.q_xc / gross);
          g.miller.push_back(p.q_m / gross);
          g.q_xc.push_back(p.q_xc);
        }
    }
  }

  std::vector<validate::RatioRow> gates;
  for (const auto& path : ratio_csvs) {
    auto got = validate::read_ratio_csv(path);
    gates.insert(gates.end(), got.begin(), got.end());
  }
  std::vector<Comparison> crowbar_figure;
  for (const auto& path : unseen_csvs)
    for (const auto& c : validate::read_csv(path))
      if (c.figure == Figure::Crowbar) crowbar_figure.push_back(c);
  if (crowbar_figure.empty())
    throw UsageError("the bench's comparison CSVs hold no crowbar figure, so the library was written "
                             "without the model of record");

  const json& choice = member_of(record, "choice", "the record");
  std::vector<model::CrossScore> scores = scores_of(choice);
  std::string chosen_crowbar = text_of(choice, "crowbar_name", "the record's choice");
  std::string chosen_miller = text_of(choice, "miller_name", "the record's choice");
  std::string chosen_ds = text_of(choice, "ds_choice", "the record's choice");
  std::string corner = text_of(m, "corner", "the model");

  std::ostringstream o;
  o << "# Cross-current model: the model of record beside the baseline, " << corner << "\n\n"
    << "Made by `" << command << "` at commit " << commit << ".\n\n";

  // Design, with the profile's slews of the first event
  const json& cells = member_of(record, "cells", "the record");
  if (!cells.is_object() || cells.empty()) throw model::ModelError("the record holds no cell");
  std::vector<model::EventModel> first = model::read_events(record, cells.begin().key());
  if (first.empty()) throw model::ModelError("the record holds no event of " + cells.begin().key());
  const model::MillerModel profile = first.front().miller;
  const std::string profile_load = figures4(profile.profile_load / first.front().ds * 1e15) + " fF * DS";
  o << "The model of record gives each event (arc, side state and output edge) of a cell its internal energy as\n\n"
    << "    E = VDD * (Q_state + Q_xc - Q_m)\n\n"
    << "Q_state moves by about 2% over a table (design review S1), so it is one number an event, taken from the cell's "
       "nominal run (Measurement method, section Separating the cross current). The crowbar Q_xc is filed by "
       "channel-connected stage. Each stage gives amplitude * exp(shape(s_in, L / DS, ln lambda)), where the shape "
       "is the inverters' for the stage's own output edge, s_in is the stage's input slew and lambda shifts the "
       "load, held to |ln lambda| <= "
    << figures4(model::kShiftBound)
    << ". The amplitude and the shift come from the cell's nominal and slow runs (Measurement method, section "
       "Nominal runs). A stage that does not drive the pin is read at "
    << figures4(model::kInnerLoad * 1e15)
    << " fF a unit of DS. The Miller return Q_m is taken for the event as a whole. The cell's own runs at "
    << figures4(profile.slews[0] * 1e12) << " ps, " << figures4(profile.slews[1] * 1e9) << " ns and "
    << figures4(profile.slews[2] * 1e9)
    << " ns, all at " << profile_load << ", give its slew profile, the inverters' Miller shape carries that to other loads, "
       "and the fast run at 25 fF * DS gives a floor:\n\n"
    << "    Q_m = floor + (profile(s) - floor) * shape_m(s, L) / shape_m(s, " << profile_load << ")\n\n"
    << "Each shape is ln Q as a polynomial in u = ln(s / 1 ns) and w = ln(L / (DS * lambda) / 1 fF + offset), "
       "one for each contributor and output edge (Cross-current model, section Model of record). A contributor "
       "that comes out below zero is taken as zero in E, as in the written tables.\n\n"
    << "The baseline is the reference's form, one coefficient set for each output edge, fitted by least squares "
       "on the crowbar of the same two inverters:\n\n"
    << "    " << text_of(m, "form", "the model") << "\n\n"
    << "| output edge | M_slew fF/ns | K1 1/ns^2 | K2 1/ns | K0 | residual RMS fF | samples |\n"
    << "|---|---|---|---|---|---|---|\n";
  for (const auto& [name, e] :
       {std::pair<const char*, const model::EdgeFit*>{"rise", &models.fit().rise}, {"fall", &models.fit().fall}}) {
    const auto& k = e->coefficients;
    o << "| " << name << " | " << figures4(k.m_slew * 1e6) << " | " << figures4(k.k1 * 1e-18) << " | "
      << figures4(k.k2 * 1e-9) << " | " << figures4(k.k0) << " | " << figures4(e->residual_rms * 1e15) << " | "
      << e->samples << " |\n";
  }

  // 1. The choice
  std::vector<std::string> fitted_on, never_saw;
  for (const auto& f : member_of(record, "fitted_on", "the record")) fitted_on.push_back(f.get<std::string>());
  for (const auto& f : member_of(record, "never_saw", "the record")) never_saw.push_back(f.get<std::string>());
  o << "\n## The choice of form and DS\n\n"
    << "Each candidate form and DS choice is fitted on one inverter's grid, calibrated on the other inverter's "
       "nominal runs and judged over that other inverter's grid, in both directions, at the points that hold at "
       "least 5% of their table's greatest charge. A candidate's score is the greatest p90 of |modelled / "
       "simulated - 1| over both directions and both output edges. DS and the crowbar form are chosen together "
       "on the crowbar score, then the Miller form with that DS, and of candidates that tie the earlier in the table is taken. The record's shapes are then fitted on both "
       "inverters' grids ("
    << listed(fitted_on)
    << "). No cell's grid data enters another cell's amplitudes, which come from its nominal runs alone, and the "
       "unseen points were never in any fit."
    << (never_saw.empty() ? std::string() : " The record's events of " + listed(never_saw) +
                                                " come from cells whose grid the fit never saw.")
    << "\n\n| form | DS choice | crowbar score | Miller score | chosen |\n|---|---|---|---|---|\n";
  std::vector<std::pair<std::string, model::Form>> candidates;
  for (const auto& s : scores) {
    bool seen = false;
    for (const auto& [ds, form] : candidates) seen = seen || (ds == s.ds_choice && form == s.form);
    if (!seen) candidates.emplace_back(s.ds_choice, s.form);
  }
  auto ds_rank = [](const std::string& ds) {
    auto it = std::find(model::kDriveChoices.begin(), model::kDriveChoices.end(), ds);
    return static_cast<int>(it - model::kDriveChoices.begin());
  };
  std::sort(candidates.begin(), candidates.end(), [&](const auto& a, const auto& b) {
    return std::make_tuple(ds_rank(a.first), a.first, a.second.slew_degree, a.second.load_degree,
                           a.second.total_degree, a.second.load_offset) <
           std::make_tuple(ds_rank(b.first), b.first, b.second.slew_degree, b.second.load_degree,
                           b.second.total_degree, b.second.load_offset);
  });
  bool found_crowbar = false, found_miller = false;
  for (const auto& [ds, form] : candidates) {
    bool crowbar = ds == chosen_ds && form.name() == chosen_crowbar;
    bool miller = ds == chosen_ds && form.name() == chosen_miller;
    found_crowbar = found_crowbar || crowbar;
    found_miller = found_miller || miller;
    o << "| " << form.name() << " | " << ds << " | "
      << percent(model::candidate_score(scores, Contributor::Crowbar, form, ds)) << " | "
      << percent(model::candidate_score(scores, Contributor::Miller, form, ds)) << " | "
      << (crowbar && miller ? "crowbar and Miller" : crowbar ? "crowbar" : miller ? "Miller" : "") << " |\n";
  }
  if (!found_crowbar || !found_miller) throw model::ModelError("the record's chosen forms hold no score");

  o << "\nThe chosen forms, a row for each direction and output edge:\n\n"
    << "| contributor | fitted on → predicted | event | output edge | points | median | p90 | worst |\n"
    << "|---|---|---|---|---|---|---|---|\n";
  std::vector<const model::CrossScore*> chosen;
  for (const auto& s : scores)
    if (s.ds_choice == chosen_ds &&
        s.form.name() == (s.contributor == Contributor::Crowbar ? chosen_crowbar : chosen_miller))
      chosen.push_back(&s);
  std::sort(chosen.begin(), chosen.end(), [](const model::CrossScore* a, const model::CrossScore* b) {
    return std::make_tuple(static_cast<int>(a->contributor), a->train, a->test, !a->output_rise, a->event) <
           std::make_tuple(static_cast<int>(b->contributor), b->train, b->test, !b->output_rise, b->event);
  });
  for (const auto* s : chosen)
    o << "| " << (s->contributor == Contributor::Crowbar ? "crowbar" : "Miller") << " (" << s->form.name() << ") | "
      << s->train << " → " << s->test << " | " << s->event << " | " << (s->output_rise ? "rise" : "fall") << " | "
      << s->points << " | " << percent(s->median) << " | " << percent(s->p90) << " | " << percent(s->worst) << " |\n";

  // 2. Numbers a cell gives the model
  o << "\n## Numbers each cell gives the model\n\n"
    << "For each event the model of record takes from the cell's own nominal runs Q_state (one number), an "
       "amplitude and a load shift for each stage (two), and for a stage that does not see the pin's input its "
       "input slew at the three profile runs (three). The Miller return takes the profile (three), the floor and "
       "its load shift (two), and the event has its DS (one). The baseline takes Ceff_nom and DS, and L_nom = DS * "
    << figures4(number_of(m, "l_nom_1", "the model") * 1e15)
    << " fF follows from DS. Everything else is the inverters' shapes and coefficients.\n\n"
    << "| cell | event | output edge | stages | model of record | baseline | DS | Q_state fC | ln lambda, crowbar | "
       "ln lambda, Miller | Ceff_nom fF |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
  std::vector<std::string> at_bound;
  const json& nominal = member_of(m, "nominal", "the model");
  for (const auto& item : cells.items()) {
    const std::string cell = item.key();
    for (const auto& e : model::read_events(record, cell)) {
      int numbers = 1 + 5 + 1;
      std::vector<std::string> shifts;
      for (const auto& s : e.stages) {
        numbers += 2 + static_cast<int>(s.input_slews.size());
        shifts.push_back(fixed(s.log_shift, 3));
        if (s.at_bound) at_bound.push_back(cell + " " + e.id + " stage " + s.output + " (crowbar, ln lambda " +
                                           fixed(s.log_shift, 3) + ")");
      }
      if (e.miller.at_bound)
        at_bound.push_back(cell + " " + e.id + " (Miller, ln lambda " + fixed(e.miller.log_shift, 3) + ")");
      std::string ceff = "none";
      if (nominal.contains(cell) && nominal[cell].contains(e.id))
        ceff = figures4(number_of(nominal[cell][e.id], "ceff_nom", cell + " " + e.id) * 1e15);
      std::string stage_shifts;
      for (size_t k = 0; k < shifts.size(); ++k) stage_shifts += (k ? ", " : "") + shifts[k];
      o << "| " << cell << " | " << e.id << " | " << (e.output_rise ? "rise" : "fall") << " | " << e.stages.size()
        << " | " << numbers << " | " << (ceff == "none" ? 1 : 2) << " | " << figures4(e.ds) << " | "
        << fixed(e.q_state * 1e15, 4) << " | " << stage_shifts << " | " << fixed(e.miller.log_shift, 3) << " | "
        << ceff << " |\n";
    }
  }
  o << "\n"
    << (at_bound.empty() ? std::string("No load shift sits at the bound.")
                         : "The nominal runs asked for a load shift past the bound at " + listed(at_bound) +
                               ", which is held at the bound.")
    << "\n";

  // 3. Both models against the direct runs
  o << "\n## Against direct ngspice\n\n"
    << "Each point's modelled figure is compared with the direct run's on the energy bar, " << bar.energy_pct
    << "% of the simulated value or " << bar.energy_fj
    << " fJ, whichever is larger, and a share of that allowance over 1 misses. The crowbar is VDD * Q_xc, "
       "the Miller return VDD * Q_m and the total the internal energy E with both contributors modelled. The "
       "baseline models the crowbar alone, so its total puts its crowbar in place of the simulated one. The "
       "model of record is read from the record at each run's own slew and load. The unseen points are the "
       "unseen-point bench's own, drawn off every grid with a fixed seed and run at the convergence test's "
       "settings (Proof, section Unseen points). The grid is the inverters' training grid, on which the shapes "
       "were fitted. Each entry gives the misses and, in parentheses, the worst share.\n\n"
    << "| set | cell | output edge | points | crowbar | Miller | total | baseline crowbar | baseline total |\n"
    << "|---|---|---|---|---|---|---|---|---|\n";
  std::map<std::tuple<int, std::string, std::string>, std::vector<const RecordPoint*>> rows;
  for (const auto& p : points) rows[{p.set == "unseen" ? 0 : 1, p.cell, edge_rank(p.edge)}].push_back(&p);
  for (const auto& [key, row] : rows) {
    std::vector<double> xc, mi, to, bx, bt;
    for (const RecordPoint* p : row) {
      xc.push_back(p->crowbar);
      mi.push_back(p->miller);
      to.push_back(p->total);
      bx.push_back(p->baseline_crowbar);
      bt.push_back(p->baseline_total);
    }
    const RecordPoint& f = *row.front();
    o << "| " << f.set << " | " << f.cell << " | " << f.edge << " | " << row.size() << " | " << misses_worst(xc)
      << " | " << misses_worst(mi) << " | " << misses_worst(to) << " | " << misses_worst(bx) << " | "
      << misses_worst(bt) << " |\n";
  }

  // The model of record's misses at the unseen points, by name
  struct Miss {
    const RecordPoint* point;
    const char* contributor;
    double modelled, simulated, share;  // J
  };
  std::vector<Miss> misses;
  for (const auto& p : points) {
    if (p.set != "unseen") continue;
    if (p.crowbar > 1) misses.push_back({&p, "crowbar", p.vdd * p.record.q_xc, p.vdd * p.q_xc, p.crowbar});
    if (p.miller > 1) misses.push_back({&p, "Miller", p.vdd * p.record.q_m, p.vdd * p.q_m, p.miller});
    if (p.total > 1) misses.push_back({&p, "total", p.record_energy, p.energy, p.total});
  }
  std::sort(misses.begin(), misses.end(), [](const Miss& a, const Miss& b) {
    if (a.share != b.share) return a.share > b.share;
    return std::make_tuple(a.point->cell, a.point->event, a.point->slew, a.point->load, std::string(a.contributor)) <
           std::make_tuple(b.point->cell, b.point->event, b.point->slew, b.point->load, std::string(b.contributor));
  });
  size_t unseen_points = 0;
  for (const auto& p : points) unseen_points += p.set == "unseen";
  o << "\nAt the " << unseen_points << " unseen points the model of record holds "
    << counted(misses.size(), "miss", "misses") << (misses.empty() ? ".\n" : ":\n\n");
  if (!misses.empty()) {
    o << "| cell | event | output edge | kind | slew ns | load fF | figure | modelled fJ | simulated fJ | share |\n"
      << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& x : misses)
      o << "| " << x.point->cell << " | " << x.point->event << " | " << x.point->edge << " | " << x.point->kind
        << " | " << figures4(x.point->slew * 1e9) << " | " << figures4(x.point->load * 1e15) << " | "
        << x.contributor << " | " << fixed(x.modelled * 1e15, 3) << " | " << fixed(x.simulated * 1e15, 3) << " | "
        << fixed(x.share, 3) << " |\n";
  }

  const double kLo = 0.0, kHi = 1.2;  // share of the allowance: 6 buckets of 0.2, the bar at 1
  const int kBuckets = 6;
  std::map<std::string, std::vector<double>> unseen_share;  // "rise_crowbar" and so on
  for (const auto& p : points)
    if (p.set == "unseen") {
      unseen_share[p.edge + "_crowbar"].push_back(p.crowbar);
      unseen_share[p.edge + "_miller"].push_back(p.miller);
      unseen_share[p.edge + "_total"].push_back(p.total);
      unseen_share[p.edge + "_baseline_crowbar"].push_back(p.baseline_crowbar);
      unseen_share[p.edge + "_baseline_total"].push_back(p.baseline_total);
    }
  for (const char* edge : {"rise", "fall"})
    for (const auto& [key, name] : {std::pair<std::string, std::string>{"_crowbar", "crowbar"},
                                    {"_miller", "Miller return"},
                                    {"_total", "total"}}) {
      const auto& v = unseen_share[edge + key];
      o << "\nModel of record, " << name << ", output " << edge << ", unseen points of both cells (" << v.size()
        << "), share of the allowance:\n\n```\n"
        << histogram(v, kLo, kHi, kBuckets, "") << "```\n";
    }

  // 4. The bench's figures
  o << "\n## The bench's figures\n\n"
    << "The ratio gates hold the model to the peak of each contributor, where the 2 fJ floor cannot hide a "
       "wrong model. Each gate's points lie around the greatest entry of the event's measured table, and the "
       "sum of modelled over the sum of simulated charge there must lie within "
    << validate::kRatioLow << " and " << validate::kRatioHigh << ". A gate whose table's greatest charge is under "
    << figures4(validate::kRatioApplicable * 1e15)
    << " fC does not apply (Proof, section Ratio gates).\n\n"
    << "| cell | arc | output edge | contributor | status | ratio | table greatest fC | set greatest fC | points |\n"
    << "|---|---|---|---|---|---|---|---|---|\n";
  std::sort(gates.begin(), gates.end(), [](const validate::RatioRow& a, const validate::RatioRow& b) {
    return std::make_tuple(a.cell, a.arc, a.when, edge_rank(a.edge), a.contributor) <
           std::make_tuple(b.cell, b.arc, b.when, edge_rank(b.edge), b.contributor);
  });
  std::vector<std::string> failed, not_applicable;
  for (const auto& g : gates) {
    std::string arc = g.when.empty() ? g.arc : g.arc + " when " + g.when;
    std::string contributor = g.contributor == "miller" ? "Miller" : g.contributor;
    o << "| " << g.cell << " | " << arc << " | " << g.edge << " | " << contributor << " | " << g.status << " | "
      << (g.status == "n/a" ? std::string("none") : fixed(g.ratio, 3)) << " | "
      << fixed(g.table_greatest * 1e15, 3) << " | " << fixed(g.set_greatest * 1e15, 3) << " | " << g.points
      << " |\n";
    std::string name = g.contributor + " " + g.cell + " " + arc + " " + g.edge;
    if (g.status == "fail") failed.push_back(name + (g.reason.empty() ? "" : " (" + g.reason + ")"));
    if (g.status == "n/a") not_applicable.push_back(name);
  }
  o << "\nThe " << gates.size() << " gates hold " << counted(failed.size(), "miss", "misses")
    << (failed.empty() ? "." : ": " + listed(failed) + ".");
  if (!not_applicable.empty()) o << " Not applicable: " << listed(not_applicable) << ".";
  o << "\n\nThe crowbar figure is the model's VDD * Q_xc, read back from the attributes beside each "
       "internal_power group of the written library, against the direct run's at the unseen points, on the "
       "energy bar (Proof, section Model of record).\n\n"
    << "| cell | output edge | points | misses | worst share | worst point |\n|---|---|---|---|---|---|\n";
  std::map<std::pair<std::string, std::string>, std::vector<const Comparison*>> figure_rows;
  for (const auto& c : crowbar_figure) figure_rows[{c.cell, edge_rank(c.edge)}].push_back(&c);
  std::vector<const Comparison*> figure_misses;
  for (const auto& [key, row] : figure_rows) {
    const Comparison* w = row.front();
    int n = 0;
    for (const Comparison* c : row) {
      if (worse(*c, *w)) w = c;
      if (c->miss()) {
        ++n;
        figure_misses.push_back(c);
      }
    }
    o << "| " << w->cell << " | " << w->edge << " | " << row.size() << " | " << n << " | " << fixed(w->share(), 3)
      << " | " << arc_of(*w) << ", " << w->kind << " at " << figures4(w->slew) << " ns, " << figures4(w->load)
      << " pF: " << fixed(w->table * 1e15, 3) << " against " << fixed(w->simulated * 1e15, 3) << " fJ |\n";
  }
  std::sort(figure_misses.begin(), figure_misses.end(),
            [](const Comparison* a, const Comparison* b) { return worse(*a, *b); });
  o << "\nThe " << crowbar_figure.size() << " crowbar comparisons hold "
    << counted(figure_misses.size(), "miss", "misses");
  if (figure_misses.empty()) {
    o << ".\n";
  } else {
    std::vector<std::string> names;
    for (const Comparison* c : figure_misses)
      names.push_back(c->cell + " " + arc_of(*c) + " " + c->edge + " " + c->kind + " at " + figures4(c->slew) +
                      " ns, " + figures4(c->load) + " pF (share " + fixed(c->share(), 3) + ")");
    o << ": " << listed(names) << ".\n";
  }

  // 5. Shares over the grid
  const double kShareLo = 0.0, kShareHi = 0.7;  // 7 buckets of 10%
  const int kShareBuckets = 7;
  const double kNoCrowbar = 1e-18;  // C
  o << "\n## Crowbar and Miller return in the internal energy\n\n"
    << "Over every point of each cell's grid, a contributor's share of the gross internal charge is Q_c / "
       "(|Q_state| + |Q_xc| + |Q_m|), with Q_c its own charge and its sign kept, from the measurement records.\n\n"
    << "| cell | output edge | points | crowbar median | crowbar greatest | Miller median | Miller greatest |\n"
    << "|---|---|---|---|---|---|---|\n";
  std::map<std::string, std::vector<double>> crowbar_share;
  std::map<std::string, int> no_crowbar;
  for (const auto& [key, g] : grid) {
    std::string edge = key.second == "0" ? "rise" : "fall";
    o << "| " << key.first << " | " << edge << " | " << g.crowbar.size() << " | "
      << percent(validate::median(g.crowbar)) << " | "
      << percent(*std::max_element(g.crowbar.begin(), g.crowbar.end())) << " | "
      << percent(validate::median(g.miller)) << " | " << percent(*std::max_element(g.miller.begin(), g.miller.end()))
      << " |\n";
    for (size_t k = 0; k < g.crowbar.size(); ++k) {
      if (std::fabs(g.q_xc[k]) < kNoCrowbar) ++no_crowbar[edge];
      else crowbar_share[edge].push_back(g.crowbar[k]);
    }
  }
  for (const char* edge : {"rise", "fall"}) {
    const auto& v = crowbar_share[edge];
    o << "\nCrowbar share, output " << edge << ", every cell: " << no_crowbar[edge]
      << " grid points carry no crowbar beyond leakage (|Q_xc| under 0.001 fC), and the other " << v.size()
      << " hold:\n\n```\n" << histogram(v, kShareLo, kShareHi, kShareBuckets, "") << "```\n";
  }

  std::string picture = std::filesystem::path(hist).replace_extension(".png").string();
  o << "\nThe CSV behind this report is " << csv << " (every point, both models), and the picture " << picture
    << " holds the unseen points' histograms beside the baseline's and the crowbar share over the grid.\n";

  // Per point
  std::ostringstream c;
  c << "set,cell,event,edge,kind,slew_ns,load_pf,q_xc_fc,q_m_fc,q_state_fc,energy_fj,baseline_q_xc_fc,"
       "record_q_xc_fc,record_q_m_fc,record_energy_fj,baseline_share_crowbar,baseline_share_total,"
       "record_share_crowbar,record_share_miller,record_share_total\n";
  for (const auto& p : points) {
    char line[600];
    std::snprintf(line, sizeof line,
                  "%s,%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g\n",
                  p.set.c_str(), p.cell.c_str(), p.event.c_str(), p.edge.c_str(), p.kind.c_str(), p.slew * 1e9,
                  p.load * 1e12, p.q_xc * 1e15, p.q_m * 1e15, p.q_state * 1e15, p.energy * 1e15, p.baseline_xc * 1e15,
                  p.record.q_xc * 1e15, p.record.q_m * 1e15, p.record_energy * 1e15, p.baseline_crowbar,
                  p.baseline_total, p.crowbar, p.miller, p.total);
    c << line;
  }

  std::vector<std::pair<std::string, std::vector<double>>> columns;
  for (const char* edge : {"rise", "fall"})
    for (const char* key : {"_crowbar", "_miller", "_total", "_baseline_crowbar", "_baseline_total"})
      columns.emplace_back(edge + std::string(key), unseen_share[edge + std::string(key)]);
  write_text(csv, c.str());
  write_text(hist, bucket_csv(columns, kLo, kHi, kBuckets, true));
  write_text(share_hist_path(hist), bucket_csv({{"rise", crowbar_share["rise"]}, {"fall", crowbar_share["fall"]}},
                                               kShareLo, kShareHi, kShareBuckets, false));
  write_text(md, o.str());
  return 0;
}

}  // namespace uvix::cli
