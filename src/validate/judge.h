// The unseen-point bar and the figures that signoff's rows judge.
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace uvix::validate {

// Energy within 5% or 2 fJ, delay and slew within 5% or 2 ps, whichever is larger.
struct Bar {
  double energy_pct = 5, energy_fj = 2;
  double timing_pct = 5, timing_ps = 2;
};

// Crowbar: the model's VDD * Q_xc, read from the library's attributes, against the direct run's,
// on the energy bar (Proof, section Model of record).
enum class Figure { Energy, Delay, Slew, Crowbar };
const char* figure_name(Figure f);  // energy, delay, slew, crowbar
bool is_energy(Figure f);           // energy and crowbar, in fJ

// One table entry against its direct run, in SI units.
struct Comparison {
  std::string cell, arc, when, edge;  // arc "A->Y"; edge of the output, rise or fall
  Figure figure = Figure::Energy;
  double slew = 0, load = 0;          // library units, as drawn
  std::string kind;                   // of the point
  double table = 0, simulated = 0;
  double allowed = 0;                 // from the bar and the simulated value
  double error() const { return table - simulated; }
  double share() const;               // |error| over allowed; over 1 misses
  bool miss() const { return share() > 1; }
};

double allowance(Figure f, double simulated, const Bar& bar);
Comparison compare(Figure f, double table, double simulated, const Bar& bar);

struct Worst {
  int points = 0, misses = 0;
  double share = 0;
  int index = -1;  // into the comparisons; -1 when none
};

// Misses and the greatest share of one figure over the comparisons. Throws when none of that figure.
Worst worst(const std::vector<Comparison>& all, Figure f);
// The same over every figure: the gate step's verdict on a cell. Throws when the list is empty.
Worst worst(const std::vector<Comparison>& all);

// The gate step's row of one cell, tab-separated: corner, cell, written or left-out, the worst share,
// the misses, and where the worst point lies (figure, arc, edge, its side state's `when`, slew and
// load in the library's units). Misses found elsewhere (other_misses) count and leave the cell out
// too, and `notes` follow the detail. Throws when the list is empty.
std::string status_row(const std::string& corner, const std::string& cell, const std::vector<Comparison>& got,
                       const std::string& time_unit, const std::string& cap_unit, int other_misses = 0,
                       const std::string& notes = "");

// energy_misses, delay_misses, slew_misses, crowbar_misses, their _worst and _points as "name = number"
// lines, with `suffix` appended to each name; the bar's constants follow only in the total (no suffix).
// Energy, delay or slew with no comparison throws; crowbar is left out when none was compared.
void print_figures(std::ostream& out, const std::vector<Comparison>& all, const Bar& bar, const std::string& suffix = "");

}  // namespace uvix::validate
