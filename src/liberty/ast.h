// Liberty syntax tree: ordered, so a library written back reads in the same order.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace uvix::liberty {

struct Location {
  std::string file;
  int line = 0;
  int column = 0;
};

// A value as written. Numbers keep their text and their double value.
struct Value {
  std::string text;       // without the quotes
  bool quoted = false;    // written as "..."
  bool is_number = false; // text parses whole as a number
  double number = 0.0;
  int line = 0, column = 0;  // where the reader found it; 0 for a value made in memory

  static Value bare(const std::string& t);     // number detected from the text
  static Value string(const std::string& t);   // quoted
  static Value num(double v);                  // shortest text that reads back to v
};

// One statement of a group: a simple attribute (name : value;), a complex
// attribute (name(v, v, ...);) or a group (type(names) { ... }).
struct Node {
  enum class Kind { Simple, Complex, Group };
  Kind kind = Kind::Simple;
  std::string name;          // attribute name, or group type
  std::vector<Value> args;   // Simple: one value; Complex: the values; Group: the names
  std::vector<Node> children;  // Group only, in file order
  Location loc;

  bool is_group() const { return kind == Kind::Group; }
  // The group's first name, or "" when it has none.
  std::string group_name() const;

  // First child attribute or group with this name, or nullptr.
  const Node* find(const std::string& n) const;
  Node* find(const std::string& n);
  // First child group of this type whose first name is gname.
  const Node* find_group(const std::string& type, const std::string& gname) const;
  Node* find_group(const std::string& type, const std::string& gname);
  // Every child group of this type, in order.
  std::vector<const Node*> groups(const std::string& type) const;
  // Text of a simple attribute, or fallback when absent.
  std::string attr_text(const std::string& n, const std::string& fallback = "") const;
  // Number of a simple attribute; throws SemanticError when absent or not a number.
  double attr_number(const std::string& n) const;

  // Builders for the writer.
  static Node simple(const std::string& n, Value v);
  static Node complex(const std::string& n, std::vector<Value> vs);
  static Node group(const std::string& type, std::vector<Value> names);
  Node& add(Node child);  // appends and returns the child
};

// A file read into one top-level list (normally a single library group).
struct Document {
  std::vector<Node> top;
  std::string file;

  const Node& library() const;  // the first library group; throws SemanticError if none
  Node& library();
};

// Read failure: file, line and column of the first bad token.
class ParseError : public std::runtime_error {
 public:
  ParseError(Location loc, const std::string& msg);
  Location loc;
  std::string what_line() const;  // "file:line:col: msg"
};

class SemanticError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// parser.cpp
Document parse_file(const std::string& path);
Document parse_string(const std::string& text, const std::string& name = "<string>");

// writer.cpp: Liberty text, 4-space indent, values as their text.
std::string write(const Document& doc);
void write_file(const Document& doc, const std::string& path);  // by temporary name and rename

// Tables: the numbers of a values/index complex attribute, each argument a
// quoted comma list ("1, 2, 3"). Row-major: one row per argument.
std::vector<std::vector<double>> table_rows(const Node& complex_attr);
std::vector<double> table_list(const Node& complex_attr);  // all numbers flattened
Node table_attr(const std::string& name, const std::vector<std::vector<double>>& rows);
Node index_attr(const std::string& name, const std::vector<double>& xs);

// tables.cpp: every table against its index, as the reader and each operation take it. A table
// group holds values and names its template; index_N is its own or else the template's, and the
// template's variable_N count the axes ("scalar" has none). Values hold one row for each
// combination of the points of every index but the last, each row one entry for each point of the
// last index; a table of one axis or none is one row. Each index_N has entries that rise strictly.
// A table whose template is not in the library is held to equal rows only. Throws ParseError at
// the first statement that breaks a rule.
void check_tables(const Document& doc);
// The tables in group and below it, against the templates of library.
void check_tables(const Node& library, const Node& group);

// compare.cpp: semantic compare. Groups matched by type and name, attributes
// by name, tables as number arrays, strings exactly.
struct Difference {
  std::string path;  // e.g. cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[3][4]
  std::string what;  // "a=0.1 b=0.2", "missing in b", ...
};
struct CompareCounts {
  long groups = 0, attributes = 0, table_entries = 0;
};
std::vector<Difference> compare(const Document& a, const Document& b, CompareCounts* counts = nullptr,
                                double rel_tol = 0.0);

}  // namespace uvix::liberty
