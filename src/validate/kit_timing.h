// The kit's own netlist of a cell through UVIX's fixture at a few of the kit's own index points,
// beside the extracted netlist and the kit's tables: the measured reason for a timing table that
// lies far from the kit (design review T4).
#pragma once

#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/run.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "spice/netlist.h"

namespace uvix::validate {

struct KitRun {
  std::string cell, arc, table;  // arc "A->Y"; table cell_rise, cell_fall, rise_transition or fall_transition
  double slew_ns = 0, load_pf = 0;
  double kit_ps = 0, kit_netlist_ps = 0, extracted_ps = 0;
};

// Index points of a kit table that the runs take: the first, middle and last of each axis.
std::vector<size_t> picked_indices(size_t size);

// Every combinational arc of the cell and both input edges, at the picked points of the kit's
// table of that output edge: delay and slew of both netlists, each the greatest over the arc's side
// states as the written tables take it.
std::vector<KitRun> kit_runs(const liberty::Node& kit_library, const characterize::Cell& cell,
                             const liberty::HeaderFacts& header, const spice::Netlist& kit_net,
                             const characterize::Options& kit_options, const spice::Netlist& extracted,
                             const characterize::Options& extracted_options, std::ostream* progress = nullptr);

// One entry of signoff's comparison with the kit (build/signoff/NAME/models/reference.CORNER.csv):
// a delay or slew of the written library and the kit's table at the same slew and load.
struct ReferenceEntry {
  std::string cell, arc, timing_type, table, index;
  double own_ps = 0, kit_ps = 0;
  double error_pct() const;  // (own - kit) / |kit|, so positive where UVIX is slower
};
// Throws BenchError on a missing file, another header, a short row, a number that does not read or
// a kit value of zero.
std::vector<ReferenceEntry> read_reference_csv(const std::string& path);

// The middle value, or the mean of the middle two. Throws on an empty list.
double median(std::vector<double> values);

std::string kit_runs_csv(const std::vector<KitRun>& runs);
// Throws BenchError on a missing file, another header, a short row or a number that does not read.
std::vector<KitRun> read_kit_runs_csv(const std::string& path);

}  // namespace uvix::validate
