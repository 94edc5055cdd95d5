#include "characterize/function.h"

#include <cctype>
#include <stdexcept>

namespace uvix::characterize {

namespace {

struct Var : Expr {
  std::string name;
  explicit Var(std::string n) : name(std::move(n)) {}
  bool eval(const std::map<std::string, bool>& v) const override {
    auto it = v.find(name);
    if (it == v.end()) throw std::runtime_error("no value for " + name);
    return it->second;
  }
  void vars(std::set<std::string>& out) const override { out.insert(name); }
};
struct Const : Expr {
  bool value;
  explicit Const(bool b) : value(b) {}
  bool eval(const std::map<std::string, bool>&) const override { return value; }
  void vars(std::set<std::string>&) const override {}
};
struct Not : Expr {
  std::unique_ptr<Expr> a;
  explicit Not(std::unique_ptr<Expr> x) : a(std::move(x)) {}
  bool eval(const std::map<std::string, bool>& v) const override { return !a->eval(v); }
  void vars(std::set<std::string>& out) const override { a->vars(out); }
};
struct Bin : Expr {
  char op;
  std::unique_ptr<Expr> a, b;
  Bin(char o, std::unique_ptr<Expr> x, std::unique_ptr<Expr> y) : op(o), a(std::move(x)), b(std::move(y)) {}
  bool eval(const std::map<std::string, bool>& v) const override {
    bool x = a->eval(v), y = b->eval(v);
    return op == '&' ? (x && y) : op == '|' ? (x || y) : (x != y);
  }
  void vars(std::set<std::string>& out) const override {
    a->vars(out);
    b->vars(out);
  }
};

class Parser {
 public:
  explicit Parser(const std::string& s) : s_(s) {}
  std::unique_ptr<Expr> run() {
    auto e = parse_or();
    skip();
    if (i_ != s_.size()) fail("unexpected character");
    return e;
  }

 private:
  void skip() {
    while (i_ < s_.size() && (s_[i_] == ' ' || s_[i_] == '\t')) ++i_;
  }
  [[noreturn]] void fail(const std::string& m) {
    throw std::runtime_error("function \"" + s_ + "\", column " + std::to_string(i_ + 1) + ": " + m);
  }
  bool starts_primary() {
    skip();
    return i_ < s_.size() && (s_[i_] == '(' || s_[i_] == '!' || std::isalnum(static_cast<unsigned char>(s_[i_])) ||
                              s_[i_] == '_');
  }
  std::unique_ptr<Expr> parse_or() {
    auto a = parse_and();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '|' || s_[i_] == '+')) {
        ++i_;
        a = std::make_unique<Bin>('|', std::move(a), parse_and());
      } else {
        return a;
      }
    }
  }
  std::unique_ptr<Expr> parse_and() {
    auto a = parse_xor();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '&' || s_[i_] == '*')) {
        ++i_;
        a = std::make_unique<Bin>('&', std::move(a), parse_xor());
      } else if (starts_primary()) {  // a space between operands is an and
        a = std::make_unique<Bin>('&', std::move(a), parse_xor());
      } else {
        return a;
      }
    }
  }
  std::unique_ptr<Expr> parse_xor() {
    auto a = parse_unary();
    for (;;) {
      skip();
      if (i_ < s_.size() && s_[i_] == '^') {
        ++i_;
        a = std::make_unique<Bin>('^', std::move(a), parse_unary());
      } else {
        return a;
      }
    }
  }
  std::unique_ptr<Expr> parse_unary() {
    skip();
    if (i_ < s_.size() && s_[i_] == '!') {
      ++i_;
      return std::make_unique<Not>(parse_unary());
    }
    auto p = parse_primary();
    while (i_ < s_.size() && s_[i_] == '\'') {
      ++i_;
      p = std::make_unique<Not>(std::move(p));
    }
    return p;
  }
  std::unique_ptr<Expr> parse_primary() {
    skip();
    if (i_ >= s_.size()) fail("expression ends early");
    if (s_[i_] == '(') {
      ++i_;
      auto e = parse_or();
      skip();
      if (i_ >= s_.size() || s_[i_] != ')') fail("missing )");
      ++i_;
      return e;
    }
    size_t b = i_;
    while (i_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_' || s_[i_] == '[' ||
                              s_[i_] == ']'))
      ++i_;
    if (b == i_) fail("expected a pin name");
    std::string t = s_.substr(b, i_ - b);
    if (t == "0") return std::make_unique<Const>(false);
    if (t == "1") return std::make_unique<Const>(true);
    return std::make_unique<Var>(t);
  }
  const std::string& s_;
  size_t i_ = 0;
};

}  // namespace

std::unique_ptr<Expr> parse_function(const std::string& text) { return Parser(text).run(); }

}  // namespace uvix::characterize
