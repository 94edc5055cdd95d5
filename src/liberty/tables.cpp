// Tables against their index: the shape of values and the order of every index_N.
#include <limits>
#include <unordered_map>

#include "liberty/ast.h"
#include "liberty/detail.h"

namespace uvix::liberty {

namespace {

using detail::is_template;

[[noreturn]] void fail(const Node& at, const Value* value, const std::string& msg) {
  Location l = at.loc;
  if (value && value->line > 0) {
    l.line = value->line;
    l.column = value->column;
  }
  throw ParseError(l, msg);
}

// N of index_N, or 0 for another name.
int axis_of(const Node& n) {
  const std::string& name = n.name;
  if (n.kind != Node::Kind::Complex || name.size() <= 6 || name.compare(0, 6, "index_") != 0) return 0;
  int axis = 0;
  for (size_t k = 6; k < name.size(); ++k) {
    if (name[k] < '0' || name[k] > '9') return 0;
    axis = axis < 100000 ? axis * 10 + (name[k] - '0') : axis;
  }
  return axis;
}

bool is_values(const Node& n) { return n.kind == Node::Kind::Complex && n.name == "values"; }

std::string count_text(size_t n, const char* one, const char* many) {
  return std::to_string(n) + " " + (n == 1 ? one : many);
}

// Entries of a values row are numbers by the reader's own check, so a row is only split here.
size_t count_entries(const Value& row) {
  size_t n = 0;
  detail::for_each_piece(row.text, [&](std::string_view) { ++n; });
  return n;
}

struct Axis {
  const Node* index = nullptr;
  bool from_template = false;
  size_t size = 0;
};

class Checker {
 public:
  explicit Checker(const Node& library) {
    for (const Node& c : library.children)
      if (c.is_group() && is_template(c) && !c.args.empty()) by_name_[c.group_name()].push_back(&c);
  }

  void group(const Node& g) {
    bool table = false;
    for (const Node& c : g.children) table = table || is_values(c);
    if (table && !is_template(g)) {
      check_table(g);
    } else {
      for (const Node& c : g.children)
        if (axis_of(c) > 0) check_index(c);
    }
    for (const Node& c : g.children)
      if (c.is_group()) group(c);
  }

 private:
  struct Template {
    int axes = 0;
    std::vector<Axis> index;  // one an axis; index nullptr where the template gives none
  };

  std::unordered_map<std::string, std::vector<const Node*>> by_name_;
  std::unordered_map<const Node*, Template> templates_;
  std::vector<double> numbers_;
  std::vector<std::string_view> texts_;
  std::vector<Axis> axes_;
  std::vector<char> own_;

  // An index's lists are one index, joined in order as OpenSTA joins them.
  size_t check_index(const Node& attr) {
    numbers_.clear();
    texts_.clear();
    for (const Value& v : attr.args) {
      size_t first = numbers_.size();
      std::string_view bad;
      auto take = [&](std::string_view text, double x) {
        numbers_.push_back(x);
        texts_.push_back(text);
      };
      if (!detail::for_each_entry(v.text, take, bad))
        fail(attr, &v, "table entry is not a number: '" + std::string(bad) + "'");
      for (size_t k = first == 0 ? 1 : first; k < numbers_.size(); ++k)
        if (!(numbers_[k] > numbers_[k - 1]))
          fail(attr, &v,
               attr.name + " does not rise strictly: " + attr.name + "[" + std::to_string(k) + "] = " +
                   std::string(texts_[k]) + " follows " + attr.name + "[" + std::to_string(k - 1) + "] = " +
                   std::string(texts_[k - 1]));
    }
    if (numbers_.empty()) fail(attr, attr.args.empty() ? nullptr : &attr.args.front(), attr.name + " has no entry");
    return numbers_.size();
  }

  // Template types may share a name; each table type looks first among its own kind.
  const Node* find_template(const Node& table) const {
    auto it = by_name_.find(table.group_name());
    if (it == by_name_.end()) return nullptr;
    const std::string& t = table.name;
    const char* kind = (t == "rise_power" || t == "fall_power" || t == "power") ? "power_lut_template"
                       : t == "vector"                                           ? "output_current_template"
                       : t.compare(0, 4, "ocv_") == 0                            ? "ocv_table_template"
                                                                                 : "lu_table_template";
    for (const Node* n : it->second)
      if (n->name == kind) return n;
    return it->second.front();
  }

  // The template's variable_N count its axes.
  const Template& read_template(const Node& tmpl) {
    auto it = templates_.find(&tmpl);
    if (it != templates_.end()) return it->second;
    Template t;
    while (tmpl.find("variable_" + std::to_string(t.axes + 1))) ++t.axes;
    t.index.resize(static_cast<size_t>(t.axes));
    for (const Node& c : tmpl.children) {
      int axis = axis_of(c);
      if (axis < 1 || axis > t.axes || t.index[axis - 1].index) continue;
      t.index[axis - 1] = Axis{&c, true, check_index(c)};
    }
    return templates_.emplace(&tmpl, std::move(t)).first->second;
  }

  std::string axis_name(const Axis& a, const std::string& tmpl) const {
    return a.index->name + (a.from_template ? " of template " + tmpl : "");
  }

  void check_table(const Node& table) {
    const std::string& name = table.group_name();
    const Node* tmpl = table.args.empty() ? nullptr : find_template(table);
    int axes = -1;
    axes_.clear();
    if (tmpl) {
      const Template& t = read_template(*tmpl);
      axes = t.axes;
      axes_ = t.index;
    } else if (!table.args.empty() && name == "scalar") {
      axes = 0;
    }

    // own index, over the template's
    own_.assign(axes_.size(), 0);
    for (const Node& c : table.children) {
      int axis = axis_of(c);
      if (axis == 0) continue;
      const Value* first = c.args.empty() ? nullptr : &c.args.front();
      if (axes >= 0 && axis > axes)
        fail(c, first,
             c.name + " in a table of template " + name + ", which has " + count_text(axes, "variable", "variables"));
      size_t size = check_index(c);
      if (axes < 0) continue;
      if (own_[axis - 1]) fail(c, first, c.name + " is given twice");
      own_[axis - 1] = 1;
      axes_[axis - 1] = Axis{&c, false, size};
    }

    for (const Node& values : table.children) {
      if (!is_values(values)) continue;
      if (axes < 0) {
        check_rows_alike(values);
        continue;
      }
      for (int k = 0; k < axes; ++k)
        if (!axes_[k].index)
          fail(table, nullptr, "no index_" + std::to_string(k + 1) + " for variable_" + std::to_string(k + 1) +
                                   " of template " + name + ", in the table or the template");

      size_t rows = 1;
      for (int k = 0; k + 1 < axes; ++k) {
        size_t n = axes_[k].size;
        rows = n > std::numeric_limits<size_t>::max() / rows ? std::numeric_limits<size_t>::max() : rows * n;
      }
      size_t columns = axes == 0 ? 1 : axes_[axes - 1].size;
      if (values.args.size() != rows) {
        std::string want = axes == 0   ? "a table of template " + name + " has one"
                           : axes == 1 ? "a table of one variable has one"
                           : axes == 2 ? axis_name(axes_[0], name) + " has " + std::to_string(rows)
                                       : "index_1 to index_" + std::to_string(axes - 1) + " make " + std::to_string(rows);
        fail(values, nullptr, "values has " + count_text(values.args.size(), "row", "rows") + "; " + want);
      }
      for (size_t i = 0; i < values.args.size(); ++i) {
        size_t n = count_entries(values.args[i]);
        if (n == columns) continue;
        std::string want = axes == 0 ? "a table of template " + name + " holds one number"
                                     : axis_name(axes_[axes - 1], name) + " has " + std::to_string(columns);
        fail(values, &values.args[i],
             "values" + (rows == 1 ? std::string() : "[" + std::to_string(i) + "]") + " has " +
                 count_text(n, "entry", "entries") + "; " + want);
      }
    }
  }

  // Without its template a table's axes are not known, and its rows are held to one length only.
  void check_rows_alike(const Node& values) {
    if (values.args.empty()) fail(values, nullptr, "values has no row");
    size_t first = count_entries(values.args.front());
    for (size_t i = 0; i < values.args.size(); ++i) {
      size_t n = i == 0 ? first : count_entries(values.args[i]);
      if (n == 0) fail(values, &values.args[i], "values[" + std::to_string(i) + "] has no entry");
      if (n != first)
        fail(values, &values.args[i],
             "values[" + std::to_string(i) + "] has " + count_text(n, "entry", "entries") + "; values[0] has " +
                 std::to_string(first));
    }
  }
};

}  // namespace

void check_tables(const Node& library, const Node& group) { Checker(library).group(group); }

void check_tables(const Document& doc) {
  for (const Node& n : doc.top)
    if (n.is_group() && n.name == "library") check_tables(n, n);
}

}  // namespace uvix::liberty
