// The model of record as Liberty attributes beside each internal_power group.
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <string>
#include <string_view>
#include <system_error>
#include <utility>
#include <vector>

#include "model/record.h"

namespace uvix::model {

namespace {

using liberty::Node;
using liberty::Value;

constexpr int kMaxDegree = 20;

struct Definition {
  const char* name;
  const char* type;
};

// Once a group
const Definition kGroupAttributes[] = {{"uvix_ds_choice", "string"}, {"uvix_fit_range", "string"}};

// Once an output edge, after "uvix_rise_" or "uvix_fall_"
const Definition kEdgeAttributes[] = {
    {"ds", "float"},        {"ceff_state", "float"},        {"xc_form", "string"},
    {"xc_coefficients", "string"}, {"xc_stages", "string"}, {"m_form", "string"},
    {"m_coefficients", "string"},  {"m_profile", "string"}, {"m_profile_load", "float"}, {"m_floor", "float"},
    {"m_shift", "float"},   {"m_bound", "string"}};

std::string edge_attribute(bool output_rise, const char* suffix) {
  return std::string(output_rise ? "uvix_rise_" : "uvix_fall_") + suffix;
}

bool blank(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r'; }

std::vector<std::string> split_tokens(std::string_view text) {
  std::vector<std::string> tokens;
  size_t i = 0;
  while (i < text.size()) {
    if (blank(text[i])) {
      ++i;
      continue;
    }
    size_t j = i;
    while (j < text.size() && !blank(text[j])) ++j;
    tokens.emplace_back(text.substr(i, j - i));
    i = j;
  }
  return tokens;
}

// Liberty's units are powers of ten, so a slew or a load changes units by its decimal exponent
// alone and reads back as the very same double.
int decimal_exponent(double scale, const char* what) {
  if (!std::isfinite(scale) || scale <= 0)
    throw ModelError(std::string("Liberty ") + what + " is not a positive number");
  int exponent = static_cast<int>(std::lround(std::log10(scale)));
  if (std::fabs(scale / std::pow(10.0, exponent) - 1) > 1e-12)
    throw ModelError(std::string("Liberty ") + what + " is not a power of ten");
  return exponent;
}

void check_vdd(double vdd) {
  if (!std::isfinite(vdd) || vdd <= 0) throw ModelError("Liberty nom_voltage is not a positive number");
}

// Shortest text that reads back to x, in units of 10^exponent; fixed point unless far from one
std::string decimal_text(double x, int exponent) {
  char buffer[64];
  auto result = std::to_chars(buffer, buffer + sizeof buffer, x, std::chars_format::scientific);
  std::string_view scientific(buffer, static_cast<size_t>(result.ptr - buffer));
  size_t e = scientific.find('e');
  std::string sign, digits;
  for (char c : scientific.substr(0, e)) {
    if (c == '-') sign = "-";
    else if (c != '.') digits += c;
  }
  if (x == 0) return sign + "0";

  // x = d.ddd * 10^power in the new unit
  int power = std::atoi(std::string(scientific.substr(e + 1)).c_str()) - exponent;
  if (power < -6 || power > 15) {
    std::string mantissa = digits.substr(0, 1);
    if (digits.size() > 1) mantissa += "." + digits.substr(1);
    return sign + mantissa + "e" + std::to_string(power);
  }
  if (power < 0) return sign + "0." + std::string(static_cast<size_t>(-power - 1), '0') + digits;
  size_t whole = static_cast<size_t>(power) + 1;
  if (digits.size() <= whole) return sign + digits + std::string(whole - digits.size(), '0');
  return sign + digits.substr(0, whole) + "." + digits.substr(whole);
}

// Inf, NaN, hex, a leading "+" and anything past the number are refused.
bool parse_double(std::string_view token, double& value) {
  if (token.empty()) return false;
  char first = token.front() == '-' && token.size() > 1 ? token[1] : token.front();
  if (!(first == '.' || (first >= '0' && first <= '9'))) return false;
  auto result = std::from_chars(token.data(), token.data() + token.size(), value);
  return result.ec == std::errc() && result.ptr == token.data() + token.size() && std::isfinite(value);
}

void check_form(const Form& form, const std::vector<double>& coefficients, const std::string& attribute) {
  for (int degree : {form.slew_degree, form.load_degree, form.total_degree})
    if (degree < 0 || degree > kMaxDegree)
      throw ModelError(attribute + ": degree " + std::to_string(degree) + " is not from 0 to " +
                       std::to_string(kMaxDegree));
  size_t wanted = monomials(form).size();
  if (coefficients.size() != wanted)
    throw ModelError(attribute + ": " + std::to_string(coefficients.size()) + " coefficients for a form of " +
                     std::to_string(wanted));
}

// ---- Writing

class Writer {
 public:
  explicit Writer(const Units& units)
      : time_exponent_(decimal_exponent(units.time_scale, "time unit")),
        cap_exponent_(decimal_exponent(units.cap_scale, "capacitance unit")),
        vdd_(units.vdd) {
    check_vdd(vdd_);
  }

  std::vector<Node> nodes;

  std::string plain(double x, const std::string& attribute) const { return text(x, 0, attribute); }
  std::string time(double seconds, const std::string& attribute) const {
    return text(seconds, time_exponent_, attribute);
  }
  std::string cap(double farads, const std::string& attribute) const {
    return text(farads, cap_exponent_, attribute);
  }
  // A charge as Ceff = Q / VDD
  std::string charge(double coulombs, const std::string& attribute) const {
    return text(coulombs / vdd_, cap_exponent_, attribute);
  }

  void number(const std::string& attribute, const std::string& text) {
    nodes.push_back(Node::simple(attribute, Value::bare(text)));
  }
  void string(const std::string& attribute, const std::string& text) {
    nodes.push_back(Node::simple(attribute, Value::string(text)));
  }

  std::string form(const Form& form, const std::string& attribute) const {
    return std::to_string(form.slew_degree) + " " + std::to_string(form.load_degree) + " " +
           std::to_string(form.total_degree) + " " + cap(form.load_offset, attribute);
  }

  std::string list(const std::vector<double>& xs, const std::string& attribute) const {
    std::string out;
    for (double x : xs) out += (out.empty() ? "" : " ") + plain(x, attribute);
    return out;
  }

 private:
  static std::string text(double x, int exponent, const std::string& attribute) {
    if (!std::isfinite(x)) throw ModelError(attribute + ": a value that is not finite");
    return decimal_text(x, exponent);
  }

  int time_exponent_, cap_exponent_;
  double vdd_;
};

std::string stages_text(const Writer& out, const EventModel& event, const std::string& attribute) {
  std::string text;
  for (const StageModel& stage : event.stages) {
    if (stage.output.empty() || stage.output.find_first_of(" \t\r\n;\"\\") != std::string::npos)
      throw ModelError(attribute + ": stage output '" + stage.output + "' cannot be written as one word");
    if (stage.pin_slews.size() != stage.input_slews.size())
      throw ModelError(attribute + ": stage " + stage.output + " has " + std::to_string(stage.pin_slews.size()) +
                       " pin slews and " + std::to_string(stage.input_slews.size()) + " input slews");

    if (!text.empty()) text += "; ";
    text += stage.output + (stage.output_rise ? " rise" : " fall") + (stage.drives_output ? " drives " : " inner ") +
            out.charge(stage.amplitude, attribute) +
            " " + out.plain(stage.log_shift, attribute) + (stage.at_bound ? " bound" : " free");
    for (size_t k = 0; k < stage.pin_slews.size(); ++k)
      text += " " + out.time(stage.pin_slews[k], attribute) + ":" + out.time(stage.input_slews[k], attribute);
  }
  return text;
}

void write_edge(Writer& out, const Shapes& shapes, const EventModel& event) {
  bool rise = event.output_rise;
  auto name = [&](const char* suffix) { return edge_attribute(rise, suffix); };
  const Shape& crowbar = shapes.crowbar(rise);
  const Shape& miller = shapes.miller(rise);
  check_form(crowbar.form, crowbar.coefficients, name("xc_coefficients"));
  check_form(miller.form, miller.coefficients, name("m_coefficients"));

  out.number(name("ds"), out.plain(event.ds, name("ds")));
  out.number(name("ceff_state"), out.charge(event.q_state, name("ceff_state")));

  out.string(name("xc_form"), out.form(crowbar.form, name("xc_form")));
  out.string(name("xc_coefficients"), out.list(crowbar.coefficients, name("xc_coefficients")));
  out.string(name("xc_stages"), stages_text(out, event, name("xc_stages")));

  const MillerModel& m = event.miller;
  std::string profile;
  for (size_t k = 0; k < m.slews.size(); ++k) {
    if (k) profile += " ";
    profile += out.time(m.slews[k], name("m_profile")) + " " + out.charge(m.charges[k], name("m_profile"));
  }
  out.string(name("m_form"), out.form(miller.form, name("m_form")));
  out.string(name("m_coefficients"), out.list(miller.coefficients, name("m_coefficients")));
  out.string(name("m_profile"), profile);
  out.number(name("m_profile_load"), out.cap(m.profile_load, name("m_profile_load")));
  out.number(name("m_floor"), out.charge(m.floor, name("m_floor")));
  out.number(name("m_shift"), out.plain(m.log_shift, name("m_shift")));
  out.string(name("m_bound"), m.at_bound ? "bound" : "free");
}

// ---- Reading

class Reader {
 public:
  Reader(const Node& group, const Units& units)
      : group_(group),
        time_exponent_(decimal_exponent(units.time_scale, "time unit")),
        cap_exponent_(decimal_exponent(units.cap_scale, "capacitance unit")),
        vdd_(units.vdd) {
    check_vdd(vdd_);
  }

  // The attribute's text, which must be given exactly once
  const std::string& text(const std::string& attribute) {
    const Node* found = nullptr;
    for (const Node& child : group_.children) {
      if (child.name != attribute) continue;
      if (found) fail(child, attribute, "given twice");
      if (child.kind != Node::Kind::Simple || child.args.size() != 1) fail(child, attribute, "not a simple attribute");
      found = &child;
    }
    if (!found) fail(group_, attribute, "missing from " + group_.name);
    at_ = found;
    attribute_ = attribute;
    return found->args.front().text;
  }

  std::vector<std::string> tokens(const std::string& attribute, size_t count) {
    std::vector<std::string> tokens = split_tokens(text(attribute));
    if (tokens.size() != count)
      bad(std::to_string(tokens.size()) + " values where " + std::to_string(count) + " belong");
    return tokens;
  }

  std::string word(const std::string& attribute) { return tokens(attribute, 1).front(); }

  double plain(const std::string& token) const { return number(token, 0); }
  double time(const std::string& token) const { return number(token, time_exponent_); }
  double cap(const std::string& token) const { return number(token, cap_exponent_); }
  double charge(const std::string& token) const { return number(token, cap_exponent_) * vdd_; }

  bool bound(const std::string& token) const {
    if (token == "bound") return true;
    if (token == "free") return false;
    bad("'" + token + "' is neither bound nor free");
  }

  Form form(const std::string& attribute) {
    std::vector<std::string> t = tokens(attribute, 4);
    Form form;
    form.slew_degree = degree(t[0]);
    form.load_degree = degree(t[1]);
    form.total_degree = degree(t[2]);
    form.load_offset = cap(t[3]);
    return form;
  }

  Shape shape(const std::string& form_attribute, const std::string& coefficients_attribute) {
    Shape shape;
    shape.form = form(form_attribute);
    for (const std::string& token : split_tokens(text(coefficients_attribute)))
      shape.coefficients.push_back(plain(token));
    try {
      check_form(shape.form, shape.coefficients, coefficients_attribute);
    } catch (const ModelError& error) {
      fail(*at_, "", error.what());
    }
    return shape;
  }

  [[noreturn]] void bad(const std::string& message) const { fail(*at_, attribute_, message); }

 private:
  [[noreturn]] static void fail(const Node& at, const std::string& attribute, const std::string& message) {
    std::string where = at.loc.file.empty() ? "" : at.loc.file + ":" + std::to_string(at.loc.line) + ": ";
    throw ModelError(where + (attribute.empty() ? "" : attribute + ": ") + message);
  }

  // The token's value times 10^exponent, moved by its exponent as text so that no rounding enters
  double number(const std::string& token, int exponent) const {
    double value;
    if (!parse_double(token, value)) bad("'" + token + "' is not a finite number");
    if (exponent == 0) return value;
    size_t e = token.find_first_of("eE");
    long power = 0;
    if (e != std::string::npos) {
      size_t digits = token[e + 1] == '+' ? e + 2 : e + 1;
      auto result = std::from_chars(token.data() + digits, token.data() + token.size(), power);
      if (result.ec != std::errc() || result.ptr != token.data() + token.size()) bad("'" + token + "' is out of range");
    }
    std::string scaled = token.substr(0, e) + "e" + std::to_string(power + exponent);
    if (!parse_double(scaled, value)) bad("'" + token + "' is out of range");
    return value;
  }

  // A garbled degree must not ask monomials() for millions of terms.
  int degree(const std::string& token) const {
    int value = 0;
    auto result = std::from_chars(token.data(), token.data() + token.size(), value);
    if (token.empty() || result.ec != std::errc() || result.ptr != token.data() + token.size() || value < 0 ||
        value > kMaxDegree)
      bad("'" + token + "' is not a degree from 0 to " + std::to_string(kMaxDegree));
    return value;
  }

  const Node& group_;
  int time_exponent_, cap_exponent_;
  double vdd_;
  const Node* at_ = nullptr;
  std::string attribute_;
};

std::vector<StageModel> read_stages(Reader& in, const std::string& attribute) {
  std::vector<StageModel> stages;
  const std::string text = in.text(attribute);
  if (split_tokens(text).empty()) return stages;

  size_t start = 0;
  while (true) {
    size_t end = text.find(';', start);
    std::vector<std::string> t = split_tokens(std::string_view(text).substr(start, end - start));
    if (t.size() < 6) in.bad("a stage of " + std::to_string(t.size()) + " values, not 6 or more");

    StageModel stage;
    stage.output = t[0];
    if (t[1] == "rise") stage.output_rise = true;
    else if (t[1] == "fall") stage.output_rise = false;
    else in.bad("'" + t[1] + "' is neither rise nor fall");
    if (t[2] == "drives") stage.drives_output = true;
    else if (t[2] == "inner") stage.drives_output = false;
    else in.bad("unknown stage kind '" + t[2] + "'");
    stage.amplitude = in.charge(t[3]);
    stage.log_shift = in.plain(t[4]);
    stage.at_bound = in.bound(t[5]);
    for (size_t k = 6; k < t.size(); ++k) {
      size_t colon = t[k].find(':');
      if (colon == std::string::npos) in.bad("'" + t[k] + "' is not PIN_SLEW:INPUT_SLEW");
      stage.pin_slews.push_back(in.time(t[k].substr(0, colon)));
      stage.input_slews.push_back(in.time(t[k].substr(colon + 1)));
    }
    stages.push_back(std::move(stage));

    if (end == std::string::npos) break;
    start = end + 1;
  }
  return stages;
}

}  // namespace

std::vector<liberty::Node> attribute_defines() {
  std::vector<Node> defines;
  auto define = [&](const std::string& name, const char* type) {
    defines.push_back(
        Node::complex("define", {Value::string(name), Value::string("internal_power"), Value::string(type)}));
  };
  for (const Definition& d : kGroupAttributes) define(d.name, d.type);
  for (bool rise : {true, false})
    for (const Definition& d : kEdgeAttributes) define(edge_attribute(rise, d.name), d.type);
  return defines;
}

std::vector<liberty::Node> attributes(const Shapes& shapes, const EventModel& rise, const EventModel& fall,
                                      const Units& units) {
  if (!rise.output_rise || fall.output_rise)
    throw ModelError("attributes of " + rise.cell + " " + rise.id +
                     ": the rise event's output must rise and the fall's fall");
  for (const EventModel* event : {&rise, &fall})
    if (std::fabs(event->vdd - units.vdd) > 1e-12 * std::fabs(units.vdd))
      throw ModelError("attributes of " + event->cell + " " + event->id + ": modelled at " +
                       std::to_string(event->vdd) + " V for a library at " + std::to_string(units.vdd) + " V");
  Writer out(units);

  if (shapes.ds_choice.empty() || shapes.ds_choice.find_first_of(" \t\r\n") != std::string::npos)
    throw ModelError("uvix_ds_choice: '" + shapes.ds_choice + "' is not one word");
  out.string("uvix_ds_choice", shapes.ds_choice);
  const Range& r = shapes.range;
  out.string("uvix_fit_range", out.time(r.slew_min, "uvix_fit_range") + " " + out.time(r.slew_max, "uvix_fit_range") +
                                   " " + out.cap(r.load_min, "uvix_fit_range") + " " +
                                   out.cap(r.load_max, "uvix_fit_range"));

  write_edge(out, shapes, rise);
  write_edge(out, shapes, fall);
  return std::move(out.nodes);
}

std::pair<Shapes, EventModel> read_attributes(const liberty::Node& internal_power, bool output_rise,
                                              const Units& units) {
  Reader in(internal_power, units);
  auto name = [&](const char* suffix) { return edge_attribute(output_rise, suffix); };
  Shapes shapes;
  EventModel event;

  shapes.ds_choice = in.word("uvix_ds_choice");
  std::vector<std::string> range = in.tokens("uvix_fit_range", 4);
  shapes.range = {in.time(range[0]), in.time(range[1]), in.cap(range[2]), in.cap(range[3])};

  event.output_rise = output_rise;
  event.vdd = units.vdd;
  event.ds = in.plain(in.word(name("ds")));
  event.q_state = in.charge(in.word(name("ceff_state")));

  // A stage takes the crowbar shape of its own output edge, which may be the other one.
  shapes.crowbar_rise = in.shape("uvix_rise_xc_form", "uvix_rise_xc_coefficients");
  shapes.crowbar_fall = in.shape("uvix_fall_xc_form", "uvix_fall_xc_coefficients");
  event.stages = read_stages(in, name("xc_stages"));

  (output_rise ? shapes.miller_rise : shapes.miller_fall) = in.shape(name("m_form"), name("m_coefficients"));
  std::vector<std::string> profile = in.tokens(name("m_profile"), 6);
  for (size_t k = 0; k < 3; ++k) {
    event.miller.slews[k] = in.time(profile[2 * k]);
    event.miller.charges[k] = in.charge(profile[2 * k + 1]);
  }
  event.miller.profile_load = in.cap(in.word(name("m_profile_load")));
  event.miller.floor = in.charge(in.word(name("m_floor")));
  event.miller.log_shift = in.plain(in.word(name("m_shift")));
  event.miller.at_bound = in.bound(in.word(name("m_bound")));

  try {
    check_range(shapes.range);
    check_event(event);
  } catch (const ModelError& e) {
    throw ModelError(std::string("the model's attributes of the ") + (output_rise ? "rise" : "fall") + " edge: " + e.what());
  }
  return {std::move(shapes), std::move(event)};
}

}  // namespace uvix::model
