// Shared bits of the Liberty tests.
#pragma once

#include <string>

#include "liberty/ast.h"
#include "paths.h"

inline std::string test_case(const std::string& name) { return std::string(UVIX_CASES) + "/liberty/" + name; }

// The difference at path, or nullptr.
inline const uvix::liberty::Difference* find_diff(const std::vector<uvix::liberty::Difference>& ds,
                                                  const std::string& path) {
  for (const auto& d : ds)
    if (d.path == path) return &d;
  return nullptr;
}

inline std::string dump(const std::vector<uvix::liberty::Difference>& ds) {
  std::string s;
  for (const auto& d : ds) s += d.path + ": " + d.what + "\n";
  return s;
}
