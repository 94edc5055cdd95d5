// Liberty text in the kit's layout: 4-space indent, tables one row a line.
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <stdexcept>

#include "liberty/ast.h"

namespace uvix::liberty {

namespace {

void put_value(std::string& out, const Value& v) {
  if (!v.quoted) {
    out += v.text;
    return;
  }
  out += '"';
  const std::string& t = v.text;
  for (size_t i = 0; i < t.size(); ++i) {
    char c = t[i];
    if (c == '"') {
      out += "\\\"";
    } else if (c == '\\') {
      // Escape a backslash only where the reader would take it for an escape or a continuation.
      char n = i + 1 < t.size() ? t[i + 1] : '\0';
      out += (n == '"' || n == '\\' || n == '\n' || n == '\r' || n == ' ' || n == '\t' || n == '\0') ? "\\\\" : "\\";
    } else {
      out += c;
    }
  }
  out += '"';
}

void put_args(std::string& out, const std::vector<Value>& args, const char* sep) {
  for (size_t i = 0; i < args.size(); ++i) {
    if (i) out += sep;
    put_value(out, args[i]);
  }
}

void put_node(std::string& out, const Node& n, int depth) {
  std::string indent(static_cast<size_t>(depth) * 4, ' ');
  switch (n.kind) {
    case Node::Kind::Simple:
      out += indent;
      out += n.name;
      out += " : ";
      if (!n.args.empty()) put_value(out, n.args.front());
      out += ";\n";
      break;
    case Node::Kind::Complex: {
      bool all_quoted = n.args.size() > 1;
      for (const Value& v : n.args) all_quoted = all_quoted && v.quoted;
      out += indent;
      out += n.name;
      out += '(';
      if (all_quoted) {
        std::string sep = ", \\\n" + indent + "    ";
        put_args(out, n.args, sep.c_str());
      } else {
        put_args(out, n.args, ", ");
      }
      out += ");\n";
      break;
    }
    case Node::Kind::Group:
      // The kit sets cells apart with a blank line.
      if (n.name == "cell") out += '\n';
      out += indent;
      out += n.name;
      out += " (";
      put_args(out, n.args, ", ");
      out += ") {\n";
      for (const Node& c : n.children) put_node(out, c, depth + 1);
      out += indent;
      out += "}\n";
      break;
  }
}

}  // namespace

std::string write(const Document& doc) {
  std::string out;
  for (const Node& n : doc.top) put_node(out, n, 0);
  return out;
}

void write_file(const Document& doc, const std::string& path) {
  std::string text = write(doc);
  std::string tmp = path + ".tmp." + std::to_string(::getpid());
  std::FILE* f = std::fopen(tmp.c_str(), "wb");
  if (!f) throw std::runtime_error("cannot write " + tmp + ": " + std::strerror(errno));
  bool ok = std::fwrite(text.data(), 1, text.size(), f) == text.size();
  ok = (std::fflush(f) == 0) && ok;
  ok = (std::fclose(f) == 0) && ok;
  if (!ok || std::rename(tmp.c_str(), path.c_str()) != 0) {
    int e = errno;
    std::remove(tmp.c_str());
    throw std::runtime_error("cannot write " + path + ": " + std::strerror(e));
  }
}

}  // namespace uvix::liberty
