// Reading the benches' CSVs and signoff's: a line, its fields and a number.
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace uvix::validate {

// One line; a CRLF end, as signoff writes, reads as LF.
bool read_csv_line(std::istream& in, std::string& line);
// The comma-separated fields; a trailing comma gives an empty last field.
std::vector<std::string> csv_fields(const std::string& line);
// The whole text as a finite number, else BenchError naming `where` and the text.
double csv_number(const std::string& text, const std::string& where);

}  // namespace uvix::validate
