// The result cache: a record comes back only under its own key; anything else runs again.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <unistd.h>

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
