// Liberty out of UVIX's own measurements: the header from the kit header's facts, and one library
// file a cell. Structure (pins, function, pg_pins, related pins) comes from the kit cell; every
// number from the measurement record.
#pragma once

#include <nlohmann/json.hpp>
#include <string>

#include "characterize/cell.h"
#include "liberty/ast.h"
#include "liberty/header.h"

namespace uvix::characterize {

std::string library_name(const liberty::HeaderFacts& h);  // uvix_sky130_fd_sc_hd__CORNER
std::string delay_template(size_t slews, size_t loads);   // del_SxL
std::string power_template(size_t slews, size_t loads);   // pwr_SxL

// The library group with the header alone, holding the templates of these grid sizes.
liberty::Node header_group(const liberty::HeaderFacts& h, size_t slews, size_t loads);

// The library group with the header and one cell. area in square microns.
liberty::Node cell_library(const Cell& cell, const liberty::HeaderFacts& h, const nlohmann::json& measure,
                           double area);

// Area of the cell's abutment box, from the bbox file that extract.tcl writes ("width height" in microns).
double read_area(const std::string& bbox_path);

}  // namespace uvix::characterize
