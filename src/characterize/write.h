// Liberty out of UVIX's own measurements: the header from the kit header's facts, and one library
// file a cell. Structure (pins, function, pg_pins, related pins) comes from the kit cell; every
// number from the measurement record.
#pragma once

#include <nlohmann/json.hpp>
#include <string>

#include "characterize/cell.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "model/record.h"

namespace uvix::characterize {

std::string library_name(const liberty::HeaderFacts& h);  // uvix_sky130_fd_sc_hd__CORNER
std::string delay_template(size_t slews, size_t loads);   // del_SxL
std::string power_template(size_t slews, size_t loads);   // pwr_SxL

// The library group with the header alone, holding the templates of these grid sizes.
liberty::Node header_group(const liberty::HeaderFacts& h, size_t slews, size_t loads);

// Internal power from the model of record (Cross-current model, section Regeneration): the shapes,
// the cell's events, and the count of contributors that came out below zero and were written as zero.
struct PowerModel {
  model::Shapes shapes;
  std::vector<model::EventModel> events;
  int clipped = 0;
};

// The library group with the header and one cell. area in square microns. With a power model, the
// internal_power tables come from it on the record's grid and carry its attributes; without one,
// from the measurement record.
liberty::Node cell_library(const Cell& cell, const liberty::HeaderFacts& h, const nlohmann::json& measure,
                           double area, PowerModel* power = nullptr);

// One internal_power table from the model at every (slew, load) of the grid, SI, in the library's
// energy unit: the greatest over the events that share the group. The grid must lie inside the
// fit's range (model::RangeError otherwise).
liberty::Node model_table(const std::string& name, const std::string& template_name, PowerModel& power,
                          const std::vector<const model::EventModel*>& events, const std::vector<double>& slews,
                          const std::vector<double>& loads, const liberty::HeaderFacts& h);

// Every internal_power table of the library's cells written again on a new grid (SI) from the model's
// attributes beside it, with no ngspice run (Cross-current model, section Regeneration). A grid outside
// the fit's range throws model::RangeError, a group without the attributes model::ModelError. Returns
// the count of contributor values below zero written as zero.
int regrid(liberty::Node& library, const liberty::HeaderFacts& h, const std::vector<double>& slews,
           const std::vector<double>& loads);

// Area of the cell's abutment box, from the bbox file that extract.tcl writes ("width height" in microns).
double read_area(const std::string& bbox_path);

}  // namespace uvix::characterize
