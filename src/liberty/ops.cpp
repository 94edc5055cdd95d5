// Edit, subset, merge, scale and the round trip, on the ordered tree.
#include "liberty/ops.h"

#include <fnmatch.h>
#include <sys/stat.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "liberty/detail.h"

namespace uvix::liberty {

namespace {

using detail::is_template;

std::string where(const Node& n) {
  return n.loc.file + ":" + std::to_string(n.loc.line) + ":" + std::to_string(n.loc.column);
}

// ---- paths

struct Step {
  std::string text;
  std::string name;
  bool has_names = false;
  std::vector<std::string> names;
  std::vector<std::pair<std::string, std::string>> keys;
  int occurrence = -1;
  std::vector<size_t> index;
};

std::vector<std::string> split_top(const std::string& s, char sep) {
  std::vector<std::string> out(1);
  int depth = 0;
  for (char c : s) {
    if (c == '(' || c == '[') ++depth;
    if (c == ')' || c == ']') --depth;
    if (c == sep && depth == 0) {
      out.emplace_back();
      continue;
    }
    out.back() += c;
  }
  return out;
}

bool all_digits(const std::string& s) {
  if (s.empty()) return false;
  for (char c : s)
    if (c < '0' || c > '9') return false;
  return true;
}

Step parse_step(const std::string& seg) {
  Step st;
  st.text = seg;
  auto bad = [&]() { return OpError("cannot read path step '" + seg + "'"); };
  size_t i = seg.find_first_of("([#");
  st.name = seg.substr(0, i);
  if (st.name.empty()) throw bad();
  if (i != std::string::npos && seg[i] == '(') {
    size_t close = seg.find(')', i);
    if (close == std::string::npos) throw bad();
    st.has_names = true;
    for (auto& n : split_top(seg.substr(i + 1, close - i - 1), ',')) st.names.push_back(n);
    i = close + 1;
  }
  // [k=v,...] keys an unnamed group; [digits] is a table index.
  if (i < seg.size() && seg[i] == '[') {
    size_t close = seg.find(']', i);
    if (close == std::string::npos) throw bad();
    std::string inner = seg.substr(i + 1, close - i - 1);
    if (inner.find('=') != std::string::npos) {
      for (auto& kv : split_top(inner, ',')) {
        size_t eq = kv.find('=');
        if (eq == std::string::npos || eq == 0) throw bad();
        st.keys.emplace_back(kv.substr(0, eq), kv.substr(eq + 1));
      }
      i = close + 1;
    }
  }
  if (i < seg.size() && seg[i] == '#') {
    size_t j = i + 1;
    while (j < seg.size() && seg[j] >= '0' && seg[j] <= '9') ++j;
    std::string n = seg.substr(i + 1, j - i - 1);
    if (!all_digits(n)) throw bad();
    st.occurrence = std::stoi(n);
    i = j;
  }
  while (i < seg.size()) {
    if (seg[i] != '[') throw bad();
    size_t close = seg.find(']', i);
    if (close == std::string::npos) throw bad();
    std::string n = seg.substr(i + 1, close - i - 1);
    if (!all_digits(n)) throw bad();
    st.index.push_back(std::stoul(n));
    i = close + 1;
  }
  if (st.index.size() > 2) throw bad();
  return st;
}

std::vector<Step> parse_path(const std::string& path) {
  if (path.empty()) throw OpError("empty path");
  std::vector<Step> steps;
  for (const auto& seg : split_top(path, '/')) steps.push_back(parse_step(seg));
  for (size_t k = 0; k + 1 < steps.size(); ++k)
    if (!steps[k].index.empty()) throw OpError("a table index may only end a path: " + path);
  return steps;
}

bool matches(const Node& c, const Step& s) {
  if (c.name != s.name) return false;
  if (s.has_names) {
    if (c.is_group()) {
      if (c.args.size() != s.names.size()) return false;
      for (size_t k = 0; k < c.args.size(); ++k)
        if (c.args[k].text != s.names[k]) return false;
    } else if (c.kind == Node::Kind::Complex) {
      if (s.names.size() != 1 || c.args.empty() || c.args.front().text != s.names.front()) return false;
    } else {
      return false;
    }
  }
  for (const auto& kv : s.keys) {
    if (!c.is_group()) return false;
    const Node* a = c.find(kv.first);
    if (!a || a->kind != Node::Kind::Simple || a->args.empty() || a->args.front().text != kv.second) return false;
  }
  return true;
}

// The index of the one child that the step names, or -1 when none does.
long resolve(const Node& parent, const Step& s, const std::string& parent_path) {
  std::vector<size_t> hits;
  for (size_t k = 0; k < parent.children.size(); ++k)
    if (matches(parent.children[k], s)) hits.push_back(k);
  if (s.occurrence >= 0) {
    if (static_cast<size_t>(s.occurrence) >= hits.size()) return -1;
    return static_cast<long>(hits[static_cast<size_t>(s.occurrence)]);
  }
  if (hits.size() > 1)
    throw OpError(std::to_string(hits.size()) + " statements match " + s.text + " in " +
                  (parent_path.empty() ? "the library" : parent_path) + "; add #N");
  return hits.empty() ? -1 : static_cast<long>(hits.front());
}

std::string step_path(const std::vector<Step>& steps, size_t count) {
  std::string p;
  for (size_t k = 0; k < count; ++k) p += (k ? "/" : "") + steps[k].text;
  return p;
}

// The group that holds the last step.
Node& walk_parent(Node& library, const std::vector<Step>& steps) {
  Node* cur = &library;
  for (size_t k = 0; k + 1 < steps.size(); ++k) {
    long i = resolve(*cur, steps[k], step_path(steps, k));
    if (i < 0) throw OpError("no " + step_path(steps, k + 1));
    cur = &cur->children[static_cast<size_t>(i)];
    if (!cur->is_group()) throw OpError(step_path(steps, k + 1) + " is not a group");
  }
  return *cur;
}

// One statement read by the grammar itself, so a value is quoted and checked as in a file.
Node read_statement(const std::string& name, const std::string& value, const std::string& path) {
  std::string v = value;
  while (!v.empty() && (v.back() == ' ' || v.back() == ';')) v.pop_back();
  bool complex = !v.empty() && v.front() == '(';
  std::string text = "library (edit) {\n" + name + (complex ? "" : " : ") + v + ";\n}\n";
  Document d = parse_string(text, "value of " + path);
  const Node& lib = d.library();
  if (lib.children.size() != 1 || lib.children.front().name != name || lib.children.front().is_group())
    throw OpError("value of " + path + " does not read as one attribute: " + value);
  return lib.children.front();
}

// A table row's entries as written, split by the reader's rule.
std::vector<std::string> row_entries(const Node& attr, const Value& row) {
  std::vector<std::string> items;
  std::string_view bad;
  if (!detail::for_each_entry(row.text, [&](std::string_view t, double) { items.emplace_back(t); }, bad))
    throw OpError(where(attr) + ": table entry is not a number: '" + std::string(bad) + "'");
  return items;
}

std::string join_items(const std::vector<std::string>& items) {
  std::string s;
  for (size_t k = 0; k < items.size(); ++k) s += (k ? ", " : "") + items[k];
  return s;
}

bool is_number_list(const Value& v) {
  std::vector<double> xs;
  return v.quoted && detail::read_entries(v.text, xs) && !xs.empty();
}

std::string set_entry(Node& attr, const std::vector<size_t>& index, const std::string& value, const std::string& path) {
  bool table = !attr.args.empty();
  for (const Value& v : attr.args) table = table && is_number_list(v);
  if (!table) {
    if (index.size() != 1) throw OpError(path + ": " + attr.name + " is not a table");
    if (index[0] >= attr.args.size()) throw OpError("no " + path);
    Value nv = read_statement(attr.name, "(" + value + ")", path).args.at(0);
    std::string old = attr.args[index[0]].text;
    attr.args[index[0]] = nv;
    return "set " + path + ": " + old + " -> " + nv.text;
  }
  size_t row = index.size() == 2 ? index[0] : 0;
  size_t col = index.back();
  if (index.size() == 1 && attr.args.size() != 1)
    throw OpError(path + ": " + attr.name + " has " + std::to_string(attr.args.size()) + " rows; give [row][entry]");
  if (row >= attr.args.size()) throw OpError("no " + path);
  double x;
  if (!detail::parse_number(value, x)) throw OpError("value of " + path + " is not a number: " + value);
  auto items = row_entries(attr, attr.args[row]);
  if (col >= items.size()) throw OpError("no " + path);
  std::string old = items[col];
  items[col] = value;
  attr.args[row] = Value::string(join_items(items));
  return "set " + path + ": " + old + " -> " + value;
}

// ---- scale

// Where a number's unit comes from. Energy of internal power is capacitance times voltage squared.
enum class Unit { None, Time, Cap, Energy, Leakage, Current, Unknown };

const std::map<std::string, Unit>& attribute_units() {
  static const std::map<std::string, Unit> m = {
      {"max_transition", Unit::Time},
      {"min_transition", Unit::Time},
      {"default_max_transition", Unit::Time},
      {"min_pulse_width_high", Unit::Time},
      {"min_pulse_width_low", Unit::Time},
      {"min_period", Unit::Time},
      {"capacitance", Unit::Cap},
      {"rise_capacitance", Unit::Cap},
      {"fall_capacitance", Unit::Cap},
      {"max_capacitance", Unit::Cap},
      {"min_capacitance", Unit::Cap},
      {"default_max_capacitance", Unit::Cap},
      {"default_input_pin_cap", Unit::Cap},
      {"default_output_pin_cap", Unit::Cap},
      {"default_inout_pin_cap", Unit::Cap},
      {"default_wire_load_capacitance", Unit::Cap},
      {"miller_cap_rise", Unit::Cap},
      {"miller_cap_fall", Unit::Cap},
      {"rise_capacitance_range", Unit::Cap},
      {"fall_capacitance_range", Unit::Cap},
      {"cell_leakage_power", Unit::Leakage},
      {"default_cell_leakage_power", Unit::Leakage},
      {"default_leakage_power_density", Unit::Leakage},
      // in no unit that scale changes
      {"revision", Unit::None},
      {"default_fanout_load", Unit::None},
      {"default_max_fanout", Unit::None},
      {"fanout_load", Unit::None},
      {"max_fanout", Unit::None},
      {"voltage", Unit::None},
      {"process", Unit::None},
      {"temperature", Unit::None},
      {"nom_voltage", Unit::None},
      {"nom_process", Unit::None},
      {"nom_temperature", Unit::None},
      {"input_threshold_pct_rise", Unit::None},
      {"input_threshold_pct_fall", Unit::None},
      {"output_threshold_pct_rise", Unit::None},
      {"output_threshold_pct_fall", Unit::None},
      {"slew_lower_threshold_pct_rise", Unit::None},
      {"slew_lower_threshold_pct_fall", Unit::None},
      {"slew_upper_threshold_pct_rise", Unit::None},
      {"slew_upper_threshold_pct_fall", Unit::None},
      {"slew_derate_from_library", Unit::None},
      {"area", Unit::None},
      {"resistance", Unit::None},
      {"slope", Unit::None},
      {"fanout_length", Unit::None},
      {"vih", Unit::None},
      {"vil", Unit::None},
      {"vimax", Unit::None},
      {"vimin", Unit::None},
      {"voh", Unit::None},
      {"vol", Unit::None},
      {"vomax", Unit::None},
      {"vomin", Unit::None},
      {"voltage_map", Unit::None},
      {"input_voltage_range", Unit::None},
      {"output_voltage_range", Unit::None},
  };
  return m;
}

Unit variable_unit(const std::string& v) {
  static const std::map<std::string, Unit> m = {
      {"input_net_transition", Unit::Time},
      {"related_pin_transition", Unit::Time},
      {"constrained_pin_transition", Unit::Time},
      {"input_transition_time", Unit::Time},
      {"time", Unit::Time},
      {"input_noise_width", Unit::Time},
      {"total_output_net_capacitance", Unit::Cap},
      {"related_out_total_output_net_capacitance", Unit::Cap},
      {"output_net_wire_cap", Unit::Cap},
      {"output_net_pin_cap", Unit::Cap},
      {"input_voltage", Unit::None},
      {"output_voltage", Unit::None},
      {"input_noise_height", Unit::None},
      {"normalized_voltage", Unit::None},
  };
  auto it = m.find(v);
  return it == m.end() ? Unit::Unknown : it->second;
}

// The unit of a table group's values, from its type and, for a ccs vector, its parent's type.
Unit values_unit(const std::string& type, const std::string& parent) {
  static const std::map<std::string, Unit> m = {
      {"cell_rise", Unit::Time},
      {"cell_fall", Unit::Time},
      {"rise_transition", Unit::Time},
      {"fall_transition", Unit::Time},
      {"rise_constraint", Unit::Time},
      {"fall_constraint", Unit::Time},
      {"retaining_rise", Unit::Time},
      {"retaining_fall", Unit::Time},
      {"cell_degradation", Unit::Time},
      {"normalized_driver_waveform", Unit::Time},
      {"rise_power", Unit::Energy},
      {"fall_power", Unit::Energy},
      {"power", Unit::Energy},
      {"dc_current", Unit::Current},
      {"output_current_rise", Unit::Current},
      {"output_current_fall", Unit::Current},
      {"receiver_capacitance1_rise", Unit::Cap},
      {"receiver_capacitance1_fall", Unit::Cap},
      {"receiver_capacitance2_rise", Unit::Cap},
      {"receiver_capacitance2_fall", Unit::Cap},
      {"output_voltage_rise", Unit::None},
      {"output_voltage_fall", Unit::None},
      {"propagated_noise_high", Unit::None},
      {"propagated_noise_low", Unit::None},
  };
  auto it = m.find(type == "vector" ? parent : type);
  return it == m.end() ? Unit::Unknown : it->second;
}

bool is_table_attr(const Node& n) {
  return n.kind == Node::Kind::Complex && (n.name == "values" || n.name.compare(0, 6, "index_") == 0);
}

// A number's text moved by a power of ten, digits kept exactly as written.
std::string shift_decimal(const std::string& text, int shift) {
  size_t i = 0;
  std::string sign;
  if (i < text.size() && (text[i] == '-' || text[i] == '+')) sign = text[i++];
  size_t e = text.find_first_of("eE", i);
  std::string mant = text.substr(i, e == std::string::npos ? std::string::npos : e - i);
  if (e != std::string::npos) {
    int exp10 = std::stoi(text.substr(e + 1)) + shift;
    return sign + mant + text[e] + std::to_string(exp10);
  }
  size_t dot = mant.find('.');
  std::string digits = mant;
  long point = static_cast<long>(mant.size());
  if (dot != std::string::npos) {
    digits.erase(dot, 1);
    point = static_cast<long>(dot);
  }
  point += shift;
  long n = static_cast<long>(digits.size());
  std::string whole, frac;
  if (point <= 0) {
    whole = "0";
    frac = std::string(static_cast<size_t>(-point), '0') + digits;
  } else if (point >= n) {
    whole = digits + std::string(static_cast<size_t>(point - n), '0');
  } else {
    whole = digits.substr(0, static_cast<size_t>(point));
    frac = digits.substr(static_cast<size_t>(point));
  }
  size_t lead = whole.find_first_not_of('0');
  whole = lead == std::string::npos ? "0" : whole.substr(lead);
  return sign + whole + (frac.empty() ? "" : "." + frac);
}

// How a number is scaled: by a power of ten on its text, or by a factor on its value.
struct Scaler {
  bool decimal = false;
  int shift = 0;
  double factor = 1.0;

  std::string apply(const std::string& text, const Node& at) const {
    double x;
    if (!detail::parse_number(text, x)) throw OpError(where(at) + ": " + at.name + " is not a number: " + text);
    return decimal ? shift_decimal(text, shift) : Value::num(x * factor).text;
  }
  Value apply(const Value& v, const Node& at) const {
    std::string t = apply(v.text, at);
    return v.quoted ? Value::string(t) : Value::bare(t);
  }
  // Every number of a table attribute.
  void table(Node& attr, long& count) const {
    for (Value& row : attr.args) {
      auto items = row_entries(attr, row);
      for (auto& it : items) {
        it = apply(it, attr);
        ++count;
      }
      row = Value::string(join_items(items));
    }
  }
};

struct UnitScale {
  Unit unit = Unit::Unknown;
  Scaler scaler;
  const Node* library = nullptr;
  std::set<std::string> strings;  // define'd as string: never a number, whatever it looks like
  std::map<std::string, long> counts;

  bool affected(Unit u) const { return u == unit || (unit == Unit::Cap && u == Unit::Energy); }

  const Node* find_template(const std::string& name) const {
    for (const Node& c : library->children)
      if (c.is_group() && is_template(c) && c.group_name() == name) return &c;
    return nullptr;
  }

  void table_group(Node& g, const std::string& parent_type) {
    const Node* tmpl = is_template(g) ? &g : nullptr;
    std::string tname = g.group_name();
    if (!tmpl && !tname.empty() && tname != "scalar") {
      tmpl = find_template(tname);
      if (!tmpl) throw OpError(where(g) + ": " + g.name + " names no template " + tname);
    }
    for (Node& c : g.children) {
      if (!is_table_attr(c)) continue;
      Unit u;
      std::string what;
      if (c.name == "values") {
        u = values_unit(g.name, parent_type);
        what = "values of " + (g.name == "vector" ? parent_type + "/vector" : g.name);
        if (u == Unit::Unknown) throw OpError(where(c) + ": cannot tell the unit of the values of " + g.name);
      } else {
        std::string var = tmpl ? tmpl->attr_text("variable_" + c.name.substr(6)) : "";
        if (var.empty()) throw OpError(where(c) + ": " + c.name + " of " + g.name + " has no template variable");
        u = variable_unit(var);
        what = "index of " + var;
        if (u == Unit::Unknown) throw OpError(where(c) + ": cannot tell the unit of template variable " + var);
      }
      if (affected(u)) scaler.table(c, counts[what]);
    }
  }

  void attribute(Node& n, const std::string& parent_type) {
    bool any_number = false;
    for (const Value& v : n.args) any_number = any_number || (v.is_number && !v.quoted);
    Unit u = Unit::Unknown;
    auto it = attribute_units().find(n.name);
    if (it != attribute_units().end()) u = it->second;
    if (n.name == "value" && parent_type == "leakage_power") u = Unit::Leakage;
    if (strings.count(n.name)) return;
    if (u == Unit::Unknown) {
      if (any_number) throw OpError(where(n) + ": cannot tell the unit of " + n.name);
      return;
    }
    if (!affected(u)) return;
    for (Value& v : n.args) {
      v = scaler.apply(v, n);
      ++counts[n.name];
    }
  }

  void walk(Node& g) {
    for (Node& c : g.children) {
      if (c.is_group()) {
        bool table = false;
        for (const Node& k : c.children) table = table || is_table_attr(k);
        if (table) table_group(c, g.name);
        walk(c);
      } else if (!is_table_attr(c) && !(c.kind == Node::Kind::Complex && c.name == "capacitive_load_unit")) {
        attribute(c, g.name);
      }
    }
  }
};

// "1ns" -> (1, -9, "ns"); base is s, W, A or f (capacitance, as Liberty spells pf and ff).
struct UnitText {
  int mantissa_exp = 0;  // 1, 10 or 100 as 0, 1, 2
  int prefix_exp = 0;
  std::string text;
};

UnitText read_unit(const std::string& attr, const std::string& text, char base) {
  auto bad = [&]() { return OpError(attr + ": cannot read unit '" + text + "'"); };
  size_t i = 0;
  while (i < text.size() && text[i] >= '0' && text[i] <= '9') ++i;
  std::string m = text.substr(0, i), rest = text.substr(i);
  UnitText u;
  u.text = text;
  if (m == "1" || m.empty()) u.mantissa_exp = 0;
  else if (m == "10") u.mantissa_exp = 1;
  else if (m == "100") u.mantissa_exp = 2;
  else throw bad();
  if (base == 'f') {
    for (char& c : rest) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  }
  if (rest.empty() || rest.back() != base) throw bad();
  rest.pop_back();
  static const std::map<std::string, int> prefixes = {{"", 0},   {"m", -3},  {"u", -6},
                                                      {"n", -9}, {"p", -12}, {"f", -15}};
  auto it = prefixes.find(rest);
  if (it == prefixes.end()) throw bad();
  // Liberty spells capacitance pf or ff only.
  if (base == 'f' && rest != "p" && rest != "f") throw bad();
  u.prefix_exp = it->second;
  return u;
}

int exponent(const UnitText& u) { return u.mantissa_exp + u.prefix_exp; }

// An edit in a table or a template is held to the table rules before anything is written; a
// template reaches every table that names it.
void check_edit(Document& doc, const Node& parent, const std::string& what) {
  bool table = false;
  for (const Node& c : parent.children) table = table || is_table_attr(c);
  try {
    if (is_template(parent)) check_tables(doc);
    else if (table) check_tables(doc.library(), parent);
  } catch (const ParseError& e) {
    throw OpError(what + " leaves a bad table: " + e.what());
  }
}

}  // namespace

// ---- paths

Node& find_path(Node& library, const std::string& path) {
  auto steps = parse_path(path);
  if (!steps.back().index.empty()) throw OpError("a path to a table entry names no statement: " + path);
  Node& parent = walk_parent(library, steps);
  long i = resolve(parent, steps.back(), step_path(steps, steps.size() - 1));
  if (i < 0) throw OpError("no " + path);
  return parent.children[static_cast<size_t>(i)];
}

std::string edit_set(Document& doc, const std::string& path, const std::string& value) {
  auto steps = parse_path(path);
  Node& parent = walk_parent(doc.library(), steps);
  const Step& last = steps.back();
  long i = resolve(parent, last, step_path(steps, steps.size() - 1));
  if (i < 0) {
    bool plain = !last.has_names && last.keys.empty() && last.occurrence < 0 && last.index.empty();
    if (!plain) throw OpError("no " + path);
    Node n = read_statement(last.name, value, path);
    parent.add(n);
    check_edit(doc, parent, "set " + path);
    return "added " + path + " = " + value;
  }
  Node& n = parent.children[static_cast<size_t>(i)];
  if (n.is_group()) throw OpError(path + " is a group; set its attributes");
  if (!last.index.empty()) {
    if (n.kind != Node::Kind::Complex) throw OpError(path + ": " + n.name + " has no entries");
    std::string line = set_entry(n, last.index, value, path);
    check_edit(doc, parent, "set " + path);
    return line;
  }
  Node nv = read_statement(n.name, value, path);
  if (nv.kind != n.kind)
    throw OpError(path + " is a " + (n.kind == Node::Kind::Simple ? "simple" : "complex") +
                  " attribute; the value reads as the other kind: " + value);
  std::string old;
  for (size_t k = 0; k < n.args.size(); ++k) old += (k ? ", " : "") + n.args[k].text;
  n.args = nv.args;
  // The new values' positions are in the edit's text; a table error then points at the statement.
  for (Value& v : n.args) v.line = v.column = 0;
  check_edit(doc, parent, "set " + path);
  return "set " + path + ": " + old + " -> " + value;
}

std::string edit_delete(Document& doc, const std::string& path) {
  auto steps = parse_path(path);
  if (!steps.back().index.empty()) throw OpError("a table entry cannot be deleted: " + path);
  Node& parent = walk_parent(doc.library(), steps);
  long i = resolve(parent, steps.back(), step_path(steps, steps.size() - 1));
  if (i < 0) throw OpError("no " + path);
  const char* kind = parent.children[static_cast<size_t>(i)].is_group() ? "group" : "attribute";
  bool table_statement = is_table_attr(parent.children[static_cast<size_t>(i)]);
  parent.children.erase(parent.children.begin() + i);
  if (table_statement || is_template(parent)) check_edit(doc, parent, "delete " + path);
  return std::string("deleted ") + kind + " " + path;
}

// ---- subset

std::vector<std::string> subset(Document& doc, const SubsetOptions& opt) {
  if (opt.header_only && (opt.cells_only || !opt.patterns.empty()))
    throw OpError("a header-only subset takes no cell pattern");
  if (!opt.header_only && opt.patterns.empty()) throw OpError("no cell pattern");
  Node& lib = doc.library();
  std::vector<long> hits(opt.patterns.size(), 0);
  std::vector<Node> kept_children;
  std::vector<std::string> kept;
  for (Node& c : lib.children) {
    if (!(c.is_group() && c.name == "cell")) {
      if (!opt.cells_only) kept_children.push_back(std::move(c));
      continue;
    }
    bool keep = false;
    for (size_t k = 0; k < opt.patterns.size(); ++k)
      if (fnmatch(opt.patterns[k].c_str(), c.group_name().c_str(), 0) == 0) {
        ++hits[k];
        keep = true;
      }
    if (keep) {
      kept.push_back(c.group_name());
      kept_children.push_back(std::move(c));
    }
  }
  for (size_t k = 0; k < opt.patterns.size(); ++k)
    if (hits[k] == 0) throw OpError(doc.file + ": no cell matches " + opt.patterns[k]);
  lib.children = std::move(kept_children);
  return kept;
}

// ---- merge

Document merge(const Document& header, const std::vector<const Document*>& cell_files, std::vector<std::string>* log) {
  Document out;
  out.file = header.file;
  out.top = header.top;
  Node& lib = out.library();
  for (const Node& c : lib.children)
    if (c.is_group() && c.name == "cell") throw OpError(header.file + ": the header holds a cell");

  // Everything but the cells must be the header's own.
  Document hd;
  hd.top.push_back(Node::group("library", lib.args));
  hd.top[0].children = lib.children;
  std::map<std::string, std::string> seen;
  for (const Document* d : cell_files) {
    const Node& l = d->library();
    Document cd;
    cd.top.push_back(Node::group("library", lib.args));
    for (const Node& c : l.children)
      if (!(c.is_group() && c.name == "cell")) cd.top[0].children.push_back(c);
    auto diffs = compare(hd, cd);
    if (!diffs.empty())
      throw OpError(d->file + ": header differs from " + header.file + " at " + diffs[0].path + " (" + diffs[0].what +
                    ")");
    for (const Node& c : l.children) {
      if (!(c.is_group() && c.name == "cell")) continue;
      auto ins = seen.emplace(c.group_name(), d->file);
      if (!ins.second)
        throw OpError(d->file + ": cell " + c.group_name() + " is already merged from " + ins.first->second);
      lib.children.push_back(c);
      if (log) log->push_back(c.group_name() + " from " + d->file);
    }
  }
  return out;
}

// ---- scale

std::vector<ScaleCount> scale_factor(Document& doc, double factor, const std::vector<std::string>& tables,
                                     const std::vector<std::string>& attributes) {
  if (!std::isfinite(factor)) throw OpError("scale factor is not a finite number");
  if (tables.empty() && attributes.empty()) throw OpError("scale names no table and no attribute");
  Scaler s;
  s.factor = factor;
  std::map<std::string, long> tcount, acount;
  for (const auto& t : tables) tcount[t] = 0;
  for (const auto& a : attributes) acount[a] = 0;

  struct Walk {
    const Scaler& s;
    std::map<std::string, long>& tc;
    std::map<std::string, long>& ac;
    void go(Node& g) {
      for (Node& c : g.children) {
        if (c.is_group()) {
          auto t = tc.find(c.name);
          if (t != tc.end())
            for (Node& v : c.children)
              if (v.kind == Node::Kind::Complex && v.name == "values") s.table(v, t->second);
          go(c);
          continue;
        }
        auto a = ac.find(c.name);
        if (a == ac.end()) continue;
        for (Value& v : c.args) {
          v = s.apply(v, c);
          ++a->second;
        }
      }
    }
  } walk{s, tcount, acount};
  walk.go(doc.library());

  std::vector<ScaleCount> out;
  for (const auto& t : tcount) {
    if (t.second == 0) throw OpError(doc.file + ": no table group " + t.first + " with values");
    out.push_back({"values of " + t.first, t.second});
  }
  for (const auto& a : acount) {
    if (a.second == 0) throw OpError(doc.file + ": no attribute " + a.first);
    out.push_back({"attribute " + a.first, a.second});
  }
  return out;
}

std::vector<ScaleCount> scale_unit(Document& doc, const std::string& unit_attribute, const std::string& new_unit) {
  Node& lib = doc.library();
  Node* attr = lib.find(unit_attribute);
  if (!attr) throw OpError(doc.file + ": the library has no " + unit_attribute);

  UnitScale us;
  us.library = &lib;
  for (const Node& c : lib.children)
    if (c.kind == Node::Kind::Complex && c.name == "define" && c.args.size() == 3 && c.args[2].text == "string")
      us.strings.insert(c.args[0].text);
  UnitText from, to;
  if (unit_attribute == "capacitive_load_unit") {
    if (attr->kind != Node::Kind::Complex || attr->args.size() != 2)
      throw OpError(where(*attr) + ": capacitive_load_unit wants (number, pf|ff)");
    std::string n = attr->args[0].text;
    double x;
    if (!detail::parse_number(n, x) || (x != 1 && x != 10 && x != 100))
      throw OpError(where(*attr) + ": capacitive_load_unit's number is 1, 10 or 100, not " + n);
    from = read_unit(unit_attribute, (x == 1 ? "1" : x == 10 ? "10" : "100") + attr->args[1].text, 'f');
    to = read_unit(unit_attribute, new_unit, 'f');
    us.unit = Unit::Cap;
  } else {
    char base;
    if (unit_attribute == "time_unit") {
      base = 's';
      us.unit = Unit::Time;
    } else if (unit_attribute == "leakage_power_unit") {
      base = 'W';
      us.unit = Unit::Leakage;
    } else if (unit_attribute == "current_unit") {
      base = 'A';
      us.unit = Unit::Current;
    } else {
      throw OpError("scale changes time_unit, capacitive_load_unit, leakage_power_unit or current_unit, not " +
                    unit_attribute);
    }
    if (attr->kind != Node::Kind::Simple) throw OpError(where(*attr) + ": " + unit_attribute + " is not a simple attribute");
    from = read_unit(unit_attribute, attr->args.at(0).text, base);
    to = read_unit(unit_attribute, new_unit, base);
  }
  us.scaler.decimal = true;
  us.scaler.shift = exponent(from) - exponent(to);
  us.walk(lib);

  // The unit itself, written as the library wrote it.
  std::string old_text = from.text;
  if (unit_attribute == "capacitive_load_unit") {
    std::string m = to.mantissa_exp == 0 ? "1" : to.mantissa_exp == 1 ? "10" : "100";
    std::string suffix = new_unit.substr(new_unit.find_first_not_of("0123456789"));
    attr->args[0] = Value::bare(m);
    attr->args[1] = attr->args[1].quoted ? Value::string(suffix) : Value::bare(suffix);
  } else {
    attr->args[0] = attr->args[0].quoted ? Value::string(new_unit) : Value::bare(new_unit);
  }

  std::vector<ScaleCount> out;
  out.push_back({unit_attribute + " " + old_text + " -> " + new_unit + ", numbers times 1e" + std::to_string(us.scaler.shift), -1});
  for (const auto& c : us.counts)
    if (c.second) out.push_back({c.first, c.second});
  return out;
}

// ---- round trip

RoundTrip roundtrip_file(const std::string& path, const std::string& written_path) {
  using clock = std::chrono::steady_clock;
  auto secs = [](clock::time_point t0) { return std::chrono::duration<double>(clock::now() - t0).count(); };
  RoundTrip r;
  struct stat sb;
  if (::stat(path.c_str(), &sb) == 0) r.bytes = static_cast<long>(sb.st_size);

  auto t0 = clock::now();
  Document a = parse_file(path);
  r.read_s = secs(t0);

  t0 = clock::now();
  write_file(a, written_path);
  r.write_s = secs(t0);

  // A written file that cannot be read again is a failed round trip, not bad input.
  t0 = clock::now();
  Document b;
  try {
    b = parse_file(written_path);
  } catch (const ParseError& e) {
    std::remove(written_path.c_str());
    r.diffs.push_back({"library", std::string("the written file does not read back: ") + e.what()});
    return r;
  }
  r.reread_s = secs(t0);
  std::remove(written_path.c_str());

  t0 = clock::now();
  r.diffs = compare(a, b, &r.counts);
  r.compare_s = secs(t0);
  return r;
}

}  // namespace uvix::liberty
