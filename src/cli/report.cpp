#include "cli/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>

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
  std::ostringstream hc;
  hc << "bucket_from,bucket_to,rise,fall\n";
  std::vector<int> rise = bucket_counts(shares["rise"], kLo, kHi, kBuckets);
  std::vector<int> fall = bucket_counts(shares["fall"], kLo, kHi, kBuckets);
  for (int i = 0; i < kBuckets; ++i)
    hc << kLo + (kHi - kLo) * i / kBuckets << "," << kLo + (kHi - kLo) * (i + 1) / kBuckets << "," << rise[i + 1]
       << "," << fall[i + 1] << "\n";
  std::ofstream(csv + ".hist") << hc.str();
  std::filesystem::path cp(csv), mp(md);
  if (cp.has_parent_path()) std::filesystem::create_directories(cp.parent_path());
  if (mp.has_parent_path()) std::filesystem::create_directories(mp.parent_path());
  std::ofstream(csv) << c.str();
  std::ofstream(md) << m.str();
  return 0;
}

}  // namespace uvix::cli
