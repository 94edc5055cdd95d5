// The kit's combined model library, one corner's section at a time.
#pragma once

#include <string>
#include <vector>

namespace uvix::spice {

// The lines of the section `.lib PROCESS` of the combined sky130.lib.spice, its .include paths made
// absolute: the same models as `.lib FILE PROCESS`, which ngspice takes some 6 s to read against
// 0.1 s for the lines themselves. Throws std::runtime_error when the section is missing or empty.
std::vector<std::string> corner_section(const std::string& lib, const std::string& process);

// SHA-256 of the section's lines and of every file they include: the models' identity in cache keys.
std::string models_identity(const std::vector<std::string>& section);

}  // namespace uvix::spice
