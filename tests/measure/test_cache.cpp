// The result cache: a record comes back only under its own key; anything else runs again.
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <vector>

#include "characterize/worker.h"
#include "spice/cache.h"

using uvix::spice::Cache;
using uvix::spice::sha256_hex;

namespace {
std::string scratch() {
  auto d = std::filesystem::temp_directory_path() / ("uvix_cache_test_" + std::to_string(::getpid()));
  std::filesystem::remove_all(d);
  return d.string();
}
}  // namespace

TEST(Cache, Sha256OfAKnownString) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Cache, StoredUnderItsKeyInAFolderOfItsFirstTwoDigits) {
  Cache c(scratch());
  std::string k = sha256_hex("deck");
  EXPECT_FALSE(c.get(k));
  c.put(k, {{"delay", 1.5e-11}});
  std::string tail = "/" + k.substr(0, 2) + "/" + k + ".json";
  EXPECT_EQ(c.path(k).substr(c.path(k).size() - tail.size()), tail);
  auto r = c.get(k);
  ASSERT_TRUE(r);
  EXPECT_DOUBLE_EQ((*r)["delay"].get<double>(), 1.5e-11);
}

TEST(Cache, AGarbledOrForeignRecordRunsAgain) {
  Cache c(scratch());
  std::string k = sha256_hex("deck"), other = sha256_hex("other deck");
  c.put(k, {{"delay", 1.0}});
  { std::ofstream(c.path(k)) << "{\"key\": \"" << k << "\", \"record\": {\"delay\": "; }  // cut short
  EXPECT_FALSE(c.get(k));
  c.put(other, {{"delay", 2.0}});
  std::filesystem::copy_file(c.path(other), c.path(k), std::filesystem::copy_options::overwrite_existing);
  EXPECT_FALSE(c.get(k));  // its key is another deck's
  { std::ofstream(c.path(k)) << "{\"key\": \"" << k << "\"}"; }  // no record
  EXPECT_FALSE(c.get(k));
}

TEST(Cache, TwoWritersOfOneEntryLeaveOneValidRecord) {
  Cache c(scratch());
  std::string k = sha256_hex("deck");
  const int kWrites = 200;
  std::vector<pid_t> children;
  for (int w = 0; w < 2; ++w) {
    pid_t pid = fork();
    if (pid == 0) {
      // A record large enough that a torn write would not parse
      nlohmann::json r = {{"writer", w}, {"pad", std::string(64 * 1024, 'a' + w)}};
      for (int i = 0; i < kWrites; ++i) c.put(k, r);
      _exit(0);
    }
    children.push_back(pid);
  }
  for (pid_t pid : children) {
    int status = 0;
    waitpid(pid, &status, 0);
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0);
  }
  auto r = c.get(k);
  ASSERT_TRUE(r) << "no valid record after two writers";
  int w = (*r)["writer"];
  EXPECT_TRUE(w == 0 || w == 1);
  EXPECT_EQ((*r)["pad"].get<std::string>(), std::string(64 * 1024, 'a' + w));
  int left = 0;  // temporary files of either writer
  for (const auto& e : std::filesystem::directory_iterator(std::filesystem::path(c.path(k)).parent_path()))
    left += e.path().filename().string().find(".tmp") != std::string::npos;
  EXPECT_EQ(left, 0);
}

TEST(Cache, ARecordOfAnotherMeasurementVersionIsNeverRead) {
  uvix::characterize::Options opt;
  uvix::liberty::Thresholds th;
  std::string a = uvix::characterize::run_identity("models", "ngspice", "version-a", opt, th);
  std::string b = uvix::characterize::run_identity("models", "ngspice", "version-b", opt, th);
  std::vector<std::string> changes = {"alter cload_y = 1e-15", "tran 1e-12 1e-9 0 1e-11"};
  std::string ka = uvix::characterize::point_key("circuit", changes, a);
  std::string kb = uvix::characterize::point_key("circuit", changes, b);
  EXPECT_NE(ka, kb);
  Cache c(scratch());
  c.put(ka, {{"delay", 1.0}});
  EXPECT_FALSE(c.get(kb));
  // Nor when the file is put where the other version's key would find it
  std::filesystem::create_directories(std::filesystem::path(c.path(kb)).parent_path());
  std::filesystem::copy_file(c.path(ka), c.path(kb));
  EXPECT_FALSE(c.get(kb));
  // The same version and text give the same key
  EXPECT_EQ(ka, uvix::characterize::point_key("circuit", changes, a));
  EXPECT_NE(ka, uvix::characterize::point_key("circuit", {changes[0]}, a));
}
