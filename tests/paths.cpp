#include "paths.h"

namespace uvix::test_paths {
const char* const kRoot = UVIX_TREE;
const char* const kCases = UVIX_TREE "/tests/cases";
const char* const kTool = UVIX_TOOL_FILE;
}  // namespace uvix::test_paths
