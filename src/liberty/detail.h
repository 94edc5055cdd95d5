// Helpers shared by the Liberty sources; not part of the interface.
#pragma once

#include <string>
#include <string_view>
#include <vector>

#include "liberty/ast.h"

namespace uvix::liberty::detail {

// lu_table_template, power_lut_template and every other *_template group
inline bool is_template(const Node& group) {
  const std::string& t = group.name;
  return t.size() > 9 && t.compare(t.size() - 9, 9, "_template") == 0;
}

// True when text is one whole number (leading '+' allowed); value set then.
bool parse_number(std::string_view text, double& value);
// The one rule for the entries of a values or index_N list, kept by the reader, table_rows and
// every operation alike: the text splits at each run of commas and blanks, and each piece must read
// whole as a number. "1, 2", "1 2" and "1,2," are the same two entries, as OpenSTA reads them; an
// entry lost to a doubled comma shows as a table shorter than its index.
inline bool entry_separator(char c) { return c == ',' || c == ' ' || c == '\t' || c == '\n' || c == '\r'; }

// take(piece) for each piece in order, read or not.
template <class Take>
void for_each_piece(std::string_view text, Take&& take) {
  size_t i = 0, n = text.size();
  while (i < n) {
    if (entry_separator(text[i])) {
      ++i;
      continue;
    }
    size_t j = i;
    while (j < n && !entry_separator(text[j])) ++j;
    take(text.substr(i, j - i));
    i = j;
  }
}

// take(piece, number) for each entry in order. False at the first piece that is not a number, with
// bad set to it.
template <class Take>
bool for_each_entry(std::string_view text, Take&& take, std::string_view& bad) {
  bool ok = true;
  for_each_piece(text, [&](std::string_view piece) {
    double value;
    if (!ok) return;
    if (parse_number(piece, value)) {
      take(piece, value);
    } else {
      bad = piece;
      ok = false;
    }
  });
  return ok;
}

// The numbers of an entry list appended to out; false when a piece is not a number.
bool read_entries(std::string_view text, std::vector<double>& out);
// The whole file into text; false when it cannot be read.
bool read_whole_file(const std::string& path, std::string& text);

}  // namespace uvix::liberty::detail
