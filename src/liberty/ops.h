// Operations on a read library: edit by path, subset, merge, scale, and the round-trip proof.
#pragma once

#include <string>
#include <vector>

#include "liberty/ast.h"

namespace uvix::liberty {

// An operation that cannot be carried out as asked: a missing path, a cell that matches nothing, a
// duplicate cell, a number whose unit is unknown. Nothing is written then.
class OpError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Paths are the ones compare prints, below the library group:
//   cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[3][4]
// NAME(a,b) matches group names (or a complex attribute's first value), NAME[k=v,...] matches an
// unnamed group by its attributes, #N picks the Nth of several matches, and a trailing [i] or
// [i][j] is a table row or entry (one index for a one-row table or a complex attribute's value).
Node& find_path(Node& library, const std::string& path);

// Each returns one line that says what it changed.
std::string edit_set(Document& doc, const std::string& path, const std::string& value);
std::string edit_delete(Document& doc, const std::string& path);

// Cells by name or fnmatch pattern; every pattern must match a cell.
struct SubsetOptions {
  std::vector<std::string> patterns;
  bool header_only = false;  // keep no cell
  bool cells_only = false;   // keep nothing but the cells
};
std::vector<std::string> subset(Document& doc, const SubsetOptions& opt);  // the kept cells

// A header (no cell) and per-cell libraries whose other statements equal the header's.
// The log gets one line a merged cell.
Document merge(const Document& header, const std::vector<const Document*>& cell_files,
               std::vector<std::string>* log = nullptr);

// One line of a scale: what was scaled and how many numbers.
struct ScaleCount {
  std::string what;
  long numbers = 0;  // -1: a line with no count
};
// A factor on the values of the named table groups and on the named attributes; every name must
// occur, and an attribute that is not a number is an error.
std::vector<ScaleCount> scale_factor(Document& doc, double factor, const std::vector<std::string>& tables,
                                     const std::vector<std::string>& attributes);
// A unit change (time_unit, capacitive_load_unit, leakage_power_unit, current_unit) that rescales
// every number in that unit; internal power energy follows the capacitance unit. A number whose
// unit cannot be told is an error.
std::vector<ScaleCount> scale_unit(Document& doc, const std::string& unit_attribute, const std::string& new_unit);

// Read, write, read again and compare one file.
struct RoundTrip {
  CompareCounts counts;
  std::vector<Difference> diffs;
  long bytes = 0;
  double read_s = 0, write_s = 0, reread_s = 0, compare_s = 0;
};
RoundTrip roundtrip_file(const std::string& path, const std::string& written_path);

}  // namespace uvix::liberty
