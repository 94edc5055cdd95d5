#include "validate/csv.h"

#include <cmath>
#include <sstream>

#include "validate/table.h"

namespace uvix::validate {

bool read_csv_line(std::istream& in, std::string& line) {
  if (!std::getline(in, line)) return false;
  if (!line.empty() && line.back() == '\r') line.pop_back();
  return true;
}

std::vector<std::string> csv_fields(const std::string& line) {
  std::vector<std::string> v;
  std::stringstream ss(line);
  std::string t;
  while (std::getline(ss, t, ',')) v.push_back(t);
  if (!line.empty() && line.back() == ',') v.emplace_back();
  return v;
}

double csv_number(const std::string& text, const std::string& where) {
  size_t used = 0;
  double x = 0;
  try {
    x = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size() || !std::isfinite(x)) throw BenchError(where + "not a number: " + text);
  return x;
}

}  // namespace uvix::validate
