// Liberty `function` and `when` expressions: ! and ' invert, ^ xor, & * and a space and, | + or,
// in that order of precedence; 0 and 1 are constants.
#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace uvix::characterize {

class Expr {
 public:
  virtual ~Expr() = default;
  virtual bool eval(const std::map<std::string, bool>& v) const = 0;
  virtual void vars(std::set<std::string>& out) const = 0;
};

// Throws std::runtime_error naming the column of what it cannot read.
std::unique_ptr<Expr> parse_function(const std::string& text);

}  // namespace uvix::characterize
