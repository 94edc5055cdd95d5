#include "spice/cache.h"

#include <openssl/evp.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace uvix::spice {

std::string sha256_hex(const std::string& data) {
  unsigned char md[EVP_MAX_MD_SIZE];
  unsigned int n = 0;
  if (!EVP_Digest(data.data(), data.size(), md, &n, EVP_sha256(), nullptr))
    throw std::runtime_error("SHA-256 failed");
  static const char* hex = "0123456789abcdef";
  std::string s;
  for (unsigned i = 0; i < n; ++i) {
    s += hex[md[i] >> 4];
    s += hex[md[i] & 15];
  }
  return s;
}

std::string sha256_file(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return sha256_hex(ss.str());
}

std::string Cache::path(const std::string& key) const { return dir_ + "/" + key.substr(0, 2) + "/" + key + ".json"; }

std::optional<nlohmann::json> Cache::get(const std::string& key) const {
  std::ifstream f(path(key));
  if (!f) return std::nullopt;
  try {
    nlohmann::json j = nlohmann::json::parse(f);
    if (!j.is_object() || j.value("key", "") != key || !j.contains("record")) return std::nullopt;
    return j["record"];
  } catch (const nlohmann::json::exception&) {
    return std::nullopt;  // a record that does not parse runs again
  }
}

void Cache::put(const std::string& key, const nlohmann::json& record) const {
  std::string p = path(key);
  std::filesystem::create_directories(std::filesystem::path(p).parent_path());
  std::string tmp = p + ".tmp" + std::to_string(getpid());
  {
    std::ofstream f(tmp);
    f << nlohmann::json{{"key", key}, {"record", record}}.dump() << "\n";
    if (!f) throw std::runtime_error("cannot write " + tmp);
  }
  std::filesystem::rename(tmp, p);
}

}  // namespace uvix::spice
