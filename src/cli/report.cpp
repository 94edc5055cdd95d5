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

void write_text(const std::string& path, const std::string& text) {
  std::filesystem::path p(path);
  if (p.has_parent_path()) std::filesystem::create_directories(p.parent_path());
  std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp);
    f << text;
    if (!f) throw std::runtime_error("cannot write " + tmp);
  }
  std::filesystem::rename(tmp, path);
}

int report_xc(const std::string& csv, const std::string& md, const std::vector<std::string>& measures,
              const std::string& command, const std::string& commit) {
  if (measures.empty()) throw std::runtime_error("report-xc wants measurement records");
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
    if (!f) throw std::runtime_error("cannot read " + path);
    json j = json::parse(f);
    double vdd = j.at("vdd");
    const auto& ev = j.at("events");
    // Pair rise and fall events of the same input and side state.
    for (const auto& e : ev) {
      const json* other = nullptr;
      for (const auto& o : ev)
        if (o.at("input") == e.at("input") && o.at("when") == e.at("when") && o.at("output_rise") != e.at("output_rise"))
          other = &o;
      if (!other) throw std::runtime_error(path + ": event " + e.at("id").get<std::string>() + " has no opposite edge");
      std::string edge = e.at("output_rise").get<bool>() ? "rise" : "fall";
      std::vector<double> ex, sh;
      for (size_t i = 0; i < e.at("points").size(); ++i)
        for (size_t k = 0; k < e.at("points")[i].size(); ++k) {
          const json& p = e["points"][i][k];
          const json& q = (*other)["points"][i][k];
          if (p.is_null() || q.is_null()) throw std::runtime_error(path + ": a point is missing");
          double exc = vdd * p.at("q_xc").get<double>();
          double cyc = p.at("energy").get<double>() + q.at("energy").get<double>();
          if (!(cyc > 0)) throw std::runtime_error(path + ": cycle internal energy not positive");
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

const char* unit_of(Figure f) { return f == Figure::Energy ? "fJ" : "ps"; }
double shown(Figure f, double si) { return si * (f == Figure::Energy ? 1e15 : 1e12); }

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
  if (csvs.empty()) throw std::runtime_error("report-unseen wants the bench's CSVs");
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
       "unseen-point rows judge.\n\n";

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
    << shares[Figure::Delay].size() << " delay, " << shares[Figure::Slew].size() << " slew) hold "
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
  if (runs_csvs.empty()) throw std::runtime_error("report-model wants the bench's runs CSVs");
  if (measures.empty()) throw std::runtime_error("report-model wants the training records");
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
          if (q.is_null()) throw std::runtime_error(path + ": a point is missing");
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

}  // namespace uvix::cli
