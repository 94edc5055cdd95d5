// The result cache: build/cache/AB/HASH.json, keyed by SHA-256 of the deck text and its changes,
// the models' identity, the ngspice version and the measurement code's version. Measurements only.
#pragma once

#include <nlohmann/json.hpp>
#include <optional>
#include <string>

namespace uvix::spice {

std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::string& path);  // throws when unreadable

class Cache {
 public:
  explicit Cache(std::string dir) : dir_(std::move(dir)) {}
  // The record stored under this key, or nothing when absent, unparsable or keyed otherwise.
  std::optional<nlohmann::json> get(const std::string& key) const;
  // Written to a temporary name and renamed, so a reader never sees half a record.
  void put(const std::string& key, const nlohmann::json& record) const;
  std::string path(const std::string& key) const;

 private:
  std::string dir_;
};

}  // namespace uvix::spice
