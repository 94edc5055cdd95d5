// Liberty reader under libFuzzer: an input is rejected at a position, or accepted and written back unchanged.
#include <algorithm>
#include <cstddef>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "liberty/ast.h"

using namespace uvix::liberty;

namespace {

[[noreturn]] void fail(const std::string& what) {
  std::fprintf(stderr, "liberty_fuzz: %s\n", what.c_str());
  std::abort();
}

void round_trip(const Document& doc) {
  std::string once = write(doc);
  Document back;
  try {
    back = parse_string(once, "fuzz-written");
  } catch (const ParseError& e) {
    fail("written text does not read back: " + e.what_line());
  }

  auto diffs = compare(doc, back);
  if (!diffs.empty())
    fail(std::to_string(diffs.size()) + " differences after writing, first " + diffs.front().path + ": " +
         diffs.front().what);

  std::string twice = write(back);
  if (twice != once) {
    size_t at = std::mismatch(once.begin(), once.end(), twice.begin(), twice.end()).first - once.begin();
    fail("written again, the text differs at byte " + std::to_string(at) + " of " + std::to_string(once.size()));
  }
}

}  // namespace

extern "C" int LLVMFuzzerTestOneInput(const uint8_t* data, size_t size) {
  std::string text(reinterpret_cast<const char*>(data), size);
  Document doc;
  try {
    doc = parse_string(text, "fuzz");
  } catch (const ParseError& e) {
    long lines = std::count(text.begin(), text.end(), '\n') + 1;
    if (e.loc.line < 1 || e.loc.line > lines || e.loc.column < 1)
      fail("rejected without a position in " + std::to_string(lines) + " lines: " + e.what_line());
    return 0;
  } catch (const std::exception& e) {
    fail(std::string("reading threw other than ParseError: ") + e.what());
  } catch (...) {
    fail("reading threw a non-standard exception");
  }

  try {
    round_trip(doc);
  } catch (const std::exception& e) {
    fail(std::string("round trip threw: ") + e.what());
  } catch (...) {
    fail("round trip threw a non-standard exception");
  }
  return 0;
}
