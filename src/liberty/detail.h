// Helpers shared by the Liberty sources; not part of the interface.
#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace uvix::liberty::detail {

// True when text is one whole number (leading '+' allowed); value set then.
bool parse_number(std::string_view text, double& value);
// Numbers of a comma/space separated list; false when an item is not a number.
bool parse_number_list(std::string_view text, std::vector<double>& out);
// The first item of a table entry list, split at commas and blanks, that is not a number: true
// with its offset and length, false when every item reads.
bool first_bad_entry(std::string_view text, size_t& at, size_t& size);
// The whole file into text; false when it cannot be read.
bool read_whole_file(const std::string& path, std::string& text);

}  // namespace uvix::liberty::detail
