// The unseen-point bench's direct runs on the extracted inverter.
#include <gtest/gtest.h>

#include <filesystem>

#include "flow.h"
#include "liberty/ast.h"
#include "validate/unseen.h"

using namespace uvix;
using namespace uvix::flowtest;

// A point that never settles stops the bench; no number stands in for it.
TEST(UnseenBench, AFailedRunFailsTheBench) {
  Flow f = load(kInv, "unseen-failed-run");
  std::filesystem::remove_all(f.opt.cache_dir);
  auto doc = liberty::parse_file(kRoot + "/tests/cases/validate/inv_small.lib");
  const auto& lib = doc.library();
  auto cases = validate::plan_cell(lib, *lib.find_group("cell", kInv), f.cell, 1, 4);
  cases.resize(1);
  cases[0].points.resize(1);
  auto units = liberty::read_header(lib, kCorner);

  // No tail is small enough, and no doubling is allowed.
  f.opt.max_doublings = 0;
  f.opt.settle_charge = -1;
  try {
    validate::run_cell(cases, f.cell, units, f.net, f.opt, validate::Bar());
    ADD_FAILURE() << "the bench gave figures from a run that never settled";
  } catch (const validate::BenchError& e) {
    EXPECT_NE(std::string(e.what()).find("a direct run failed"), std::string::npos) << e.what();
  }
}
