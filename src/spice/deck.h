// SPICE deck templates: text with {name} placeholders, filled in whole or refused.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace uvix::spice {

std::string read_text(const std::string& path);
// Every {name} must have a value and every value must be used; otherwise std::runtime_error.
std::string fill(const std::string& tmpl, const std::map<std::string, std::string>& values,
                 const std::string& what = "deck");
std::vector<std::string> lines(const std::string& text);
std::string lower(std::string s);  // SPICE names are case-blind; ngspice reports them in lower case

}  // namespace uvix::spice
