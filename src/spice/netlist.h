// The extracted netlist of one cell: its ports, transistors and capacitors, as Magic wrote them.
#pragma once

#include <string>
#include <vector>

namespace uvix::spice {

struct Transistor {
  std::string name;   // instance name in the subckt, e.g. X0
  std::string drain, gate, source, bulk;
  std::string model;  // e.g. sky130_fd_pr__nfet_01v8
  bool pmos = false;
  double w = 0, l = 0;  // microns
  // ngspice vector of the channel current inside the model's subckt wrapper.
  std::string id_vector(const std::string& instance_path) const;
};

struct Capacitor {
  std::string name, a, b;
  double farad = 0;
};

struct Netlist {
  std::string subckt;
  std::vector<std::string> ports;  // in the subckt line's order
  std::vector<Transistor> transistors;
  std::vector<Capacitor> capacitors;
  std::vector<std::string> nodes() const;  // every node that a transistor or capacitor touches, sorted
};

// Reads the first .subckt of the file; throws std::runtime_error with file:line on what it cannot read.
Netlist read_netlist(const std::string& path);
Netlist parse_netlist(const std::string& text, const std::string& name);

// The text of one named subckt of a library netlist, .subckt to .ends, e.g. one cell of the kit's
// sky130_fd_sc_hd.spice. Throws std::runtime_error when the text lacks it or its .ends.
std::string subckt_text(const std::string& text, const std::string& name);

// Value with SPICE suffixes (f p n u m k meg g t), e.g. "0.01774f", "650000u".
double spice_number(const std::string& s);

}  // namespace uvix::spice
