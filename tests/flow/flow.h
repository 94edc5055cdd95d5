// The flow's products as the flow tests read them; make builds them before ctest runs.
#pragma once

#include <cstdlib>
#include <fstream>
#include <nlohmann/json.hpp>
#include <stdexcept>
#include <string>

#include "characterize/cell.h"
#include "characterize/run.h"
#include "liberty/header.h"
#include "paths.h"
#include "spice/deck.h"
#include "spice/netlist.h"

namespace uvix::flowtest {

using nlohmann::json;

inline const std::string kRoot = UVIX_ROOT;
inline const std::string kCorner = "tt_025C_1v80";
inline const std::string kInv = "sky130_fd_sc_hd__inv_1";

inline std::string pdk_root() {
  const char* p = std::getenv("PDK_ROOT");
  return p ? p : "/opt/pdk";
}

inline json read_json(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("missing " + path + ": run make first");
  return json::parse(f);
}

struct Flow {
  liberty::HeaderFacts h;
  characterize::Cell cell;
  spice::Netlist net;
  characterize::Options opt;
  json measure;
};

inline Flow load(const std::string& cell, const std::string& scratch) {
  Flow f;
  f.h = liberty::header_from_json(read_json(kRoot + "/build/header/" + kCorner + ".json"));
  f.cell = characterize::cell_from_json(read_json(kRoot + "/build/arcs/" + cell + ".json"));
  f.net = spice::read_netlist(kRoot + "/build/extracted/" + cell + ".spice");
  f.measure = read_json(kRoot + "/build/measure/" + kCorner + "/" + cell + ".json");
  f.opt.deck_template = spice::read_text(kRoot + "/decks/cell.sp");
  f.opt.model_lib = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
  f.opt.netlist_path = kRoot + "/build/extracted/" + cell + ".spice";
  f.opt.run_dir = kRoot + "/build/test/" + scratch + "/run";
  f.opt.cache_dir = kRoot + "/build/test/" + scratch + "/cache";
  return f;
}

}  // namespace uvix::flowtest
