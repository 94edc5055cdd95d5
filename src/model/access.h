// Reading the measurement, nominal and model records: a missing, mistyped or non-finite field throws
// ModelError naming where it was looked for.
#pragma once

#include <cmath>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>

#include "model/reference.h"

namespace uvix::model::access {

using nlohmann::json;

inline std::string format(double x) {
  std::ostringstream out;
  out << x;
  return out.str();
}

inline const json& member(const json& object, const std::string& key, const std::string& where) {
  if (!object.is_object()) throw ModelError(where + " is not an object");
  auto it = object.find(key);
  if (it == object.end()) throw ModelError(where + " has no \"" + key + "\"");
  return *it;
}

inline double number(const json& object, const std::string& key, const std::string& where) {
  const json& value = member(object, key, where);
  if (!value.is_number()) throw ModelError(where + ": \"" + key + "\" is not a number");
  double x = value.get<double>();
  if (!std::isfinite(x)) throw ModelError(where + ": \"" + key + "\" is not finite");
  return x;
}

inline double positive(const json& object, const std::string& key, const std::string& where) {
  double x = number(object, key, where);
  if (!(x > 0)) throw ModelError(where + ": \"" + key + "\" is " + format(x) + ", not above zero");
  return x;
}

inline std::string text(const json& object, const std::string& key, const std::string& where) {
  const json& value = member(object, key, where);
  if (!value.is_string()) throw ModelError(where + ": \"" + key + "\" is not a string");
  return value.get<std::string>();
}

inline bool flag(const json& object, const std::string& key, const std::string& where) {
  const json& value = member(object, key, where);
  if (!value.is_boolean()) throw ModelError(where + ": \"" + key + "\" is not true or false");
  return value.get<bool>();
}

inline const json& array(const json& object, const std::string& key, const std::string& where) {
  const json& value = member(object, key, where);
  if (!value.is_array()) throw ModelError(where + ": \"" + key + "\" is not an array");
  return value;
}

}  // namespace uvix::model::access
