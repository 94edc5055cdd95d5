// Semantic compare of two Liberty documents. Paths start below the library
// group: cell(X)/pin(Y)/timing[related_pin=A]/cell_rise/values[3][4]; table
// and occurrence (#N) indices count from 0. A change of the library's own
// name is reported at the path "library".
#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <string_view>
#include <unordered_map>

#include "liberty/ast.h"
#include "liberty/detail.h"

namespace uvix::liberty {

namespace {

// Unnamed groups are told apart by these attributes, in this order.
const char* const kGroupKeyAttrs[] = {"related_pin", "when", "timing_type", "related_pg_pin"};

struct Ctx {
  CompareCounts counts;
  double tol = 0.0;
  std::vector<Difference> diffs;

  void diff(const std::string& path, const std::string& what) { diffs.push_back({path, what}); }
  bool same(double a, double b) const {
    if (a == b) return true;
    return std::fabs(a - b) <= tol * std::max(std::fabs(a), std::fabs(b));
  }
};

std::string join_path(const std::string& prefix, const std::string& key) {
  return prefix.empty() ? key : prefix + "/" + key;
}

std::string num_text(double x) { return Value::num(x).text; }

std::string names_text(const Node& n) {
  std::string s = "(";
  for (size_t i = 0; i < n.args.size(); ++i) {
    if (i) s += ",";
    s += n.args[i].text;
  }
  return s + ")";
}

bool has_values_child(const Node& g) {
  for (const Node& c : g.children)
    if (c.kind == Node::Kind::Complex && c.name == "values") return true;
  return false;
}

// The key of one unnamed group from the first `level` candidate attributes it has.
std::string attr_key(const Node& g, const std::vector<std::string>& cand, size_t level) {
  std::string k;
  for (size_t i = 0; i < level && i < cand.size(); ++i) {
    const Node* a = g.find(cand[i]);
    if (!a || a->kind != Node::Kind::Simple || a->args.empty()) continue;
    if (!k.empty()) k += ",";
    k += cand[i] + "=" + a->args.front().text;
  }
  return k.empty() ? g.name : g.name + "[" + k + "]";
}

// A statement's key: its kind and name (with names or key attributes where needed), and its
// occurrence among equal keys, or -1. The occurrence is kept apart from the text, because a
// Liberty name may itself end in "#0".
struct Key {
  std::string base;
  int occurrence = -1;

  bool operator<(const Key& o) const { return occurrence != o.occurrence ? occurrence < o.occurrence : base < o.base; }
  std::string path() const { return base.substr(1) + (occurrence < 0 ? "" : "#" + std::to_string(occurrence)); }
};

// Keys for both child lists at once, so the same statement gets the same key on either side.
// A key is prefixed with the node kind so an attribute never matches a group.
void make_keys(const std::vector<Node>& a, const std::vector<Node>& b, std::vector<Key>& ka, std::vector<Key>& kb) {
  const std::vector<Node>* sides[2] = {&a, &b};
  std::vector<Key>* keys[2] = {&ka, &kb};

  // How often each kind+name occurs on each side.
  std::unordered_map<std::string, std::pair<int, int>> count;
  for (int s = 0; s < 2; ++s)
    for (const Node& n : *sides[s]) {
      auto& c = count[std::string(1, static_cast<char>('0' + static_cast<int>(n.kind))) + n.name];
      (s == 0 ? c.first : c.second)++;
    }
  auto max_count = [&](const Node& n) {
    const auto& c = count[std::string(1, static_cast<char>('0' + static_cast<int>(n.kind))) + n.name];
    return std::max(c.first, c.second);
  };

  // Per unnamed group type: which key attributes, and how many of them, make keys unique.
  std::map<std::string, std::pair<std::vector<std::string>, size_t>> unnamed;
  for (int s = 0; s < 2; ++s)
    for (const Node& n : *sides[s])
      if (n.is_group() && n.args.empty() && !unnamed.count(n.name)) {
        std::vector<std::string> cand;
        for (const char* attr : kGroupKeyAttrs) {
          bool present = false;
          for (int t = 0; t < 2 && !present; ++t)
            for (const Node& m : *sides[t])
              if (m.is_group() && m.args.empty() && m.name == n.name && m.find(attr)) {
                present = true;
                break;
              }
          if (present) cand.push_back(attr);
        }
        size_t level = cand.size();
        for (size_t l = 1; l < cand.size(); ++l) {
          bool unique = true;
          for (int t = 0; t < 2 && unique; ++t) {
            std::unordered_map<std::string, int> seen;
            for (const Node& m : *sides[t])
              if (m.is_group() && m.args.empty() && m.name == n.name && seen[attr_key(m, cand, l)]++) {
                unique = false;
                break;
              }
          }
          if (unique) {
            level = l;
            break;
          }
        }
        unnamed[n.name] = {cand, level};
      }

  for (int s = 0; s < 2; ++s) {
    keys[s]->clear();
    for (const Node& n : *sides[s]) {
      std::string k;
      if (n.kind == Node::Kind::Simple) {
        k = n.name;
      } else if (n.kind == Node::Kind::Complex) {
        k = max_count(n) > 1 ? n.name + "(" + (n.args.empty() ? "" : n.args.front().text) + ")" : n.name;
      } else if (n.args.empty()) {
        const auto& u = unnamed[n.name];
        k = attr_key(n, u.first, u.second);
      } else if (max_count(n) <= 1 && has_values_child(n)) {
        // A table group's name is its template; the group type alone says what it is.
        k = n.name;
      } else {
        k = n.name + names_text(n);
      }
      keys[s]->push_back({std::string(1, static_cast<char>('0' + static_cast<int>(n.kind))) + k});
    }
  }

  // Still ambiguous: number the occurrences.
  std::unordered_map<std::string, std::pair<int, int>> dup;
  for (int s = 0; s < 2; ++s)
    for (const auto& k : *keys[s]) (s == 0 ? dup[k.base].first : dup[k.base].second)++;
  for (int s = 0; s < 2; ++s) {
    std::unordered_map<std::string, int> seen;
    for (auto& k : *keys[s]) {
      const auto& d = dup[k.base];
      if (std::max(d.first, d.second) > 1) k.occurrence = seen[k.base]++;
    }
  }
}

bool as_table(const Node& n, std::vector<std::vector<double>>& rows) {
  if (n.args.empty()) return false;
  bool named_table = n.name == "values" || n.name.compare(0, 6, "index_") == 0;
  if (!named_table)
    for (const Value& v : n.args)
      if (!v.quoted) return false;
  rows.clear();
  for (const Value& v : n.args) {
    rows.emplace_back();
    if (!detail::read_entries(v.text, rows.back())) return false;
  }
  return true;
}

// A string of numbers (the model's attributes) under a tolerance: word by word, numbers within it, other
// words exactly.
bool same_words(const Ctx& cx, const std::string& a, const std::string& b) {
  std::istringstream sa(a), sb(b);
  std::string wa, wb;
  while (true) {
    bool ga = static_cast<bool>(sa >> wa), gb = static_cast<bool>(sb >> wb);
    if (!ga || !gb) return ga == gb;
    if (wa == wb) continue;
    double xa = 0, xb = 0;
    if (!detail::parse_number(wa, xa) || !detail::parse_number(wb, xb) || !cx.same(xa, xb)) return false;
  }
}

void compare_value(Ctx& cx, const std::string& path, const Value& a, const Value& b) {
  bool equal = (a.is_number && b.is_number) ? cx.same(a.number, b.number)
               : cx.tol > 0                   ? same_words(cx, a.text, b.text)
                                              : a.text == b.text;
  if (!equal) cx.diff(path, "a=" + a.text + " b=" + b.text);
}

void compare_table(Ctx& cx, const std::string& path, const std::vector<std::vector<double>>& ra,
                   const std::vector<std::vector<double>>& rb) {
  bool one_d = ra.size() == 1 && rb.size() == 1;
  size_t rows = std::min(ra.size(), rb.size());
  for (size_t i = 0; i < rows; ++i) {
    std::string rpath = one_d ? path : path + "[" + std::to_string(i) + "]";
    if (ra[i].size() != rb[i].size())
      cx.diff(rpath, "length a=" + std::to_string(ra[i].size()) + " b=" + std::to_string(rb[i].size()));
    size_t cols = std::min(ra[i].size(), rb[i].size());
    for (size_t j = 0; j < cols; ++j) {
      ++cx.counts.table_entries;
      if (!cx.same(ra[i][j], rb[i][j]))
        cx.diff(rpath + "[" + std::to_string(j) + "]", "a=" + num_text(ra[i][j]) + " b=" + num_text(rb[i][j]));
    }
  }
  for (size_t i = rows; i < ra.size(); ++i) cx.diff(path + "[" + std::to_string(i) + "]", "row missing in b");
  for (size_t i = rows; i < rb.size(); ++i) cx.diff(path + "[" + std::to_string(i) + "]", "row missing in a");
}

void compare_complex(Ctx& cx, const std::string& path, const Node& a, const Node& b) {
  std::vector<std::vector<double>> ra, rb;
  if (as_table(a, ra) && as_table(b, rb)) {
    compare_table(cx, path, ra, rb);
    return;
  }
  if (a.args.size() != b.args.size())
    cx.diff(path, "arguments a=" + std::to_string(a.args.size()) + " b=" + std::to_string(b.args.size()));
  size_t n = std::min(a.args.size(), b.args.size());
  for (size_t i = 0; i < n; ++i) compare_value(cx, path + "[" + std::to_string(i) + "]", a.args[i], b.args[i]);
}

void compare_group(Ctx& cx, const std::string& path, const Node& a, const Node& b);

void compare_children(Ctx& cx, const std::string& prefix, const Node& a, const Node& b) {
  std::vector<Key> ka, kb;
  make_keys(a.children, b.children, ka, kb);
  std::map<Key, size_t> in_b;
  for (size_t i = 0; i < kb.size(); ++i) in_b.emplace(kb[i], i);
  std::vector<bool> used(kb.size(), false);

  for (size_t i = 0; i < ka.size(); ++i) {
    const Node& na = a.children[i];
    std::string path = join_path(prefix, ka[i].path());
    auto it = in_b.find(ka[i]);
    if (it == in_b.end()) {
      cx.diff(path, "missing in b");
      continue;
    }
    used[it->second] = true;
    const Node& nb = b.children[it->second];
    switch (na.kind) {
      case Node::Kind::Simple:
        ++cx.counts.attributes;
        compare_value(cx, path, na.args.empty() ? Value() : na.args.front(),
                      nb.args.empty() ? Value() : nb.args.front());
        break;
      case Node::Kind::Complex:
        ++cx.counts.attributes;
        compare_complex(cx, path, na, nb);
        break;
      case Node::Kind::Group:
        compare_group(cx, path, na, nb);
        break;
    }
  }
  for (size_t i = 0; i < kb.size(); ++i)
    if (!used[i]) cx.diff(join_path(prefix, kb[i].path()), "missing in a");
}

void compare_group(Ctx& cx, const std::string& path, const Node& a, const Node& b) {
  ++cx.counts.groups;
  bool same_names = a.args.size() == b.args.size();
  for (size_t i = 0; same_names && i < a.args.size(); ++i) same_names = a.args[i].text == b.args[i].text;
  if (!same_names) cx.diff(path, "names a=" + names_text(a) + " b=" + names_text(b));
  compare_children(cx, path, a, b);
}

}  // namespace

std::vector<Difference> compare(const Document& a, const Document& b, CompareCounts* counts, double rel_tol) {
  Ctx cx;
  cx.tol = rel_tol;
  const Node& la = a.library();
  const Node& lb = b.library();
  ++cx.counts.groups;
  if (la.group_name() != lb.group_name())
    cx.diff("library", "names a=" + names_text(la) + " b=" + names_text(lb));
  compare_children(cx, "", la, lb);
  if (counts) *counts = cx.counts;
  return cx.diffs;
}

}  // namespace uvix::liberty
