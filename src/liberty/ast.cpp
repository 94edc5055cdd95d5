// Value, Node and Document helpers, errors and tables.
#include "liberty/ast.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "liberty/detail.h"

namespace uvix::liberty {

namespace detail {

bool parse_number(std::string_view t, double& value) {
  if (t.empty()) return false;
  const char* b = t.data();
  const char* e = b + t.size();
  if (*b == '+') {
    ++b;
    if (b != e && *b == '-') return false;
  }
  // from_chars would also take "inf", "nan" and "-nan", which are names in Liberty. A NaN taken
  // for a number never equals itself, so a file would differ from its own copy.
  const char* first = (b != e && *b == '-') ? b + 1 : b;
  if (first == e || !(std::isdigit(static_cast<unsigned char>(*first)) || *first == '.')) return false;
  double v = 0.0;
  auto r = std::from_chars(b, e, v);
  if (r.ec != std::errc() || r.ptr != e) return false;
  value = v;
  return true;
}

bool read_entries(std::string_view text, std::vector<double>& out) {
  std::string_view bad;
  return for_each_entry(text, [&](std::string_view, double x) { out.push_back(x); }, bad);
}

bool read_whole_file(const std::string& path, std::string& text) {
  std::FILE* f = std::fopen(path.c_str(), "rb");
  if (!f) return false;
  bool ok = std::fseek(f, 0, SEEK_END) == 0;
  long size = ok ? std::ftell(f) : -1;
  ok = ok && size >= 0 && std::fseek(f, 0, SEEK_SET) == 0;
  if (ok) {
    text.reserve(static_cast<size_t>(size) + 2);
    text.resize(static_cast<size_t>(size));
    ok = std::fread(text.data(), 1, text.size(), f) == text.size();
  }
  std::fclose(f);
  return ok;
}

}  // namespace detail

// ---- Value

Value Value::bare(const std::string& t) {
  Value v;
  v.text = t;
  v.is_number = detail::parse_number(t, v.number);
  return v;
}

Value Value::string(const std::string& t) {
  Value v;
  v.text = t;
  v.quoted = true;
  return v;
}

Value Value::num(double x) {
  Value v;
  v.is_number = true;
  v.number = x;
  char buf[64];
  if (!std::isfinite(x)) {
    v.text = std::isnan(x) ? "nan" : (x > 0 ? "inf" : "-inf");
    return v;
  }
  // Shortest round-trip digits; written plainly unless the exponent is far from zero.
  auto r = std::to_chars(buf, buf + sizeof buf, x, std::chars_format::scientific);
  std::string sci(buf, r.ptr);
  int exp10 = std::atoi(sci.c_str() + sci.find('e') + 1);
  if (x != 0.0 && (exp10 < -6 || exp10 > 15)) {
    v.text = sci;
  } else {
    r = std::to_chars(buf, buf + sizeof buf, x, std::chars_format::fixed);
    v.text.assign(buf, r.ptr);
  }
  return v;
}

// ---- Node

std::string Node::group_name() const { return args.empty() ? std::string() : args.front().text; }

const Node* Node::find(const std::string& n) const {
  for (const Node& c : children)
    if (c.name == n) return &c;
  return nullptr;
}

Node* Node::find(const std::string& n) {
  return const_cast<Node*>(static_cast<const Node*>(this)->find(n));
}

const Node* Node::find_group(const std::string& type, const std::string& gname) const {
  for (const Node& c : children)
    if (c.is_group() && c.name == type && c.group_name() == gname) return &c;
  return nullptr;
}

Node* Node::find_group(const std::string& type, const std::string& gname) {
  return const_cast<Node*>(static_cast<const Node*>(this)->find_group(type, gname));
}

std::vector<const Node*> Node::groups(const std::string& type) const {
  std::vector<const Node*> out;
  for (const Node& c : children)
    if (c.is_group() && c.name == type) out.push_back(&c);
  return out;
}

std::string Node::attr_text(const std::string& n, const std::string& fallback) const {
  for (const Node& c : children)
    if (c.kind == Kind::Simple && c.name == n && !c.args.empty()) return c.args.front().text;
  return fallback;
}

double Node::attr_number(const std::string& n) const {
  for (const Node& c : children) {
    if (c.kind != Kind::Simple || c.name != n || c.args.empty()) continue;
    const Value& v = c.args.front();
    if (v.is_number) return v.number;
    double x;
    // A quoted number ("1.8") still is a number to the reader.
    if (detail::parse_number(v.text, x)) return x;
    throw SemanticError(name + ": attribute " + n + " is not a number: " + v.text);
  }
  throw SemanticError(name + ": no attribute " + n);
}

Node Node::simple(const std::string& n, Value v) {
  Node x;
  x.kind = Kind::Simple;
  x.name = n;
  x.args.push_back(std::move(v));
  return x;
}

Node Node::complex(const std::string& n, std::vector<Value> vs) {
  Node x;
  x.kind = Kind::Complex;
  x.name = n;
  x.args = std::move(vs);
  return x;
}

Node Node::group(const std::string& type, std::vector<Value> names) {
  Node x;
  x.kind = Kind::Group;
  x.name = type;
  x.args = std::move(names);
  return x;
}

Node& Node::add(Node child) {
  children.push_back(std::move(child));
  return children.back();
}

// ---- Document

const Node& Document::library() const {
  for (const Node& n : top)
    if (n.is_group() && n.name == "library") return n;
  throw SemanticError((file.empty() ? std::string("document") : file) + ": no library group");
}

Node& Document::library() { return const_cast<Node&>(static_cast<const Document*>(this)->library()); }

// ---- Errors

namespace {
std::string format_loc(const Location& l, const std::string& msg) {
  return l.file + ":" + std::to_string(l.line) + ":" + std::to_string(l.column) + ": " + msg;
}
}  // namespace

ParseError::ParseError(Location l, const std::string& msg)
    : std::runtime_error(format_loc(l, msg)), loc(std::move(l)) {}

std::string ParseError::what_line() const { return what(); }

// ---- Tables

std::vector<std::vector<double>> table_rows(const Node& a) {
  std::vector<std::vector<double>> rows;
  rows.reserve(a.args.size());
  for (const Value& v : a.args) {
    rows.emplace_back();
    if (!detail::read_entries(v.text, rows.back()))
      throw SemanticError(a.name + " at " + a.loc.file + ":" + std::to_string(a.loc.line) +
                          ": not a number list: " + v.text);
  }
  return rows;
}

std::vector<double> table_list(const Node& a) {
  std::vector<double> out;
  for (const auto& row : table_rows(a)) out.insert(out.end(), row.begin(), row.end());
  return out;
}

namespace {
std::string join_numbers(const std::vector<double>& xs) {
  std::string s;
  for (size_t i = 0; i < xs.size(); ++i) {
    if (i) s += ", ";
    s += Value::num(xs[i]).text;
  }
  return s;
}
}  // namespace

Node table_attr(const std::string& name, const std::vector<std::vector<double>>& rows) {
  std::vector<Value> vs;
  vs.reserve(rows.size());
  for (const auto& r : rows) vs.push_back(Value::string(join_numbers(r)));
  return Node::complex(name, std::move(vs));
}

Node index_attr(const std::string& name, const std::vector<double>& xs) {
  return Node::complex(name, {Value::string(join_numbers(xs))});
}

}  // namespace uvix::liberty
