// Where a test finds the tree, its cases and the tool. One source file holds the paths, so that a
// copy of the tree in another folder compiles only that file again (ccache).
#pragma once

namespace uvix::test_paths {
extern const char* const kRoot;
extern const char* const kCases;
extern const char* const kTool;
}  // namespace uvix::test_paths

#define UVIX_ROOT ::uvix::test_paths::kRoot
#define UVIX_CASES ::uvix::test_paths::kCases
#define UVIX_TOOL ::uvix::test_paths::kTool
